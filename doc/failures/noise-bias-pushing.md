# Noise: bias noise through the quasi-static gm missed half of the pushing

## Symptom

The gm cell bias was first carried to the tank as a drain current change, gm(phase) times the bias noise, with gm from `.noise` of the gm transistor held at each phase of the cycle and weighted with the tank's impulse sensitivity. That gave 356 MHz/V of pushing from the bias node `vb2` of the oscillator as it then was (tt, band 9). A transient with a second copy of that oscillator taking 0.5 uA into `vb2` moved the frequency by −785 MHz/V of the bias change after 60 ns. That oscillator is not in the repository, since its gates now return to the coil's centre tap.

## Cause

A held transistor shows its conductance but not its bias-dependent capacitance, and a bias change moves both.

## Fix

Every slow bias path is taken through a pushing gain measured on the oscillator itself (`model/noise.py`, `doc/noise.md`). The varactor gates and channel bias use the fitted oscillator gain (a gate carries half of it), and the gm gates use a pushed copy in the settling run that takes a DC current into one gate. Current noise of the tank parts still goes through the impulse sensitivity, which the kicks measure with all dynamics in place. In the clean-clone CI run of commit e430890 the estimate gave 0.398, 0.477 and 0.437 ps rms of jitter at tt, ss_hot and ff_cold.
