# Pump: static phase offset grew at the lowest trim code

With the split tuned at trim code 3, the pfdcp bench found the zero-charge point at -8.6 ps at ss_hot, outside the +-5 ps of static_phase_error (pfdcp bench, schematic, run build/sim-pfdcp-pfdcp-ss_hot). The oscillator gain is now near 300 MHz/V, so the fit picks code 0 (150 uA) at tt and ss_hot and code 1 at ff_cold. Scratch searches at codes 0 and 3 split the error in two parts at each corner. A charge of about -1.3 fC (tt) to -2.2 fC (ss_hot) a cycle does not scale with the pump current and comes from the switches' channel charge, which leaves the switch in a different ratio than it came. A timing part of +3 to +5 ps comes from the split and the current mismatch. At code 3 the two nearly cancel, and at code 0 the charge part doubles in ps.

The split's pass gate pmos went from 2.5 um to 1.75 um, which moves the timing part by about +4 ps at tt and +6 ps at ss_hot. The zero-charge point is now +2.0 ps at tt, -3.3 ps at ss_hot and +2.7 ps at ff_cold at the codes the fit picks (pfdcp bench, runs build/sim-pfdcp-final-pfdcp-*). The cost is a later turn-off of the up pair, so the up and down switch gates now part by 8 to 14 ps at the end of a pulse (gate_skew_ps, pfd bench). At code 3 the same netlist gives +5.4 ps at tt and +3.0 ps at ss_hot (scratch search).

The dump buffer is not the cause. Its output sits within -2.2 to +4.0 mV of vctrl at the lock points, and replacing it with an ideal follower moved the ss_hot point by under 1 ps (scratch search). Its offset does grow towards the ends of the vctrl window, to about +12 to +35 mV at 0.35 V and -6 to -27 mV at vdd - 0.35 V (DC, codes 0 to 3), where only one of its two input pairs works. At tt and code 0 the zero-charge point moved from -1.5 ps at 0.45 V to -5.6 ps at 0.75 V (scratch search, pass gate at 2.5 um), so a lock point far from vmid can still leave the window.
