# Bias: core diode fell out of saturation when fast and hot

With the cascoded core, `xmn1` was still diode-connected, so its vds equalled its vgs. At ff, 1.14 V and 125 C (a crossing outside the three sign-off corners) vgs fell to 72 mV, below the four thermal voltages that weak-inversion saturation needs, and `ib_cp` times the rppd resistance came out 7.8% above the PTAT value (operating point in plain ngspice, schematic).

The gate of `xmn1` is now driven by a narrow source follower (`xmfol`, loaded by `xmsink`) from the cascode node, which lifts `drain1` about 0.2 V above the gate. At the same crossing `drain1` sits at 0.19 V and the error is +2.1%. The follower must stay narrow: a wider one (w=4u l=1u) left `drain1` at 63 mV and the error at +10%.
