# Output buffer: runt when out_en lands in the first flip-flop's window

At ss_hot the `outbuf` bench printed `min_pulse_pct = 74.3`. The runt was a high pulse on `i_p`, 2.5 periods after out_en fell, in the fine sweep of the I buffer's falling window: 3 ps before the step at which the first flip-flop stopped capturing on the first clock edge (`signoff sim`, schematic). Every coarse phase and every hold sequence was clean, and tt gave 96.1% with the same design.

The enable passed two flip-flops before the latch that gates the output. At ss_hot a flip-flop needs about 165 ps from its clock to its output and about 100 ps of setup, so the second stage had only about 100 ps to spare for the first. With out_en a few picoseconds from the first stage's window, `s1` fell 70 ps late. The second stage then sampled it part-way, and `s2` fell 300 ps after its clock edge instead of 185 ps. That left the enable latch 84 ps before kp rose, too little to pull `enp` down, and `enp` was still at half the supply when the gate opened. The gate's pull-down was weak for that pulse, so `i_p` rose late and the pulse came out 74% wide.

Two smaller changes were tried in scratch runs of the falling window at ss_hot, and neither was enough. Clocking the flip-flops from `fn` on side n, which is complementary to `fp` without the inverter delay of `ep`, shortened the clock-to-output time by about 20 ps but still gave a 62% pulse, because the second stage's window then sat where `s1` arrived. Doubling the keepers as well gave 68%.

The fix adds a third stage, a copy of the second, between the second stage and the latch. The first stage now has a whole period more to resolve before anything reaches the latch, and the second stage's output drives only the next master, so it is back to the first stage's 2u/4u. The latch and the gate are unchanged. The cost is one more period from out_en to the outputs, on enable and on disable, and about a third more load on `ep` and `fp`.

With the fix the bench prints `min_pulse_pct` of 96.1 at tt, 95.2 at ss_hot and 96.6 at ff_cold (schematic). The narrowest pulse at each corner is the last one before a disable, not one near a window, although the first stage now resolves up to 196 ps late at ss_hot within the 1 ps steps. The `outbuf_hold` bench still meets `outbuf_hold` and `outbuf_release` at all three corners. At ss_hot the outputs now reach full swing 5.0 periods after out_en rises, against the 6 that `outbuf_release` allows, and each buffer draws 3.03 mW at tt instead of 2.95 mW.
