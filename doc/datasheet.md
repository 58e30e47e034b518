# narrow-quad datasheet

narrow-quad multiplies a 200 MHz reference by N = 25 or 26 in an integer-N
charge-pump loop and divides the 5.0 or 5.2 GHz oscillator by two in a CML
master-slave divider, which gives I and Q sampling clocks at 2.5 or 2.6 GHz. It is
built on IHP SG13G2 with the 1.2 V sg13_lv devices, and every analog block is a
hand-written SPICE subcircuit. Figures in this document are from the schematic
(transistors) unless they say otherwise, and each names the run that made it.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.2 V ± 5% |
| temperature | −40 to 125 °C |
| reference | 200 MHz square wave, 50 Ω source, 50 ps edges |
| outputs | i_p, i_n, q_p, q_n, CMOS, each into 30 fF |
| corners used | tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, worst-case passives), ff_cold (ff, 1.26 V, −40 °C, best-case passives) |

## Ports of `pll`

| port | direction | description |
|---|---|---|
| ref | in | 200 MHz reference |
| i_p, i_n, q_p, q_n | out | quadrature clocks, CMOS |
| clk100 | out | reference divided by 2, clock of the logic |
| fb | out | divided oscillator, 200 MHz in lock |
| pe_flag | out | set by any detector pulse 100 ps wider than the reset pulse |
| pe_clear | in | clears pe_flag while high |
| vc_lo, vc_hi | out | vctrl below 0.35 V or above vdd − 0.35 V |
| b3..b0 | in | oscillator band, a higher code is a higher frequency |
| icp1, icp0 | in | pump current 150, 200, 250 or 300 uA |
| nsel | in | 0 for N = 25, 1 for N = 26 |
| cp_en | in | enables the pump |
| preset, ptap1, ptap0 | in | ties vctrl to vmid (00), vmid − 0.1 V (01) or vmid + 0.1 V (10) |
| gate, clr | in | frequency counter window and clear |
| c10..c0 | out | prescaler edges counted while gate was high |
| out_en, hold | in | output enable (retimed) and static output hold |
| dcc_en | in | enables the quadrature corrector |
| vdd, vss | supply | 1.2 V and ground |

The control logic `pll_ctrl` drives these ports. In the closed-loop runs on
transistors its outputs are held at their locked values, and the logic itself runs
with the behavioural model (see Control logic).

## Control logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) is synthesisable SystemVerilog clocked by `clk100`.
It starts the loop from reset, picks the band by counting, sets the pump trim from
the measured gain, declares lock and loss of lock, and holds the outputs low whenever
the loop is not locked. A second clock domain on `fb` watches the reference.

| port | direction | description |
|---|---|---|
| clk100 | in | reference divided by 2 |
| rst_n | in | asynchronous reset, released synchronously |
| fb | in | feedback clock, clocks the reference monitor |
| pe_flag, vc_lo, vc_hi | in | detector lock-window flag and vctrl comparators, synchronized inside |
| count[10:0] | in | frequency counter, read 20 ns after the gate closes |
| addr[2:0], wdata[7:0], we | in | register write port, synchronous to clk100 |
| band[3:0], icp[1:0], nsel | out | oscillator band, pump trim and divider ratio, changed only while hold is high |
| cp_en, preset, ptap[1:0] | out | pump enable, preset and preset tap |
| gate, clr | out | counter window (32 cycles) and clear |
| pe_clear | out | clears pe_flag, one cycle |
| out_en, hold | out | output enable and static hold |
| dcc_en | out | quadrature corrector enable |
| lock, lol, cal_fail, ref_lost | out | status |
| rdata[7:0] | out | register read, one cycle after addr |

| register | address | fields | reset |
|---|---|---|---|
| CTRL | 0x0 | enable (bit 0), nsel (1), band_force (2), icp_force (3), dcc_en (4) | 0x13 |
| BAND | 0x1 | forced band [3:0], reads the band in use | 8 |
| STATUS | 0x2 | lock (0), lol (1, sticky, write 1 to clear), cal_fail (2), ref_lost (3), searching (4) | 0 |
| COUNT | 0x3 | last count [10:3], read only | 0 |
| TRIM | 0x4 | forced icp [1:0], reads the trim in use | 1 |

A write to CTRL that changes enable, nsel, band_force or icp_force, or a write to
BAND or TRIM while its force bit is set, restarts calibration. With band_force the
search is skipped, and with icp_force the gain counts are skipped.

The sequencer runs these states. Each count clears the counter, waits 100 ns for
the tank and the preset to settle, opens the gate for 32 cycles (64 reference
periods, so the target is 12 × 64 = 768 counts at either N) and reads the count 20 ns
after the gate closes. One count is N × 260.4 kHz at the oscillator.

