# Start-up check

Every deck of the IP must find its operating point at every corner of the kit, because
a user simulates it there. The sign-off corners cover only part of the kit's range, and
a deck that cannot start at a corner is a defect of the IP even where no row is judged.
`benches/startup.py` builds, for each deck, a deck that runs only the start of that
deck's first analysis, far enough to show its operating point, and `make startup` runs
it at each of the kit's 40 corners.

## Running the check

Build the divider's layout once, then run the target from the project's root:

```
make layout
make startup
```

The target writes `build/startup.toml` (kind, kit and `[models] no_liberty` of
`signoff/pll.limits.toml`, the 40 corners below, and the library, cells and `[spice]`
sections of `signoff/pll.toml`), checks it with `signoff validate`, and runs the
`startup` bench at every corner with `signoff sim ... -j 1`, four corners at once. Each
bench runs its decks one after another on one ngspice thread, so the target keeps four
cores busy. A whole run takes about 20 minutes.

Each corner leaves its `signoff sim` output in `build/startup/CORNER.log` and its
runs in `build/startup/CORNER/spec/startup/CORNER/`, one sub-folder a deck with the
rewritten deck and its ngspice log. The bench prints `start_DECK = 1` or `0` for each
deck and `start_failures`, and logs the ngspice messages of each failure. When a deck
fails, `signoff sim` also reports the bench's run as failed, since the bench has printed
ngspice's error. The target then prints the failures by deck and corner, with their
causes, and fails if there is any. A corner whose bench crashed or wrote no results
counts as a failure of every deck.

## Corners

Every process corner of the kit is run at both supply ends and both temperature ends,
each with all passives (resistors, capacitors and HBTs) at their best-case end and at
their worst-case end. A corner is named `PROCESS_SUPPLY_TEMPERATURE_PASSIVES`, for
example `ss_low_cold_wcs`, which is the crossing ss_cold of
`signoff/crossings.limits.toml`.

| name part | values |
|---|---|
| process | tt, ss, ff, sf, fs |
| supply | low (1.14 V), high (1.26 V) |
| temperature | cold (−40 °C), hot (125 °C) |
| passives | bcs, wcs |

## What each check runs

A block deck under `benches/` keeps its circuit lines (title, options, parameters,
`.ic`, `.nodeset`, sources and instances) and loses its `.control` block. The cells come
from the corner's netlist, which holds every block of the IP, so the open divider bench
sees the extracted divider with the bias and output buffer as in `signoff/qdiv.toml`. The
fit's decks are built by the deck functions of `model/fit.py` with the arguments of
their first use at a corner, and are cut in the same way. The first analysis of the
deck's own `.control` block decides the check:

| first analysis | check |
|---|---|
| `op`, `dc`, or a small-signal analysis (`ac`) | `op` |
| `tran` | `tran 1p 5p 0 1p`, without `uic`, so that `.ic` and the initial DC solution run as in the deck |
| `tran` with a supply that ramps from zero | the ramp to its end, at the deck's own step |

A deck passes when ngspice reports no error, the analysis leaves its plot and a
transient reaches its end time. A deck that never ends is stopped with its corner by the
bench's 60-minute limit, which fails that corner. A deck with no `.control` block, no analysis in it, or an analysis outside it
stops the bench.

| deck | source | check |
|---|---|---|
| bias | `benches/bias.sp` | supply ramp, 1 us |
| cp | `benches/cp.sp` | op |
| divider | `benches/divider.sp` | tran |
| outbuf | `benches/outbuf.sp` | tran |
| outbuf_hold | `benches/outbuf_hold.sp` | supply ramp, 200 ns |
| pfd | `benches/pfd.sp` | tran |
| preset | `benches/preset.sp` | tran |
| qdiv | `benches/qdiv.sp` | tran |
| qdiv_open | `benches/qdiv_open.sp` | tran |
| refbuf | `benches/refbuf.sp` | tran |
| vco | `benches/vco.sp` | tran |
| vco_temp | `benches/vco_temp.sp` | op |
| vco_tuning | `benches/vco_tuning.sp` | tran |
| fit_oscillator | tuning point, band 8 at vmid, kicked from rest | tran |
| fit_pump | pump currents, vctrl held at vmid | op |
| fit_admittance | loads on vctrl, band 8 at vmid | op |
| fit_detector | detector run, vctrl at vmid, pump code 1 | tran |
| fit_oscillator_preset | tuning point, band 8 at vmid + 0.1 V, preset | tran |
| fit_divider | divider delay, band 8 at vmid, preset, N = 26 | tran |

