# Loop: the settling run ended while the loop still rang

## Symptom

At tt with N = 25 (`loop` bench, schematic, band 5, icp code 1, with the filter of that time) the 60-cycle settling run went from +30.8 ps through its offset to −18.5 ps at cycle 34 and was still returning at +0.39 ps a cycle at its end. `locked` was 1, since the trend was under 0.5 ps a cycle, but the mean of the last 8 errors (−9.5 ps) was not yet the static offset. The in-lock run then started from the wrong phase and the step comparison divided by the wrong step, so `step_error_pct` read 19.1% and the in-lock error lay 17.8% from the model's, both near their 20% limits. A 40-cycle run at ff_cold (N = 26) had ended the same way, 0.29 ps a cycle short of settled.

## Cause

The run was shorter than the loop's settling.

## Fix

The settling run lasts 100 reference cycles with `pe_clear` in cycle 90. In the clean-clone CI run of commit 93ea42c it took 355.1 s of CPU at tt with N = 26 (`settling_cpu_s` of the `loop` bench), and `step_error_pct` was 8.96 to 9.74% at every point.
