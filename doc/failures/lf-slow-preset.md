# Filter: the ladder preset settled in 0.5 us

## Symptom

The first preset tied vctrl to a tap of the bias ladder (about 8.4 kohm) through a 1 kohm switch. 100 ns after a 0.2 V tap step at tt, vctrl was still 22 mV and C1's plate 98 mV short of the new tap (`preset_error_mv` 97.9 at tt and 99.9 at ss_hot, `preset` bench on that circuit, which is not in the repository). The charging current also came out of the ladder and moved the taps by up to 144 mV. A count started 100 ns after a tap change therefore read Kvco at about 0.6 of its value.

## Cause

C1 charged only through R1 from vctrl, a time constant near 0.5 us.

## Fix

The taps drive only the gate of a unity-gain buffer, biased from `ib_cp`, which runs only while preset is high. Its output reaches C1's plate through a switch, it senses the plate, and a second switch ties vctrl to the plate (`lf-cold-preset.md`). `signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `preset_error_mv` of 0.46, 0.87 and 0.48 mV 100 ns after the step, with C1 at 80 pF.
