# Swallow counter: modulus control outside its window

## Symptom

With the new swallow flag, N = 26 still read 25 at ss_hot and 5.74 GHz while mc went through its two buffer inverters. With mc unbuffered and the converter moved to the first master's output to gain half a period, it read 26 there but 27 at ff_cold and 5.0 GHz. These counts come from test decks of the prescaler, vcobuf and counters that are not in the repository.

## Cause

A change of mc acts on the next decision whose window is still open. In divide-by-2 these windows close about 50 ps (ss_hot, 5.74 GHz), 90 ps (tt, 5.0 GHz) and 130 ps (ff_cold, 5.0 GHz) after qa rises, and again two input periods later, as an ideal mc edge stepped across a period showed. So mc must change after the first of these and before the second. Taken from the master, `pout` led by half a period, and mc arrived 112 ps after qa rose at ff_cold, inside the window of the current decision. With the two buffer inverters and the converter on qa, mc arrived 465 ps after qa at ss_hot, past the second window.

## Fix

The converter takes qa again, and mc comes straight from a doubled TSPC register. In the same test decks mc then arrived about 200 ps (ff_cold, 5.0 GHz) to 345 ps (ss_hot, 5.74 GHz) after qa rose, about 70 ps and 50 ps inside the window at the two ends. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner, and its 5.0 and 5.2 GHz runs read the same counts.
