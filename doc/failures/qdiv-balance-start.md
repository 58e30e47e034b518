# Quadrature divider: a noiseless run can rest at the balance point

## Symptom

A transient of the symmetric divider can start with both latches at their balance point and stay there, so the outputs never toggle.

## Cause

ngspice transients carry no device noise, and a symmetric divider has nothing to push it off balance. An `.ic` on the divider outputs looked like the simplest cure, but ngspice 45 with the kit's PSP models crashed (segmentation fault, no message) on any `.ic` line in the divider decks of that time, and `.nodeset` did the same.

## Fix

The divider's benches first kicked the master output with a 100 uA current pulse for 0.5 ns. The divider now needs no kick, because its master hold device `xmmh1` is drawn 20 nm wider than `xmmh2`, so it leaves its balance point at power-up in a defined direction. The `qdiv` and `qdiv_open` benches apply no start-up current and fail when an output does not swing. In the clean-clone CI run of commit e430890 `qdiv_divides_fast` was 1 at all five corners of `signoff/qdiv.toml`.
