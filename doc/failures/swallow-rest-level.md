# Swallow counter: no operating point when fast and hot

Symptom: at the crossing ff_hot_low (ff, 1.14 V, 125 C, best-case passives) the divider bench stopped at its first operating point. Dynamic gmin, true gmin and source stepping failed, the transient operating point ended with "timestep too small", and every node came out as NaN, the bias block's `nsource` among them (divider bench, crossings configuration, schematic).

Cause: the bias block is not at fault. Alone at that corner, with the bench's own loads, its operating point converged at once, with `nsource` at 84 mV and `vcml` at 0.606 V (plain ngspice, schematic). In the divider deck the oscillator stand-in is balanced at DC, so `pout` rests low, and every swallow flip-flop then has its clock low. In that phase the TSPC output stage has neither device on, so leakage alone sets the output. The swallow counter alone at that corner rested with q1 at 0.88 V, x at 0.37 V and mc at 0.89 V, so the modulus input of the prescaler sat near mid-rail. With the loop from `pout` through the counter and mc back to the prescaler closed, the search failed at 105 C and 125 C and converged at 85 C (ff, 1.14 V). It converged at 105 C and 125 C with `pout` cut from the counter, or with `vcml` held by a source in place of the replica loop. A pull-down on mc alone converged at 125 C and still failed at 105 C (plain ngspice operating points of the bench's netlist).

Fix: each swallow flip-flop sinks a fraction of a microamp from its output through a narrow device (w=0.15u l=2u), which mirrors a rest bias set by a long PMOS into a diode in the counter. With the clock stopped the outputs then rest low, and mc rests low, which selects divide-by-2. At ff, 1.14 V the bench's operating point converged at 105 C and 125 C, with mc at 9 and 18 mV.

A first version used a long pull-down with its gate at vdd (w=0.15u l=20u) on each output. It passed at ff_hot_low, but its channel loaded the outputs: at ss_hot_bcs the fb delay grew from 886 to 960 ps and N = 26 counted 25, and at ss_cold the operating point of the 5.2 GHz run failed. The mirrored device has a tenth of that gate area and sinks 0.16 to 0.47 uA from mid-rail over the corners (plain ngspice operating points), and the fb delays below match the earlier ones within 1 ps.

| corner | count_n25 | count_n26 | fb delay (ps) | swallow current (mA) | smallest latch swing (V) |
|---|---|---|---|---|---|
| ff_hot_low | 25 | 26 | 636 | 0.272 | 0.431 |
| ss_hot_bcs | 25 | 26 | 887 | 0.247 | 0.398 |
| ss_cold | 25 | 26 | 868 | 0.251 | 0.455 |
| ff_cold_wcs | 25 | 26 | 543 | 0.296 | 0.538 |
| tt | 25 | 26 | 676 | 0.272 | 0.501 |
| ss_hot | 25 | 26 | 910 | 0.245 | 0.407 |
| ff_cold | 25 | 26 | 520 | 0.296 | 0.559 |

The figures are from the divider bench on the schematic, the crossings from `signoff/crossings.toml` and the main corners from `signoff/pll.toml`. At ff_hot_low each of the three runs reached its operating point by source stepping after both gmin searches failed.
