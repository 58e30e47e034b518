# Loop: the in-lock run at ff_cold returns more slowly than the model

Attempts on `lock_corners` at ff_cold (N = 26), all on the schematic with the `loop` bench:

1. CI run before the repairs below: the bench ran past its 60-minute limit and gave no value (the whole-loop operating point stalled, `loop-operating-point-stall.md`).
2. With fb's buffer, the nodeset start and the coupled trim (`loop-fb-slow-edge.md`, `loop-trim-plate-coupling.md`), `signoff sim` run `build/sim-loop-ff1`: the settling run locks (static offset +0.23 ps, last 8 within ±0.08 ps, trend +0.025 ps a cycle, `step_error_pct` 8.84), and the trim lands within 0.03 MHz in three open runs. The in-lock run starts 20.05 ps late of the settled phase and ends at +18.72 ps after 10 cycles, against +15.44 ps from the model: 21% apart, over the 20% limit, so `locked` is 0. The same run passes at tt with N = 25 (+15.77 against +13.50 ps, 17%) and at ss_hot with N = 26 (+12.04 against +12.35 ps, 3%).

Read at the time: at ff_cold the loop moved only 1.3 ps in 10 cycles from a start 20 ps away, as if the whole transistor loop rested about 13 ps late of the settling run's phase. The settling run feeds the transistor detector from the Verilog-A oscillator's fb, and the whole loop from the swallow counter. The fb edges of the two differ by only 4 ps at ff_cold (24 ps against 28 ps from 10 to 90%), so edge speed alone, which moved the tt settling offset by 8 ps when the model's edge went from 60 to 30 ps, does not account for it. The open loop's frequency still fell 0.075 MHz in the last 2 ns of the trim window, and that drift was then taken for too small to matter; attempt 3 points to it as the cause.

3. The open runs of attempt 2 show the restarted tank's frequency still falling when the loop closed at 14 ns: 2.8 MHz from 4 to 20 ns at ff_cold, 1.9 MHz at tt and 1.3 MHz at ss_hot, and still 0.075 MHz in the last 2 ns at ff_cold. The falling frequency makes fb later through the closed window, so the transistor loop seems to return slowly, most at ff_cold and least at ss_hot, as the in-lock results did. A trial closed the loop after 24 ns and trimmed on the 8 ns that followed (`signoff sim` runs `build/sim-loop-ff3`, `-tt3`, `-tt13` and `-ss3`): ff_cold gave +16.32 ps against +15.94 ps from the model (2%), tt with N = 25 +13.89 against +14.50 ps (4%) and tt with N = 26 +15.92 against +16.69 ps (5%), all `locked` 1, with the in-lock run's CPU time up from about 1000 s to 1400 to 1700 s. At ss_hot, though, the closed transistor run stopped at 56.5 ns with "Timestep too small" at the branch of the held `out_en` source, so that bench gave no value, and the trial was not kept: the bench closes at 14 ns as before.

