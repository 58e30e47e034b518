# Oscillator: the centre-tap bias let a warming band leave the pump window at ff

## Symptom

The `vco_temp` bench chooses each target's band at the corner's own temperature and reads that band at vctrl = 0.30 V and vdd − 0.30 V at −40 and 125 °C. With the gm cell gates first returned to the centre tap, ff_cold gave `temp_reach_mhz` = −33.9. Band 11, chosen at −40 °C, no longer reached 5.2 GHz at 125 °C (25 MHz short), and band 7 missed 5.0 GHz by 33.9 MHz. tt and ss_hot gave 16.2 and 44.0 MHz. These runs were of the oscillator as it then was.

## Cause

The old gate bias had set the stack current from a PTAT source. Against the tank's own level that bias sat 92 mV low at −40 °C and 42 mV low at 125 °C at ff, and a lower gate lifts the frequency by 0.3 to 0.7 MHz/mV, more when cold, so it cancelled most of the tank's rise with temperature. With the gates at the tap level, band 11 at vmid rose 76 MHz from −40 to 125 °C at ff, against 29 MHz with the old bias, 28 MHz at tt and −1 MHz at ss (12 ns points in test decks that are not in the repository).

A fixed offset between the tap and the gates was not enough. With an ideal 150 mV drop the ff rise fell to 35 MHz, but the small-signal conductance at ss_hot, band 0 and vctrl = vdd − 0.30 V fell to −0.9 mS, which leaves little margin for start-up. A varactor channel bias falling with temperature would have to fall by about 1.3 mV/K, and the band choice then flips at some corners.

## Fix

The Colpitts source resistors are rhigh (195 ohm at tt), whose resistance falls by about 30% from −40 to 125 °C. The stack current rises with temperature, and the extra current lowers the frequency. With 160 ohm of rhigh, ff_cold still missed by 5.4 MHz. In the clean-clone CI run of commit e430890 `vco_temperature_reach` was 48.22 MHz at tt, 31.56 MHz at ss_hot and 26.07 MHz at ff_cold, and the oscillator drew 3.66 mW at tt (`vco` bench), against 3.95 mW before the change.
