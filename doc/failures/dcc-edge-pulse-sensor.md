# Corrector: edge-pulse sensor too slow at 2.6 GHz

## Symptom

The first sensor set a NAND latch with a pulse at each I rising edge and reset it with a pulse at each Q rising edge, so that both edges took mirrored paths. It read a constant whatever the phase (test deck of that sensor at tt with ideal I and Q and 30 ps edges, a circuit that is not in the repository).

## Cause

The pulse generators needed 80 to 100 ps from input to pulse and made pulses of 90 to 150 ps, against the 96 ps between the two edges. Set and reset overlapped, and the latch stayed in one state.

## Fix

The sensor takes x from a NOR of the inverted I and Q and its complement from the dual NAND, each feeding its own weighting legs (`spice/dcc.sp`). In the same kind of test deck it responds at 3 to 4 mV/ps but leaves an offset of about −5.5 ps at tt and +8 ps at ss_hot, which the loop turns into phase error. That offset is recorded in `dcc-ss-hot-sensor.md` and is open.