The row stays pending with the figure of attempt 2. The next step is the later closing with a closed run that completes at ss_hot (the step limit or the held inputs' sources in the whole deck), then a sign-off run at every corner.

After the divider's latches were doubled for the drawn layout (commit 52f646c), the `loop` bench at ff_cold (N = 26, commit d84640a, run `build/sim-loop11-ff_cold-1`) started its in-lock run 20.06 ps late and ended at +18.74 ps against +15.69 ps from the model, 19.4% apart, so `lock_corners` passes at every corner and leaves the pending list. The closing and the tank's drift are unchanged, so the margin is 0.6% and rests on where the run happens to start. The later closing remains the cure once its ss_hot run completes.

4. The ss_hot stop was reproduced with the trial's own bench (commit 567a300, `signoff sim` run `sim-loop-567a300-ss_hot`, schematic, N = 26). Its closed run ended again at 56.5 ns with "Timestep too small" at `vout_en#branch`, the step cut to 5e-24 s, and its closed deck rerun alone stopped at the same instant. The same bench at commit a2f85fc (run `sim-loop-trial-ss_hot`) trimmed along another path and did not stop, but ended 22.9% from the model. The held `out_en` source drives nothing but the drains of the two output buffers' retiming pass gates, which couple their 2.6 GHz clocks into that pin. An ideal source there has no node to take those charge spikes, so they all fall on its branch current, and at 56.5 ns ngspice could not converge that current at any step. The same closed deck ran through its full 79 ns with 1 kohm between every held source and its pin, and also with the resistor on `out_en` alone. The pin then moves by about ±50 mV with current spikes of up to 60 uA. Every logic input of both loop decks is now driven through 1 kohm, as from a logic output (`driven` in `benches/loop.py`). The settling run's `step_error_pct` rose by 0.7 to 0.9 points with it, because `cp_en` now moves a little with the pump's switching.

The slow part of the restart drift was traced to the varactors' channel node (`xvco.vvar`), which sits on a divider with about 7 pF. The tank's restart lifts it by 4.5 mV at tt, 2.8 mV at ss_hot and 6.7 mV at ff_cold, and the lift decays with 13.6, 16.2 and 11.3 ns. The frequency follows it as it would follow vctrl moved the other way. The first open run of the trim now leaves that node to the operating point, whose divider gives its settled level, and reads the lift and its time constant. Each later run presets the node below that level by the lift, and the trim steers vctrl by the frequency that the run would show with the node settled. With the node preset, the open loop's frequency settles within 0.15 MHz of its final value by 12 ns at ss_hot and ff_cold (scratch runs of the trimmed open decks to 40 ns). The loop therefore closes half a period before the first steady fb edge after 14 ns, the open runs still end at 20 ns, and the trim still takes two or three runs. The oscillator alone is rerun only after a trim step of 5 mV or more, since a slope read over a smaller step was spoiled by its own drift and cost the 24 ns trial two extra runs at ss_hot. With the pump held off over the same closed window, fb walked 4.40 ps in 10 cycles at ss_hot and 4.86 ps at ff_cold with the 14 ns closing of commit a2f85fc, 1.47 ps at ss_hot with the 24 ns closing, and 1.04 ps at ss_hot with the preset node (`sim-loop-v1-ss_hot`, an earlier run of the same trim).

The `loop` bench before and after the change, N = 26 except where noted, `signoff sim` runs of the schematic (the model column from the fitted model):

| point | run | locked | after 10 cycles, transistors and model | static offset | step_error_pct | power_mw | CPU, in-lock and total |
|---|---|---|---|---|---|---|---|
| tt, before | `sim-loop-before-tt` | 1 | +17.63 and +14.94 ps (18.0%) | +3.25 ps | 9.27 | 21.344 | 966 and 1521 s |
| tt, after | `sim-loop-v2-tt-1` | 1 | +13.91 and +14.94 ps (6.9%) | +3.33 ps | 10.11 | 21.340 | 850 and 1397 s |
| ss_hot, before | `sim-loop-before-ss_hot` | 1 | +11.98 and +12.16 ps (1.5%) | +3.27 ps | 7.48 | 16.845 | 949 and 1500 s |
| ss_hot, after | `sim-loop-v2-ss_hot-1` | 0 | +8.81 and +12.16 ps (27.5%) | +3.38 ps | 8.20 | 16.843 | 795 and 1334 s |
| ff_cold, before | `sim-loop-before-ff_cold` | 1 | +18.89 and +15.75 ps (19.9%) | +0.23 ps | 8.96 | 25.977 | 1088 and 1659 s |
| ff_cold, after | `sim-loop-v2-ff_cold-1` | 1 | +15.53 and +15.50 ps (0.2%) | +0.29 ps | 9.70 | 25.972 | 924 and 1473 s |
| tt, N = 25, before | `sim-loop-before-tt-0` | 1 | +15.70 and +13.50 ps (16.3%) | +5.52 ps | 8.09 | 21.219 | 829 and 1335 s |
| tt, N = 25, after | `sim-loop-v2-tt-0` | 1 | +11.23 and +12.75 ps (11.9%) | +5.54 ps | 8.94 | 21.215 | 667 and 1202 s |

The in-lock run's CPU time fell by 115 to 165 s a point. Each open and closed deck took 5 to 20% less CPU than before, although the loop now closes up to 2 ns later, and 20 to 25 s of oscillator-alone runs were left out. The 24 ns closing had taken 1638 s for its in-lock run at ss_hot. At ff_cold and tt the in-lock result now lies well inside the model's band. At ss_hot it now misses, because the drift that made the transistor loop look slower at every corner had hidden a start that lies farther from the whole loop's rest at that corner than from the settling run's. That is recorded in `loop-in-lock-reference-offset.md`.
