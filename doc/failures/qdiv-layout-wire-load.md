# Drawn divider: wiring stopped it at ss_hot

## Symptom

The first drawing placed all 26 transistors in one row, 140 um long, with each latch output running across most of the row on metal4 next to its own complement. Its extraction gave 33 to 37 fF of wiring on each latch output, 10.6 fF of it between mp and mn, and 16 to 19 fF on each clock line. In the `qdiv_open` bench the extracted divider did not divide at ss_hot (5 mV differential at the I outputs, against 0.34 V for the schematic), and at tt its outputs swung 0.15 V against 0.53 V.

## Cause

The latch outputs' wiring stops the divider, not the clock lines' wiring or the input level. With the wiring capacitors on mp, mn, sp and sn removed from the extracted netlist the divider toggled at ss_hot, with half of them at 93 mV and with 70% at 37 mV, and with only the clock lines' wiring removed it still rested. A drawn and strapped hold device gives its drain 2.4 fF to its source and 2.1 fF to the substrate, mostly from the generator's own drawing (each drain stripe has 1.2 fF to the source stripe beside it and 1.0 fF to the substrate-tie ring), so the two drains on each latch output bring close to half of its wiring with them. These edited netlists and single-device extractions are not in the repository.

## Fix

The block was folded into two rows mirrored about a clock spine, with a quiet track between the lines of every pair, which brought the latch outputs to 19 to 21 fF. The latches then ran on 6 units of tail with wider pairs, and every device with two or more fingers has its drains on the inner stripes, away from its substrate-tie ring. The divider divided at ss_hot but only up to about 5.35 GHz, and the redesign of `qdiv-clock-steering.md` followed. The present cell carries 10.6 to 11.7 fF on each latch output (`doc/datasheet.md`), and in the clean-clone CI run of commit e430890 it divided at all five corners of `signoff/qdiv.toml`, 5.74 GHz included (`qdiv_divides_fast`).
