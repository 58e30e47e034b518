# Output buffer: duty cycle far from 50% behind the divider at ss_hot

## Symptom

With three coupled stages, the outputs behind the quadrature divider ran at 59% duty at ss_hot, and at 63% once the retimed enable added its clock loads (the quad bench, which preceded the `qdiv` bench, on the schematic). The `outbuf_hold` bench did not show this, because its CML source swings 0.29 V at ss_hot.

## Cause

The divider's outputs swing only 0.16 V at ss_hot. The third coupled stage drove the square-up inverter at a fan-out of 2 with a gain near 1, so the square-up node `dp` swung from 0.06 V to 0.88 V about a mean that was not the trip point of `kp`.

## Fix

A fourth coupled stage (w=6u/12u, fed through 96 fF) drives the square-up inverters, which are reduced to w=5u/10u. Side p starts from `inp`, since the stage count is even. The quad bench then gave 48.9% duty at ss_hot and at tt. On the extracted divider the duty depends on the corrector as well. In the clean-clone CI run of commit e430890 the `qdiv` bench's samples at ss_hot gave I duty of 47.2 to 49.8% and Q duty of 47.7 to 50.2% with the NOR/NAND corrector, which does not correct there (`dcc-ss-hot-sensor.md`).
