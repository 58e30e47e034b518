# Noise: the kick train alone could not fix the oscillator's DC sensitivity

## Symptom

The first impulse-sensitivity runs used the charge kicks alone. On the oscillator before its gm gates moved to the coil's centre tap (tt, band 9, a circuit that is not in the repository), the fitted DC sensitivity of the tank node went from −3.2e10 rad/C to +2.0e10 rad/C between a 25 ns and a 40 ns tail time constant, while the flicker up-conversion goes with its square.

## Cause

A kick into the tank leaves a fast phase step within about four cycles and a slow tail that goes on for tens of nanoseconds, because the kicked charge moves the tank's common mode and the gm cell bias. A 36 ns kick train can't tell a 25 ns tail from a 40 ns one.

## Fix

The settling run carries a second copy of the oscillator that takes a small DC current into its tank after 5 ns. Its phase rate against the reference gives the DC sensitivity and the slow time constant, and the kick fit uses that time constant. On the same earlier oscillator the two agreed within 3% (−7.16e10 rad/C from the pushed copy, −6.98e10 rad/C from the kicks at the pushed copy's 14 ns).

With the gm gates on the centre tap the slow part is small but not gone. In the clean-clone CI run of commit 93ea42c the pushed copy at tt read −1.971e11 rad/C against a fast −1.988e11 rad/C from the kicks, and it still moved 2% over its last 20 ns (`model` bench, noise estimate, schematic). On the oscillator before its source resistors were rhigh, the pushed copy read −2.48e11 rad/C at 60 ns against a fast −1.88e11 rad/C, and a 160 ns settling run of the same pair, a length that the estimate does not use, peaked at −3.3e11 rad/C near 117 ns and then fell back. The settling run stops at 65 ns to keep the estimate near 5 CPU minutes, so the flicker up-conversion carries a spread of that kind, which was up to a factor 1.8 in flicker power on that oscillator (`doc/noise.md`).
