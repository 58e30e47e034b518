# Fit: the divider-delay deck found no operating point when cold

## Symptom

The fit's divider-delay deck (`divider_deck` in `model/fit.py`, run by the `model` and `loop` benches) stopped at its first time point at seven corners of `make startup`: ss at both supply ends and −40 °C with both passive ends, tt at 1.14 V and −40 °C with best-case passives, and fs at 1.26 V and −40 °C with both passive ends. Dynamic gmin, true gmin and source stepping failed, and ngspice ended with "Timestep too small; initial timepoint: trouble with node xbias.drain1", or ran past the bench's 600 s limit. The first of these corners is the crossing ss_cold of `signoff/crossings.limits.toml`.

## Cause

The swallow counter with its clock high, as in the divider bench (`startup-divider-bench.md`). The deck preset from a settled oscillator starts with its tank balanced, so the prescaler can rest with `pout` high. In a test deck of the same netlist at ss, 1.14 V and −40 °C, not in the repository, the deck converged with the counter's clock held low, with `mc` held by a source, or with the frequency counter left out. Node sets on the bias block's inner nodes and its outputs, taken from the bias block alone at the end of a supply ramp at that corner, did not help. A 1 Tohm shunt on every node with dynamic gmin stepping passed six of the seven corners and not the seventh, and it failed at tt, 1.26 V and −40 °C with best-case passives, where the deck had passed without it.

## Fix

`prescaler_start()` in `model/fit.py` gives `.ic v(pout)=0`, which holds the prescaler output low while the operating point is found and releases it at the first time point. The fit's divider deck, the noise estimate's divider deck (`model/noise.py`) and the whole-loop decks of the in-lock run (`benches/loop.py`) take it from there. The circuit is unchanged.

`make startup` at commit f8268d6 started the fit's divider deck at all 40 corners (`start_fit_divider = 1`). The `model` bench at tt gave the same fitted figures as before (`doc/startup.md`).
