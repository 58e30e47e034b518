# Loop: the model comparison failed on the static offset alone

## Symptom

At tt (N = 26) `step_error_pct` came out at 140% although the transistor and model loops followed the same shape. From the same +30.8 ps start the transistor run settled at +10.8 ps and the model deck at −17.2 ps, so the model's step was 48 ps against 20 ps.

## Cause

The first `step_error_pct` took each trajectory less its own static offset and divided the largest difference by the transistor run's initial step. A loop settles on its own offset (pump mismatch, detector skew), so the size of its step is not a property of its dynamics.

## Fix

Each trajectory, less its own offset, is divided by its own initial step, so both responses start at 1 and end near 0, and the figure is the largest difference between them in %. The same tt run then gave 3.1%. The offsets are reported beside it, and the detector's static phase error has its own row (`static_phase_error`). In the clean-clone CI run of commit e430890 `step_error_pct` was 8.71 to 9.85% at every point.
