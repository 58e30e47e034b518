# Noise: the kick train alone could not fix the oscillator's DC sensitivity

The first impulse-sensitivity runs used the charge kicks alone. A kick into the tank leaves a fast phase step within about four cycles and a slow tail that went on for tens of nanoseconds, because the kicked charge moved the tank's common mode and the gm cell bias (oscillator as it was before the gm gates moved to the coil's centre tap, tt, band 9, transient in plain ngspice, schematic). A 36 ns kick train can't tell a 25 ns tail from a 40 ns one, and the fitted DC sensitivity of the tank node went from -3.2e10 rad/C to +2.0e10 rad/C between those two time constants, while the flicker up-conversion goes with its square.

The settling run now carries a second copy of the oscillator that takes a small DC current into its tank after 5 ns. Its phase rate against the reference gives the DC sensitivity and the slow time constant, and the kick fit uses that time constant. On the same oscillator the two then agreed within 3% (-7.16e10 rad/C from the pushed copy, -6.98e10 rad/C from the kicks at the pushed copy's 14 ns).

With the gm gates on the coil's centre tap the slow part is small but not gone. At tt the pushed copy reads -2.48e11 rad/C at 60 ns against a fast -1.88e11 rad/C, still moving 12% over its last 20 ns. A 160 ns scratch run of the same pair peaked at -3.3e11 rad/C near 117 ns and then fell back. The settling run stops at 65 ns to keep the estimate near 6 CPU minutes, so the flicker up-conversion carries that spread, up to a factor 1.8 in flicker power.
