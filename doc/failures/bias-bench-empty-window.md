# Bias bench: an averaging measure past the run end returns zero

## Symptom

With its averaging window moved past the stop time as a test, the `bias` bench printed zero currents and no error.

## Cause

An ngspice `meas ... avg` whose window lies beyond the end of the transient does not fail. It clips the window, prints 0 and keeps going.

## Fix

The `bias` and `refbuf` benches count a run that stops short of its stop time as a missing measure and quit with a non-zero exit code before printing any figure (`benches/bias.sp`, `benches/refbuf.sp`).
