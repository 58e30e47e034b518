# Filter: the ladder preset settled in 0.5 us

The first preset tied vctrl to a tap of the bias ladder (about 8.4 kohm) through a 1 kohm switch, and C1 charged only through R1 from vctrl. The time constant was near 0.5 us. With the preset bench driving that filter, vctrl was still 22 mV and C1's plate 98 mV short of the new tap 100 ns after a 0.2 V tap step at tt (preset_error_mv 97.9, and 99.9 at ss_hot). The charging current also came out of the ladder, which moved the taps by up to 144 mV (plain ngspice, schematic, preset bench with the earlier filter). A count started 100 ns after a tap change therefore read Kvco at about 0.6 of its value.

The taps now drive only the gate of a unity-gain buffer. Its output reaches vctrl and C1's plate through their own switches, and the buffer senses C1's plate. The buffer is biased from ib_cp and runs only while preset is high. With C1 at 64 pF the same step now settles to 0.34 mV at tt, 0.79 mV at ss_hot and 0.31 mV at ff_cold after 100 ns (preset bench, schematic, runs in `build/sim-lf-c64-final-<corner>`).
