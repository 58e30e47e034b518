# Model: the varactor network takes the phase margin below 55 degrees

The fitted model bench at tt (N = 26, schematic, run `build/sim-model-model-tt`) gives 2.44 MHz and 44.3 degrees of phase margin once every load on vctrl is counted, against 2.94 MHz and 61.7 degrees for R1, C1 and C2 alone. The model deck's 30 ps phase step agrees. It crosses zero near cycle 18 and overshoots to about -17 ps, a 57% overshoot.

The cause is the oscillator's varactor input. The two 1.1 pF coupling capacitors and the varactors behind the gate resistors reach vctrl as 2.63 pF in series with 1.1 kohm (AC fit at the oscillator's operating point), on top of C2 = 1.81 pF and 0.18 pF of pump and wire. At the crossover this capacitance acts in parallel with C2, so C1/C2 falls from 15 to about 6 and the third pole moves down next to the crossover. The lag of the gate resistors adds only a few degrees.

The fix belongs to the filter and the oscillator, not the model. The filter must be designed with the varactor network as part of C2, for example with a smaller C2 and a larger C1, or with less coupling capacitance at the varactor. The linear loop in `model/linear.py` now takes the loads (`c_node`, `varactor_r`, `varactor_c`) from the fit, so `phase_margin_deg` shows the effect of any such change.
