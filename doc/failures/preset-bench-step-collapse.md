# Preset bench: the run aborted at ff_cold with the plate switch swapped

## Symptom

With the deliberate test bug `lf_swapped_plate_switch` planted, the `preset` bench gave 447 mV at tt and 404 mV at ss_hot, but at ff_cold ngspice stopped at 320 ns, where preset falls, with "Timestep too small" at the inner node of a varactor-path capacitor (faults check of a clean-clone CI run). A bench that aborts gives no value, so the fault was not caught at that corner.

## Cause

The swapped switch closes C1's plate onto the parked buffer output in 50 ps, and with a 1 ns step limit the integrator collapsed on that edge.

## Fix

The bench limits the step to 0.2 ns. In the clean-clone CI run of commit 93ea42c the fault run `lf_swapped_plate_switch` of the `preset` bench (schematic) gave `preset_error_mv` of 173 mV at tt, 254 mV at ss_hot and 181 mV at ff_cold, and the row `preset_step` caught the fault at every corner. `signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` at commit dea9ca9 gives `preset_error_mv` of 0.46, 0.87 and 0.48 mV without the bug, within the row's 2 mV.
