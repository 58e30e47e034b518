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

RESULTS_TABLE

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

PENDING_SECTION

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, `pll.sp` (top level) and `coil.sp` |
| `benches/` | ngspice decks and the closed-loop script (`loop.py`) with its measurement code (`waves.py`) |
| `model/` | the behavioural loop |
| `signoff/` | `pll.limits.toml` (the locked limits), `pll.toml` and `pending` |
| `doc/` | datasheet, design review table and design failure notes |
| `tests/` | tests of the measurement code and their inputs in `tests/cases/` |
