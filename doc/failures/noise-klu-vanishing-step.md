# Noise: transients under KLU stopped on a vanishing step

## Symptom

Two `model` benches of `make crossings-loop` failed in the noise estimate after the fit and the model deck had passed. At ff_hot_low (ff, 1.14 V, 125 °C, best-case passives, commit 2a24031) the oscillator settling run (three copies of the oscillator and its buffer at band 9, 65 ns at 4 ps steps) stopped with "Timestep too small; time = 6.5e-08, timestep = 5e-24" at the internal node of the bias ladder resistor `xbias.xr19` (rppd). At ss_cold (ss, 1.14 V, −40 °C, worst-case passives, commit f8268d6) the detector edge run stopped with "Timestep too small; time = 5.975e-09, timestep = 2.5e-24" at the supply branch, after warnings of a singular matrix at the pump devices' noise nodes. Both benches exited with 1, so they gave no figures, and `jitter_ps` and `flicker_corner_khz` were not estimated there.

## Cause

Each run failed on a step of a few 1e-24 s that was left to land on a breakpoint: the 65 ns stop time at ff_hot_low, and at ss_cold the reference's rising edge at 5.975 ns (0.975 ns plus one 5 ns period). At those commits the noise estimate ran these transients with KLU (`includes(c, "klu")` in `model/noise.py`), and KLU's matrix for such a step was singular. In test decks of the same netlists, not in the repository, both runs failed again at the same point with KLU and ran to their end with the Sparse solver. The settling run also ended cleanly under KLU with its stop moved to 66 ns, so the failure depends on where the time points fall at each corner.

## Fix

Commit 93ea42c runs every transient of the noise estimate on the Sparse solver, and commit 341ab6f ends the settling run a quarter step past its 4 ps grid. With both, the `model` bench ran to its end at both crossings at commit 93ea42c (`signoff sim build/crossings-loop.toml model --corner ss_cold -j 1`, and the same at ff_hot_low, as `make crossings-loop` runs them). It estimated 0.4508 ps of jitter and a 123.5 kHz flicker corner at ss_cold, and 0.3383 ps and 28.3 kHz at ff_hot_low.
