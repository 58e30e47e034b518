# Output buffer: no clock at ss, 1.14 V, -40 C

At the crossing ss_cold (ss, 1.14 V, -40 C, worst-case passives) the `outbuf_hold` bench stopped with `outp rising edge 1 after out_en not found` (`signoff sim signoff/crossings.toml outbuf_hold --corner ss_cold`, schematic). Neither output left ground after `out_en` rose. A scratch copy of the deck that wrote the internal nodes showed why. The coupled stages toggled for a few nanoseconds after the CML source started and then died away. From 268 ns `b3p` swung only from 0.49 V to 0.66 V and `cp` from 0.42 V to 0.67 V, `kp` stayed at ground, and so the flip-flops and the output gates never saw a clock.

The coupled stages had no gain at that corner. A self-biased inverter settles where both gates sit at about vdd/2, and at ss and -40 C the threshold of both devices is high enough (about 0.48 V for the nmos, against 0.36 V at tt) that a 3u/6u stage carries only 13.6 uA there. It carried 49 uA at ss_hot and 79 uA at tt. In an AC analysis at 2.6 GHz (plain ngspice, schematic) the gain from `inp` to `cp` was 0.75 at ss_cold, 4.6 at ss_hot and 13 at tt. The bench's drive was not the cause. Its CML source swings 0.25 V at ss_cold, and a 12 ns scratch run of the schematic bias, oscillator buffer and divider into two buffers at ss_cold gave 0.28 V at `ip`.

The fix splits the gates of the first three coupled stages on each side. Each pmos gate now has its own coupling capacitor and rests on `pbias` through a 52 kohm resistor, and `pbias` is a 1.5u diode-connected pmos loaded by a 37 kohm rppd. The stage pmos are four times that device. Each nmos keeps its feedback resistor, so it still sets the stage's output level. The fourth stage and the square-up inverters are unchanged, so `cp` still rests at the trip point of the inverter it drives.

| Corner | Stage current before | Stage current after | Gain inp to cp before | Gain inp to cp after |
|---|---|---|---|---|
| tt | 79 uA | 69 uA | 13.3 | 11.9 |
| ss_hot | 49 uA | 54 uA | 4.6 | 5.2 |
| ff_cold | 148 uA | 91 uA | 35 | 23 |
| ss_cold | 13.6 uA | 45.6 uA | 0.75 | 5.2 |

Another change was tried in scratch runs and left out. The fourth stage was split in the same way and the square-up inverter was coupled and self-biased after it. With the bench's tail at 0.60 V, which gives about 0.17 V at `inp` at ss_cold, it gave 46.4% duty on `outp` against 47.4% with the fix alone. It also raised the power at tt to 3.11 mW.

With the fix the `outbuf_hold` bench gives these figures (`signoff sim`, schematic). The power is that of one buffer while it runs.

| Corner | hold_max_v | hold_release_ok | duty_p_pct | duty_n_pct | power_mw |
|---|---|---|---|---|---|
| tt | 0.0050 | 1 | 49.4 | 49.7 | 3.05 |
| ss_hot | 0.0044 | 1 | 49.7 | 49.3 | 2.47 |
| ff_cold | 0.0057 | 1 | 49.6 | 49.7 | 3.58 |
| ss_cold | 0.0046 | 1 | 49.4 | 49.8 | 2.41 |
| ff_hot_low | 0.0048 | 1 | 49.4 | 49.6 | 2.95 |
| ss_hot_bcs | 0.0044 | 1 | 49.1 | 49.3 | 2.50 |
| ff_cold_wcs | 0.0057 | 1 | 49.8 | 49.6 | 3.58 |

The buffer drew 3.03 mW at tt before the fix. At ss_cold the outputs now reach 90% of the supply 4.5 periods after `out_en` on `outp` and 5.0 on `outn`, and `enp` settles 62 ps before the clock it gates.

The `outbuf` bench at ss_hot prints `min_pulse_pct = 95.3` with the fix (`signoff sim`, schematic), where `outbuf-enable-window.md` records 95.2 before it. The crossings have no `outbuf` bench, and a scratch copy of its ss_hot deck run at ss, 1.14 V, -40 C with worst-case passives gave 95.9.

The margin at ss_cold is smaller than at ss_hot. With about 0.17 V at `inp` the outputs still start within the six periods, but `outp` runs at 47.4% duty. If the divider's output falls much below the 0.28 V of the schematic at that corner, more gain is needed in the fourth stage or the square-up inverters.
