# Oscillator: a threshold-tracking varactor bias doubled the drift with temperature

## Symptom

The varactor channels first sat on `vvar`, a source follower one threshold below vmid. Locked at −40 °C and heated to 125 °C with the band and vctrl fixed, band 9 then moved +47 MHz at tt (0.8 of a band step) and about +70 MHz at ff, 1.26 V (1.3 steps). At ff the band still reached its −40 °C frequency, but only at vctrl = 0.94 V against a window edge of 0.96 V (45 ns transients with vcobuf as load, in test decks that are not in the repository, on the oscillator as it then was).

## Cause

The rest of the tank raises the frequency as it heats. A varactor biased from a fixed voltage lowers it as its threshold falls, and the follower cancelled that.

## Fix

`vvar` comes from an rppd divider at 0.16 vdd, and the varactor has 12 devices a side instead of 10. In the same test decks band 9 then moved +25 MHz at tt and +49 MHz at ff, and the band reached its −40 °C frequency at vctrl = 0.72 V at tt and 0.88 V at ff. The row `vco_temperature_reach` (`vco_temp` bench) now holds every chosen band over −40 to 125 °C, and in the clean-clone CI run of commit e430890 it was 48.22, 31.56 and 26.07 MHz at tt, ss_hot and ff_cold.
