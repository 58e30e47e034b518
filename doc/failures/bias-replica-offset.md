# Bias: replica loop offset from an unbalanced amplifier

## Symptom

In the first replica loop the replica drop missed its reference by 6.6 mV at tt and 11 mV at ss_hot (operating points of that circuit in test decks that are not in the repository).

## Cause

The output PMOS `xmpo` (w=6u l=0.5u) pulled `ota_out` 60 mV below `ota_mirror`, so `xmi2` ran with about 0.2 V of vds and an output conductance a fifth of its gm, and the amplifier gain fell to about 5.

## Fix

`xmpo` is w=50u l=2u, so `ota_out` sits within about 35 mV of `ota_mirror`, and the input pair is w=1u l=4u, so `ota_tail` stays low. In the same test decks the loop gain was then 30 to 38 dB and the error below 3 mV at the three sign-off corners (5 mV at ff, 1.14 V, 125 °C). The `bias` bench checks the loop's output. `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold` at commit dea9ca9 gives `vcml_v` of 0.655, 0.692 and 0.624 V, inside the 0.45 to 0.84 V of `bias_vcml`, and a test CML unit on that bias swings 0.351, 0.335 and 0.367 V (`cml_swing_v`).