| state | what it does | cycles of clk100 |
|---|---|---|
| RESET | Hold, preset at vmid and pump off. It waits here while enable is 0. | 3 after rst_n rises |
| BIAS_WAIT | Bias and oscillator start. | 50 |
| SEARCH | Binary search over band[3:0] at vmid, keeping a bit while its count is at most 768, then the nearer of the last band below and the first band above 768. Band 0 gets a fifth count when every trial was too fast. | 176, or 220 |
| KVCO | Counts at vmid − 0.1 V and vmid + 0.1 V differ by d. The trim follows d × N (220 and above gives 150 uA, 171 gives 200 uA, 140 gives 250 uA, less gives 300 uA). FAIL if d ≤ 0 or the kept count lies more than 1.25 d from 768. | 88 |
| PARK | Preset at vmid after the last tap or band change. | 10 |
| SETTLE | Pump on with preset, preset off one cycle later. vc_lo and vc_hi are ignored for 150 cycles. Lock after 32 cycles with pe_flag clear, a retry after 300 cycles or on a comparator. | 32 to 300 |
| LOCKED | hold falls and out_en rises one cycle later. Four flagged cycles within 32 set lol and restart the search. | |
| LEAVE | out_en falls and hold rises one cycle later. | 2 |
| FAIL | cal_fail set, outputs held, pump off and preset at vmid. | until a restart |

A retry steps the band once towards the rail that a comparator reports (or to the
other searched band after a time-out), parks and settles again. A second failure
ends in FAIL. The shortest path from reset to SETTLE is 327 cycles (3.27 us).

The reference monitor counts fb cycles since clk100 last toggled. After 16 it
asserts `ref_lost`, which takes out_en, cp_en and lock low at once and raises hold
one fb cycle later, because clk100 may be stopped. The sequencer is held in reset
until the reference returns, while the registers, the band, the trim and N keep
their values, and `lol` is set when clk100 comes back. Only `rst_n` resets the
registers and `lol`.

The model bench runs the logic through d_cosim around the behavioural loop fitted at
each corner, from reset with a cold oscillator, and gives the lock time (row
`lock_time`, at most 8 us). The logic bench (`tb/logic.py`) closes the same loop
around the model fitted at tt, with the cases listed in the README, and runs the
Icarus reset test (`tb/reset.sh`).

## Loop

The oscillator gain is negative (frequency falls as vctrl rises), so `fb` drives the
detector's up input and the reference its down input. A late feedback edge then
makes the pump sink current, vctrl falls and the oscillator speeds up.

The filter is R1 = 8.0 kΩ (rppd) in series with C1 = 80 pF (ten 8 pF cap_cmim), with
C2 = 0.3 pF across both. The oscillator's varactor network loads vctrl with about
2.6 pF behind 1.1 kΩ at tt, and serves as most of the pole capacitance. The preset
buffer drives the chosen tap (vmid, vmid − 0.1 V or vmid + 0.1 V) onto vctrl and C1's
plate through low-resistance switches while preset is high, sensing the plate.

The pump's trim follows the oscillator gain as the logic's KVCO state will set it:
the code whose nominal current (150, 200, 250 or 300 uA) times the measured Kvco lies
nearest 50 uA·GHz/V. Its current comes from a weak-inversion constant-gm reference,
so Icp·R1 follows absolute temperature.

The figures below come from the `model` bench's fit (block simulations of the
schematic at each corner, N = 26) and its linear loop, in the clean-clone CI run of
commit d92c7cf. Jitter is an estimate from simulated sensitivities and device noise
(`doc/noise.md`).

| quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| band chosen | 9 | 9 | 10 |
| vctrl in lock (V) | 0.627 | 0.609 | 0.554 |
| Kvco at lock (MHz/V) | −301.7 | −340.5 | −261.5 |
| pump code, DC current (uA) | 0, 153.1 | 0, 179.6 | 1, 182.9 |
| pump pulse gain (uA) | 127.9 | 162.5 | 143.6 |
| R1 (kΩ), C1 (pF), C2 (pF) | 8.03, 80.1, 0.31 | 9.00, 88.2, 0.34 | 7.17, 72.1, 0.28 |
| varactor path (pF) | 2.73 | 2.91 | 2.41 |
| divider delay, oscillator edge to fb (ps) | 676 | 909 | 520 |
| loop bandwidth (MHz) | 1.762 | 2.592 | 1.579 |
| phase margin (deg) | 64.8 | 56.8 | 66.6 |
| jitter, I output, 10 kHz to 100 MHz (ps rms, estimate) | 0.398 | 0.477 | 0.436 |
| oscillator 1/f^3 corner (kHz, estimate) | 60.9 | 38.6 | 402.1 |

