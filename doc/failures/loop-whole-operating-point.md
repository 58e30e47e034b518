# Loop: the whole loop's operating point failed after a trim

## Symptom

At ff_cold (N = 26, `loop` bench, schematic) the in-lock run's second open-loop deck stopped at its operating point. Gmin stepping and source stepping both failed, and ngspice reported trouble at the coil's substrate node. The first deck of the same run had converged from a preset that differed by a few millivolts. Later, with the redrawn divider, the first open-loop deck at tt with N = 25 failed the same way, and ngspice's transient operating point ran for more than 20 CPU minutes, while the other three points converged.

## Cause

The preset held the coil's centre tap as well as both tank ends, and the coil joins the three through 1.37 ohm and two inductors, which are shorts at DC. More DC iterations (`itl1=500`) did not help, and a 1e12 ohm shunt on every node let the failing deck converge but made the deck that had converged fail. In the second case the corrector's output `dcc_ctl`, an integrator's output with no DC level of its own, left the operating point ill-conditioned with the tank and filter nodes held.

## Fix

The centre tap is left to the operating point. Both ff_cold decks and the tt decks then converged, and the first ff_cold deck took 21 s instead of about 100 s. The tank ends stay held, because a tank started from its DC operating point moved vctrl by 23 mV and the open-loop frequency by 26 MHz in 20 ns. Every whole-loop deck also starts `dcc_ctl` at vdd/2 by `.ic`, the level at which the corrector parks, and the corrector runs from there. The failing tt deck then converged after dynamic gmin stepping. In the clean-clone CI run of commit e430890 every point of the `loop` bench converged and locked.
