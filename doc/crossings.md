# Crossings of the operating ranges

The three sign-off corners pair slow transistors with heat, low supply and worst-case
passives, and fast transistors with cold, high supply and best-case passives. The
specification's ranges (1.14 to 1.26 V, −40 to 125 °C, every process and passive
corner) also allow the crossings below, where a block can fail although it passes at
all three. Each block's shortest bench is run at these four corners by
`signoff/crossings.toml`, which includes the locked `signoff/crossings.limits.toml`.
`make crossings` runs it alone (one thread a run, one run folder each), and `make`
runs it in CI beside the main configuration at the lowest priority.

| corner | transistors | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | worst case |
| ff_hot_low | ff | 1.14 V | 125 °C | best case |
| ss_hot_bcs | ss | 1.14 V | 125 °C | best case |
| ff_cold_wcs | ff | 1.26 V | −40 °C | worst case |

The benches are `vco`, `cp`, `divider`, `outbuf_hold` and `preset`, each the shortest
bench of its block. The rows are the project's own. The oscillator's range and
overlap are held to the specification's limits for `vco_low`, `vco_high` and
`vco_overlap`, and the block rows of the main configuration (`pump_match`,
`divider_n25`, `divider_n26`, `outbuf_hold`, `outbuf_release` and `preset_step`) are
held at the crossings as well, so that every case that failed at a crossing stays a
row. Every figure below is from the schematic.

## First run

The configuration was first run at commit 02bafba with `signoff run
signoff/crossings.toml -j 7`, before any block was changed for the crossings. It
ended SIGNOFF FAIL with three failures.

| bench | figure | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| vco | f_min_ghz | 4.677 | 4.755 | 4.882 | 4.507 |
| vco | f_max_ghz | 5.785 | 5.614 | 5.839 | 5.503 |
| vco | overlap_pct | 131.3 | 169.6 | 175.2 | 172.1 |
| vco | power_mw | 2.30 | 4.74 | 3.76 | 3.60 |
| cp | match_pct | 1.43 | 3.37 | 4.56 | 1.95 |
| cp | icp_ua | 142.0 | 312.2 | 293.8 | 149.1 |
| divider | count_n25, count_n26 | 25, 26 | no operating point | 25, 26 | 25, 26 |
| divider | swing_v | 0.455 | | 0.398 | 0.538 |
| outbuf_hold | hold_max_v | | 0.0048 | 0.0044 | 0.0058 |
| outbuf_hold | hold_release_ok | outputs never rise | 1 | 1 | 1 |
| outbuf_hold | duty_p_pct | | 48.60 | 49.17 | 49.09 |
| preset | preset_error_mv | 4.22 | 0.95 | 0.77 | 0.37 |
| preset | settle_ns | 131.3 | 52.2 | 67.1 | 80.6 |

The oscillator's range and overlap and the pump's match held at all four crossings.
The lowest band's bottom is closest to its limit at ss_hot_bcs (4.882 GHz against
4.98 GHz), where the best-case capacitors leave the tank smallest.

The three failures:

- The divider bench found no operating point at ff_hot_low. Dynamic gmin stepping,
  true gmin stepping and source stepping all failed, and the bias block's source node
  came out as nan.
- At ss_cold the outputs of `outbuf_hold` never rose after `out_en`, so the release
  check found no first edge.
- At ss_cold the preset buffer left vctrl 4.22 mV from its tap 100 ns after the
  0.2 V step, against the 2 mV limit. It needed 131 ns to settle.

## Fixes

| failure | cause | fix | note |
|---|---|---|---|
| divider, ff_hot_low | With the clock stopped, the swallow counter's TSPC outputs had neither device on, and leakage held them and the modulus input near mid-rail. | A shared sub-microamp pull-down gives every flip-flop output a rest level. | `doc/failures/swallow-rest-level.md` |
| outbuf_hold, ss_cold | The coupled inverter stages self-biased at vdd/2, where both devices sat near threshold, and had a gain below one at 2.6 GHz. | The pmos gates of the first three stages rest on their own bias through their own couplers. | `doc/failures/outbuf-ss-cold-gain.md` |
| preset, ss_cold | vctrl was switched to the buffer output, which ran ahead of C1's plate while C1 charged and overshot the tap. | vctrl is switched to C1's plate, and the buffer's tail has a fourth unit. | `doc/failures/lf-cold-preset.md` |

## Clean-clone run

