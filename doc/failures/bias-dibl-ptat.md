# Bias: DIBL bent the PTAT current

## Symptom

In the first weak-inversion core, with a plain diode-connected `xmn1` and no cascodes, `ib_cp` times the resistance of an rppd w=1u l=30u rose only 1.27 times from tt to ss_hot and fell to 0.83 times at ff_cold, where absolute temperature gives 1.33 and 0.78 (operating points of that core in test decks that are not in the repository).

## Cause

The core drain voltages differed by about 0.32 V (0.18 V on `xmn1`, 0.50 V on `xmn2`), and DIBL at L = 2 um added a threshold shift that does not scale with temperature, so I·R came out at 70 mV instead of the 54 mV of VT·ln(8).

## Fix

Cascodes at the same 1:8 density (`xmn1c`, `xmn2c`) hold both drains within about 40 mV of each other. The `bias` bench prints the same product as `icp_r30_mv`. From `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml bias --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9, its ratio to the tt value follows absolute temperature within −1.8% (ss_cold) to +3.1% (ff_cold).

| corner | icp_r30_mv | ratio to tt, less the ratio of absolute temperatures |
|---|---|---|
| tt | 194.5 | 0 |
| ss_hot | 254.1 | −1.5% |
| ff_cold | 155.7 | +3.1% |
| ss_cold | 148.4 | −1.8% |
| ff_hot_low | 263.4 | +2.1% |
| ss_hot_bcs | 256.9 | −0.4% |
| ff_cold_wcs | 154.6 | +2.4% |
