# Loop: the in-lock run returned more slowly than the model

## Symptom

At ff_cold (N = 26, `loop` bench, schematic, before the change below) the in-lock run started 20.05 ps late of the settled phase and ended at +18.72 ps after 10 cycles, against +15.44 ps from the model. That is 21% apart, over the 20% limit, so `locked` was 0. The same run passed at tt with N = 25 (17% apart) and at ss_hot with N = 26 (3%).

## Cause

The restarted tank's frequency was still falling when the loop closed at 14 ns. Over the open runs it fell 2.8 MHz from 4 to 20 ns at ff_cold, 1.9 MHz at tt and 1.3 MHz at ss_hot, and still 0.075 MHz in the last 2 ns at ff_cold. A falling frequency makes fb later through the closed window, so the transistor loop seemed to return slowly, most at ff_cold and least at ss_hot. The slow part of the drift comes from the varactors' channel node (`xvco.vvar`), which sits on a divider with about 7 pF. The tank's restart lifts it by 4.5 mV at tt, 2.8 mV at ss_hot and 6.7 mV at ff_cold, and the lift decays with 13.6, 16.2 and 11.3 ns. The frequency follows it as it would follow vctrl moved the other way.

A trial that closed the loop after 24 ns and trimmed on the 8 ns that followed passed at ff_cold and tt, within 2 to 5% of the model, but its closed run at ss_hot stopped at 56.5 ns with "Timestep too small" at the branch of the held `out_en` source, and the trial was dropped. That source drives only the drains of the two output buffers' retiming pass gates, which couple their 2.6 GHz clocks into the pin, and an ideal source has no node to take those charge spikes. Every logic input of both loop decks is therefore driven through 1 kohm, as from a logic output (`driven` in `benches/loop.py`). The pin then moves by about ±50 mV with current spikes of up to 60 uA, and the settling run's `step_error_pct` rose by 0.7 to 0.9 points because `cp_en` moves a little with the pump's switching.

## Fix

The first open run of the trim leaves `xvco.vvar` to the operating point, whose divider gives its settled level, and reads the lift and its time constant. Each later run presets the node below that level by the lift, and the trim steers vctrl by the frequency that the run would show with the node settled. In open decks run on to 40 ns for this check, a length that the bench does not use, the frequency then settled within 0.15 MHz of its final value by 12 ns at ss_hot and ff_cold, so the loop closes half a period before the first steady fb edge after 14 ns and the open runs still end at 20 ns. The oscillator alone is rerun only after a trim step of 5 mV or more. With the pump held off over the closed window, a setting used only for this check, fb walked 1.04 ps in 10 cycles at ss_hot with the preset node, against 4.40 ps with the old trim.

With this change the in-lock result at ff_cold went from 19.9% to 0.2% from the model and at tt with N = 26 from 18.0% to 6.9%, but at ss_hot from 1.5% to 27.5%, because the drift had hidden a start that lies farther from the whole loop's rest at that corner (`loop-in-lock-reference-offset.md`). In the clean-clone CI run of commit e430890, with both fixes and the redrawn divider, the in-lock run at ff_cold ended at +14.10 ps against +14.69 ps from the model (4.0% apart), and `lock_corners` was 1 at every corner.
