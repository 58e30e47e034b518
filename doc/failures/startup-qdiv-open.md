# Open divider bench: no operating point at sf, 1.14 V and −40 °C

## Symptom

`make startup` stopped the open divider bench (`benches/qdiv_open.sp`, extracted divider with its output buffers) at its first operating point at sf, 1.14 V and −40 °C with best-case passives. ngspice reported singular matrices on the bias ladder and on the divider's `vtop` during gmin stepping, then failed gmin and source stepping and ended with "Timestep too small; initial timepoint: trouble with node xbias.drain1". The bench passed at the other 39 corners.

## Cause

Not isolated beyond the solver. The singular matrices show nodes whose only DC path during the search is gmin. In test decks of the same netlist, not in the repository, a clock that starts at its peak instead of its midpoint and dynamic gmin stepping did not help, and a 1 Tohm shunt on every node did.

## Fix

The bench sets `.option rshunt=1e12`, as the divider bench does, which gives every node a DC path. At 1 pA per volt the shunt is far below every current that the bench measures.

`make startup` at commit f8268d6 started the open divider bench at all 40 corners (`start_qdiv_open = 1`).
