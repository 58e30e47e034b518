# Loop: the outputs stayed low in the in-lock run at ss_hot

## Symptom

In the clean-clone CI run of commit a2f85fc, the `loop` bench at ss_hot with N = 26 stopped in its in-lock run because `i_p` stayed at 0.000 V for the whole closed window, so `waves.check_toggle` failed and the bench gave no value. The rest of the loop worked. The settling run locked (static offset +3.27 ps, `step_error_pct` 7.48), every fb period held 26 cycles, and the error fell from +19.99 to +12.02 ps against +12.16 ps from the model.

## Cause

The divider never divided in the whole-loop decks at ss_hot, so the output buffer had nothing to square. The figures below come from copies of that run's decks with added saves, rerun in plain ngspice. They are not in the repository, and the divider that they ran has since been redrawn.

Every whole-loop deck starts from a DC operating point in which the extracted divider sits at its balance point with `i_p` and `q_p` low. With `dcc_en` high, the corrector's sensor then reads a full-scale error (sp at 0.284 V against sn at 0.569 V), and the OTA holds `dcc_ctl` at 0.928 V, the top of its output range and 0.36 V above vmid. The adjust pair of that divider then steered its whole tail onto ckn, so the clock on the divider's own lines sat 67 mV off centre and was high for 66% of the period. The divide-by-2 mode grew from about 11 uV with a 9.0 ns e-folding time, against 1.8 ns in the `qdiv_open` bench, and would have needed about 80 ns to reach a swing that the buffer squares, longer than the 69 ns in-lock deck. `dcc_ctl` could not recover, because the outputs that would move it never toggled. With `dcc_en` held low the e-folding time was 2.6 ns, but the outputs started only 11.6 ns into the closed window and gave 101 of the 130 rising edges. The buffer and its enable stages were not the cause, because they held their enable state from the operating point and squared the divider's swing once it passed about 0.12 V.

## Fix

The adjust left the divider's clock lines, and the latches' clock grew to about 0.45 V a side (`qdiv-clock-steering.md`). Every whole-loop deck starts `dcc_ctl` at its parked level (`loop-whole-operating-point.md`). In the clean-clone CI run of commit e430890 the in-lock run at ss_hot with N = 26 ended at +11.47 ps against +12.50 ps from the model, `i_p` and `q_p` swung rail to rail at N × 100 MHz, and `lock_corners` was 1.
