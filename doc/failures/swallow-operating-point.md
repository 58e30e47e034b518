# Divider bench operating point ended in NaN

Symptom: after the prescaler and counter changes the divider bench stopped at tt with "Transient op failed, timestep too small" and NaN node voltages, although the same netlist converged at ss_hot and ff_cold. Small edits (a load resistor 11.38 um instead of 11.4 um long, or leaving out fcount) made it converge or fail again. The 5.2 GHz run, whose search started from the end of the previous run, failed the same way (divider bench, tt).

Cause: the TSPC stages leave nodes floating while pin or q1 is static, and the 20 fixed gmin steps of the bench ended in NaN before source stepping could help.

Fix: the bench uses dynamic gmin stepping (gminsteps=1) and a 1 Tohm shunt on every node, and resets the circuit before each later run. The operating point then converged for four divider variants at the three corners with nsel low and high.
