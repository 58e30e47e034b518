# Loop: the whole loop settled 25 ps away from the settling run's phase

## Symptom

The in-lock run at tt with N = 25 (`loop` bench, schematic, before the change below) started 20 ps late of the settling run's static offset (−2.62 ps) and ended its 10 cycles at +7.85 ps from that offset, against +13.16 ps from the model. That lies outside the 20% band, so `locked` was 0. The error fell 1.1 to 1.7 ps a cycle and still steepened at the end.

## Cause

Read from vctrl and C1's plate of that run, with the fitted node and filter capacitances, the pump delivered −7.7 fC in a cycle whose error was +17 ps, where the fitted pulse gain (172 uA, zero charge at fb 3.1 ps early) gives −3.5 fC. The excess stayed at −4.2 fC a cycle, about 25 ps of error at that gain. The open runs with the pump disabled showed no such charge, and the settling run settled within 0.5 ps of the fitted zero. The tank's swing does not change the varactor load on vctrl (a 5 mV step with the tank swinging drew 2.643 pF behind 1109 ohm, against 2.642 pF from the standing AC fit, in a test deck at tt on band 5 that is not in the repository), and the closed run's oscillator gain, about −220 MHz/V, was no larger than the fitted −265 MHz/V.

The cause was fb's edge. One inverter of 2 um and 1 um drove fb, the detector input and the pin, and its edge took 115 ps from 10 to 90%, against 35 ps for the reference after refbuf. The detector decides on a slow fb later than at the mid-supply crossing where the bench reads the error, so the whole loop rests about 25 ps away from the phase that the settling run and the detector fit read with fast fb edges.

## Fix

The swallow counter drives fb through three inverters (2/1, 6/3 and 16/8 um), and the edge takes 32 ps at tt in the whole loop (`loop` bench, in-lock run). The settling run's Verilog-A fb takes the rise that the fit times on the swallow counter's output (`fb_width` in `benches/loop.py`, `loop-in-lock-reference-offset.md`). In the clean-clone CI run of commit 93ea42c the in-lock run at tt with N = 25 ended at +12.90 ps against +13.50 ps from the model (4.4% apart), and `lock_typical` was 1.
