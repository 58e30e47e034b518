# narrow-quad

narrow-quad is a quadrature sampling-clock PLL for the I/Q sampling front end of a
high-speed ADC, designed at transistor level on IHP SG13G2 with the 1.2 V sg13_lv
devices. It takes a 200 MHz reference and delivers I and Q clocks at 2.5 or 2.6 GHz,
each driving a 30 fF sampler input. The oscillator is a stacked Colpitts LC
oscillator at twice the output frequency, biased by level shifting instead of a tail
source so that little flicker noise is up-converted. A CML master-slave divider
makes the quadrature pair, and a rising-edge corrector trims its phase.

```
 ref ─► refbuf ─┬─► pfd ─► cp ─► lf ─► vctrl ─► vco ═► vcobuf ═╤═► presc (÷2/3) ═╤═► swallow (P=12, S) ─► fb ─┐
 200 MHz        │    ▲                                         ║                 └─► fcount ─► count[10:0]  │
                │    └─────────────────────────────────────────╫────────────────────────────────────────────┘
                │                                              ╚═► qdiv (adjust + ÷2) ═► outbuf I, Q ─► i_p i_n q_p q_n
                └─► clk100 ─► pll_ctrl (sequencer, band search, trim, lock)   ▲ dcc ◄─ i_p, q_p
 bias ─► PTAT pump and corrector currents, replica-biased CML tails (vcml), vmid taps     ═ CML   ─ CMOS
```

The loop is integer-N with N = 2·12 + S = 25 or 26, so the oscillator runs at 5.0 or
5.2 GHz. Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a
file, and `spice/pll.sp` connects them with estimated wire loads (`cw_*`). The coil
is a pi model in `spice/coil.sp` with a centre tap, read with the oscillator's schematic.
The oscillator gain is negative, so fb drives the detector's up input.

## Results

Every figure in this table comes from `signoff run signoff/pll.toml` in a clean-clone
run of `.ci/run` on 2026-12-24 (commit e9b9eb0; the final commit differs from it
only in documents and in the reasons of `signoff/pending`). The blocks are schematics (transistor
netlists with junction areas and estimated wire loads), except the quadrature divider,
which is simulated from its drawn layout extracted with capacitance only. The `model`
rows come from the fitted behavioural model, fitted at each corner from block
simulations; jitter and the flicker corner are estimates from simulated sensitivities
and device noise, not random jitter of a run. The closed-loop rows come from the `loop`
bench. The logic rows are judged once, at tt, because they simulate RTL.

