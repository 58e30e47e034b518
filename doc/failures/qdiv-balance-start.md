# Quadrature divider: a noiseless run can rest at the balance point

ngspice transients carry no device noise, and the divider is symmetric, so a run can start with both latches at their balance point and stay there. The quad bench kicks the master output with a 100 uA current pulse for 0.5 ns at the start.

An `.ic` on the divider outputs looked like the simpler fix, but ngspice 45 with the kit's PSP models crashed (segmentation fault, no message) on any `.ic` line in these decks, and `.nodeset` did the same. Note that the top-level loop deck has the same hazard.
