# Filter: vctrl followed the buffer's overshoot at ss_cold

## Symptom

At the crossing ss_cold (ss, 1.14 V, −40 °C, worst-case passives), vctrl was still 4.22 mV from the top tap 100 ns after the 0.2 V step, against the 2 mV of `preset_step`, and it stayed within 2 mV only after 131 ns. C1's plate was within 1.27 mV at the same time (first run of `signoff/crossings.toml`, at commit 02bafba).

## Cause

The buffer senses the plate, but vctrl was switched to the buffer output. While the buffer charges C1, its output runs ahead of the plate by the charging current times the plate switch's resistance. At the top tap, at 1.14 V and −40 °C, the nmos half of that switch hardly conducts, and the output rose to 150 mV above the tap. vctrl followed the output, overshot the tap by 120 mV and rang back through it. The high output also left only 0.33 V across the output pmos stack, which then delivered about 250 uA instead of six tail currents. These waveforms come from reruns of the bench's ss_cold deck with added saves, which are not in the repository.

## Fix

The vctrl switch ties vctrl to C1's plate, in parallel with R1, so vctrl follows the node that the buffer regulates, and the buffer tail went from three to four pump units. The vctrl switch is a 6 um pmos, the narrowest that settles with margin, and an 8 um nmos, which about balances the charge that the two halves release when preset falls. Trials on the way, which are not in the repository, gave these errors at ss_cold.

| trial | preset_error_mv at ss_cold |
|---|---|
| vctrl on the plate, old switch sizes | 2.46 |
| 24 um pmos in the vctrl switch (both junctions now on the filter, about 0.09 nA per um at ff, 125 °C) | 0.74 |
| 16 um nmos with 8 um pmos | 2.12 (off leakage at ff_hot_low 3.40 nA) |
| 32 um nmos in the plate switch | 2.10 |
| four-unit tail with that switch | 0.43 |
| four-unit tail with vctrl still on the buffer output | 7.13 |
| four-unit tail, vctrl on the plate, 4 um pmos | 1.78 |

The "before" columns below come from the first run of `signoff/crossings.toml` at commit 02bafba (crossings) and the clean-clone CI run of commit e9b9eb0 (sign-off corners). The "after" columns come from `signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml preset --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9.

| corner | preset_error_mv before | after | buffer_ua before | after | off_leak_na before | after | release_mv before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.64 | 0.46 | 644 | 841 | 0.040 | 0.042 | 1.29 | −0.01 |
| ss_hot | 1.07 | 0.87 | 710 | 926 | 1.95 | 2.27 | 1.27 | −0.16 |
| ff_cold | 0.37 | 0.48 | 615 | 805 | 0.095 | 0.099 | 1.27 | 0.12 |
| ss_cold | 4.22 | 0.99 | 441 | 575 | 0.0041 | 0.0043 | 0.27 | −0.09 |
| ff_hot_low | 0.95 | 1.03 | 939 | 1225 | 2.66 | 3.02 | 2.71 | 0.29 |
| ss_hot_bcs | 0.77 | 0.74 | 859 | 1118 | 1.95 | 2.27 | 1.37 | 0.06 |
| ff_cold_wcs | 0.37 | 0.48 | 512 | 669 | 0.095 | 0.099 | 0.95 | −0.14 |

At ff_hot_low the remaining 1.03 mV is static error at the top tap, where the output mirrors now run at a higher current density. The off leakage rises by up to 0.36 nA when hot, about 0.006 ps of static phase offset at 300 uA. The release step falls at every corner. The buffer draws about 30% more, and only while preset is high.