| row | bench | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | vco | ≤ 4.98 | 4.696 | 4.649 | 4.686 | met |
| vco_high (GHz) | vco | ≥ 5.22 | 5.683 | 5.743 | 5.541 | met |
| vco_overlap (% of step) | vco | ≥ 30 | 175 | 139 | 210 | met |
| bandwidth (MHz) | model | 1.5 to 5 | 1.762 | 2.592 | 1.579 | met |
| phase_margin (deg) | model | ≥ 55 | 64.8 | 56.8 | 66.6 | met |
| jitter (ps rms, estimate) | model | ≤ 1.5 | 0.398 | 0.477 | 0.436 | met |
| flicker_corner (kHz, estimate, stretch) | model | ≤ 200 | 60.9 | 38.6 | 402.1 | missed at ff_cold (stretch) |
| lock_time (us) | model | ≤ 8 | 4.064 | 3.744 | 4.104 | met |
| ref_spur (dBc) | pfdcp | ≤ −45 | −88.5 | −82.4 | −88.9 | met |
| static_phase_error (ps, stretch) | pfdcp | ±5 | +1.98 | −3.30 | +2.73 | met |
| lock_typical (N = 25) | loop | 1 | 1 | | | met |
| lock_corners (N = 26) | loop | 1 | 1 | 1 | 1 | met |
| model_agreement (%, N = 26) | loop | ≤ 20 | 9.97 | 9.21 | 9.51 | met |
| power_analog (mW, N = 26) | loop | ≤ 40 | 22.64 | | | met |
| pump_match (%) | cp | ≤ 5 | 1.89 | 3.43 | 1.89 | met |
| divider_n25 (cycles at 5.74 GHz) | divider | 25 | 25 | 25 | 25 | met |
| divider_n26 (cycles at 5.74 GHz) | divider | 26 | 26 | 26 | 26 | met |
| outbuf_hold (V) | outbuf_hold | ±0.06 | 0.005 | 0.004 | 0.006 | met |
| outbuf_release | outbuf_hold | 1 | 1 | 1 | 1 | met |
| preset_step (mV) | preset | ≤ 2 | 0.64 | 1.07 | 0.37 | met |
| vco_temperature_reach (MHz) | vco_temp | ≥ 0 | 48.2 | 31.6 | 26.1 | met |
| logic_bench (failed checks) | logic | 0 | 0 | | | met |
| logic_reset (unknown outputs) | logic | 0 | 0 | | | met |
| slack_slow (ns, routed, slow corner) | flow | ≥ 0 | +0.203 | | | met |
| slack_fast (ns, routed, fast corner) | flow | ≥ 0 | +0.097 | | | met |
| route_violations | flow | 0 | 0 | | | met |
| power_logic (mW, routed) | flow | ≤ 40 | 3.27 | | | met |
| total_power_mw (goal, analog + logic) | loop, flow | ≤ 40 | 25.91 | | | met |
| runt_free (% of half period) | outbuf | ≥ 90 | 96.1 | 95.2 | 96.6 | met |
| iq_phase, duty_i, duty_q | qdiv | ±1.5 deg, 49 to 51% | | see Pending | | open |

Seven rows are the project's own, from the design review: pump match over the vctrl
window, the divider's count at 5.74 GHz, outputs held low at power-up and released
cleanly, the preset buffer's settling 100 ns after a 0.2 V tap step, and the margin of
the chosen band over −40 to 125 °C. The I/Q phase and duty rows are open (see
Pending). Three planted faults are caught by the sign-off:
`lf_swapped_plate_switch` fails `preset_step`, `lf_half_r1` fails `bandwidth`, and
`ctrl_farther_band` (the band search keeps the farther of its two candidates) fails
`logic_bench`. The other figures that the benches print are in the datasheet
(`doc/datasheet.md`), and the phase noise estimate by source in `doc/noise.md`.

The quadrature divider is the drawn block (`layout/qdiv.tcl`, Magic from the kit's
device generators), judged on its own in `signoff/qdiv.toml` at five corners: the
three above, and ff and ss transistors at 1.14 V and 125 °C with best-case passives.
The clock enters through cap_cmim couplers whose rhigh-biased gates carry the duty
adjustment as a bounded bias offset, a two-stage CML buffer drives the latches' clock
switches with about 0.45 V a side, and nothing of the adjustment loads the clock lines
(`doc/failures/qdiv-clock-steering.md`). The same clean-clone run ended SIGNOFF PASS
for it:

| row | limit | tt | ss_hot | ff_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|---|---|
| drc (KLayout deck), lvs | 0 errors, match | pass, match (55 devices) | | | | |
| qdiv_open_phase (deg) | ±1.5 | −0.261 | −0.268 | −0.244 | −0.228 | −0.244 |
| qdiv_divides_fast | 1 | 1 | 1 | 1 | 1 | 1 |
| qdiv_adjust_range (deg) | ≥ 8 | 22.2 | 12.5 | 29.2 | 17.5 | 16.6 |
| qdiv_swing (V, 5.2 GHz) | ≥ 0.35 | 0.610 | 0.541 | 0.640 | 0.553 | 0.549 |
| qdiv_power (mW) | ≤ 6 | 5.69 | | | | |

