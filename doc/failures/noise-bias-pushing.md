# Noise: bias noise through the quasi-static gm missed half of the pushing

The gm cell bias was first carried to the tank as a drain current change, gm(phase) times the bias noise, with gm from `.noise` of the gm transistor held at each phase of the cycle, weighted with the tank's impulse sensitivity. That gave 356 MHz/V of pushing from the bias node `vb2` of the oscillator as it then was (tt, band 9). A transient with a second copy of the oscillator that took 0.5 uA into `vb2` moved the frequency by -785 MHz/V of the bias change after 60 ns (plain ngspice, schematic). A held transistor shows its conductance but not its bias-dependent capacitance, and a bias change moves both.

Every slow bias path is therefore taken through a pushing gain measured on the oscillator itself. The varactor gates and channel bias use the fitted oscillator gain (a gate carries half of it), and the gm gates use a pushed copy in the settling run that takes a DC current into one gate. Current noise of the tank parts still goes through the impulse sensitivity, which the kicks measure with all dynamics in place.
