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

LOOP_SECTION

## Blocks

BLOCK_TABLE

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
