# Pump: enable latch left the DC bench undefined

## Symptom

A latch on `cp_en` that was open only while neither up nor dn was high, so that an enable edge could never cut a pulse, was tried in the pump. The `cp` bench then stopped with "up branch gave no current" at every corner.

## Cause

The bench holds up high in a DC sweep, which closes the latch, and the operating point settled with the latch in its disabled state.

## Fix

The latch was dropped, and `cp_en` enters each branch through the same NAND gate. An enable edge halfway through a pulse at the static phase offset cuts the up and dn pulses alike, so the vctrl step of that cycle differs from a normal cycle's by under 0.01 mV. In the clean-clone CI run of commit 93ea42c the `pfdcp` bench (schematic) printed `enable_kick_pulse_mv` of −0.001, +0.001 and −0.001 mV at tt, ss_hot and ff_cold.
