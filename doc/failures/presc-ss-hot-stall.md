# Prescaler stalls at ss_hot

Symptom: at ss_hot the prescaler in the divider bench does not divide at 5.74 GHz, and a
debug transient of the same netlist at 5.0 GHz showed pout stuck high as well. The latch
outputs sit near balance with about 0.05 V of swing and only clock feedthrough. The divider
bench then finds no fb period and exits with an error (divider bench, ss_hot).

Cause: with the 0.35 V swing and 200 uA units, a latch pair reaches a gain of only about
1.3 to 2 at ss_hot (wide devices, so slow), and the clock at the latch gates from the vcobuf
driver is about 0.2 V a side at ss_hot instead of the 0.35 V that the prescaler needs. With
an ideal 0.35 V square-ish clock the core alone divided by 2 and by 3 at 6.3 GHz at ss_hot,
but divide-by-3 held with mc high did not start from the balanced state at 5.74 GHz.

Fix: not found yet. Candidates are a faster clock driver (more current or a lighter clock
load) and a latch whose hold pair regenerates faster at ss_hot.