The closed loop is judged in a settling run (transistor detector, pump and filter
around the fitted Verilog-A oscillator, 100 cycles from fb 30 ps late) and an in-lock
run (every block on transistors, trimmed open loop, 20 ps from the settled phase, 10
cycles); the README gives both at every corner. Supply power in lock, from the
in-lock runs of the `loop` bench in the clean-clone CI run of commit e9b9eb0 (schematic
blocks, divider extracted), was 22.51 mW at tt with N = 25, 22.64 mW at tt with
N = 26, 18.25 mW at ss_hot and 27.68 mW at ff_cold (N = 26). The detector-and-pump
bench (`pfdcp`) gives a reference spur of −88.6, −82.4 and −88.9 dBc at the I output
and a static phase error of +1.98, −3.30 and +2.73 ps at tt, ss_hot and ff_cold.

## Blocks

Power is at tt from each block's own bench in the same CI run, which also loads the
block with its next stage. Blocks whose bench no row uses (refbuf, bias, pfd) were not
run in it; `signoff sim signoff/pll.toml NAME` runs one.

| block | function | power at tt | bench figures (same CI run) |
|---|---|---|---|
| refbuf | squares the reference, divides it by 2 for the logic | | |
| bias | weak-inversion constant-gm core, PTAT currents, CML replica (`vcml`), vmid taps | | |
| pfd | tri-state detector with a 150 to 250 ps reset pulse and lock-window latch | | |
| cp | cascoded pump with replica dump, 2-bit trim, vctrl comparators | | match 1.89%, 3.43% and 1.89% over 0.30 V to vdd − 0.30 V |
| lf | second-order passive filter with the preset buffer | | preset within 0.64, 1.07 and 0.37 mV of the tap 100 ns after a 0.2 V step |
| vco | stacked Colpitts core with a centre-tapped coil, 4-bit cap_cmim bank, nmos varactor | 3.66 mW | 4.70 to 5.68 GHz; Kvco −306 MHz/V near 5.2 GHz and −267 MHz/V near 5.0 GHz |
| vcobuf | two CML buffers, AC-coupled input | 2.70 mW | |
| presc | CML divide-by-2/3 with CML-to-CMOS output | 2.45 mW | counts 25 and 26 at 5.74 GHz at every corner, swing 0.50 V |
| swallow | TSPC program and swallow counters, three-inverter fb buffer | 0.32 mW | fb edge 32 ps from 10 to 90% in the whole loop at tt (scratch run of the in-lock deck) |
| fcount | gated 11-bit ripple counter | 0.23 mW | count error 0 at every corner |
| qdiv | AC-coupled two-stage 5 GHz buffer with a bias-offset duty adjustment, CML divide-by-2 (drawn) | 5.69 mW | divides 5.74 GHz at five corners, extracted; see Drawn divider |
| dcc | rising-edge quadrature sensor and integrator | see total | |
| outbuf | CML-to-CMOS buffer, enable retimed by three flip-flops and a latch, static hold | see total | held below 6 mV at power-up and released cleanly at every corner; narrowest pulse 96.1%, 95.2% and 96.6% of a half period while `out_en` toggles at every phase (`outbuf` bench) |
| pll_ctrl | control logic, routed by the OpenROAD flow | 3.27 mW | slack +0.203 ns slow, +0.097 ns fast, 0 route violations (`flow` bench; power at the fast corner, the larger) |
| total | whole loop in lock, N = 26 (`loop` bench, in-lock run of commit e9b9eb0) | 22.64 mW | 18.25 mW at ss_hot, 27.68 mW at ff_cold |

The oscillator bench reads each frequency after the tank and its common mode have
settled (the gm cell's gates return to the coil's centre tap) and fails if its window
still drifts. The chosen band holds 5.2 and 5.0 GHz inside the vctrl window over −40
to 125 °C with 48.2, 31.6 and 26.1 MHz to spare at tt, ss_hot and ff_cold
(`vco_temp` bench).

## Drawn divider

`qdiv` is the one drawn block. `make layout` runs `layout/qdiv.tcl` in Magic with the
kit's tech file and writes `build/layout/qdiv.gds`, and `layout/extblock.py` then adds
the EXTBlock layer that Magic leaves off the resistors and the nSD layer that it
leaves off the rhigh resistors. Every device comes from the kit's Magic generators at
the sizes of `spice/qdiv.sp`. You can sign the block off on its own with
`signoff run signoff/qdiv.toml`.

![Drawn divider](qdiv_layout.png)

