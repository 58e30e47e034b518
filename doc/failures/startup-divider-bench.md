# Divider bench: no operating point with the prescaler output high

## Symptom

`make startup` stopped the divider bench (`benches/divider.sp`) at its first operating point at six corners: tt with 1.14 V and 1.26 V at −40 °C, and fs with 1.26 V at 125 °C, each with both passive ends. Dynamic gmin, true gmin and source stepping failed, and the transient operating point ended with "Timestep too small" and every node at NaN. ngspice named `xbias.drain1`, `xbias.tail_ref` or `xpresc.mcb`, and at tt, 1.14 V, −40 °C with best-case passives the search ran past the bench's 600 s limit. The bench's own `gminsteps=1 rshunt=1e12` was in place.

## Cause

The swallow counter, not the bias block. In test decks of the same netlist, not in the repository, the deck converged with the counter's clock input held low or with `mc` held by a source, and it failed with the clock held at vdd. Node sets on the bias block's inner nodes from its own supply ramp, `vcml` held by a source, and linear resistors in place of every rppd did not help.

At the operating point the oscillator stand-in sits at its midpoint, so the prescaler's clock is balanced and its first latch pair rests near balance. At these corners `pout` then rests high. With their clock high the TSPC flip-flops of the swallow counter leave `x` (with `d` low) and `y` (with `x` low) with no path but leakage. At −40 °C that leakage lies far below gmin, and at fs and 125 °C the fast NMOS leakage works against slow PMOS devices, so the search has no usable level for those nodes.

## Fix

The bench starts `pout` low with `.ic v(pout)=0`. The node is held only while the operating point is found and is released at the first time point, and the stand-in's first half cycle sets the prescaler's state as before. With the clock low every flip-flop is in its precharge phase, where only `o` floats and its rest pull-down holds it. The circuit is unchanged.

`make startup` at commit f8268d6 started the divider bench at all 40 corners (`start_divider = 1`).
