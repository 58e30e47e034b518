# Output buffer: enable not released in time at ss_hot

At ss_hot the `outbuf_hold` bench printed `hold_release_ok = 0`. The outputs first reached 90% of the supply 3.4 ns after `out_en` rose, which is 8.9 output periods against the 6 that the bench allows (schematic, `signoff sim` at ss_hot, run folder `build/sim-outbuf-base-ss`). The clock itself was full swing with a 50% duty cycle, so the first stage's gain was not the cause.

The retiming stages were too slow for a 385 ps period. The flip-flops were clocked two inverter delays after `kp`, their pass devices were minimum size, and the reset gates put two series devices in every path. Each slave was left near its switching point when it closed, so `s1` and `s2` took one or two extra periods to resolve. The enable latch then needed about 200 ps from opening to `enp`, which is more than the half period it has. With the bench tightened to time every pulse, the same design also gave a 72% runt on `outn` at tt, because the `outn` latch took `s2` straight from the flip-flop and so had only half a period.

The fix keeps the structure and makes each stage settle within its half period:

- `fp` is taken from `dp`, so the flip-flops capture with `kp` rising.
- The pass devices are four times the keepers and the master reset gates have doubled stacks.
- Each slave drives its output through a plain inverter and is cleared on its storage node, with a hold device in its keeper so the clear does not fight it.
- The `outp` latch writes `enp` directly with no inverter after it.
- The `outn` latch takes the `outp` latch output through a buffer, so it has a whole half period and `outn` follows `outp` by half a period.

With the fix the bench prints `hold_release_ok = 1` at tt, ss_hot and ff_cold (`build/sim-outbuf-hold-tt`, `-ss_hot`, `-ff_cold`, schematic). In scratch runs at ss_hot the outputs reached full swing 3.5 to 4.0 periods after `out_en`, no pulse was narrower than 95% of a half period on enable or disable, and the enable reached 90% of the supply 35 to 50 ps before the clock it gates rose. That is the smallest timing margin in the buffer.
