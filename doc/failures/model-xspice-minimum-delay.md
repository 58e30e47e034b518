# Model: XSPICE delays below 1 ps

## Symptom

The first fitted model deck started 0.96 ps later than asked (fb 30.96 ps late for a 30 ps start).

## Cause

XSPICE takes 1 ps for any shorter delay. The oscillator's `adc_bridge` had a 0.1 ps delay, but its output edges came 1.0 ps after the first time point past each crossing, and the flip-flops' 0.1 ps rise and fall delays moved the detector by the same amount.

## Fix

Every short delay in `model/deck.py` is 1 ps, and the fitted delays are set less them: the divider delay less the bridge delay and half the 0.25 ps step limit, and the detector delays less the flip-flop output delay. The deck checks that its first phase error lies within 0.5 ps of the start that it was given, and `tests/test_model_deck.py` holds the detector delays to 0.01 ps.
