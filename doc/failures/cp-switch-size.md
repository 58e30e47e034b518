# Pump: steering switches too small for pump_match at ss_hot

## Symptom

Steering switches cut from 16 um and 40 um to 4 um (nmos) and 10 um (pmos), with their half-size dummies, raised the worst up/down mismatch over the vctrl window to 5.32% at ss_hot, above the 5% of `pump_match` (`cp` bench at ss_hot on that trial netlist, which is not in the repository).

## Cause

At the window ends a small switch needs more gate drive, so the source and cascode of the far branch run short of headroom at 1.14 V.

## Fix

The switches are 6 um and 16 um. `signoff sim signoff/pll.toml cp --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `match_pct` of 1.89% at tt, 3.43% at ss_hot and 1.89% at ff_cold. A trial with 8 um and 20 um switches gave 2.78% at ss_hot but put a third more channel charge on vctrl, and it was dropped.
