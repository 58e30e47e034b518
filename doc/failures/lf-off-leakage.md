# Filter: switch leakage from a floating buffer output

With preset low, the buffer's output node was left floating between the open switches. The off output stack pulled it to about 20 mV, so the nmos halves of the output switches held the whole filter voltage at a gate-source voltage near zero. At ff, 1.14 V, 125 C they leaked 79 nA onto the filter, against about 1 nA for the earlier ladder switches (leakage sweep of the preset bench in plain ngspice, schematic). A longer switch (l=0.26u) made it worse (153 nA), because the kit's longer devices leak more at this bias.

A small nmos follower now holds the output near vdd - 0.6 V while the buffer is off, so both switch types are reverse biased. Over vctrl from 0.3 V to vdd - 0.3 V the leakage is now 1.95 nA at ss_hot, 0.04 nA at tt, 0.10 nA at ff_cold and 2.7 nA at ff, 1.14 V, 125 C. At ss_hot that is about 0.03 ps of static phase offset at 300 uA (preset bench, schematic, run in `build/sim-lf-preset-ss_hot`).
