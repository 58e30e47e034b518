# Corrector: from a full-rate to a half-rate phase detector

The NOR/NAND sensor (`dcc-ss-hot-sensor.md`) was replaced by a phase detector whose two flops are set by the rising edges and cleared by one shared reset. Both pulses rise through the same kind of flop and fall on the same reset, so their difference is the distance between the edges at every corner. All runs below are plain ngspice on the sensor alone, schematic, with ideal 2.6 GHz I and Q through two inverters and 30 fF, Q exactly a quarter period late. The figure is the pulse difference minus 96.15 ps.

| attempt | tt | ss_hot | ff_cold | cause |
|---|---|---|---|---|
| full rate, TSPC flops with D tied high, NOR reset | no pulses | no pulses | | the reset loop (set, AND, clear, release, precharge) takes more than the 289 ps from Q rising to the next I rising, at tt already |
| half rate, a toggled by i, b = a copied at q through a latch | +6 ps | +8 ps | +4 ps | DN narrower than its rise and fall at ss_hot, and the later input of the reset gate slowed by the gate switching |
| two inverters between the flops and the reset gate, reset pulse stretched | +2 ps | -8 ps | +1 ps | at ss_hot the reset came after a fell, so the two flops cleared from different states |
| reset through the precharge node only, faster precharge, keeper on the precharge node | -0.2 ps | +6 ps | -0.4 ps | a and b came from different flop paths (a fed back its own output), 5 ps apart at ss_hot |
| a also samples a latch (open while q is high), loads of i, q, a and b balanced | -0.3 ps | +1.4 ps | -0.4 ps | kept |

The kept sensor reads about 1.0 mV a degree at the OTA input after the weighting legs. Four extra low legs on each side set the common mode near 0.3 V at tt, within the PMOS pair's range at ss_hot. The sensor's own residual at ss_hot (+1.4 ps, +1.3 degrees) is the largest part of the corrected error there.

In the `qdiv` bench on the extracted divider (commit 8eafebb, nominal, with a 64u/2u OTA pair, 16u/16u load and 16 uA tail) the corrector ended at -1.8 degrees at tt and -6.1 degrees at ss_hot, with `dcc_ctl` still moving 5.2 and 4.7 mV over the last 50 ns (`build/sim-dcc4-tt`, `build/sim-dcc4-ss_hot`). Waveforms of the same bench show the loop settling on an OTA input of -3 mV at tt and -2.3 mV at ss_hot, so the five-transistor OTA's systematic offset, at 1.0 mV a degree, is most of the error.

The loop bench then failed at ff_cold. The open-loop run's operating point did not converge ("timestep too small" at the first time point), with the corrector enabled and also with it parked. The same deck with the NOR/NAND corrector converges at once. The half-rate detector and the OTA changes were therefore taken out again, and the corrector is the NOR/NAND one until the detector's static nodes have a defined DC state. This is open.
