# Pump: steering switches too small for pump_match at ss_hot

Cutting the steering switches from 16 um and 40 um to 4 um (nmos) and 10 um (pmos), with their half-size dummies, raised the worst up/down mismatch over the vctrl window to 5.32% at ss_hot, above the 5% of pump_match (cp bench deck on the new netlist, scratch run, ss_hot). At the window ends a small switch needs more gate drive, so the source and cascode of the far branch run short of headroom at 1.14 V.

The switches are now 6 um and 16 um, which gives 3.43% at ss_hot, 1.89% at tt and 1.89% at ff_cold (cp bench, runs build/sim-pfdcp-final-cp-*). 8 um and 20 um gave 2.78% at ss_hot but put a third more channel charge on vctrl.
