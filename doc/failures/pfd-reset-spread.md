# Detector: reset pulse spread beyond 150 to 250 ps

The first detector gave a reset pulse of 151 ps at ff_cold, 199 ps at tt and 271 ps at ss_hot (pfd bench, schematic, runs build/sim-pfdcp-pfd, sim-pfdcp-pfd-ss_hot and a scratch run at ff_cold on the netlist before this change). Only about 31 ps of the 199 ps came from the reset RC. The rest was gates: 40 ps through the reset NAND, and 128 ps from rstb to the fall of q, because the slave could not clear until its master had disarmed and q fell through a 1 um pulldown. Gate delays grow by about 1.36 at ss_hot and shrink to about 0.72 at ff_cold, so a longer RC alone cannot bring both ends inside the window.

A first attempt kept the NAND and drove an rhigh and cap_cmim RC into a NAND-type reset gate. The pulse came out at 252, 334 and 436 ps (ff_cold, tt, ss_hot, scratch transient with the pump as load), because the reset gate only tripped once its input reached about 0.79 V and the flip-flop still took 80 to 150 ps to clear.

The reset request now comes from a NOR of the two slave nodes, one stage ahead of q. It drives an rhigh resistor (about 3.9 kohm) into a pmos gate capacitor, and a low-tripping inverter drives rstb. rhigh loses about 20% of its resistance at 125 C, which nearly cancels its wcs corner, and a gate capacitor spreads less than cap_cmim, so the RC part of the delay moves by only about +9% and -17% over the corners. The slave's reset pmos is 8 um and its q pulldown 3 um. Two small nmos devices empty the RC node as soon as either slave clears, so the release stays fast.

A NOR with 3 um stacks loaded the weakly held slave nodes enough that a simultaneous pair of edges reset about 8 ps later than a staggered pair at ss_hot. The net width then grew 1.2 to 1.25 times as fast as the skew near zero, and the pfd bench reported a 50 ps dead zone. The stacks are now 1.5 um, which gives 1.15 at ss_hot, 1.09 at tt and 1.07 at ff_cold (5 ps of skew).

The pulse is now 161 ps at ff_cold, 201 ps at tt and 240 ps at ss_hot (pfd bench, schematic, runs build/sim-pfdcp-final-pfd-*), with pe_set_ok 1 and no dead zone at every corner.
