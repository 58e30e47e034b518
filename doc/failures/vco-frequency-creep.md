# Oscillator: frequency crept for tens of nanoseconds after start or a band change

## Symptom

After a start-up kick the amplitude settled within 2 ns, but the frequency of band 9 at vmid kept moving for about 50 ns. Against its value at 58 ns it read −11.7 MHz at 5 ns and −1.6 MHz at 40 ns at tt, −33 and −4.7 MHz at ss_hot, and +18.5 and +0.9 MHz at ff_cold (60 ns transients with vcobuf as load, in test decks that are not in the repository, on the oscillator as it then was).

## Cause

The tank common mode floated between the PMOS Colpitts pair and the gm cell. When the pairs began to rectify, it rose by 40 to 100 mV within a nanosecond. The gm cell gates were biased from a fixed node (`vb2`) through 4.4 kohm, so the coupling capacitors first carried that step onto the gates and then let it leak away with a time constant near 18 ns, and the gm current and the common mode followed that slow relaxation. The same step reached the varactor gates through their coupling capacitors and relaxed in 6.5 ns, and the varactors pumped about 40 fC into `vvar`, which took another 4 ns to recover.

## Fix

The coil has its physical centre tap, and the gm cell gate resistors return to it. The gates therefore sit at the tank's own DC level at every frequency, so a common-mode step moves both ends of each coupling capacitor together, and the PTAT gate bias generator that fed `vb2` is gone. The gate resistors are 2.2 kohm, so the gates' own rectified charge clears in about 4 ns, the varactor gate resistors are 2.2 kohm (3.3 ns), and `vvar` has 7.4 pF and a 1.9 kohm divider. In the same test decks the frequency then stayed within 0.1% from 4 ns on at every corner, and a change from band 6 to band 9 at 30 ns (all four bits) settled within 0.1% by 2.8 ns. Both pairs now act as diodes for the common mode, so the stack sets its own current. The small-signal conductance left at ss_hot, band 0 and vctrl = vdd − 0.30 V fell from −5.2 mS to −2.9 mS, so the oscillator still starts there with a margin nearer 1.5 than 2. How the source resistors keep the band against temperature is in `vco-centre-tap-temperature.md`.

The `vco` bench starts every point from rest, runs 12 ns and times 16 cycles from 8 ns, and it stops if the two halves of that window differ by more than 3 MHz. In the clean-clone CI run of commit 93ea42c the largest difference was 0.42 MHz at tt, 0.29 MHz at ss_hot and 0.53 MHz at ff_cold (`vco` bench, schematic, which prints it as "largest drift within a window").
