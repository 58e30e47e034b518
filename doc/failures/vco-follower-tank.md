# Oscillator: tank on source-follower gates would not start

## Symptom

The first core put the tank on the gates of an NMOS Colpitts pair with its drains at vdd, C1 from gate to source, and the cross-coupled gm cell at the sources. Its differential admittance at 5.1 GHz was only −1.8 to −2.3 mS at 2.5 mA, against 2.84 mS of loss for the coil alone, so it could not start (small-signal admittance at tt in a test deck that is not in the repository).

## Cause

The gm cell current reaches the tank only through the C1 to C2 divider, and the Colpitts current returns to vdd.

## Fix

The tank sits between a PMOS Colpitts pair (gates cross-coupled, C1 from drain to source, C2 and a source resistor to vdd) and the NMOS gm cell, so both pairs carry the same current and both drive the tank. The coil has a centre tap for the gm gates (`vco-frequency-creep.md`). That core gave about −12 mS at tt with 2.7 mA at rest in the same kind of test deck. In the clean-clone CI run of commit e430890 the `vco` bench met `vco_low` and `vco_high` at every corner, covering 4.65 to 5.74 GHz.
