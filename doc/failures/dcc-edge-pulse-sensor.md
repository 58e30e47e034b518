# Corrector: edge-pulse sensor too slow at 2.6 GHz

The first sensor set a NAND latch with a pulse at each I rising edge and reset it with a pulse at each Q rising edge, so both edges took mirrored paths. In this process the pulse generators needed 80 to 100 ps from input to pulse and made pulses of 90 to 150 ps, against the 96 ps between the two edges. Set and reset overlapped, the latch stayed in one state and the sensor read a constant (plain ngspice, tt, ideal I and Q with 30 ps edges).

The sensor now takes x from a NOR of the inverted I and Q and its complement from the dual NAND, each feeding its own weighting legs. It responds at 3 to 4 mV/ps but leaves an offset of about -5.5 ps at tt and +8 ps at ss_hot in that test, which the loop turns into phase error.
