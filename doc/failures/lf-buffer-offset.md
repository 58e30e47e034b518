# Filter: preset buffer offset from its output mirrors

The first preset buffer was a current-mirror amplifier with plain 1:4 mirrors. Its output sat 1.3 mV below the tap at 0.5 V and 6 mV below it at 0.7 V at tt. The output devices' drain voltages follow the output, while the diodes' stay fixed, so the mirror ratio moves with the tap. With a gain of only about 40 dB the error stays (operating point in plain ngspice, schematic, bias and pump with the filter).

Cascoding only the output devices cut the error to 2.5 mV, because the output pmos mirrors were left in triode with 0.18 V across them. Now the diodes are cascoded like the outputs (low-voltage cascodes on both sides), so every mirror device sees the same drain voltage. The cascode pmos devices are wide, so the output can still reach vdd - 0.4 V. With a 64 um input pair and 1:6 mirrors whose outputs are 144 um wide, the static error is now at most 0.46 mV at the high and low taps at every corner, largest at the top tap of ss_hot (preset bench, runs in `build/sim-lf-c64-final-<corner>`).
