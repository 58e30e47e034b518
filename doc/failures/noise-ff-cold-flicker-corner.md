# Noise: the 1/f^3 corner at ff_cold lies above the stretch target

At ff_cold (band 10, vctrl 0.554 V, N = 26) the estimate gives a 1/f^3 corner of 404 kHz against the specification's stretch target of 200 kHz, where tt gives 61 kHz and ss_hot 39 kHz (`model/noise.py` on the schematic, fit typed in from the model bench's log). The tank's DC sensitivity from the pushed copy is -7.4e11 rad/C against a fast -2.6e11 rad/C from the kicks, and the pushed copy's phase rate still moved 26% over the last 20 ns of the 65 ns settling run, so the true DC sensitivity is larger and the corner is a lower bound. The gm gate pushing is -900 MHz/V there, three times the tt value, and the gate resistors and the gm cell lead the oscillator's own sources.

The cold tank swings 1.06 V peak against 0.94 V at tt. The slow path most likely runs through the level of the centre tap, which a DC current into the tank moves and which sets both gm gates: in a 160 ns scratch run at tt the tap of the pushed copy kept moving for as long as its phase rate did. No fix is made in the noise estimate. The oscillator would need a gate bias that does not follow the tank's DC level at low offsets, or less swing at ff_cold, and the estimate would need a longer settling run (about 150 ns, twice its CPU time) to give the corner rather than a bound.