The 5.2 GHz clock from the oscillator buffer enters through two 122 fF cap_cmim
couplers. Each coupled gate is biased through a 60 kΩ rhigh resistor from `vbp` or
`vbn`, near 0.95 V at ss_hot, and `dcc_ctl` moves one against the other. A
differential pair compares `dcc_ctl` with `vmid` and steers its whole 25 uA tail into
rppd loads, so the offset `vbp − vbn` rises monotonically with `dcc_ctl` and is
bounded at about 80 mV for any `dcc_ctl` from 0 to vdd. Raising `dcc_ctl` lengthens
the clock's high phase and moves Q later. Nothing of the adjustment touches the clock
lines that the latches see. A two-stage CML buffer (3 and 7 units) drives the
latches' clock switches with about 0.45 V a side. Each latch runs about 1 mA at tt
into loads of 1.4 times the unit, a 0.5 V swing, from a tail on `vlt`, a mirror of a
vcml-biased unit finger that needs under 0.2 V of headroom. The I and Q output stages
run 2 units each into the output buffers. The divider has no reset, and its master
hold device `xmmh1` is drawn 20 nm wider than `xmmh2`, so that it leaves its balance
point at power-up in a defined direction with no start-up current.

The block is 57.7 um wide and 71.5 um high (4120 um², 55 devices). Each latch lies
in two rows with one channel between them, so that its outputs and the gates they
drive meet in that channel, and the I half (master latch) and the Q half (slave
latch) are mirror images about the clock spine. The latch, switch and buffer
transistors carry no rings of their own beside their drains. The converter, the bias
mirrors, the couplers and the rhigh resistors lie below the latch core and at its
sides. Every port is labelled on metal, and so are `mp`, `mn`, `sp`, `sn`, `ckp` and
`ckn` for probes.

The wiring capacitance below is from the extracted layout (Magic, capacitance only)
that `signoff extract signoff/qdiv.toml` writes. Each value counts every wiring
capacitor on the net, to ground and to other nets.

| nets | wiring each |
|---|---|
| latch outputs mp, mn, sp, sn | 10.6 to 11.7 fF |
| clock lines ckp, ckn | 8.7, 9.1 fF |
| first stage outputs bp, bn | 5.6 fF |
| coupled gates gp, gn (with the coupler's plate) | 5.8 fF |
| outputs ip, in, qp, qn | 1.7 fF |
| latch sources ms1, ms2, ss1, ss2 | 8.8 to 9.7 fF |
| latch tails mt, st | 17.6 fF |
| clock inputs inp, inn | 1.9 fF |
| dcc_ctl, vmid | 4.1, 6.9 fF |
| vcml, vlt | 50.3, 48.0 fF |
| all wiring | 350 fF |

The extracted divider is judged alone by `benches/qdiv_open.sp` at five corners: the
three of the PLL, and ff and ss at 1.14 V and 125 °C with best-case passives. A sine of
the oscillator buffer's 0.35 V swing drives it through 100 Ω a side, the bias block
sets vcml and vmid, and two outbuf schematics load the outputs. The bench applies no
start-up current and runs seven cases: 5.2 GHz with `dcc_ctl` at vmid, 5.74 GHz at
vmid, 5.22 GHz at vmid and at vmid ∓ 0.25 V (the adjustment's ends, inside the
corrector's output range at every corner), and 5.2 GHz with `dcc_ctl` at 0 and at vdd.
Each case times 12 output cycles from 8 ns with 1 ps steps. It prints the ratio of
input to output frequency and the least differential swing of I and Q for each case,
the phase error at 5.2 GHz, the shift at each end, and the divider's supply power.

| corner | swing at 5.2 GHz | swing at 5.74 GHz | least swing, other cases | shift at low / high end | phase error |
|---|---|---|---|---|---|
| tt | 0.610 V | 0.600 V | 0.584 V | 22.2 / 22.3° | −0.26° |
| ss_hot | 0.541 V | 0.481 V | 0.456 V | 12.5 / 12.5° | −0.27° |
| ff_cold | 0.640 V | 0.634 V | 0.628 V | 29.2 / 29.3° | −0.24° |
| ff_hot_low | 0.553 V | 0.533 V | 0.515 V | 17.5 / 17.6° | −0.23° |
| ss_hot_bcs | 0.549 V | 0.522 V | 0.501 V | 16.6 / 16.9° | −0.24° |

Every case divides by exactly two. The divider draws 5.69 mW at tt. The figures come
from `signoff run signoff/qdiv.toml` in the clean-clone CI run of commit e9b9eb0. The swing is
differential, peak to peak. The adjustment's effect on the I/Q phase is smallest at
ss_hot, where the slow latches absorb about 60% of the clock's change of high time
(`doc/failures/qdiv-clock-steering.md`). DRC (the kit's KLayout deck) and LVS pass,
and the layout fault `tests/faults/qdiv_adjust_drain.patch` (the converter pair's
drain on the wrong bias line) fails LVS as it should.

## Rules for the parts not built yet

These rules come from the design review and must hold when the parts are built.
Each stays in `signoff/pending` until its run exists.

- The qdiv mismatch bench lets the corrector run at least 300 ns from its parked
  start before it measures, and fails a sample whose `dcc_ctl` is still drifting.
