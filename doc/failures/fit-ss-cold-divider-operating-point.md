# Fit: the divider-delay deck found no operating point at ss_cold

## Symptom

At the crossing ss_cold (ss, 1.14 V, −40 °C, worst-case passives, N = 26) the `model` and `loop` benches of `make crossings-loop` both failed in the fit, the model bench at commit 2a24031 and the loop bench with HEAD at dea9ca9. The band search, tuning points, pump, filter and detector runs passed (band 8, vlock 0.5388 V, Kvco −290.8 MHz/V, pump code 0 with 106.6 uA, 96.0 uA of pulse gain). The divider-delay deck then stopped at its first time point. Dynamic gmin, true gmin and source stepping failed, and ngspice ended with "Timestep too small; initial timepoint: trouble with node xbias.drain1". Both benches exited with 1 and gave no figures.

## Cause

The swallow counter with its clock high, as `startup-fit-divider.md` describes for this deck at seven corners. Every node ended as NaN, the bias block's linear resistor ladder among them, so the node that ngspice names is only where its search gave up. In test decks of this run's netlist, not in the repository, the deck converged at once with the swallow counter taken out and its `mc` and `fb` outputs held low. It still failed with the bias block's nodes set by `.nodeset`, or held by `.ic`, at the operating point of the fit's detector deck at the same crossing.

## Fix

Commit f8268d6 holds `pout` low by `.ic` until the transient starts. The two ss_cold benches were rerun at that commit with `signoff sim build/crossings-loop.toml model --corner ss_cold -j 1` and `signoff sim build/crossings-loop.toml loop --corner ss_cold --at nsel=1 -j 1`, as the target runs them. The divider-delay deck passed in both (fb delay 868.0 ps, [26, 26] tank cycles a period), and the loop bench locked. The model bench then failed in the noise estimate (`noise-klu-vanishing-step.md`), and ran to its end at commit 93ea42c. Its bandwidth misses the limit (`model-cold-wcs-bandwidth.md`).
