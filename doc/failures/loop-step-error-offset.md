# Loop: the model comparison failed on the static offset alone

The first `step_error_pct` took each trajectory less its own static offset and divided the largest difference by the transistor run's initial step. At tt (N = 26) the transistor run settled at +10.8 ps and the model deck at -17.2 ps from the same +30.8 ps start, so the model's step was 48 ps against 20 ps, and the figure came out at 140% although both loops followed the same shape. A loop settles on its own offset (pump mismatch, detector skew), so the size of its step is not a property of its dynamics.

The fix divides each trajectory, less its own offset, by its own initial step, so both responses start at 1 and end near 0, and takes the largest difference between them in %. The same tt run then gives 3.1%. The offsets are reported beside it, and the detector's static phase error is held by its own row.
