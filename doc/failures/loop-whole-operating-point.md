# Loop: the whole loop's operating point failed after a trim

At ff_cold (N = 26) the in-lock run's second open-loop deck stopped at its operating point: gmin stepping and source stepping both failed, and ngspice reported trouble at the coil's substrate node (schematic, `loop` bench). The first open-loop deck of the same run had converged from a preset that differed by a few millivolts. The preset held the coil's centre tap as well as both tank ends, and the coil joins the three through 1.37 ohm and two inductors, which are shorts at DC.

Two other fixes were tried on the failing deck. More DC iterations (`itl1=500`) still failed, and a shunt of 1e12 ohm on every node let the failing deck converge but made the deck that had converged fail. With the tap left to the operating point, both ff_cold decks and the tt decks converged, and the first ff_cold deck took 21 s instead of about 100 s. The tank ends stay held, because a tank started from its DC operating point instead moved vctrl by 23 mV and the open-loop frequency by 26 MHz in 20 ns.

With the redrawn divider the first open-loop deck at tt with N = 25 failed the same way: dynamic gmin, true gmin and source stepping all failed, and ngspice's transient operating point ran for more than 20 CPU minutes (scratch `signoff sim` run of the `loop` bench). The other three points converged. The corrector's output `dcc_ctl` is an integrator's output with no DC level of its own, and with the tank and filter nodes held it left the operating point ill-conditioned. The same deck with `dcc_ctl` also held at vdd/2, the level at which the corrector parks, converged after dynamic gmin stepping (scratch runs cut to 20 ps, both ways). Every whole-loop deck now starts `dcc_ctl` at vdd/2 by `.ic`, and the corrector runs from there.
