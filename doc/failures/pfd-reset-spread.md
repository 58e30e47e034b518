# Detector: reset pulse spread beyond 150 to 250 ps

## Symptom

The first detector gave a reset pulse of 151 ps at ff_cold, 199 ps at tt and 271 ps at ss_hot (`pfd` bench on that circuit, which is not in the repository), outside the 150 to 250 ps window at ss_hot.

## Cause

Only about 31 ps of the 199 ps came from the reset RC. The rest was gates, 40 ps through the reset NAND and 128 ps from `rstb` to the fall of q, because the slave could not clear until its master had disarmed and q fell through a 1 um pull-down. Gate delays grow by about 1.36 at ss_hot and shrink to about 0.72 at ff_cold, so a longer RC alone cannot bring both ends inside the window. A trial that kept the NAND and drove an rhigh and cap_cmim RC into a NAND-type reset gate gave 252, 334 and 436 ps (ff_cold, tt, ss_hot), because the reset gate tripped only once its input reached about 0.79 V and the flip-flop still took 80 to 150 ps to clear.

## Fix

The reset request comes from a NOR of the two slave nodes, one stage ahead of q. It drives an rhigh resistor (about 3.9 kohm) into a pmos gate capacitor, and a low-tripping inverter drives `rstb`. rhigh loses about 20% of its resistance at 125 °C, which nearly cancels its wcs corner, and a gate capacitor spreads less than cap_cmim, so the RC part of the delay moves by only about +9% and −17% over the corners. The slave's reset pmos is 8 um and its q pull-down 3 um. Two small nmos devices empty the RC node as soon as either slave clears, so the release stays fast. The NOR's stacks are 1.5 um, because 3 um stacks loaded the weakly held slave nodes enough that a simultaneous pair of edges reset about 8 ps later than a staggered pair at ss_hot, and the bench then reported a 50 ps dead zone.

`signoff sim signoff/pll.toml pfd --corner tt,ss_hot,ff_cold` at commit dea9ca9 gives:

| corner | reset_ps | net width over skew at 5 ps | dead_zone_ps | pe_set_ok | gate_skew_ps |
|---|---|---|---|---|---|
| tt | 201.3 | 1.09 | 0 | 1 | 10.7 |
| ss_hot | 239.6 | 1.15 | 0 | 1 | 13.7 |
| ff_cold | 160.6 | 1.07 | 0 | 1 | 7.7 |