The clean-clone run of `.ci/run` at commit e430890 ran the configuration beside the
main one at the lowest priority. It ended SIGNOFF PASS in 3759 s of wall time, most of
it waiting for cores, with every row met at every crossing and every figure as in the
run of commit b2817e9, which ran it alone in 367 s. It ended SIGNOFF PASS again under
`signoff run --release` at commit e430890.

| bench | figure | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| vco | f_min_ghz | 4.677 | 4.755 | 4.882 | 4.507 |
| vco | f_max_ghz | 5.785 | 5.614 | 5.839 | 5.503 |
| vco | overlap_pct | 131.3 | 169.6 | 175.2 | 172.1 |
| cp | match_pct | 1.43 | 3.37 | 4.56 | 1.95 |
| divider | count_n25, count_n26 | 25, 26 | 25, 26 | 25, 26 | 25, 26 |
| outbuf_hold | hold_max_v | 0.0046 | 0.0048 | 0.0044 | 0.0057 |
| outbuf_hold | hold_release_ok | 1 | 1 | 1 | 1 |
| preset | preset_error_mv | 0.99 | 1.03 | 0.74 | 0.48 |

The oscillator and the pump did not change between the two runs, and their figures
are the same. The smallest margins are the lowest band's bottom at ss_hot_bcs
(0.098 GHz under 4.98 GHz) and the pump's match at ss_hot_bcs (0.44% under 5%).

## Model and loop at the crossings

The `model` and `loop` benches of `signoff/pll.toml` run in CI at its three corners
only. `make crossings-loop` runs them once at the four crossings, outside CI. It writes
`build/crossings-loop.toml` from `signoff/crossings.toml` and the two benches of
`signoff/pll.toml` (same command, cells and minutes), checks it with `signoff validate`,
and runs each bench at each crossing with `signoff sim` on one job, the loop bench with
`--at nsel=1` (N = 26). The four model benches run at once and then the four loop
benches, since each bench runs up to three ngspice processes of its own. Every bench
runs its own fit and simulations. Its log is `sim.log` in its folder,
`build/crossings-loop/BENCH/CORNER/`, beside the bench's run folders. The target prints
every bench's figures and fails once every bench has run if any failed. The
configuration keeps the crossings' `patience = 4`, so the time-outs are 80 minutes for
a model bench and 240 minutes for a loop bench. On a shared machine, run it at a lower
priority:

```
nice -n 10 make crossings-loop
```

The first run's model benches ran at commit 2a24031 with a clean tree. Its loop
benches started six minutes later, when HEAD was at commit dea9ca9, whose two changes
since 2a24031 are in the noise estimate and in the model deck's prediction folder. At
every crossing the loop bench's fit decks were the same as the model bench's, and so
were the fitted figures. Both ss_cold benches failed in the fit and were rerun alone at
commit f8268d6, which mends that fit deck, with the same `signoff sim` commands and a
clean tree. The ss_cold column below is from that rerun, and the other columns are from
the first run.

The model bench's figures come from the behavioural model fitted at the crossing from
block simulations of the schematic, and jitter and the flicker corner are estimates
from simulated sensitivities and device noise. The loop bench's settling run puts
transistor refbuf, bias, detector, pump and filter around the fitted oscillator, and
its in-lock run has every block on transistors with the extracted divider. A figure in
parentheses was logged by a bench that then failed, so the bench did not give it.

| bench | figure | source | limit | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| model | band | schematic (fit) |  | (8) | (9) | 5 | 12 |
| model | kvco_mhz_per_v | schematic (fit) |  | (−290.78) | (−296.86) | −273.37 | −318.35 |
| model | vlock_v | schematic (fit) |  | (0.5388) | (0.5598) | 0.4813 | 0.6183 |
| model | icp_code | schematic (fit) |  | (0) | (0) | 1 | 0 |
| model | bandwidth_mhz | model | 1.5 to 5 | (1.410) | (2.507) | 3.094 | 1.363 |
| model | phase_margin_deg | model | ≥ 55 | (66.68) | (62.45) | 61.18 | 65.64 |
| model | jitter_ps | model, estimate | ≤ 1.5 | failed | failed | 0.4428 | 0.4372 |
| model | flicker_corner_khz | model, estimate | ≤ 200 (stretch) | failed | failed | 45.64 | 175.05 |
| model | lock_time_us | model | ≤ 8 | (5.394) | (4.074) | 4.584 | 4.884 |
| model | cpu_s | | | (500) | (282) | 487.4 | 495.5 |
| loop | locked | both runs | ≥ 1 | 1 | failed | 1 | 1 |
| loop | settling_locked | schematic, fitted oscillator |  | 1 | (1) | 1 | 1 |
| loop | in_lock_passed | schematic, extracted divider |  | 1 | failed | 1 | 1 |
| loop | step_error_pct | schematic, fitted oscillator | ≤ 20 | 7.56 | (12.85) | 9.05 | 7.20 |
| loop | settling_offset_ps | schematic, fitted oscillator |  | +4.81 | (−7.71) | +5.15 | +0.37 |
| loop | in_lock_final_error_ps | schematic, extracted divider |  | +16.81 | failed | +7.64 | +18.75 |
| loop | in_lock_predicted_error_ps | model |  | +16.50 | failed | +9.00 | +17.35 |
| loop | power_mw | schematic, extracted divider |  | 17.594 | failed | 20.861 | 24.215 |
| loop | cpu_s | | | 1607.6 | (551) | 1269.6 | 1411.7 |

