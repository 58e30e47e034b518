# Bias: core diode fell out of saturation when fast and hot

## Symptom

With the cascoded core, `ib_cp` times the rppd resistance came out 7.8% above the PTAT value at ff, 1.14 V and 125 °C, a crossing outside the three sign-off corners (operating point of that core in a test deck that is not in the repository).

## Cause

`xmn1` was still diode-connected, so its vds equalled its vgs. At that crossing vgs fell to 72 mV, below the four thermal voltages that weak-inversion saturation needs.

## Fix

The gate of `xmn1` is driven by a narrow source follower (`xmfol`, loaded by `xmsink`) from the cascode node, which lifts `drain1` about 0.2 V above the gate (0.19 V at that crossing). The follower must stay narrow, because a wider one (w=4u l=1u) left `drain1` at 63 mV and the error at +10%. `signoff sim signoff/crossings.toml bias --corner ff_hot_low` at commit dea9ca9 gives `icp_r30_mv` = 263.4, which is 2.1% above the PTAT value from tt (`bias-dibl-ptat.md`).
