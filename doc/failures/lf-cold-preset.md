# Filter: vctrl followed the buffer's overshoot at ss_cold

At ss, 1.14 V, -40 C with worst-case passives (crossing ss_cold), vctrl was still 4.22 mV from the top tap 100 ns after the 0.2 V step, against a limit of 2 mV, and it stayed within 2 mV only after 131 ns. C1's plate was within 1.27 mV at the same time. The buffer senses the plate, but vctrl was switched to the buffer output. While the buffer charges C1, its output runs ahead of the plate by the charging current times the plate switch's resistance. At the top tap, at 1.14 V and -40 C, the nmos half of that switch hardly conducts, and the output rose to 150 mV above the tap. vctrl followed the output, overshot the tap by 120 mV and then rang back through it. The high output also left only 0.33 V across the output pmos stack, which then delivered about 250 uA instead of six tail currents (waveforms from plain ngspice reruns of the bench's ss_cold deck).

The vctrl switch now ties vctrl to C1's plate, in parallel with R1, so vctrl follows the node that the buffer regulates. With the old switch sizes this alone gave 2.46 mV, because vctrl then lagged the plate by about 12 ns through the switch and the varactor network. A 24 um pmos in the switch brought it to 0.74 mV, but both of the switch's junctions now sit on the filter, and the pmos junctions leak about 0.09 nA per um at ff, 125 C. A 16 um nmos with an 8 um pmos still left 2.12 mV at ss_cold, with the off leakage at ff_hot_low up from 2.66 to 3.40 nA. A 32 um nmos in the plate switch gained nothing (2.10 mV), since the nmos is nearly off at the top tap.

The buffer tail was therefore raised from three to four pump units, which gave 0.43 mV at ss_cold with that switch. The larger tail with vctrl still on the buffer output made the step worse, 7.13 mV, because the larger current raised the output's overshoot. The vctrl switch was then narrowed to a 6 um pmos, the narrowest that settles with margin (4 um gave 1.78 mV at ss_cold), and an 8 um nmos, which about balances the charge that the two halves release when preset falls.

The figures below come from the preset bench on the schematic, before the change (the first run of `signoff/crossings.toml` at commit 02bafba and the clean-clone CI run of commit e9b9eb0) and after it (`signoff sim` runs of the preset bench on the changed filter, one a corner of `signoff/pll.toml` and `signoff/crossings.toml`).

| Corner | preset_error_mv before | after | buffer_ua before | after | off_leak_na before | after | release_mv before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.64 | 0.46 | 644 | 841 | 0.040 | 0.042 | 1.29 | -0.01 |
| ss_hot | 1.07 | 0.87 | 710 | 926 | 1.95 | 2.27 | 1.27 | -0.16 |
| ff_cold | 0.37 | 0.48 | 615 | 805 | 0.095 | 0.099 | 1.27 | 0.12 |
| ss_cold | 4.22 | 0.99 | 441 | 575 | 0.0041 | 0.0043 | 0.27 | -0.09 |
| ff_hot_low | 0.95 | 1.03 | 939 | 1225 | 2.66 | 3.02 | 2.71 | 0.29 |
| ss_hot_bcs | 0.77 | 0.74 | 859 | 1118 | 1.95 | 2.27 | 1.37 | 0.06 |
| ff_cold_wcs | 0.37 | 0.48 | 512 | 669 | 0.095 | 0.099 | 0.95 | -0.14 |

At ff_hot_low the remaining 1.03 mV is static error at the top tap, where the output mirrors now run at a higher current density. The off leakage rises by up to 0.36 nA when hot, which is about 0.006 ps of static phase offset at 300 uA. The release step falls at every corner. The buffer draws about 30% more, and only while preset is high.
