# Oscillator: tank on source-follower gates would not start

The first core put the tank on the gates of an NMOS Colpitts pair with its drains at vdd, C1 from gate to source, and the cross-coupled gm cell at the sources. The differential admittance of that core at 5.1 GHz was only -1.8 to -2.3 mS at 2.5 mA, against 2.84 mS for the coil alone, so it could not start (small-signal admittance in plain ngspice at tt, schematic). The gm cell current reaches the tank only through the C1 to C2 divider, and the Colpitts current returns to vdd.

The paper's core feeds the tank from a centre tap, which the two-terminal coil model does not have. The tank now sits between a PMOS Colpitts pair (gates cross-coupled, C1 from drain to source, C2 and a source resistor to vdd) and the NMOS gm cell, so both pairs carry the same current and both drive the tank. That core gives about -12 mS at tt with 2.7 mA at rest.
