# Filter: preset buffer offset from its output mirrors

## Symptom

The first preset buffer was a current-mirror amplifier with plain 1:4 mirrors. At tt its output sat 1.3 mV below the tap at 0.5 V and 6 mV below it at 0.7 V (operating points of the bias, pump and filter in a test deck of that circuit, which is not in the repository).

## Cause

The output devices' drain voltages follow the output while the diodes' stay fixed, so the mirror ratio moves with the tap, and with a gain of only about 40 dB the error stays. Cascoding only the output devices cut the error to 2.5 mV, because the output pmos mirrors were then left in triode with 0.18 V across them.

## Fix

The diodes are cascoded like the outputs (low-voltage cascodes on both sides), so every mirror device sees the same drain voltage. The cascode pmos devices are wide, so the output can still reach vdd − 0.4 V. The buffer has a 64 um input pair and 1:6 mirrors whose outputs are 144 um wide (`spice/lf.sp`). The static error is part of `preset_error_mv`, which `signoff sim signoff/pll.toml preset --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints as 0.46, 0.87 and 0.48 mV, against the 2 mV of `preset_step`.
