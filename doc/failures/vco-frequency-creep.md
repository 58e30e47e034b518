# Oscillator: frequency crept for tens of nanoseconds after start or a band change

After a start-up kick the amplitude settled within 2 ns, but the frequency of band 9 at vmid kept moving for about 50 ns. Against its value at 58 ns it read -11.7 MHz at 5 ns and -1.6 MHz at 40 ns at tt, -33 and -4.7 MHz at ss_hot, and +18.5 and +0.9 MHz at ff_cold (60 ns transients in plain ngspice, schematic, vcobuf as load). Earlier gate resistors of 21 kohm and a varactor channel bias behind 31 kohm had made it worse.

The tank common mode floated between the PMOS Colpitts pair and the gm cell. When the pairs began to rectify, it rose by 40 to 100 mV within a nanosecond. The gm cell gates were biased from a fixed node (`vb2`) through 4.4 kohm, so the coupling capacitors first carried that step onto the gates and then let it leak away with a time constant near 18 ns. The gm current, and with it the common mode, followed that slow relaxation. The same step also reached the varactor gates through their coupling capacitors and relaxed in 6.5 ns, and the varactors pumped about 40 fC into `vvar`, which took another 4 ns to recover.

The coil now has its physical centre tap, and the gm cell gate resistors return to it. The gates therefore sit at the tank's own DC level at every frequency, so a common-mode step moves both ends of each coupling capacitor together. This removed the slow relaxation and also the PTAT gate bias generator that fed `vb2`. The gate resistors are 2.2 kohm, so the gates' own rectified charge clears in about 4 ns. The varactor gate resistors are 2.2 kohm (3.3 ns). `vvar` has 7.4 pF and a 1.9 kohm divider. The same runs now give +3.7 MHz at 5 ns, +1.6 MHz at 10 ns and +0.1 MHz at 40 ns at tt, +2.7, +1.3 and +0.1 MHz at ss_hot, and +4.2, +1.6 and +0.1 MHz at ff_cold, and the frequency stays within 0.1% from 4 ns on at every corner. A change from band 6 to band 9 at 30 ns (all four bits) settles within 0.1% by 2.8 ns and within 0.05% by 3.7 ns at every corner.

Both pairs now act as diodes for the common mode, so the stack sets its own current. Band 9 at vmid draws 2.77 mA at ss_hot, 3.06 mA at tt and 3.58 mA at ff_cold (3.10, 3.28 and 3.57 mA before). The small-signal conductance left over at ss_hot, band 0 and vctrl = vdd - 0.30 V fell from -5.2 mS to -2.9 mS (AC in plain ngspice, schematic). The oscillator still starts there, but its start-up margin is nearer 1.5 than 2. How the source resistors keep the band against temperature is in `vco-centre-tap-temperature.md`.

The vco bench now starts every point from rest, runs 12 ns and times 16 cycles from 8 ns. It stops if the two halves of that window differ by more than 3 MHz. The largest difference was 0.5 MHz at every corner (runs `build/sim-vco-final-tt`, `build/sim-vco-final-ss_hot` and `build/sim-vco-final-ff_cold`).
