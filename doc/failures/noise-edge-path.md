# Noise: the edge noise floor first counted nets that do not time the pump

## Symptom

The first reference, detector and divider floor came out at 5.4 ps per edge for the reference path and 1.66 us for the divider (tt, schematic).

## Cause

It took every net of those blocks that switched between the input edge and the pump switch, with each net's jitter from the noise current into it at its crossing over the current that slews it. The list held the detector's lock-window latch, which switches at the same time but does not time the pump, and nodes inside series stacks, such as the middle of a NOR's pull-up, whose slewing current at the crossing was 8 uA, or 39 pA in the swallow counter.

## Fix

The path is traced back from the pump switch gate (or from fb) through the latest switching input of the transistors that drive each net, and only nets that drive a gate are counted. A net that only resistors and capacitors drive ends the path, because the held operating point can't show the capacitive current that slews it. Before that rule the divider path reached the oscillator buffer's gate behind its coupling capacitor and came out at 19.6 ps per edge. In the clean-clone CI run of commit 93ea42c, at tt with the fit of the `model` bench (estimate, schematic), the floor was 0.24 ps per reference edge over 13 nets, 0.23 ps for fb through the detector over 10 nets and 0.51 ps through the divider over 16 nets, from `prp` to `fb`.
