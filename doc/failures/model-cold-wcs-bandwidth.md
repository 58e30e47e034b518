# Model: the loop bandwidth falls under 1.5 MHz cold with worst-case passives

## Symptom

At the crossings ff_cold_wcs (ff, 1.26 V, −40 °C) and ss_cold (ss, 1.14 V, −40 °C), both with worst-case passives and N = 26, the `model` bench of `make crossings-loop` gave a loop bandwidth of 1.363 MHz (commit 2a24031) and 1.410 MHz (commits f8268d6 and 93ea42c), under the specification's 1.5 MHz. The phase margins were 65.64 and 66.68 deg. At ff_cold_wcs the model deck's 40-cycle step ended with `model_locked` 0 (last 8 errors −3.89 ± 2.28 ps, trend −0.604 ps a cycle). The `loop` bench locked at both crossings.

## Cause

The pump trim is chosen from the nominal trim currents (150, 200, 250 and 300 uA), as the logic chooses it, but the pump's reference current follows absolute temperature. At both crossings the fitted Kvco put code 0 nearest 50 uA·GHz/V (150 uA gives 47.9 at ff_cold_wcs and 45.0 at ss_cold). At −40 °C with worst-case resistors code 0 gave 107 to 112 uA of DC current and 85 to 96 uA of pulse gain, so the loop ran at 27 to 28 uA·GHz/V. The worst-case R1 (8.75 kΩ) raised the gain by only 9%.

| point | pump code | Kvco (MHz/V) | pulse gain (uA) | R1 (kΩ) | bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 0 | −301.7 | 127.9 | 8.03 | 1.762 |
| ff_cold | 1 | −261.5 | 143.6 | 7.17 | 1.580 |
| ss_cold | 0 | −290.8 | 96.0 | 8.75 | 1.410 |
| ff_cold_wcs | 0 | −318.4 | 85.3 | 8.75 | 1.363 |

The tt and ff_cold figures are from the clean-clone CI run of commit e430890 (`doc/datasheet.md`). At ff_cold the lower Kvco chose code 1, which kept the bandwidth above the limit.

## Fix

Commit 3008d26 takes half the pump's reference current from a vgs-over-rppd reference, so that Icp·R1 stays within about 5% over temperature, with R1 at 5.2 kΩ, and commit b7c0d74 aims the trim at 85 uA·GHz/V (`loop-margin-reachable-trims.md`). The gain benches at commit b7c0d74 (outside CI) gave 2.276 to 2.670 MHz at ss_cold and 1.749 to 2.076 MHz at ff_cold_wcs with N = 26, over every band and trim that the logic can reach there, and 2.688 and 1.658 to 1.973 MHz with N = 25 (`doc/crossings.md`).
