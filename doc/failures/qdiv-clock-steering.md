# Quadrature divider: clock pairs that did not steer, and the adjust on the clock lines

## Symptom

The drawn divider with the cascoded 96u/0.5u adjust pair on `ckp` and `ckn` divided 5.2 GHz at tt, ss_hot and ff_cold, but at ss_hot only up to 5.35 to 5.5 GHz and with 0.16 to 0.18 V of output swing. At ff_hot_low and ss_hot_bcs it did not divide a 5.2 GHz clock at all (under 1 mV at the outputs). Inside the cell at ff_hot_low the clock lines swung 0.16 V a side around 0.94 V while the master's outputs moved by 19 mV. In the loop's in-lock run at ss_hot it did not start at all (`loop-in-lock-ss-hot-outputs.md`).

## Cause

Each latch's clock switches sit under its track and hold pairs, with a vcml tail below them. The switch that is on runs in triode with its gate near vdd, so its source follows the pair's common source, about 0.3 V at ss_hot. The switch that should be off only turns off when the clock's low level falls below that node plus a threshold, near 0.65 V, which asks for 0.45 V of swing a side. The three-unit clock buffer gave 0.16 to 0.2 V a side into about 100 fF on each line (two 24 um switches, the adjust cascodes' drains and 16 fF of wiring), so both switches conducted and the latch current was never steered. The vcml tails, which need 0.3 V at ss_hot, left no room to lower the switches' source. A sweep of the old latch with a clock forced at the switches' gates (a test deck with 12 fF on each latch output and clock line, not in the repository) confirmed it. With 0.44 V a side around 0.92 V every corner of `signoff/qdiv.toml` divided 5.74 GHz with 0.43 to 0.64 V at the outputs, and with 0.2 V a side around 0.7 V none did.

## Fix

The adjust leaves the clock lines, and the clock that the latches see grows to about 0.45 V a side.

- The 5 GHz clock enters through 122 fF cap_cmim couplers. Each coupled gate is biased through a 60 kohm rhigh resistor from `vbp` or `vbn`, near 0.95 V at ss_hot.
- A differential pair converts `dcc_ctl` against `vmid` into the offset `vbp − vbn`. It steers its whole 25 uA tail into rppd loads, so the offset is monotonic in `dcc_ctl` and bounded at about 80 mV for any `dcc_ctl` from 0 to vdd. A cascode on its tail holds the tail current near constant at the high end, where without it the tail's drain rose by 0.5 V at `dcc_ctl` = vdd and that end gave 20% more offset. Nothing is added to `ckp` or `ckn`.
- A two-stage clock buffer (3 units with 0.45 V swing, then 7 units) drives the four clock switches.
- The latch tails hang on `vlt`, a mirror of a vcml-biased unit finger at a quarter of the unit's current density, so they need under 0.2 V. Each latch runs 1 mA at tt into loads of 1.4 times the unit (0.5 V of swing), with 16 um track and clock pairs and 20 um hold pairs.

The hold pair is bounded on both sides. With 16 um hold pairs the divider did not divide a 2 GHz clock at ff_hot_low, because the latch no longer held its state through the longer hold phase. With 24 um hold pairs and the two-stage buffer the latch pair ran at its own frequency, 2.3 GHz at ss_hot with 24 fF on each output, and did not follow a 5.74 GHz clock. The converter's offset varies from 77 mV (ss_hot) to 93 mV (ff_cold).

The adjust moves the clock's high time by about 455 ps per volt of offset at every corner, but at ss_hot the slow latches absorb most of it. An offset of 50 mV there moves the high time by 23 ps, which is 21.5 degrees at 2.6 GHz, and the I/Q phase by 8.3 degrees, while at ff_cold the same ratio is 0.73. The converter's bound is therefore set as large as ff_cold allows. At 115 mV the clock at ff_cold barely crossed zero and the divider misbehaved, and at 93 mV it divides.

The redrawn cell is 57.7 × 71.5 um (4120 um², 55 devices), with 10.6 to 11.7 fF of extracted wiring on each latch output and 350 fF in all (`doc/datasheet.md`, Drawn divider). In the clean-clone CI run of commit e430890 `signoff/qdiv.toml` ended SIGNOFF PASS at five corners, with `qdiv_swing` 0.525 V or more, `qdiv_adjust_range` 12.86 degrees or more, `qdiv_open_phase` within 0.27 degree and `qdiv_power` 5.69 mW at tt.
