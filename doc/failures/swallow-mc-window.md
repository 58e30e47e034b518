# Modulus control outside its window

Symptom: with the new swallow flag, N = 26 still read 25 at ss_hot and 5.74 GHz while mc went through its two buffer inverters. With mc unbuffered and the converter moved to the first master's output to gain half a period, it read 26 there but 27 at ff_cold and 5.0 GHz (plain ngspice, prescaler, vcobuf and counters, schematic).

Cause: a change of mc acts on the next decision whose window is still open. In divide-by-2 these windows close about 50 ps (ss_hot, 5.74 GHz), 90 ps (tt, 5.0 GHz) and 130 ps (ff_cold, 5.0 GHz) after qa rises, and again two input periods later, as an ideal mc edge stepped across a period showed. So mc must change after the first of these and before the second. Taken from the master, pout led by half a period, and mc arrived 112 ps after qa rose at ff_cold, inside the window of the current decision. With the two buffer inverters and the converter on qa, mc arrived 465 ps after qa at ss_hot, past the second window.

Fix: the converter takes qa again and mc comes straight from a doubled TSPC register. mc then arrives about 200 ps (ff_cold, 5.0 GHz) to 345 ps (ss_hot, 5.74 GHz) after qa rises, about 70 ps and 50 ps inside the window at the two ends.
