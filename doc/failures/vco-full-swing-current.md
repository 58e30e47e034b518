# Oscillator: supply current grew 40% at full swing

With a 52 ohm source resistor on the Colpitts pair, the oscillator drew 2.9 mA at rest but 4.2 to 4.6 mA while oscillating at tt, 5.0 to 5.5 mW against a budget of about 4 mW (transient in plain ngspice, schematic). With no tail source, the pairs rectify the nearly rail-to-rail swing. Lowering the gm cell bias cut the start-up margin much faster than the power.

The source resistors are now about 160 ohm (rppd w=10u l=6u), bypassed by C2 at the oscillation frequency, so they hold down the average current at full swing and leave the small-signal gm at start-up nearly unchanged. Power at tt is now 3.9 to 4.2 mW across the bands.
