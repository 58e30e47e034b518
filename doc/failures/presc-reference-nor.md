# Prescaler: reference-input NOR latch too slow

## Symptom

The first prescaler, with a NOR of qa and qb against a mid-level reference in its master latches, failed above 4 GHz at ss_hot in both moduli (a test deck of that core with an ideal clock, which is not in the repository).

## Cause

Each input then switched only 0.175 V against the reference, half the normal input, so the latch gain fell below what the loop needs.

## Fix

The master latches take qa differentially and add one force-low device (qb in the first master, mcb in the second) twice as wide as a data device. Divide-by-2 then runs on plain differential latches. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner.
