# Loop: the whole loop settled 25 ps away from the settling run's phase

The in-lock run at tt (N = 25, schematic, `loop` bench through `signoff sim`, run folder `build/sim-loop-tt0`) started 20 ps late of the settling run's static offset (-2.62 ps) and ended its 10 cycles at +7.85 ps from that offset, against +13.16 ps from the model, outside the 20% band, so `locked` was 0 at tt with N = 25. The error fell 1.1 to 1.7 ps a cycle and still steepened at the end.

Read from vctrl and C1's plate of that run, with the fitted node and filter capacitances, the pump delivered -7.7 fC in a cycle whose error was +17 ps, where the fitted pulse gain (172 uA, zero charge at fb 3.1 ps early) gives -3.5 fC. Over ten cycles the excess stayed at -4.2 fC a cycle, about 25 ps of error at that gain. The open runs with the pump disabled showed no such charge, and the settling run, whose fb comes from the Verilog-A oscillator, settled within 0.5 ps of the fitted zero.

Two causes were ruled out by runs of their own. The tank's swing does not change the varactor load on vctrl: a 5 mV vctrl step with the tank swinging drew 2.643 pF behind 1109 ohm, against 2.642 pF behind 1109 ohm from the standing AC fit (tt, band 5, scratch run). The oscillator gain in the closed run was about -220 MHz/V, no larger than the fitted -265 MHz/V.

The cause was fb's edge. One inverter of 2 um and 1 um drove fb, the detector input and the pin, and its edge took 115 ps from 10 to 90%, against 35 ps for the reference after refbuf. The detector decides on fb later than on the reference at the mid-supply crossing where the bench reads the error, so the whole loop rests about 25 ps away from the phase that the settling run and the detector fit read with fast fb edges.

The swallow counter now drives fb through three inverters (2/1, 6/3 and 16/8 um), and the edge takes 32 ps (tt, scratch run of the same closed deck). The settling run's Verilog-A fb edge is set to about 30 ps to match it (`FB_WIDTH` in `benches/loop.py`).
