# Oscillator: one wide rfmode varactor had a Q near 2

## Symptom

A single sg13_lv_nmos varactor of w=100u, ng=100, l=0.26u with rfmode=1 showed a Q of 1.9 at 4.7 GHz in inversion, where a w=4u device of the same fingers shows 26. With it the tank loss at band 0 rose from 3.5 mS at vctrl = 0.3 V to 5.2 mS at 0.9 V, and the start-up margin at ss_hot, band 0, vctrl = 0.9 V fell to 1.8 (small-signal admittance in test decks that are not in the repository).

## Cause

The kit's rf model adds a fixed gate resistance (rgo = 40 ohm) to every instance, whatever its width.

## Fix

The varactor is twelve instances of w=8u, ng=4 on each side (`vco_var`), with a Q of 15 to 21 in the same test decks. The start-up margin at ss_hot, band 0, vctrl = vdd − 0.3 V was then 2.0, and it is nearer 1.5 since the centre-tap bias (`vco-frequency-creep.md`).
