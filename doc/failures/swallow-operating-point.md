# Divider bench: operating point ended in NaN

## Symptom

After the prescaler and counter changes the `divider` bench stopped at tt with "Transient op failed, timestep too small" and NaN node voltages, although the same netlist converged at ss_hot and ff_cold. Small edits (a load resistor 11.38 um instead of 11.4 um long, or leaving out fcount) made it converge or fail again. The 5.2 GHz run, whose search started from the end of the previous run, failed the same way.

## Cause

The TSPC stages leave nodes floating while pin or q1 is static, and the 20 fixed gmin steps of the bench ended in NaN before source stepping could help.

## Fix

The bench uses dynamic gmin stepping (`gminsteps=1`) and a 1 Tohm shunt on every node, and resets the circuit before each later run. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml divider --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9 reach their operating points at all seven corners.
