# Bias bench: an averaging measure past the run end returns zero

An ngspice `meas ... avg` whose window lies beyond the end of the transient does not fail. It clips the window, prints 0 and keeps going, so the bench would have printed zero currents with no error. This showed up when the bias bench was run with its window moved past the stop time as a test.

Both the bias and refbuf benches now count a run that stops short of its stop time as a missing measure and quit with a non-zero exit code before printing any figure.
