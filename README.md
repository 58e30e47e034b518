# narrow-quad

narrow-quad is a quadrature sampling-clock PLL for the I/Q sampling front end of a
high-speed ADC, designed at transistor level on IHP SG13G2 with the 1.2 V sg13_lv
devices. It takes a 200 MHz reference and delivers I and Q clocks at 2.5 or 2.6 GHz,
each driving a 30 fF sampler input. The oscillator is a stacked Colpitts LC
oscillator at twice the output frequency, biased by level shifting instead of a tail
source so that little flicker noise is up-converted. A CML master-slave divider
makes the quadrature pair, and a rising-edge corrector trims its phase.

```
 ref ─► refbuf ─┬─► pfd ─► cp ─► lf ─► vctrl ─► vco ═► vcobuf ═╤═► presc (÷2/3) ═╤═► swallow (P=12, S) ─► fb ─┐
 200 MHz        │    ▲                                         ║                 └─► fcount ─► count[10:0]  │
                │    └─────────────────────────────────────────╫────────────────────────────────────────────┘
                │                                              ╚═► qdiv (adjust + ÷2) ═► outbuf I, Q ─► i_p i_n q_p q_n
                └─► clk100 ─► pll_ctrl (not built yet)                       ▲ dcc ◄─ i_p, q_p
 bias ─► PTAT pump and corrector currents, replica-biased CML tails (vcml), vmid taps     ═ CML   ─ CMOS
```

The loop is integer-N with N = 2·12 + S = 25 or 26, so the oscillator runs at 5.0 or
5.2 GHz. Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a
file, and `spice/pll.sp` connects them with estimated wire loads (`cw_*`). The coil
is a pi model in `spice/coil.sp`, loaded like a device model.

## Results

Every figure below is from the schematic (transistor netlists with junction areas
and estimated wire loads), simulated in ngspice by `signoff run signoff/pll.toml` in
CI. The closed-loop figures come from the `loop` bench, the others from the block
benches named in the table. Nothing has been laid out or extracted yet, and nothing
here comes from the behavioural model.

| row | bench | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | vco | ≤ 4.98 | 4.667 | 4.590 | 4.706 | met |
| vco_high (GHz) | vco | ≥ 5.22 | 5.631 | 5.634 | 5.578 | met |
| vco_overlap (% of step) | vco | ≥ 30 | 167 | 135 | 209 | met |
| lock_typical (N = 25) | loop | 1 | 1 | | | met |
| lock_corners (N = 26) | loop | 1 | 0 | no value | 1 | pending |
| power_analog (mW, N = 26) | loop | ≤ 40 | 19.0 | | | met |
| pump_match (%) | cp | ≤ 5 | 1.75 | 2.16 | 1.84 | met |
| divider_n25 (cycles at 5.74 GHz) | divider | 25 | 25 | no count | 25 | pending |
| divider_n26 (cycles at 5.74 GHz) | divider | 26 | 26 | no count | 26 | pending |
| outbuf_hold (V) | outbuf_hold | ±0.06 | 0.004 | 0.003 | 0.004 | met |

The last four rows are the project's own, from the design review (pump match over
the vctrl window, divider count at 5.74 GHz, outputs held low at power-up). The
other figures that the benches print at the same time are in the datasheet
(`doc/datasheet.md`). The bandwidth, phase margin, jitter, lock time, spur, model
agreement, quadrature and runt-pulse rows have no bench yet.

The loop bench at tt starts 30 ps late and ends the 40 cycles with its last eight
phase errors between +41.6 and +32.2 ps, within ±4.7 ps of their mean, so
`locked` is 1 at N = 25 by its definition. The error first grows to 50 ps and is
still returning at cycle 40, so the loop has not settled to its static offset. At
N = 26 the same spread is ±5.35 ps at tt and `locked` is 0. At ff_cold (N = 26)
`locked` is 1, but the error is still near +66 ps at cycle 40. At ss_hot the
prescaler does not divide, and the run does not finish within the bench's
60-minute limit, so it gives no value. The plot below is from the tt run at
N = 25 (schematic, made by `doc/plots.py` from that run's folder).

![phase error and vctrl of the tt loop run](doc/lock_tt.png)

One loop run takes about 39 CPU minutes on one thread (2352 s at tt, N = 25,
measured in CI with the machine shared), of which the closed 216 ns transient
takes about 30. That is over the 25 minutes that the plan allows, and the
specification's two-run split is not built yet.

## Commands

| command | what it does |
|---|---|
| `make` | runs the sign-off (`signoff run signoff/pll.toml`) and prints its table |
| `make test` | runs the tests of the project's measurement code |
| `make model` | runs the behavioural loop in `model/` |

`make` needs `signoff`, the project's sign-off command, which is installed on the
design machines and in CI. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
so the design is not signed off while that file has rows. The tools it uses are
ngspice 45 with the kit's compiled models under `$PDK_ROOT/ihp-sg13g2`, Python 3.11
with NumPy, and pytest. `.ci/run` installs what is missing and runs `make test` and
then the whole sign-off.

## Pending

`signoff/pending` lists every row that is not met or not built, with its reason,
and `.ci/run` prints it. In short:

- The prescaler does not divide at ss_hot, so the divider rows and the loop at
  N = 26 over corners are not met there.
- The logic (`pll_ctrl`), the fitted model with its noise budget, the quadrature
  divider's layout and the logic's flow are not built, and neither are the rows that
  they measure: bandwidth, phase margin, jitter, lock time, model agreement, logic
  bench, reset test, slack, route violations and the logic's power.
- The detector-and-pump spur bench, the qdiv mismatch bench on the extracted divider
  and the output enable-phase sweep are not built, so the spur, quadrature, duty and
  runt-pulse rows are open.
- No fault is planted yet. The four faults come with the parts that they test.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, `pll.sp` (top level) and `coil.sp` |
| `benches/` | ngspice decks and the closed-loop script (`loop.py`) with its measurement code (`waves.py`) |
| `model/` | the behavioural loop |
| `signoff/` | `pll.limits.toml` (the locked limits), `pll.toml` and `pending` |
| `doc/` | datasheet, design review table and design failure notes |
| `tests/` | tests of the measurement code and their inputs in `tests/cases/` |
