# Pump: switch drive too weak for its own split

## Symptom

The pump's switch gates come from one enable gate per branch and a split that makes both phases from it. Two earlier versions of that drive failed. The figures below come from those trial circuits, which are not in the repository.

- A minimum pass gate (0.5 um nmos, 1 um pmos) and a minimum inverter drove the 6 um and 3 um gate drivers directly. The complement lagged the in-phase line by about 60 ps, the dn_on pulse came out about 100 ps wide instead of 200 ps, and the net charge per cycle changed by 1.3 fC for each ps of phase error at tt, four times the pump current.
- With 2 um predrivers but the 1 um enable NAND, the NAND's output at ss_hot fell in about 200 ps and turned back before it reached ground, so a trailing pulse reached the switch gates as a runt (`up_onb` only fell to 0.42 V). The zero-charge offset was −12.8 ps and the charge slope for a lagging fb reached 2.5 fC/ps, seven times the pump current.

## Cause

Minimum-size stages drove much larger ones, so their edges were slow against pulses of about 200 ps.

## Fix

The enable gate has 4 um nmos and 3 um pmos devices, the split's inverter and pass gate are doubled and drive 2 um predrivers, and the final drivers are 6 um over 3 um, so every stage has a fan-out near 3. The heavier pump input slowed the detector's up and dn outputs until the `pfd` bench read a net width 1.25 times the skew at 50 ps (tt) and reported a 50 ps dead zone, so those outputs got a 4 um driver. The charge slope is now within about 20% of the pump current at all corners. In the clean-clone CI run of commit 93ea42c the `pfdcp` bench (schematic) printed a charge per cycle of +4.606 fC with fb 30 ps early and −3.999 fC with fb 30 ps late at tt, +4.706 and −5.961 fC at ss_hot and +5.416 and −4.446 fC at ff_cold. That is a slope of 143.4, 177.8 and 164.4 uA against pump currents of 153.1, 179.6 and 182.9 uA. `signoff sim signoff/pll.toml pfd --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `dead_zone_ps = 0` at all three corners.
