# Pump: enable latch left the DC bench undefined

A latch was tried on cp_en that was open only while neither up nor dn was high, so that the enable edge could never cut a pulse. The cp bench then stopped with "up branch gave no current" at every corner. It holds up high in a DC sweep, which closes the latch, and the operating point settled with the latch at the disabled state.

The latch was dropped. The pfdcp bench shows that at the static phase offset an enable edge halfway through a pulse cuts the up and dn pulses alike, so the vctrl step of that cycle differs from a normal cycle's by under 0.01 mV (enable_kick_pulse_mv, pfdcp bench, all corners). cp_en now enters each branch through the same NAND gate.
