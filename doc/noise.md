# Phase noise estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter of a noiseless run is never random jitter. `model/noise.py` therefore estimates the phase noise and jitter of the locked loop from simulated sensitivities and device noise. Every figure that it prints says so, and every figure in this page is such an estimate, made on the schematic.

The oscillator's own noise comes from the impulse sensitivity function (ISF) of its tank, measured with charge kicks in one transient, and from `.noise` of every tank part held at the operating point of each phase of the cycle. The loop's other sources (pump, R1, reference buffer, detector and divider) enter at their transfer functions through `model/linear.open_loop_gain` with the fitted loop values. The result is integrated from 10 kHz to 100 MHz at the I output, which is the oscillator divided by 2.

## Running it

The `model` bench calls `noise.estimate(run, fit)` after the fit, with `run` the corner of `model.sim.corner()` and `fit` the dict of `model/fit.py`. On its own you can run it at a corner that signoff has set up:

```
python3 model/noise.py [fit.json]
```

It reads `$SIGNOFF_DIR/fit.json` when no file is given, prints `jitter_ps` and `flicker_corner_khz`, and exits non-zero on any failed run or on a missing or garbled fit. The decks, logs and raw files go to `noise/` in the run folder, and the table of phase noise by source to `phase_noise.csv` beside it. Every deck of the estimate runs on ngspice's Sparse solver (`includes` in `model/noise.py`), and since commit 93ea42c that holds for the settling and edge transients too, which ran on KLU before (`doc/failures/noise-klu-vanishing-step.md`). One estimate takes about 5 CPU minutes on one thread.

| output | meaning |
|---|---|
| `jitter_ps` | rms jitter at the I output, 10 kHz to 100 MHz, loop locked |
| `flicker_corner_khz` | offset where the free-running oscillator's 1/f^3 part meets its 1/f^2 part |
| `sources` | the same jitter by source, in ps |
| `oscillator_1mhz_dbc` | free-running oscillator L(1 MHz) |
| `output_1mhz_dbc` | I output L(1 MHz), loop locked |
| `phase_noise.csv` | L(f) in dBc/Hz by source, free-running at the oscillator and locked at the I output |

`doc/noise_plot.py RUN --source TEXT` draws `phase_noise.csv` of a run folder into `doc/phase_noise.png`, and `make plots` calls it.

## Oscillator

### Settling and pushing

One transient at 4 ps runs three copies of the oscillator, each loaded by `vcobuf` and the wire loads of the vco bench, at the fitted band and `vlock`. All three start from rest. After 5 ns one copy takes 10 uA of DC current into its tank and another 0.5 uA into one gm gate. Until 65 ns the phase rates of the pushed copies against the first give the tank's DC sensitivity (rad/C) and the gm gate's pushing (Hz/V), each with its settling time. The first copy's node voltages, averaged over its last whole cycles, start the next run.

### Impulse sensitivity

A second transient at 100 steps a cycle runs three copies from that state: a reference, one kicked into the tank node `outp` and one kicked into the Colpitts source node `sa`. Each kicked copy takes 32 kicks of 20 fC, five cycles apart, at phases spread over the cycle in a scrambled order, then four kicks of 40 fC. The phase step of each kick is read from the zero crossings of the kicked copy against the reference, two cycles before the next kick. A Fourier series up to the 6th harmonic and one slow mode with the pushed copy's time constant are fitted to the single kicks, and the slow part is set so that the tank's DC sensitivity equals the pushed copy's. The double kicks check the linearity. At tt they land within 5% of twice the fit. The same run at 200 steps a cycle, made once at tt on the oscillator before its coil had a centre tap, moved the ISF's mean and rms by about 1%.

The other side of the tank has the same ISF half a cycle later.

### Tank parts

At 32 phases of one cycle of the reference copy, every noisy part of one side of the tank is held at that phase's node voltages by sources, and `.noise` (without KLU) gives the current into its sense source at the offsets and at the oscillation frequency, split into flicker and the rest by the device's own noise parts.

| part | injects into | from | count |
|---|---|---|---|
| gm cell transistor | `outp` | ground | 2 |
| Colpitts transistor | `outp` | `sa` | 2 |
| Colpitts source resistor | `sa` | `vdd` | 2 |
| coil, held at its centre tap | `outp` | `outn` | 1 |
| varactor cells and coupling capacitor | `outp` | ground | 2 |
| varactor gate resistor, at the carrier | `outp` | ground | 2 |
| band cells, switch closed or open | `outp` | `outn` | by band code |

A part's effective ISF is the ISF of the node that it injects into less that of the node that it draws from. The white level at the carrier is converted through every harmonic of the effective ISF. The flicker, and whatever low-offset noise stands above the white level, are converted through the mean of the ISF times the noise amplitude over the cycle, which assumes that the low-offset noise moves a device's current the same way at every phase. The slow part of the ISF applies below its own corner.

