# Oscillator: supply current grew 40% at full swing

## Symptom

With a 52 ohm source resistor on the Colpitts pair, the oscillator drew 2.9 mA at rest but 4.2 to 4.6 mA while oscillating at tt, 5.0 to 5.5 mW against a budget of about 4 mW (transient in a test deck that is not in the repository, on the oscillator as it then was).

## Cause

With no tail source, the pairs rectify the nearly rail-to-rail swing. Lowering the gm cell bias cut the start-up margin much faster than the power.

## Fix

The source resistors are larger and bypassed by C2 at the oscillation frequency, so they hold down the average current at full swing and leave the small-signal gm at start-up nearly unchanged. They were first 160 ohm of rppd and are now 195 ohm of rhigh, whose fall with temperature also keeps the band (`vco-centre-tap-temperature.md`). In the clean-clone CI run of commit e430890 the `vco` bench gave 3.66 mW at tt.
