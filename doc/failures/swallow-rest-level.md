# Swallow counter: no operating point when fast and hot

## Symptom

At the crossing ff_hot_low (ff, 1.14 V, 125 °C, best-case passives) the `divider` bench of `signoff/crossings.toml` stopped at its first operating point. Dynamic gmin, true gmin and source stepping failed, the transient operating point ended with "timestep too small", and every node came out as NaN, the bias block's `nsource` among them.

## Cause

In the divider deck the oscillator stand-in is balanced at DC, so `pout` rests low and every swallow flip-flop has its clock low. In that phase the TSPC output stage has neither device on, so leakage alone sets the output. The counter alone at that corner rested with q1 at 0.88 V, x at 0.37 V and mc at 0.89 V, so the prescaler's modulus input sat near mid-rail. With the loop from `pout` through the counter and mc back to the prescaler closed, the search failed at 105 and 125 °C and converged at 85 °C. It converged with `pout` cut from the counter, or with `vcml` held by a source in place of the replica loop, and the bias block alone converged at once. A pull-down on mc alone converged at 125 °C and still failed at 105 °C. These operating points come from test decks of the bench's netlist that are not in the repository.

## Fix

Each swallow flip-flop sinks a fraction of a microamp from its output through a narrow device (w=0.15u l=2u), which mirrors a rest bias set by a long PMOS into a diode in the counter. With the clock stopped the outputs rest low, and mc rests low, which selects divide-by-2. A first version with a long pull-down (w=0.15u l=20u, gate at vdd) on each output passed at ff_hot_low, but its channel loaded the outputs, so at ss_hot_bcs the fb delay grew from 886 to 960 ps and N = 26 counted 25, and at ss_cold the operating point of the 5.2 GHz run failed. The mirrored device has a tenth of that gate area.

`signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml divider --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9 give:

| corner | count_n25 | count_n26 | fb_delay_ps | swallow_ma | swing_v (smallest latch swing) |
|---|---|---|---|---|---|
| tt | 25 | 26 | 676 | 0.272 | 0.501 |
| ss_hot | 25 | 26 | 910 | 0.245 | 0.407 |
| ff_cold | 25 | 26 | 520 | 0.296 | 0.559 |
| ss_cold | 25 | 26 | 868 | 0.251 | 0.455 |
| ff_hot_low | 25 | 26 | 636 | 0.272 | 0.431 |
| ss_hot_bcs | 25 | 26 | 887 | 0.247 | 0.398 |
| ff_cold_wcs | 25 | 26 | 543 | 0.296 | 0.538 |

At ff_hot_low each of the bench's three runs still reaches its operating point only by source stepping, after both gmin searches fail.
