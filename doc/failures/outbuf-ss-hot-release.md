# Output buffer: enable not released in time at ss_hot

## Symptom

At ss_hot the `outbuf_hold` bench printed `hold_release_ok = 0`. The outputs first reached 90% of the supply 3.4 ns after `out_en` rose, which is 8.9 output periods against the 6 that the bench allows. The clock itself was full swing with a 50% duty cycle, so the first stage's gain was not the cause. Once the bench timed every pulse, the same design also gave a 72% runt on `outn` at tt.

## Cause

The retiming stages were too slow for a 385 ps period. The flip-flops were clocked two inverter delays after `kp`, their pass devices were minimum size, and the reset gates put two series devices in every path. Each slave was left near its switching point when it closed, so `s1` and `s2` took one or two extra periods to resolve. The enable latch then needed about 200 ps from opening to `enp`, more than the half period that it has. The `outn` latch took `s2` straight from the flip-flop and so had only half a period.

## Fix

The structure is kept, and each stage settles within its half period:

- `fp` is taken from `dp`, so the flip-flops capture with `kp` rising.
- The pass devices are four times the keepers, and the master reset gates have doubled stacks.
- Each slave drives its output through a plain inverter and is cleared on its storage node, with a hold device in its keeper so that the clear does not fight it.
- The `outp` latch writes `enp` directly, with no inverter after it.
- The `outn` latch takes the `outp` latch output through a buffer, so it has a whole half period and `outn` follows `outp` by half a period.

In test decks of that two-flip-flop circuit, which is not in the repository, the enable reached 90% of the supply only 35 to 50 ps before the clock that it gates rose at ss_hot, the smallest timing margin in the buffer. A third flip-flop was added later (`outbuf-enable-window.md`). `signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `hold_release_ok = 1` at every corner, and at ss_hot the outputs reach 90% of the supply 4.5 (`outp`) and 5.0 (`outn`) periods after `out_en` rises.
