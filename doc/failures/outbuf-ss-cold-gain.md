# Output buffer: no clock at ss, 1.14 V, −40 °C

## Symptom

At the crossing ss_cold (ss, 1.14 V, −40 °C, worst-case passives) the `outbuf_hold` bench stopped with `outp rising edge 1 after out_en not found` (`signoff sim signoff/crossings.toml outbuf_hold --corner ss_cold`, on the buffer as it then was). Neither output left ground after `out_en` rose.

## Cause

The coupled stages had no gain at that corner. A copy of the bench's deck with added saves, which is not in the repository, showed them toggling for a few nanoseconds after the CML source started and then dying away, so `kp` stayed at ground and the flip-flops and the output gates never saw a clock. A self-biased inverter settles where both gates sit at about vdd/2, and at ss and −40 °C the threshold of both devices is high enough (about 0.48 V for the nmos, against 0.36 V at tt) that a 3u/6u stage carried only 13.6 uA, against 49 uA at ss_hot and 79 uA at tt. The bench's drive was not the cause, because its CML source swings 0.25 V at ss_cold, close to the 0.28 V that the schematic divider gave there in a test deck.

## Fix

The gates of the first three coupled stages on each side are split. Each pmos gate has its own coupling capacitor and rests on `pbias` through a 52 kohm resistor, and `pbias` is a 1.5u diode-connected pmos loaded by a 37 kohm rppd, with the stage pmos four times that device. Each nmos keeps its feedback resistor, so it still sets the stage's output level. The fourth stage and the square-up inverters are unchanged, so `cp` still rests at the trip point of the inverter that it drives. In AC analyses at 2.6 GHz (test decks that are not in the repository) the gain from `inp` to `cp` at ss_cold rose from 0.75 to 5.2, with 45.6 uA in a stage, and it is 11.9 at tt, 5.2 at ss_hot and 23 at ff_cold. A trial that also split the fourth stage and coupled the square-up inverter was dropped, because it gave less duty (46.4% against 47.4% on `outp` with a 0.17 V input at ss_cold) and more power.

`signoff sim signoff/pll.toml outbuf_hold --corner tt,ss_hot,ff_cold` and `signoff sim signoff/crossings.toml outbuf_hold --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs` at commit dea9ca9 give the figures below. The power is that of one buffer while it runs, and the last column gives the periods from `out_en` rising to 90% of the supply on each output.

| corner | hold_max_v | hold_release_ok | duty_p_pct | duty_n_pct | power_mw | periods to full swing, outp / outn |
|---|---|---|---|---|---|---|
| tt | 0.0050 | 1 | 49.4 | 49.7 | 3.05 | 4.2 / 4.7 |
| ss_hot | 0.0044 | 1 | 49.7 | 49.3 | 2.47 | 4.5 / 5.0 |
| ff_cold | 0.0057 | 1 | 49.6 | 49.7 | 3.58 | 3.9 / 4.4 |
| ss_cold | 0.0046 | 1 | 49.4 | 49.8 | 2.41 | 4.5 / 5.0 |
| ff_hot_low | 0.0048 | 1 | 49.4 | 49.6 | 2.95 | 4.1 / 4.6 |
| ss_hot_bcs | 0.0044 | 1 | 49.1 | 49.3 | 2.50 | 4.5 / 5.0 |
| ff_cold_wcs | 0.0057 | 1 | 49.8 | 49.6 | 3.58 | 3.9 / 4.4 |

In the clean-clone CI run of commit e430890 the `outbuf` bench gave `runt_free` of 95.3% at ss_hot with the fix, against 95.2% before it. The crossings have no `outbuf` bench, and a run of its ss_hot deck at ss, 1.14 V, −40 °C with worst-case passives, outside any configuration, gave 95.9%.

The margin at ss_cold is smaller than at ss_hot. With the bench's tail lowered to give about 0.17 V at `inp`, a setting that the bench does not use, the outputs still start within the six periods, but `outp` runs at 47.4% duty. If the divider's output falls much below the 0.28 V of the schematic at that corner, the fourth stage or the square-up inverters need more gain.
