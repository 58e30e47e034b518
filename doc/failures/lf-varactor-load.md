# Filter: the varactor network is most of the ripple capacitor

## Symptom

The filter was first sized from the pump and the oscillator gain alone, as R1 = 9.06 kohm, C1 = 27 pF and C2 = 1.8 pF. The fitted `model` bench at tt then gave 2.0 MHz and 45.6 degrees of phase margin, against the 55 degrees required.

## Cause

The oscillator's varactor input network also loads vctrl, with about 2.73 pF behind 1.1 kohm, and the pump and wiring add 0.19 pF. Near the crossover that capacitance acts in parallel with C2, so the third pole fell close to the crossover (`model-varactor-load.md`).

## Fix

The filter counts the varactor network as part of C2. It was first resized to R1 = 7.0 kohm, C1 = 64 pF and C2 = 0.3 pF, which left the bandwidth at ff_cold near the 1.5 MHz floor, and R1 and C1 were then raised to 8.0 kohm and 80 pF (ten 8 pF cells). In the clean-clone CI run of commit e430890 the rows `bandwidth` and `phase_margin` were 1.762, 2.592 and 1.580 MHz and 64.8, 56.8 and 66.6 degrees at tt, ss_hot and ff_cold.

The larger C1 needed a stronger preset buffer. With 64 pF on the plate, the buffer of that time (50 uA tail, 1:4 mirrors, 200 uA of output current) was still 15.8 mV from the tap 100 ns after the step at ss_hot. A 75 uA tail with 1:6 mirrors cut that to 1.38 mV, but the output mirrors then ran at a higher current density and left the pmos stack barely saturated at the top tap at 1.14 V. The output mirrors and cascodes are now 144 um wide with 24 um diodes, which keeps the 1:6 ratio at the old density, and the tail has since grown to four pump units (`lf-cold-preset.md`). Widening the n1 switch to 48 um gained 0.08 mV at ss_hot and more than doubled the off leakage at 125 °C, and a 50 uA tail with the 1:6 mirrors left 1.60 mV at ss_hot. Both were dropped.

`signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` at commit dea9ca9, with the oscillator's varactor network on vctrl, gives:

| corner | preset_error_mv | settle_ns | buffer_ua | off_leak_na | off_supply_na | tap_kick_mv | release_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.46 | 52.7 | 841 | 0.042 | 7.0 | 72.7 | −0.01 |
| ss_hot | 0.87 | 84.1 | 926 | 2.27 | 104.0 | 58.4 | −0.16 |
| ff_cold | 0.48 | 55.7 | 805 | 0.099 | 2.8 | 88.6 | 0.12 |

The buffer draws 0.80 to 0.93 mA, only while preset is high, so during calibration alone.
