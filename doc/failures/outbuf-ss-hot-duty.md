# Output buffer: duty cycle far from 50% behind the divider at ss_hot

Behind the quadrature divider at ss_hot the outputs ran at 59% duty with the three coupled stages (`quad` bench, schematic, scratch copy of the run in `build/sim-outbuf-quad-ss_hot`). The divider's outputs swing only 0.16 V there. The third coupled stage drove the square-up inverter at a fanout of 2 and gave a gain near 1, so the square-up node `dp` swung from 0.06 V to 0.88 V about a mean that was not the trip point of `kp`. The duty error came from that offset. The heavier clock loads of the retimed enable raised it to 63%. The `outbuf_hold` bench did not show this, because its CML source swings 0.29 V at ss_hot.

A fourth coupled stage (w=6u/12u, fed through 96 fF) now drives the square-up inverters, which are reduced to w=5u/10u. Side p starts from `inp`, since the stage count is even. The duty behind the divider is then 48.9% at ss_hot and at tt (`build/sim-outbuf-quad-ss_hot`, `build/sim-outbuf-quad-tt`, schematic), and a 0.15 V input at ss_hot still gives full swing at 50.7% in scratch runs. The output buffer draws 2.95 mW at tt in the `outbuf_hold` bench.
