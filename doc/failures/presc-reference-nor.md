# Reference-input NOR latch too slow

Symptom: the first prescaler, with a NOR of qa and qb against a mid-level reference in its
master latches, failed above 4 GHz at ss_hot in both moduli (core transient with an ideal
clock, ss_hot).

Cause: each input then switched only 0.175 V against the reference, half the normal input,
so the latch gain fell below what the loop needs.

Fix: the master latches take qa differentially and add one force-low device (qb in the first
master, mcb in the second) twice as wide as a data device. Divide-by-2 then runs on plain
differential latches.