Band 8 at vmid is the band search's first point. The preset of the last two decks is
the state that a whole first point (band 8 at vmid, 45 ns from rest) ends in, as the fit
presets its later points and its divider run. If that point does not run, both decks
count as failures. The detector's pump code and its varactor path (2 kΩ in series with
1 pF) stand in for the fitted ones and carry no DC current.

## Results

The last run was `make startup` at commit f8268d6. Every one of its 760 deck runs (19
decks at 40 corners) found its operating point, every corner printed
`start_failures = 0`, and the target ended with `startup: 40 corners, 760 deck runs,
0 failures` after 18 minutes.

The first run of the same bench, on commit 4f64bee with the bench not yet committed,
failed 14 deck runs, all in decks that place the divider chain. Each is described in
its note under `doc/failures/`.

| deck | corners started at f8268d6 | failed in the first run | note |
|---|---|---|---|
| bias | 40 of 40 | | |
| cp | 40 of 40 | | |
| divider | 40 of 40 | tt_low_cold_bcs, tt_low_cold_wcs, tt_high_cold_bcs, tt_high_cold_wcs, fs_high_hot_bcs, fs_high_hot_wcs | `startup-divider-bench.md` |
| outbuf | 40 of 40 | | |
| outbuf_hold | 40 of 40 | | |
| pfd | 40 of 40 | | |
| preset | 40 of 40 | | |
| qdiv | 40 of 40 | | |
| qdiv_open | 40 of 40 | sf_low_cold_bcs | `startup-qdiv-open.md` |
| refbuf | 40 of 40 | | |
| vco | 40 of 40 | | |
| vco_temp | 40 of 40 | | |
| vco_tuning | 40 of 40 | | |
| fit_oscillator | 40 of 40 | | |
| fit_pump | 40 of 40 | | |
| fit_admittance | 40 of 40 | | |
| fit_detector | 40 of 40 | | |
| fit_oscillator_preset | 40 of 40 | | |
| fit_divider | 40 of 40 | ss_low_cold_bcs, ss_low_cold_wcs, ss_high_cold_bcs, ss_high_cold_wcs, tt_low_cold_bcs, fs_high_cold_bcs, fs_high_cold_wcs | `startup-fit-divider.md` |

The divider bench and the fit's divider deck now start the prescaler output low, and
the open divider bench has a 1 Tohm shunt on every node. The same start of the
prescaler output goes into the noise estimate's divider deck and the in-lock run's
whole-loop decks through `prescaler_start()` in `model/fit.py`. The check covers the
block decks and the fit's decks only. The noise estimate's decks and the loop bench's
settling and whole-loop decks are not run by it.

The fixed decks were run again at tt on commit f8268d6. The divider bench (`signoff sim
signoff/pll.toml divider --corner tt -j 1`) counted 25 and 26 with an fb delay of
676.3 ps, and in the clean-clone CI run of commit 93ea42c, which carries the same
decks, it counted 25 and 26 with `fb_delay_ps = 676.25`. The open divider bench
(`signoff sim signoff/qdiv.toml qdiv_open --corner tt -j 1`) gave an adjust range of
22.65°, a swing of 0.5979 V, 5.688 mW and a phase error of −0.2658°, and the `model`
bench (`signoff sim signoff/pll.toml model --corner tt -j 1`) chose band 9 and gave
Kvco −301.65 MHz/V, vlock 0.6266 V, a divider delay of 676.1 ps and a bandwidth of
1.762 MHz, the figures of that CI run. The `loop` bench ran with the changed
whole-loop decks in that CI run, and every point locked.
