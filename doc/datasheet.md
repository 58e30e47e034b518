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

The logic that drives these ports (`pll_ctrl`) is not built yet. In the closed-loop
run its outputs are held at their locked values.

## Loop

The oscillator gain is negative (frequency falls as vctrl rises), so `fb` drives the
detector's up input and the reference its down input. A late feedback edge then
makes the pump sink current, vctrl falls and the oscillator speeds up.

The filter is R1 = 9.1 kΩ (rppd) in series with C1 = 27 pF, with C2 = 1.8 pF
across both (cap_cmim). The pump runs at 204 uA at tt with trim 01 (183 uA at
ff_cold, 240 uA at ss_hot, `cp` bench). Its current comes from a weak-inversion
constant-gm reference, so Icp·R1 follows absolute temperature. The product of the
pump reference and an rppd resistor was 1.307 times its tt value at ss_hot and
0.801 times at ff_cold (`bias` bench with a scratch resistor run), against 1.327 and
0.777 for absolute temperature.

The closed-loop bench (`loop`) runs the whole transistor PLL. It chooses the band
by a binary search on the oscillator alone at vmid, settles the oscillator for 60 ns
and averages every oscillator and buffer node over its last 2 ns, so that the
loop starts from that state instead of spending tens of nanoseconds on the
oscillator's bias. It then trims vctrl until the open loop, with the pump off, runs
within 0.3 MHz of N × 200 MHz, places the reference 30 ps ahead of a steady fb
edge, enables the pump half a reference period earlier and runs 40 reference
cycles. `locked` is 1 when the last 8 phase errors lie within ±5 ps of their mean
and every one of the last 8 fb periods holds N oscillator cycles.

In the CI run of `signoff run signoff/pll.toml` (schematic), the loop at tt with
N = 25 chose band 5, started 29.9 ps late and ended at +32.2 ps with its last
eight errors within ±4.7 ps of their mean, so `locked` is 1. The same run at
N = 26 chose band 9 and spread ±5.35 ps (`locked` 0), and ff_cold at N = 26 chose
band 10 and ended near +66 ps within ±4.3 ps (`locked` 1). In every run the
error first grows by 20 to 45 ps and is still returning at cycle 40, so none has
settled to its static offset within the 40 cycles. At ss_hot the prescaler does
not divide and the run does not finish within the 60-minute limit. Supply power in lock was 18.96 mW at tt with
N = 25, 19.04 mW at tt with N = 26 and 22.84 mW at ff_cold.

## Blocks

Power is at tt from each block's own bench, which also loads it with its next
stage. The total in the last row is the whole loop's supply in lock.

| block | function | power at tt | bench figures |
|---|---|---|---|
| refbuf | squares the reference, divides it by 2 for the logic | 0.04 mW | refclk duty 50.1%, delay 69 ps (54 to 94 ps over corners) |
| bias | weak-inversion constant-gm core, PTAT currents, CML replica (`vcml`), vmid taps | 0.42 mW | ib_cp 25.0 uA, CML swing 0.351 V (0.335 V at ss_hot, 0.367 V at ff_cold) |
| pfd | tri-state detector with reset delay and lock-window latch | 0.12 mW | reset pulse 199 ps, no dead zone, lock-window flag sets and clears as specified (tt only) |
| cp | cascoded pump with replica dump, 2-bit trim, vctrl comparators | 0.50 mW | match within 2.2% over 0.30 V to vdd − 0.30 V at every corner, trim ratio 2.0 |
| lf | second-order passive filter with preset switches | none | |
| vco | stacked Colpitts core, 4-bit cap_cmim bank, nmos varactor | 4.0 mW | 4.67 to 5.63 GHz, −279 MHz/V near 5.2 GHz |
| vcobuf | two CML buffers, AC-coupled input | 2.7 mW | |
| presc | CML divide-by-2/3 with CML-to-CMOS output | 2.6 mW | counts 25 and 26 at 5.74 GHz at tt and ff_cold, swing 0.29 V |
| swallow | TSPC program and swallow counters | 0.20 mW | |
| fcount | gated 11-bit ripple counter | 0.23 mW | count error 0 at tt and ff_cold |
| qdiv | 5 GHz buffer with crossing adjustment, CML divide-by-2 | see total | |
| dcc | rising-edge quadrature sensor and integrator | see total | |
| outbuf | CML-to-CMOS buffer with retimed enable and static hold | see total | outputs held below 5 mV at power-up at every corner |
| total | whole loop in lock, N = 26 (`loop` bench) | 19.0 mW | 22.8 mW at ff_cold |

The oscillator bench reads each frequency 3.8 ns after a start-up kick, while the
oscillator's bias still settles for about 40 ns. Its frequencies therefore read
about 11 MHz low at tt, 29 MHz low at ss_hot and 16 MHz high at ff_cold. The
overlap and gain compare points taken the same way and move much less, and the
range rows hold with over 240 MHz of margin.

The `outbuf_hold` bench also prints `hold_release_ok`, which is 1 at tt and ff_cold
and 0 at ss_hot. At ss_hot the outputs do not reach full swing within the bench's
window after hold is released, so the output buffer still needs work there.

## Rules for the parts not built yet

These rules come from the design review and must hold when the parts are built.
Each stays in `signoff/pending` until its run exists.

- The sequencer ignores `vc_lo` and `vc_hi` for the first 1.5 us of SETTLE. A good
  band can start SETTLE with an arbitrary phase, and the first pump pulses can carry
  vctrl past a comparator threshold before the loop pulls it back. The model must
  lock from starting phases spread across a whole reference period.
- `ref_lost` resets only the sequencer. The registers and the sticky `lol` bit are
  reset by `rst_n` alone, so the PLL relocks at the programmed N after the reference
  returns. The logic bench stops the reference while locked at the non-default N.
- The qdiv mismatch bench lets the corrector run at least 300 ns from its parked
  start before it measures, and fails a sample whose `dcc_ctl` is still drifting.
