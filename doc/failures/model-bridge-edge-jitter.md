# Model: edge jitter from the analog-to-digital bridges

## Symptom

With a 1 ps step limit, the behavioural loop's phase errors came out on a 1 ps grid (30.5, 29.5, 28.5 ps and so on) and sat at −5.5 ps for the last eight cycles.

## Cause

An `adc_bridge` places its edge on the first time point after the crossing, not at the interpolated crossing. Both the reference and the oscillator edges carry up to one step of this error, and the detector acts on those edges. Two cheaper cures were tried and dropped. A tanh-shaped oscillator output behind an RC, meant to let truncation-error control shorten the step at each edge, gave errors on a 2 ps grid at a 2 ps step limit and worse at 10 ps. XSPICE `d_osc` as the oscillator scattered the errors by several picoseconds once its control voltage moved.

## Fix

The model deck runs with a 0.25 ps step limit (`MAX_STEP` in `model/deck.py`), and every edge that passes an `adc_bridge` needs that limit. The trajectory then agreed within 0.3 ps with a per-cycle charge-impulse calculation of the same pump and filter (a script that is not in the repository), and the run took about 7 s of ngspice CPU.
