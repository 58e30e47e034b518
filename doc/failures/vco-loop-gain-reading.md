# Oscillator: the loop read the gain a third low

## Symptom

At tt the first closed loop took −165 MHz/V for band 5, while the `vco` bench gave −279 MHz/V for band 9 at vmid.

## Cause

The loop read the gain from runs at vmid ± 0.1 V that started from a state settled at vmid on band 8, `va` and `vb` included, and timed the cycles from 6 to 12 ns. The varactor gates then still had to move 0.1 V through 4.4 kohm with a time constant of 6.5 ns, so the window saw about two thirds of the step. In test decks that are not in the repository, that method gave −165.3 MHz/V on the old schematic, and the same two points run from rest for 50 ns gave −254.2 MHz/V. The band explains the rest of the gap. Band 5 has more of the bank switched in, so the varactor is a smaller share of the tank capacitance than in band 9.

## Fix

The settled figure is the one that the loop sees, because the 3.3 ns pole of the varactor gates now lies far above the loop bandwidth. The `vco` bench prints the gain at the band and vctrl that hold each target, read from rest at vctrl ± 0.05 V after the oscillator has settled, and the model fit reads Kvco after vctrl and the varactor gates settle.

| corner | N = 26 band, vctrl | `kvco_n26_mhz_per_v` | N = 25 band, vctrl | `kvco_n25_mhz_per_v` |
|---|---|---|---|---|
| tt | 9, 0.635 V | −306.2 | 5, 0.574 V | −266.8 |
| ss_hot | 9, 0.619 V | −344.0 | 5, 0.458 V | −266.3 |
| ff_cold | 10, 0.550 V | −259.0 | 6, 0.593 V | −243.9 |

These are `vco` bench figures on the schematic from the clean-clone CI run of commit 93ea42c (`doc/datasheet.md` gives the tt pair). A gain read from a preset state must start from a state settled at the same vctrl, or wait at least 20 ns. With the faster gates the old preset method still read −246.6 against −269.2 MHz/V for band 5 at vmid ± 0.1 V at tt, in a test deck that is not in the repository.
