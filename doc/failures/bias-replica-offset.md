# Bias: replica loop offset from an unbalanced amplifier

In the first replica loop the output PMOS `xmpo` (w=6u l=0.5u) pulled `ota_out` 60 mV below `ota_mirror`, so `xmi2` ran with about 0.2 V of vds and an output conductance a fifth of its gm. The amplifier gain fell to about 5, and the replica drop missed its reference by 6.6 mV at tt and 11 mV at ss_hot (operating point in plain ngspice, schematic).

`xmpo` is now w=50u l=2u, so `ota_out` sits within about 35 mV of `ota_mirror`, and the input pair is w=1u l=4u, so `ota_tail` stays low. The loop gain is now about 30 to 38 dB and the error is below 3 mV at the three sign-off corners (5 mV at ff, 1.14 V, 125 C).
