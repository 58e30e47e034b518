# Prescaler: stalled at ss_hot

## Symptom

At ss_hot the prescaler in the `divider` bench did not divide at 5.74 GHz, and a test deck of the same netlist at 5.0 GHz showed `pout` stuck high as well. The latch outputs sat near balance with about 0.05 V of swing and only clock feedthrough. The bench found no fb period and exited with an error.

## Cause

With the 0.35 V replica swing a latch pair reaches a loop gain of only about 1.4 at ss_hot. A hold device carried 160 uA at a gm of 1.6 mS, so gm/Id was about 10, and the gain is gm/Id times half the swing whatever the width. Wider devices raise gm/Id slowly and add the load that slows the latch, so the first latches (w=8u data, 12u hold, 8u clock) barely moved even with an ideal 0.35 V square clock. The clock at the latch gates is about 0.23 V a side at ss_hot. These operating points come from test decks that are not in the repository.

## Fix

Each latch keeps its 2 units of tail from `vcml` but has 1.75 units of load, so the swing is 0.61 V at tt and the loop gain scales with it. The data pairs are w=4u, the hold pairs w=8u and the clock pairs w=6u, which also lightens the vcobuf clock driver. `signoff sim signoff/pll.toml divider --corner tt,ss_hot,ff_cold` at commit dea9ca9 counts 25 and 26 cycles at 5.74 GHz at every corner, with a smallest latch swing (`swing_v`) of 0.501, 0.407 and 0.559 V.
