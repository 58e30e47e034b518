# Model fit: oscillator points read from a preset state

## Symptom

The fit first read each band from a state averaged over the last 4 ns of a settled run, with the tank set 60 mV apart as a kick. Band 8 at vmid then read 5.1345 GHz and was still falling 0.67 MHz in 2 ns at 16 ns, against 5.1299 GHz in the settled run that it started from (tt, on the oscillator before the coil's centre tap, which is not in the repository).

## Cause

The 4 ns window held 20.6 tank cycles, so the part cycle biased the mean of every swinging node by a few millivolts. The 60 mV initial tank voltage also set the charge of every coupling capacitor on the tank 60 mV off, and that charge relaxed through the gate resistors. The varactor channel node `vvar` then moved again as the swing came back, because the varactor's mean charge depends on the swing.

## Fix

The fit averages over whole tank cycles only, kicks the tank with a 30 ps charge sized to its settled swing, moves the varactor gates with vctrl, and reruns a point from its own end state while the frequency still drifts more than 0.5 MHz between the two halves of its window (three runs at most). With the centre-tapped coil every fit point of the `model` bench at tt drifted 0.096 MHz or less over its last 4 ns in the clean-clone CI run of commit 93ea42c.
