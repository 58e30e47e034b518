# Pump: switch drive too weak for its own split

The pump's switch gates come from one enable gate per branch and a split that makes both phases from it. Two versions of that drive failed before the present one.

In the first, a minimum pass gate (0.5 um nmos, 1 um pmos) and a minimum inverter drove the 6 um and 3 um gate drivers directly. The complement lagged the in-phase line by about 60 ps, the dn_on pulse came out about 100 ps wide instead of 200 ps, and the net charge per cycle changed by 1.3 fC for each ps of phase error, four times the pump current (tt, scratch transient of the pfdcp deck with fb 30 ps early). In the second, the split had 2 um predrivers but the enable gate was still the 1 um NAND. At ss_hot its output fell in about 200 ps and turned back before it reached ground, so a trailing pulse reached the switch gates as a runt (up_onb only fell to 0.42 V). The zero-charge offset was -12.8 ps and the charge slope for a lagging fb reached 2.5 fC/ps, seven times the pump current (ss_hot, scratch pfdcp search).

The enable gate now has 4 um nmos and 3 um pmos devices, the split's inverter and pass gate are doubled and drive 2 um predrivers, and the final drivers are 6 um over 3 um, so every stage has a fan-out near 3. The detector's up and dn outputs got a 4 um driver, because the heavier pump input had slowed them enough that the pfd bench read a net width 1.25 times the skew at 50 ps (tt) and reported a 50 ps dead zone. The charge slope is now within about 20% of the pump current at all corners.
