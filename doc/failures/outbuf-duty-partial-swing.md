# Output buffer: duty error from partial-swing stages

With one AC-coupled self-biased inverter followed by DC-coupled inverters, the second inverter saw a slow waveform of about 0.7 V whose mean was not its own trip point, and its output duty came out 39% to 45% at tt (plain ngspice, divider into two buffers, schematic). Weak cross-coupled inverter pairs between the two sides pulled it back towards 50% at tt, but at ss_hot they latched and stopped the clock.

The buffer now has three AC-coupled self-biased stages, so every partial-swing node is centred on the trip point of the stage it drives, and the cross-coupled pairs are gone. The duty at the output is 50.9% at tt in the same run.
