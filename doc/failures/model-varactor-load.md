# Model: the varactor network takes the phase margin below 55 degrees

The fitted model bench at tt (N = 26, schematic, run `build/sim-model-model-tt`) gives 2.44 MHz and 44.3 degrees of phase margin once every load on vctrl is counted, against 2.94 MHz and 61.7 degrees for R1, C1 and C2 alone. The model deck's 30 ps phase step agrees. It crosses zero near cycle 18 and overshoots to about -17 ps, a 57% overshoot.

The cause is the oscillator's varactor input. The two 1.1 pF coupling capacitors and the varactors behind the gate resistors reach vctrl as 2.63 pF in series with 1.1 kohm (AC fit at the oscillator's operating point), on top of C2 = 1.81 pF and 0.18 pF of pump and wire. At the crossover this capacitance acts in parallel with C2, so C1/C2 falls from 15 to about 6 and the third pole moves down next to the crossover. The lag of the gate resistors adds only a few degrees.

The filter was then resized around the varactor load (R1 7.0 kohm, C1 64 pF, C2 0.3 pF). The model bench with that filter gives 1.59 MHz and 63.7 degrees at tt, 2.45 MHz and 58.8 degrees at ss_hot, and 1.42 MHz and 63.0 degrees at ff_cold (runs `build/sim-model-model-<corner>`, schematic), so the bandwidth now falls short at ff_cold. The linear loop in `model/linear.py` takes the loads (`c_node`, `varactor_r`, `varactor_c`) from the fit, so `phase_margin_deg` shows the effect of any such change.
