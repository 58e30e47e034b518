# Filter: preset buffer slowed by its output switch

With the buffer's feedback taken from its own output, C1 charged through the output switch outside the loop. At mid-rail that switch measured about 700 ohm at tt, which adds 19 ns on C1. The 0.2 V step then settled with a time constant near 42 ns and was 20 mV short after 100 ns (plain ngspice, schematic, preset bench).

The buffer now senses C1's plate, so the switch sits inside the loop and adds no time constant on C1. At ss_hot the step was still 2.6 mV short, for two reasons. The input pair (16 um) ran in moderate inversion, with too little gm for its current. A wide n1 switch (48 um pmos) added enough output capacitance to slow the loop. A 64 um pair and a 16 um pmos switch bring the ss_hot error to 0.38 mV, settled within 2 mV after 70 ns. Dropping the output mirrors to 1:3 to save current gave 3.4 mV at ss_hot, so they stay at 1:4. The buffer then drew 0.32 to 0.36 mA while preset was high and none when it was low (preset bench, schematic, runs in `build/sim-lf-preset-<corner>`). C1 has since grown to 64 pF, and the buffer now has a 75 uA tail and 1:6 mirrors (see `lf-varactor-load.md`).
