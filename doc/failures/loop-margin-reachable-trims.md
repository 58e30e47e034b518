# Loop: under 55 degrees at ss_hot once the pump gain and the trims are read as the loop sees them

## Symptom

A detector-and-pump deck with refbuf, the pump into the filter and the fitted varactor path and fb held 10 ps late in every cycle gave 181.6 uA of charge a second of error at ss_hot (N = 26, code 0), against the fit's 162.5 uA. With that gain and the fit's own divider delay (0.91 ns) the linear loop crossed at 2.86 MHz with 53.8 degrees. At N = 25, which the `model` bench never ran, band 5 with trim code 1 gave 51.7 degrees. That deck was a scratch deck outside the repository.

## Cause

- The fit read the pump gain from cycles whose error changed sign every cycle. The charge of a cycle depends on the cycles before it (it climbs over about 15 cycles of a steady error), so that read 10 to 18% low at every corner.
- The linear loop left out the divider delay, ran N = 26 alone and took only the fit's own trim. Each count of the gain measurement may land one either side of its value, so d can be any integer within two of its exact value, and at about 10 counts the logic can set the next code up or down. At ss_hot, N = 26, code 1 is reachable and gave 48.6 degrees (gain bench at commit c68ee39, outside CI, other trims scaled from the fit's own by DC current).
- The pump current was PTAT (0.78 to 1.33 of its 27 °C value), so Icp·R1 followed absolute temperature. With the count error the loop gain over the reachable trims spread about 3.6 times, from 1.25 MHz at ff_cold (N = 25, code 0) to 48.6 degrees at ss_hot, more than one filter can hold.

## Fix

Commit c68ee39 makes the benches show the fault. The fit holds fb 20 ps early and late in every cycle and reads the settled charge, each reachable band and trim gets its own pair of such runs, the linear loop counts the divider delay, and the `gain_n25` bench and rows `bandwidth_max`, `bandwidth_n25`, `bandwidth_max_n25` and `phase_margin_n25` cover N = 25 and the highest bandwidth.

Commit 3008d26 mends the loop:

- The pump takes half its current from a vgs-over-rppd reference in `bias`, so Icp·R1 stays within about 5% over temperature at each process corner and the resistor corner still cancels.
- The gain counts gate for 64 cycles, which halves the weight of one count.
- R1 is 5.2 kΩ and C2 0.15 pF, and the trim aims at 85 uA·GHz/V (from commit b7c0d74, 80 before it), so the pole of R1 with the varactor network sits above the highest crossover.

Gain benches at commit b7c0d74 at the four crossings (outside CI, schematic) gave 1.658 to 2.984 MHz and at least 63.28 degrees at both N (`doc/crossings.md`). The clean-clone CI run of commit 91f4eb6 lost `ref_spur` at tt: the detector-and-pump bench's deck that enables the pump between pulses stopped at its first time step, with the reference's compensation capacitor from its high-impedance node to vss. Commit dde6f16 makes it a Miller capacitor to the mirror's gate. The clean-clone CI run of that commit gave 1.806 to 3.057 MHz and at least 60.21 degrees at tt, ss_hot and ff_cold at both N, `model_agreement` of 1.91 to 5.33%, lock from reset in 5.15 to 5.34 us and jitter of 0.41 to 0.53 ps (estimates).

Two figures moved the wrong way. The preset buffer's tail follows the pump current, which no longer rises when hot, so `preset_step` at ss_hot rose from 0.87 to 1.30 mV (limit 2 mV). At tt and ff_cold the detector-and-pump bench now runs trim code 3, where the pump's match is worse, and the stretch row `static_phase_error` reached +6.38 and +5.07 ps against its 5 ps.

The PTAT current's loss at cold also closes the bandwidth miss of `model-cold-wcs-bandwidth.md`.

The qdiv bench's fixed-seed samples moved with the bias block (12.0 to 25.2 degrees from quadrature against 13.8 to 22.2 before), because the new devices draw their mismatch ahead of the divider's and shift every later draw. Its sample 6 deck at ss_hot without mismatch, run by hand with the bias block of commit 881db10 and with that of commit 91f4eb6 (outside CI), gave the same figures to the last digit (20.46 degrees, I duty 48.64%, Q duty 48.70%), so the change leaves the corrector's misses as they were.