### Slow bias nodes

Noise on a bias node changes the frequency through both the conductance and the capacitance of the devices it biases, so these paths use pushing gains measured on the whole oscillator. Their noise voltage comes from `.noise` of the oscillator at its operating point without swing.

| node | noise from | gain |
|---|---|---|
| varactor gate `va`, `vb` | every device, mostly `xrva` | half the fitted Kvco each |
| varactor channel `vvar` | every device, mostly the divider | the fitted Kvco |
| gm gate `xa`, `xb` against the centre tap | the gate resistor `xrga` | the pushed copy's gate pushing, each |

## Loop sources

The oscillator's noise is high-passed by 1/(1 + G) and the sources at the detector input are low-passed by N G/(1 + G), with G from `linear.open_loop_gain` and every load on vctrl that the fit gives.

| source | method |
|---|---|
| charge pump | `.noise` of the pump and bias with both branches on and vctrl held at `vlock`, white part times the on-time duty (`pfd_reset` times `fref`), flicker part times its square, referred to the input by 2 pi / Icp |
| filter resistor R1 | 4kTR1 at the corner's temperature, through the R1-C1 branch against every load on vctrl |
| reference path, fb through the detector, divider | edge noise at each switching net (below) |

The reference buffer, detector and divider are taken from their edges. One transient runs `refbuf`, `pfd` and `cp` with the reference through 50 ohm and fb from a 40 ps source 400 ps later, and a second runs `vcobuf`, `presc` and `swallow` from a sine at N times the reference with the settled tank swing, through 100 ohm a side. Each path is traced back from the pump switch gate (or from fb) through the latest switching input of the transistors that drive each net, and each net that drives a gate counts once. At its crossing the devices on the net are held at their voltages of that moment, `.op` gives the current that slews the net and `.noise` the noise current into it. The crossing moves by the noise charge collected over half the net's transition time, divided by that current, so a net adds S t / (4 I^2) of white timing variance per edge, spread over the reference band, and flicker that moves every edge alike. The prescaler nets are single-ended here, which counts their noise on both sides of each pair.

## Results

All three corners run at N = 26 (5.2 GHz) on the schematic. The specification's limit is 1.5 ps rms at the worst corner, and the stretch target for the 1/f^3 corner is 200 kHz.

| corner | jitter (ps rms) | 1/f^3 corner (kHz) | oscillator L(1 MHz) (dBc/Hz) | I output L(1 MHz) (dBc/Hz) | largest sources (fs rms) |
|---|---|---|---|---|---|
| tt | 0.448 | 61 | -110.6 | -111.8 | pump 391, divider 146, reference path 70, fb in the detector 69 |
| ss_hot | 0.527 | 39 | -109.5 | -110.8 | pump 445, divider 172, reference path 118, fb in the detector 115 |
| ff_cold | 0.412 | 406 | -104.1 | -110.8 | pump 311, gm gate resistor 179, source resistor 110, divider 96 |

Each estimate ran inside the `model` bench of the clean-clone CI run of commit dde6f16, from the fit of the same bench run, beside the model deck and the cold start.

The pump dominates at every corner. With both branches on, its output noise at 100 MHz is 16.4, 13.3 and 17.9 pA/rtHz at tt, ss_hot and ff_cold, at trim codes 3, 2 and 3, on for 188, 220 and 151 ps a cycle. The loop lifts it near the crossover. The estimate's own linear loop, at the fit's trim and without the divider delay, crosses at 2.47 MHz with 65.3 degrees at tt. At ff_cold the tank's DC sensitivity is three times its fast value and still moving at the end of the settling run, so its 1/f^3 corner is a lower bound (`doc/failures/noise-ff-cold-flicker-corner.md`).

The plot below is from the tt run of the `model` bench in the table (estimate, schematic, drawn by `doc/noise_plot.py` from that run's folder with `make plots`).

![phase noise by source at tt](phase_noise.png)

## Limits

The estimate takes each bias node's pushing at DC with one time constant. The pushed tank copy still drifts slowly at 65 ns (by 2% over its last 20 ns at tt and by 27% at ff_cold in the runs above), so the DC sensitivity, and with it the flicker up-conversion, is uncertain. On the oscillator before its source resistors were rhigh, a longer settling run moved it by up to a factor 1.8 in flicker power at tt (`doc/failures/noise-slow-mode-dc.md`). The low-offset conversion assumes the noise of a device moves its current the same way at every phase. The buffers behind the tank (`vcobuf`) and the quadrature divider and output buffers add no noise here.
