# Loop: the outputs stay low in the in-lock run at ss_hot

## Symptom

In the clean-clone CI of commit a2f85fc, the `loop` bench at ss_hot with N = 26 stopped in its in-lock run because `i_p` stayed at 0.000 V for the whole closed window, so `waves.check_toggle` failed and the bench gave no value. The same failure was reproduced with `signoff sim signoff/pll.toml loop --corner ss_hot --at nsel=1` (run folder `/tmp/nq/probe/loop_ss`, the divider extracted with capacitance only, every other block schematic), where `i_p` stays between −0.000 and 0.000 V from 16.634 to 66.634 ns. The three 20 ns open-loop trim decks of that run show the same flat `i_p` after 8 ns, with two early pulses at 0.95 and 4.86 ns.

The rest of the loop works. The settling run locks (static offset +3.27 ps, last 8 within ±0.04 ps, `step_error_pct` 7.48), and the trim ends 0.012 MHz below target with C1 within 0.01 mV of vctrl after three open runs. Read from the in-lock run's waves and the model's prediction deck, every fb period holds 26 cycles and the error falls from +19.99 to +12.02 ps against +12.16 ps from the model, so only the output check fails.

## Probes

The first trim deck was copied to `probe_open0.sp` in `/tmp/nq/probe/loop_ss/spec/loop/ss_hot_nsel_1.0/in_lock`, with saves on the divider's input and internal clock lines, both latches and its outputs, and on every stage of the I output buffer with its enable flip-flops, latch and gate. It was rerun in plain ngspice on one thread. The bench took 1570 s of CPU (506 s of it in the in-lock run), and each 20 ns probe deck 187 to 196 s. `probe_open0_parked.sp` is the same deck with `dcc_en` held low, so that the corrector parks `dcc_ctl` at vmid. For comparison, the `qdiv_open` deck at ss_hot (`signoff sim signoff/qdiv.toml qdiv_open --corner ss_hot`, run folder `/tmp/nq/probe/qdiv_open_ss`, rerun as `probe_run.sp` with the same saves) drives the same extracted divider from a 50% sine source with the adjust at vmid.

The loop figures are taken from 8 to 20 ns, after the buffer's coupling stages have settled from the operating point, and the `qdiv_open` figures from 10 to 16 ns.

| probe | loop deck as run | loop deck, corrector parked | `qdiv_open` |
|---|---|---|---|
| `dcc_ctl` | 0.928 V | 0.570 V | 0.570 V |
| clkp − clkn at the divider input (p-p) | 0.574 V | 0.574 V | 0.694 V |
| ckp − ckn inside the divider | −79 to +216 mV | −147 to +147 mV | −152 to +152 mV |
| part of the period with ckp above ckn | 66% | 50% | 50% |
| e-folding time of the divide-by-2 mode at mp − mn | 9.0 ns | 2.5 ns | 1.8 ns |
| mp − mn (p-p) | 0.3 mV | 5.7 mV | 159 mV |
| ip − in (p-p) | 0.3 mV | 6.0 mV | 178 mV |
| cp (p-p) | 7 mV | 13 mV | 421 mV |
| kp | 0.05 to 0.32 V, no edge | 0.05 to 0.32 V, no edge | 0.00 to 1.14 V, 14 rising edges |
| s1, s2 and enp | 1.14 V from t = 0 | 1.14 V from t = 0 | low at t = 0, enp set at 13.27 ns |
| i_p | 0.000 V, no edge | 0.000 V, no edge | −0.04 to 1.20 V, 7 rising edges |

In both loop decks `out_en` is 1.14 V and `hold` is 0 V throughout. The two early pulses on `i_p` come from the coupling stages settling (dp swings 0.50 to 0.82 V before 8 ns while ip − in is 0.2 mV), not from the divider.

The in-lock deck was also rerun with `dcc_en` held low (`probe_in_lock_parked.sp`, same folder). The divider's divide-by-2 mode grows with a 2.6 ns e-folding time and reaches its full 0.143 V p-p between ip and in from 25 to 30 ns. `i_p` first rises at 28.2 ns and then toggles rail to rail, but it gives 101 rising edges from 16.634 to 66.634 ns against the 130 expected, so `waves.check_toggle` still fails. The phase trajectory is unchanged.

## Cause

The divider never divides in the whole-loop decks at ss_hot, so the output buffer has nothing to square. The buffer and its enable stages are not the cause. The enable flip-flops and latch take their set state from the operating point and hold it, so the gate is open and waits only for `kp`. When the divider does divide, the buffer squares its swing (in `qdiv_open`, `kp` exceeds 90% of vdd once ip − in passes 0.11 to 0.13 V p-p).

Every whole-loop deck starts from a DC operating point in which the extracted divider sits at its balance point and `i_p` and `q_p` are low. The whole-loop decks hold `dcc_en` high, and with both outputs low the corrector's sensor reads a full-scale error (xdcc.sp at 0.284 V against xdcc.sn at 0.569 V). The OTA then holds `dcc_ctl` at 0.928 V, the top of its output range, which is 0.36 V above vmid and three times the ±0.12 V over which the adjust was characterised (`qdiv-adjust-range.md`). The adjust pair steers its whole tail onto ckn, so the clock on the divider's own lines sits 67 mV off centre and is high for 66% of the period. With that clock the divide-by-2 mode grows from about 11 uV with a 9.0 ns e-folding time. Extrapolated, it would need about 80 ns to reach a swing that the buffer squares, which is longer than the 69 ns in-lock deck. `dcc_ctl` cannot recover, because the outputs that would move it never toggle.

With the adjust parked at vmid the divider still starts slowly from its balance point. Its divide-by-2 mode grows with a 2.5 to 2.6 ns e-folding time in the loop, against 1.8 ns in `qdiv_open`. The divider's input swings 0.694 V p-p there against 0.574 V from the clock buffer in the loop, although its internal clock lines swing nearly the same (0.304 against 0.295 V p-p). The outputs then start 11.6 ns into the closed window.

The loop rows in the README come from runs of commit d84640a. The extracted divider in the main configuration (commit 8dda2a4), the check on `i_p` and `q_p` (commit 3fe94f3) and the wider adjust pair (commit 7638b3d) came later.

## Fix

The figures point to two conditions that the in-lock deck must meet before `i_p` and `q_p` can pass the check at ss_hot. `dcc_ctl` must start near vmid and not at the top of the OTA's range, and the divider must already be dividing when the closed window opens at 16.6 ns. Parking the corrector meets the first condition only, and it still leaves 29 of the 130 edges missing. How fast the divider leaves its balance point at ss_hot belongs to the divider's redesign for speed and swing, which is being done separately. No design file was changed in these runs.
