# Bias: DIBL bent the PTAT current

The first weak-inversion core had a plain diode-connected `xmn1` and no cascodes. Its `ib_cp` times the resistance of an rppd w=1u l=30u rose only 1.27 times from tt to ss_hot and fell to 0.83 times at ff_cold, where absolute temperature gives 1.33 and 0.78. The core drain voltages differed by about 0.32 V (0.18 V on `xmn1`, 0.50 V on `xmn2`), and DIBL at L = 2 um added a threshold shift that does not scale with temperature, so I*R was 70 mV instead of the 54 mV of VT*ln(8).

Cascodes at the same 1:8 density (`xmn1c`, `xmn2c`) now hold both drains within about 40 mV of each other. The product then follows absolute temperature within -1.8% to +3.1% across tt, ss_hot, ff_cold, ss_cold and ff_hot (operating points in plain ngspice with the kit's corner libraries, schematic).
