# Model: the varactor network takes the phase margin below 55 degrees

## Symptom

With the filter of that time (R1, C1 and C2 = 1.81 pF), the fitted `model` bench at tt (N = 26, schematic) gave 2.44 MHz and 44.3 degrees of phase margin once every load on vctrl was counted, against 2.94 MHz and 61.7 degrees for R1, C1 and C2 alone. The model deck's 30 ps phase step agreed. It crossed zero near cycle 18 and overshot to about −17 ps, a 57% overshoot.

## Cause

The two 1.1 pF coupling capacitors and the varactors behind the gate resistors reach vctrl as 2.63 pF in series with 1.1 kohm (AC fit at the oscillator's operating point), on top of C2 and 0.18 pF of pump and wire. At the crossover this capacitance acts in parallel with C2, so C1/C2 falls from 15 to about 6 and the third pole moves down next to the crossover. The lag of the gate resistors adds only a few degrees.

## Fix

The filter is sized around the varactor load, with the network as most of the pole capacitance (`lf-varactor-load.md`), and the linear loop in `model/linear.py` takes the loads (`c_node`, `varactor_r`, `varactor_c`) from the fit, so `phase_margin_deg` shows the effect of any such change. In the clean-clone CI run of commit e430890, with R1 = 8.0 kohm, C1 = 80 pF and C2 = 0.3 pF, the rows `bandwidth` and `phase_margin` were 1.762, 2.592 and 1.580 MHz and 64.8, 56.8 and 66.6 degrees at tt, ss_hot and ff_cold.
