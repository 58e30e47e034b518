# Quadrature divider: clock pairs that did not steer, and the adjust on the clock lines

## Symptom

The drawn divider with the cascoded 96u/0.5u adjust pair on `ckp` and `ckn` divided 5.2 GHz at tt, ss_hot and ff_cold, but at ss_hot only up to 5.35 to 5.5 GHz and with 0.16 to 0.18 V of output swing. At 125 °C and 1.14 V with fast transistors, and with slow transistors and best-case passives, it did not divide a 5.2 GHz clock at all (under 1 mV at the outputs). Inside the cell at ff, 1.14 V and 125 °C the clock lines swung 0.16 V a side around 0.94 V while the master's outputs moved by 19 mV. In the loop's in-lock run at ss_hot the held-high corrector drove `dcc_ctl` to 0.93 V, the pair skewed the clock to 66% duty, and the divider did not start within the run (`loop-in-lock-ss-hot-outputs.md`).

## Cause

Each latch's clock switches sit under its track and hold pairs, with a vcml tail below them. The switch that is on runs in triode with its gate near vdd, so its source follows the pair's common source, about 0.3 V at ss_hot. The switch that should be off only turns off when the clock's low level falls below that node plus a threshold, near 0.65 V, which asks for 0.45 V of swing a side. The three-unit clock buffer gave 0.16 to 0.2 V a side into about 100 fF on each line (two 24 um switches, the adjust cascodes' drains and 16 fF of wiring), so both switches conducted and the latch current was never steered. The vcml tails, which need 0.3 V at ss_hot, left no room to lower the switches' source.

A sweep of the old latch with a clock forced at the switches' gates (scratch, schematic with 12 fF on each latch output and clock line) showed the cure. With 0.44 V a side around 0.92 V every corner of the drawn divider's configuration divided 5.74 GHz with 0.43 to 0.64 V at the outputs, and with 0.2 V a side around 0.7 V none did.

## Fix

The adjust leaves the clock lines, and the clock the latches see grows to about 0.45 V a side.

- The 5 GHz clock enters through 122 fF cap_cmim couplers. Each coupled gate is biased through a 60 kohm rhigh resistor from `vbp` or `vbn`, near 0.95 V at ss_hot.
- A differential pair converts `dcc_ctl` against `vmid` into the offset `vbp - vbn`. It steers its whole 25 uA tail into 3.3 kohm rppd loads, so the offset is monotonic in `dcc_ctl` and bounded at about 80 mV for any `dcc_ctl` from 0 to vdd. A cascode on its tail keeps the two ends equal: without it the tail's drain rose by 0.5 V at `dcc_ctl` = vdd and that end gave 20% more offset. Nothing is added to `ckp` or `ckn`.
- A two-stage clock buffer (3 units with 0.45 V swing, then 7 units) drives the four clock switches.
- The latch tails hang on `vlt`, a mirror of a vcml-biased unit finger at a quarter of the unit's current density, so they need under 0.2 V. Each latch runs 1 mA at tt into loads of 1.4 times the unit (0.5 V of swing), with 16 um track and clock pairs and 20 um hold pairs.

Two limits bound the hold pair. With 16 um hold pairs the divider did not divide a 2 GHz clock at ff, 1.14 V and 125 °C, because the latch no longer held its state through the longer hold phase. With 24 um hold pairs and the two-stage buffer the latch pair ran at its own frequency, 2.3 GHz at ss_hot with 24 fF on each output, and did not follow a 5.74 GHz clock.

The first converter mirrored its reference through a 4u/1u PMOS diode, which put the vcml-biased reference device in triode. Its offset then varied 1.5 times over the corners. The diode is now 8u/0.5u, and the offset varies from 77 mV (ss_hot) to 93 mV (ff_cold).

The adjust moves the clock's high time by about 455 ps per volt of offset at every corner, but at ss_hot the slow latches absorb most of it. An offset of 50 mV moves the high time by 23 ps, which is 21.5 degrees at 2.6 GHz, and the I/Q phase by 8.3 degrees. At ff_cold the same ratio is 0.73. The converter's bound was therefore set as large as ff_cold allows: at 115 mV the clock at ff_cold barely crossed zero and the divider misbehaved, and at 93 mV it divides.

## Result

The redrawn cell is 57.7 x 71.5 um (4120 um2, 55 devices). Its extracted wiring is 10.6 to 11.7 fF on each latch output, 8.7 and 9.1 fF on the clock lines, 5.6 fF on `bp` and `bn` and 1.7 fF on each output, 350 fF in all. The `qdiv_open` bench on that cell (capacitance only, `signoff sim signoff/qdiv.toml qdiv_open` at each corner, on a working draw of this cell whose commit was not kept; the datasheet gives the same figures from a clean-clone CI run) gives:

| corner | swing at 5.2 GHz | swing at 5.74 GHz | least swing, adjust ends and dcc_ctl at 0 and vdd | adjust shift, low / high end | phase error at vmid |
|---|---|---|---|---|---|
| tt | 0.610 V | 0.600 V | 0.584 V | 22.2 / 22.3 deg | −0.26 deg |
| ss_hot | 0.541 V | 0.481 V | 0.456 V | 12.5 / 12.5 deg | −0.27 deg |
| ff_cold | 0.640 V | 0.634 V | 0.628 V | 29.2 / 29.3 deg | −0.24 deg |
| ff_hot_low | 0.553 V | 0.533 V | 0.515 V | 17.5 / 17.6 deg | −0.23 deg |
| ss_hot_bcs | 0.549 V | 0.522 V | 0.501 V | 16.6 / 16.9 deg | −0.24 deg |

Every case divides by exactly two. The cell draws 5.7 mW at tt in the schematic harness, against 4.6 mW before.
