# Oscillator: frequency creeps for tens of nanoseconds after start

After a start-up kick the amplitude settles within 2 ns, but the frequency kept moving for about 60 ns (5.105 GHz at 2 ns, 5.112 GHz at 75 ns and still rising, tt, band 9, transient in plain ngspice, schematic). The tank's common-mode level shifts once the pairs rectify, and the shift reaches the gm cell gates and the varactor gates through their coupling capacitors, which first relaxed through 21 kohm, and the varactor channel node, which only a 31 kohm resistor could pull down.

The gate resistors are now about 4.4 kohm and `vvar` comes from a divider of about 5 kohm, so it recovers within a few nanoseconds. What is left follows the gm cell bias and takes about 40 ns: from 5 ns to 45 ns the frequency of band 9 at vctrl = 0.6 V moves +11 MHz at tt, +29 MHz at ss_hot and -16 MHz at ff_cold (transients in plain ngspice, schematic, vcobuf as load). The vco bench still times 10 cycles from 3.8 ns to stay under 3 CPU minutes a corner, so its frequencies carry that offset, while its overlap and gain figures compare points taken alike. A band table for presetting the loop should come from runs that settle for 45 ns.
