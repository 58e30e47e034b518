# Output buffer: runt when out_en lands in the first flip-flop's window

## Symptom

With two enable flip-flops before the output latch, the `outbuf` bench printed `min_pulse_pct = 74.3` at ss_hot, against 96.1 at tt. The runt was a high pulse on `i_p`, 2.5 periods after `out_en` fell, in the fine sweep of the I buffer's falling window, 3 ps before the step at which the first flip-flop stopped capturing on the first clock edge. Every coarse phase and every hold sequence was clean.

## Cause

At ss_hot a flip-flop needs about 165 ps from its clock to its output and about 100 ps of setup, so the second stage had only about 100 ps to spare for the first. With `out_en` a few picoseconds from the first stage's window, `s1` fell 70 ps late. The second stage then sampled it part-way, and `s2` fell 300 ps after its clock edge instead of 185 ps. That left the enable latch 84 ps before `kp` rose, too little to pull `enp` down, and `enp` was still at half the supply when the gate opened. The gate's pull-down was weak for that pulse, so `i_p` rose late and the pulse came out 74% wide.

Two smaller changes were tried on the falling window at ss_hot and dropped. Clocking the flip-flops from `fn` on side n, which is complementary to `fp` without the inverter delay of `ep`, gained about 20 ps of clock-to-output time but still gave a 62% pulse, because the second stage's window then sat where `s1` arrived. Doubling the keepers as well gave 68%.

## Fix

A third stage, a copy of the second, sits between the second stage and the latch. The first stage now has a whole period more to resolve before anything reaches the latch, and the second stage's output drives only the next master, so it is back to the first stage's 2u/4u. The latch and the gate are unchanged. The cost is one more period from `out_en` to the outputs, on enable and on disable, and about a third more load on `ep` and `fp`.

In the clean-clone CI run of commit e430890 the row `runt_free` was 97.1% of a half period at tt, 95.3% at ss_hot and 97.5% at ff_cold. The narrowest pulse at each corner is the last one before a disable, not one near a window. `signoff sim signoff/pll.toml outbuf_hold --corner ss_hot` at commit dea9ca9 shows the outputs at 90% of the supply 4.5 (`outp`) and 5.0 (`outn`) periods after `out_en` rises, against the 6 that `outbuf_release` allows.
