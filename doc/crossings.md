# Crossings of the operating ranges

The three sign-off corners pair slow transistors with heat, low supply and worst-case
passives, and fast transistors with cold, high supply and best-case passives. The
specification's ranges (1.14 to 1.26 V, −40 to 125 °C, every process and passive
corner) also allow the crossings below, where a block can fail although it passes at
all three. Each block's shortest bench is run at these four corners by
`signoff/crossings.toml`, which includes the locked `signoff/crossings.limits.toml`.
`make crossings` runs it alone (one thread a run, one run folder each), and `make`
runs it in CI after the other two configurations.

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