`qdiv_divides_fast` holds when the extracted divider divides 5.74 GHz with `dcc_ctl`
at vmid, 5.22 GHz with `dcc_ctl` at vmid ∓ 0.25 V (the adjustment's ends, inside the
corrector's output range), and 5.2 GHz with `dcc_ctl` at 0 and at vdd, each with at
least 0.2 V on both outputs. The least swing over those cases was 0.456 V, at ss_hot.
The cell is 57.7 × 71.5 um (4120 um²), with 10.6 to 11.7 fF of wiring on each latch
output and 8.7 and 9.1 fF on the clock lines. The layout fault `qdiv_adjust_drain`
(the converter pair's drain on the wrong bias line) is caught by LVS. The main
configuration simulates the same extracted divider in every bench that places it, and
the wire loads on its port nets keep only the wiring outside the cell.

## Output enable

Each output buffer passes `out_en` through three rising-edge flip-flops and then a
latch that is transparent while its own clock phase is low, so the output gate opens
and closes only while that output is low. The `outbuf` bench drives both buffers from
transistor CML stages at the divider's swing (I and Q a quarter period apart at
2.6 GHz), with `out_en` and `hold` through 1 kΩ and 50 ps edges and 30 fF on each
output. In one transient it toggles `out_en` at 16 phases of the clock, runs four
sequences of the kind that an N or band change makes (`out_en` falls, `hold` rises
10 ns later, then the reverse), and a second transient steps `out_en` in 1 ps steps
across each buffer's first flip-flop window, which the bench finds from the coarse
phases. `benches/outbuf_pulses.py` then times every high pulse and every low gap on
the four outputs, and counts a glitch that leaves a rail without reaching the other
one as a pulse of 0%. The narrowest pulse was 96.1% of a half period at tt, 95.2% at
ss_hot and 96.6% at ff_cold, over about 2,800 pulses a corner. With two flip-flops,
a first stage that resolved late left a 74% pulse at ss_hot
(`doc/failures/outbuf-enable-window.md`).

## Closed loop

The loop is judged in two runs at every corner, as the specification splits it. Both
start from the fit of the `model` bench (band by binary search on the oscillator alone,
tuning curve and Kvco read after vctrl and the varactor gates settle, pump trim chosen
so that Icp·Kvco lies near 50 uA·GHz/V, filter, detector, pump and divider delays, and
the rise time of fb on the swallow counter's output).

- The settling run puts transistor refbuf, bias, detector, pump and filter around a
  Verilog-A oscillator whose integrated phase gives fb straight into the detector, with
  fb's measured rise time. It starts with fb 30 ps late and runs 100 reference cycles.
  `locked` follows the plan: the last 8 errors within ±5 ps of their mean, their trend
  under 0.5 ps a cycle, every count right and `pe_flag`, cleared in cycle 90, low over
  those 8 cycles. `step_error_pct` compares its step response with the model deck's.
- The in-lock run puts every block on transistors at the fitted band, trims vctrl open
  loop to within 0.3 MHz of N × 200 MHz (with C1's plate within 0.2 mV of vctrl and the
  varactor bias node preset where the restart leaves it), closes the loop at the first
  steady fb edge after 14 ns with the reference 20 ps from the settled phase, and runs
  10 cycles. It passes when every count is N, `i_p` and `q_p` swing rail to rail at
  N × 100 MHz, and the error after 10 cycles lies within 20% of the model's prediction
  from the same start. `locked` is 1 when both runs pass.

Logic inputs are driven through 1 kΩ, as a logic output would drive them, and
`dcc_ctl` starts at its parked level, since the corrector's integrator gives it no DC
level of its own.

| point | settling run | in-lock run: after 10 cycles, transistors and model | locked | power | CPU |
|---|---|---|---|---|---|
| tt, N = 25 | offset +4.33 ps, step error 9.30% | +11.81 and +12.63 ps (6.5%) | 1 | 22.51 mW | 1883 s |
| tt, N = 26 | offset +2.01 ps, step error 9.97% | +14.41 and +15.10 ps (4.6%) | 1 | 22.64 mW | 2169 s |
| ss_hot, N = 26 | offset −1.82 ps, step error 9.21% | +11.32 and +12.25 ps (7.6%) | 1 | 18.25 mW | 2045 s |
| ff_cold, N = 26 | offset +1.54 ps, step error 9.51% | +15.10 and +15.94 ps (5.3%) | 1 | 27.68 mW | 2304 s |

Figures from the `loop` bench in the same clean-clone run (schematic blocks, extracted
divider; the model column from the fitted model). The in-lock run once closed while
the restarted tank's frequency still fell, which made the loop look slow at every
corner and hid, at ss_hot, a start 7.8 ps farther from the whole loop's rest than the
settling run said (`doc/failures/loop-in-lock-ff-cold.md`,
`doc/failures/loop-in-lock-reference-offset.md`). The plot below is the settling run at
tt with N = 25 (schematic, drawn by `doc/plots.py` from a `signoff sim` run of the
`loop` bench at tt with N = 25 of commit 8757933, before these changes).

![phase error and vctrl of the tt settling run](doc/lock_tt.png)

`make loop-whole` runs the whole 40-cycle loop on transistors at tt with N = 25,
outside CI. Its last run (commit 8757933, schematic, before the divider was drawn)
started 30 ps late, chose band 5 and icp code 1, and ended with its last eight errors
at +10.34 ps within ±0.50 ps, trend −0.126 ps a cycle, every count 25 and `pe_flag`
low: `locked` 1. Supply power over the last 8 cycles was 19.83 mW, and the run took
2221 s of CPU on one thread (fit included). It has not been run since.

In the same clean-clone run, which took 77.1 minutes on 8 cores with the sign-off at
9 jobs, the benches took these CPU times on one thread each: `loop` 1883 to 2304 s a
point, the `qdiv` mismatch bench 1137 to 1210 s a sample (the five samples that
printed a time), `model` 804 to 847 s, `logic` 633 s, `outbuf` 419 to 432 s,
`pfdcp` 389 to 460 s, `vco` 342 to 403 s, `vco_temp` 128 to 140 s, `outbuf_hold`
99 to 101 s, `divider` 61 to 66 s, `preset` 10 to 12 s and `cp` under 5 s a corner.
The `flow` bench took 6.8 minutes of wall time, of which the flow's stages took 347 s
and 432 s of CPU on two threads. The main configuration's benches took 60.1 minutes,
its faults 11.8 minutes (the `lf_half_r1` fault reruns the `model` bench at each
corner, three at a time) and the divider's configuration 5.0 minutes.
`.ci/run` prints each bench's CPU time.

## Control logic

`rtl/pll_ctrl.sv` is the loop's control logic: a sequencer on `clk100` that waits for
the bias, searches the band by counting, measures Kvco and sets the pump trim,
settles the loop and declares lock, a lock monitor, a reference monitor on `fb`, and a
register block. The datasheet gives its ports, registers and states.

The logic runs closed around the behavioural model through d_cosim (Icarus). The
deck (`model/lock.py`) keeps the fitted detector, pump, filter and varactor path of
the model bench and adds what the logic acts on: an oscillator over every band
(`model/vco_bands.va`, 1/f² linear in the band code through the bands that the fit
measured at vmid, plus the fitted band's tuning curve), the divider's fb and the
prescaler output for the counter, the filter's preset to the three taps
(`model/filter_preset.va`), the pump at each trim code, the vctrl comparators, the
detector's lock-window flag and an 11-bit ripple counter. It runs 8 to 20 us with
Gear integration in 12 to 30 s of CPU.

The `model` bench runs a cold start at every corner: reset, bias wait, search, gain
counts and settling, until `lock` rises. The `logic` bench runs its cases around the
model fitted at tt and counts its failed checks; every case that locks is also
checked for a settled phase (the last 16 errors within the 55 ps lock window), the
band nearest the target, a trim within one code of the nearest, and `hold` and
`out_en` changing at least one fb cycle apart in the right order.

| case | what it does | result (`build/sim-logic10`, tt fit) |
|---|---|---|
| `n26_on_band`, `n25_on_band` | reference set so that one band's count at vmid is exactly 768 | band 9 and band 5 kept, lock 4.52 and 4.51 us after reset |
| `n26_between_bands`, `n25_between_bands` | target midway between two bands' vmid frequencies | band 9 and band 5 kept, lock 4.23 and 4.79 us |
| `phase_0` to `phase_7` | oscillator started at eight phases across a reference period | each locks with one settling and no band change, 3.78 to 4.87 us; the comparators fired inside the 1.5 us blanking in four of them |
| `unreachable_low`, `unreachable_high` | reference at 175 and 225 MHz, beyond every band | `cal_fail` at 4.14 and 2.83 us, no lock, outputs held, pump parked |
| `reference_stop` | N = 25 written after reset, reference stopped for 1 us while locked | `ref_lost` 89 ns after the stop, lock and pump off, hold high, relock at N = 25 4.04 us after the reference returns, CTRL reads 0x11, `lol` set |
| `loss_of_lock` | 2 pC kicked into vctrl while locked, then `lol` written 1 | `lol` 164 ns after the kick, relock 4.15 us after it, `lol` cleared by the write |
| `register_writes` | N = 25 written while locked, then band 6 forced | relock at N = 25 in 3.69 us, then on band 6 in 2.17 us; band and N change only while `hold` is high |

The bench printed `failures = 0` (0 of 123 checks failed) in 508 s of CPU, fit
included. The logic fault `ctrl_farther_band` made 18 checks fail in a scratch run.
`tb/reset.sh` compiles the RTL with `tb/reset_tb.sv` in Icarus, releases reset with
both clocks running, checks every output after each clk100 edge for 20 cycles and
printed `reset_unknown_outputs = 0`. The same bench cases passed at the ss_hot and
ff_cold fits in scratch runs.

Lock from reset in the model took 4.064 us at tt, 3.744 us at ss_hot and 4.104 us at
ff_cold with N = 26 (`build/sim-model10-CORNER`), against the 8 us limit. The shortest
path from reset to settling is 3.27 us of counts and waits, and settling then lasted
0.5 to 1.6 us in the starting-phase cases, including the 0.32 us of clean cycles that
declare lock. The cold start adds about 16 s of
CPU to the `model` bench.

## Logic flow

`flow/run.sh` takes `pll_ctrl` through the stock OpenROAD flow of the kit
(synthesis with the built-in slang reader, floorplan, placement, clock tree, routing
and fill) and prints the `flow` bench's figures from the flow's own reports. The flow
repairs and reports both Liberty corners (slow at 1.08 V and 125 °C, fast at 1.32 V
and −40 °C), and the constraints (`flow/pll_ctrl.sdc`) derate every cell and net by
5%. clk100 runs at 100 MHz and fb at 4.3 ns, the period at 5.74 GHz with N = 25. The
crossings between them are single bits into two-stage synchronisers, bounded by one
fb period with no hold check. `count[10:0]` is read two clk100 cycles after the gate
closes, so it has a two-cycle setup path. The port delays count from the registers'
mean clock arrival once the tree is built (`source /opt/signoff/sdc.tcl`, as the
sign-off times ports), and `flow/post_cts.tcl` reads the constraints again before
timing repair.

| figure | value | limit |
|---|---|---|
| worst slack, slow corner | +0.203 ns (hold, clk100) | ≥ 0 |
| worst slack, fast corner | +0.097 ns (hold, clk100) | ≥ 0 |
| worst setup slack | +1.24 ns, slow corner | |
| detailed router violations | 0 | 0 |
| power, routed | 3.27 mW (fast corner; 2.14 mW at the slow one) | ≤ 40 |
| size | 1,803 cells without fill, 190 flip-flops, 25,921 µm², 42% utilisation | |

The flow loads no typical library, so the power row takes the larger of the two
corners. The activity is clk100 at 100 MHz, fb at 232.6 MHz (its constraint, above
the real 200 MHz) and every data input toggling 0.1 times a clk100 cycle at half
duty, propagated through the logic. The stock final report gives only the setup slack,
worst over both corners, so `flow/final_report.tcl` writes each corner's setup and hold
slack and power into `6_corners.rpt`, which `flow/reports.py` reads. A missing or
unreadable section fails the bench. The flow's own `make lvs` fails as installed and
is not used.

## Sign-off

The project's sign-off is `signoff`, a command installed on the design machines and
in CI; `make` draws the divider (`make layout`) and runs `signoff run
signoff/pll.toml` and `signoff run signoff/qdiv.toml`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, so the design is not signed off while that file has rows
(it has rows now: see Pending below). `signoff/pll.limits.toml`,
`signoff/qdiv.limits.toml` and `signoff/crossings.limits.toml` are the specification's
locked limits, copied unchanged. The crossings' configuration that includes the last
one is not built yet, so that file is only copied. `make` gives the sign-off one job
more than the machine has cores, so that the main configuration's three faults each
rerun their corners at once.

## Commands

| command | what it does |
|---|---|
| `make` | installs what is missing, draws the divider, runs the sign-off of both configurations and prints their tables |
| `make layout` | draws the quadrature divider with Magic into `build/layout/qdiv.gds` |
| `make test` | installs what is missing and runs the tests of the project's measurement code (pytest) |
| `make model` | the `model` bench alone at tt, into `build/model` |
| `make logic` | the `logic` bench (cases around the model fitted at tt and the reset test), into `build/logic` |
| `make reset-test` | the Icarus reset test of `pll_ctrl` alone |
| `make flow` | the `flow` bench alone: `pll_ctrl` through the OpenROAD flow to a routed design, into `build/flow` |
| `make loop-whole` | the whole 40-cycle transistor loop at tt with N = 25, outside the sign-off, into `build/loop-whole` |
| `make plots RUN=folder` | draws `doc/lock_tt.png` from a loop run folder (installs matplotlib from `doc/requirements.txt`) |
| `make clean` | removes `build/` |

On a fresh machine `make` and `make test` do all the set-up first: the Debian packages
`make`, `rsync`, `python3` and `python3-pip` where dpkg lacks them, and the pinned Python
packages of `requirements.txt` (NumPy, pytest and the klayout module). They then check
that ngspice, OpenVAF, Icarus (`iverilog`, `vvp`), Magic, `signoff` and the kit (`$PDK_ROOT/ihp-sg13g2`) are there and stop if one is
missing. `.ci/run` installs `make` if it is missing, then calls `make test` and `make`,
prints `signoff/pending` and the CPU time of every bench run.

## Pending

`signoff/pending` lists every row that is not met or not built, with its reason, and
`.ci/run` prints it. In short:

- The I/Q phase and duty rows run on the extracted divider (`qdiv` bench, 10 samples at
  ss_hot). In the clean-clone run every sample divided and toggled all four outputs,
  but the corrector is still the NOR/NAND one, which does not correct at ss_hot: the
  samples ended 15.0 to 23.1 degrees from quadrature with I duty 47.2 to 48.9%, and 5
  of them failed the bench's check that `dcc_ctl` has stopped moving
  (`doc/failures/dcc-ss-hot-sensor.md`, `doc/failures/dcc-half-rate-sensor.md`).

The stretch row `flicker_corner` is missed at ff_cold (402 kHz, estimate), and
`signoff` prints it as a note; `doc/failures/noise-ff-cold-flicker-corner.md` says why.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, `pll.sp` (top level) and `coil.sp` |
| `benches/` | ngspice decks, the detector-and-pump bench (`pfdcp.py`), the closed-loop runs (`loop.py`) and their measurement code (`waves.py`) |
| `model/` | the behavioural model: Verilog-A oscillator and filter, the XSPICE deck, the deck with the logic, the fit, the linear loop and the noise estimate |
| `rtl/` | the control logic `pll_ctrl` |
| `tb/` | the logic bench around the model and the Icarus reset test |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for `pll_ctrl`, its script `run.sh` and the report reader `reports.py` |
| `layout/` | the Magic script that draws the quadrature divider, and the GDS fix-up for its resistors |
| `signoff/` | `pll.limits.toml` and `qdiv.limits.toml` (the locked limits), `pll.toml`, `qdiv.toml` and `pending` |
| `doc/` | datasheet, design review, noise estimate, plots and their scripts, design failure notes |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
