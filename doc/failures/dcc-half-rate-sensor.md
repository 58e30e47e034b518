# Corrector: a half-rate phase detector, tried and taken out

## Symptom

The NOR/NAND sensor does not correct at ss_hot (`dcc-ss-hot-sensor.md`), so it was replaced by a phase detector whose two flops are set by the rising edges and cleared by one shared reset. Both pulses then rise through the same kind of flop and fall on the same reset, so their difference is the distance between the edges at every corner. With that detector the corrector still ended well away from quadrature, and the whole loop's operating point failed at ff_cold.

The table gives the detector versions that were tried, each as the pulse difference minus 96.15 ps. Every figure comes from a test deck of the sensor alone (ideal 2.6 GHz I and Q through two inverters and 30 fF, Q exactly a quarter period late) on circuits that are not in the repository.

| version | tt | ss_hot | ff_cold | cause of the error |
|---|---|---|---|---|
| full rate, TSPC flops with D tied high, NOR reset | no pulses | no pulses | | the reset loop takes more than the 289 ps from Q rising to the next I rising |
| half rate, a toggled by i, b = a copied at q through a latch | +6 ps | +8 ps | +4 ps | DN narrower than its rise and fall at ss_hot, and the reset gate's later input slowed by the gate switching |
| two inverters between the flops and the reset gate, reset pulse stretched | +2 ps | −8 ps | +1 ps | at ss_hot the reset came after a fell, so the two flops cleared from different states |
| reset through the precharge node only, faster precharge, keeper on it | −0.2 ps | +6 ps | −0.4 ps | a and b came from different flop paths, 5 ps apart at ss_hot |
| a also samples a latch open while q is high, loads of i, q, a and b balanced | −0.3 ps | +1.4 ps | −0.4 ps | the version committed in 8eafebb |

## Cause

With the last version (about 1.0 mV a degree at the OTA input, a 64u/2u OTA pair, 16u/16u load and 16 uA tail) the `qdiv` bench of commit 8eafebb on the extracted divider ended at −1.8 degrees at tt and −6.1 degrees at ss_hot (nominal samples), with `dcc_ctl` still moving 5.2 and 4.7 mV over the last 50 ns. The loop settled on an OTA input of −3 mV at tt and −2.3 mV at ss_hot, so the five-transistor OTA's systematic offset was most of the error. The `loop` bench at ff_cold then found no operating point for its open-loop run ("timestep too small" at the first time point), with the corrector enabled and with it parked, because the detector's static nodes have no defined DC state. The same deck with the NOR/NAND corrector converges at once.

## Fix

None yet. The half-rate detector and the OTA changes were taken out again (commit b8059d8), and the corrector is the NOR/NAND one. A detector of this kind needs a defined DC state on its static nodes and an OTA without a systematic offset before it returns. The rows `iq_phase`, `duty_i` and `duty_q` stay in `signoff/pending`.
