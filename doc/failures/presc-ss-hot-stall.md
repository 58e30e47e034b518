# Prescaler stalls at ss_hot

Symptom: at ss_hot the prescaler in the divider bench did not divide at 5.74 GHz, and a debug transient of the same netlist at 5.0 GHz showed pout stuck high as well. The latch outputs sat near balance with about 0.05 V of swing and only clock feedthrough. The divider bench then found no fb period and exited with an error (divider bench, ss_hot).

Cause: with the 0.35 V replica swing a latch pair reaches a loop gain of only about 1.4 at ss_hot. A hold device carried 160 uA at a gm of 1.6 mS, so gm/Id was about 10, and gain is gm/Id times half the swing whatever the width (operating point in plain ngspice, ss_hot, schematic). Wider devices raise gm/Id slowly and add the load that slows the latch, so the first latches (w=8u data, 12u hold, 8u clock) barely moved even with an ideal 0.35 V square clock. The clock at the latch gates is about 0.23 V a side at ss_hot.

Fix: each latch keeps its 2 units of tail from vcml but has 1.75 units of load, so the swing is 0.61 V at tt and the loop gain scales with it. The data pairs are w=4u, the hold pairs w=8u and the clock pairs w=6u, which also lightens the vcobuf clock driver. The core then divides by 2 and by 3 from the balanced state at 5.0 to 6.3 GHz at ss_hot, with mc high or low from the start (plain ngspice, prescaler with vcobuf and bias, schematic). In the divider bench it counts 25 and 26 at all three corners, with a smallest latch swing of 0.41 V at ss_hot (divider bench, schematic).
