# Noise: the 1/f^3 corner at ff_cold lies above the stretch target

## Symptom

In the clean-clone CI run of commit 93ea42c the estimate gave a 1/f^3 corner of 408 kHz at ff_cold (band 10, vctrl 0.554 V, N = 26), against the specification's stretch target of 200 kHz, where tt gave 61.3 kHz and ss_hot 38.6 kHz (`doc/noise.md`).

## Cause

In the same run (`model` bench, noise estimate, schematic) the tank's DC sensitivity at ff_cold from the pushed copy was −7.5e11 rad/C, against a fast −2.6e11 rad/C from the kicks, and the pushed copy's phase rate still moved 27% over the last 20 ns of the 65 ns settling run, so the true DC sensitivity is larger and the corner is a lower bound. The gm gate pushing was −906 MHz/V there, three times the tt value, and the gate resistors and the gm cell lead the oscillator's own sources. The cold tank swung 1.055 V peak against 0.937 V at tt. The slow path most likely runs through the level of the centre tap, which a DC current into the tank moves and which sets both gm gates. In a 160 ns settling run at tt, a length that the estimate does not use, the tap of the pushed copy kept moving for as long as its phase rate did.

## Fix

None in the noise estimate, and `flicker_corner` is a stretch row that gates nothing. The oscillator would need a gate bias that does not follow the tank's DC level at low offsets, or less swing at ff_cold, and the estimate would need a settling run of about 150 ns, twice its CPU time, to give the corner rather than a bound.
