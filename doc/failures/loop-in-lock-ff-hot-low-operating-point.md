# Loop: the in-lock run found no operating point at ff_hot_low

## Symptom

At the crossing ff_hot_low (ff, 1.14 V, 125 °C, best-case passives, N = 26) the `loop` bench of `make crossings-loop` failed, with HEAD at commit dea9ca9. The fit (band 9, pump code 0) and the settling run passed: the settling run locked with a static offset of −7.71 ps, the last 8 errors within ±0.07 ps and a step error of 12.85%. The in-lock run's first open-loop deck (every block on transistors, divider extracted) then stopped at its operating point. Dynamic gmin, true gmin and source stepping all failed, every node came out as NaN, and ngspice named the band input `b1`, which is driven through 1 kΩ. The bench exited with 1 and gave no figures.

## Cause

The same start as in the fit's divider deck at ss_cold (`fit-ss-cold-divider-operating-point.md`): with the tank balanced at DC, the prescaler output and the swallow counter had no defined rest. In a test deck of the same netlist, not in the repository, the deck failed in the same way. With `.ic v(pout)=0` added it reached its operating point without gmin or source stepping. With `.nodeset` on the bias block's inner nodes instead, it converged only by source stepping.

## Fix

Commit f8268d6 also holds `pout` low at the start of the whole-loop decks in `benches/loop.py`, and commit 341ab6f searches the first whole-loop deck once more from the fit's own operating points when ngspice finds none. The `loop` bench has not been run again at ff_hot_low since those commits, so the crossing has no in-lock result yet.