`cpu_s` is the CPU time of the bench's child processes (ngspice on one thread a run,
and the Verilog-A compiler). For a failed bench the figure in parentheses is the sum of
the per-run CPU times in its log, without the run that failed. The benches shared the
machine with other work, so their wall times (305 to 381 s for a model bench, 158 to
1276 s for a loop bench) include waits for a core.

ss_hot_bcs met every limit in both benches, and the loop bench locked at ss_cold and
ff_cold_wcs. These failures were found:

| crossing | bench | failure | cause | note |
|---|---|---|---|---|
| ss_cold | model, loop | In the first run the fit's divider-delay deck stopped at its first time point. | The swallow counter had no rest with its clock high. Commit f8268d6 mends it. | `doc/failures/fit-ss-cold-divider-operating-point.md` |
| ss_cold, ff_cold_wcs | model | The bandwidth was 1.410 and 1.363 MHz, under 1.5 MHz. | The pump trim assumes the nominal currents, and the cold pump gave 0.71 to 0.75 of them. Commit 3008d26 makes the pump current flat over temperature (see Loop gain at the crossings). | `doc/failures/model-cold-wcs-bandwidth.md` |
| ss_cold, ff_hot_low | model | The noise estimate's edge run and settling run stopped, so jitter and the flicker corner were not given. | A step of a few 1e-24 s onto a breakpoint was singular under KLU. | `doc/failures/noise-klu-vanishing-step.md` |
| ff_hot_low | loop | The in-lock run's first open-loop deck found no operating point. | The swallow counter's rest, as at ss_cold. | `doc/failures/loop-in-lock-ff-hot-low-operating-point.md` |

Commits 93ea42c and 341ab6f, made after these runs, change the noise estimate's solver
and settling stop and retry the whole-loop deck's operating point. The `model` bench at
ss_cold and ff_hot_low and the `loop` bench at ff_hot_low have not been run since, so
those crossings have no jitter estimate and no in-lock result yet.

At ff_cold_wcs the in-lock run ended 8% from the model's prediction. At ff_hot_low the
model's static offset in the settling run's comparison was −18.35 ps against −7.71 ps
for the transistors. The step error takes each run's own offset out, so the difference
does not reach `step_error_pct`.

## Loop gain at the crossings

The pump current became flat over temperature at commit 3008d26, and from commit
c68ee39 the loop rows take the worst of every band and trim code that the logic can
reach. The gain benches ran once at the four crossings at commit b7c0d74, outside CI
(`signoff sim` on a configuration of the crossings with the `gain_n25` bench and the
same bench at N = 26, three jobs). Figures come from the linear loop of the model
fitted at each crossing from block simulations of the schematic. The bandwidth is the
open-loop unity-gain frequency.

| crossing | N | bands: trim codes | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|
| ss_cold | 25 | 5: 3 | 2.688 | 63.28 |
| ss_cold | 26 | 8: 2, 3 | 2.276 to 2.670 | 63.85 |
| ff_hot_low | 25 | 5: 3 | 2.170 | 65.23 |
| ff_hot_low | 26 | 9: 2, 3 | 2.028 to 2.387 | 65.19 |
| ss_hot_bcs | 25 | 1: 3 | 2.888 | 64.94 |
| ss_hot_bcs | 26 | 5: 3, 6: 2, 3 | 2.555 to 2.984 | 63.77 |
| ff_cold_wcs | 25 | 9: 2, 3 | 1.658 to 1.973 | 65.11 |
| ff_cold_wcs | 26 | 12: 2, 3 | 1.749 to 2.076 | 65.05 |

Every crossing meets 1.5 to 5 MHz and 55 degrees at both N. The `model` and `loop`
benches have not been run at the crossings since commit 3008d26, so the table above
them gives the circuit of commit 93ea42c and earlier.
