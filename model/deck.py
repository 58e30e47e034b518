"""Behavioural loop deck"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import lock, sim  # noqa: E402
from model.fit import lock_voltage  # noqa: E402
from model.sim import BenchError  # noqa: E402

# The adc_bridge places an edge on the first time point after the crossing, so
# the step limit bounds the oscillator edge error (0.25 ps, under 0.05 ps of
# oscillator phase a fb edge once divided down).
MAX_STEP = 0.25e-12
SAMPLE_STEP = 10e-12
FIRST_EDGE = 3e-9
# XSPICE takes 1 ps for any shorter delay, so the short delays are 1 ps and
# the fitted delays are set less them.
BRIDGE_DELAY = 1e-12
GATE_DELAY = 1e-12
RESET_DELAY = 1e-12
SOURCE_EDGE = 0.1e-12
PROBE_EDGE = 1e-12

# The detector's latch flags a leading pulse 55 to 95 ps wider than the
# trailing one over corners, so the model flags from the narrowest.
LOCK_WINDOW = 55e-12


def log(message):
    sim.log(message, "model")


def divider_count(fit, fb_rise):
    """Initial count of the d_fdiv divider so that its first output rises on the
    oscillator edge at phase zero, which the Verilog-A fb output puts at fb_rise."""
    fnom = fit["ndiv"] * fit["fref"]
    start = -fnom * (fb_rise - fit["div_delay"])
    if start >= 0:
        raise BenchError(f"fb at {fb_rise * 1e9:.3f} ns comes before the divider delay")
    edge = 1 - math.ceil(start)
    return (fit["ndiv"] - (edge - 1)) % fit["ndiv"]


def deck_text(fit, start_error, freq_offset, cycles, name):
    """The model deck from a fit, with fb start_error late at the first compared
    edge and the oscillator freq_offset above ndiv*fref."""
    vdd, ndiv, fref = fit["vdd"], int(fit["ndiv"]), fit["fref"]
    period = 1 / fref
    fnom = ndiv * fref
    a0, a1, a2 = fit["vco_poly"]
    v0, _ = lock_voltage(fit["vco_poly"], fit["vmid"], fnom + freq_offset)

    # place the first compared edges
    if abs(start_error) > FIRST_EDGE - fit["div_delay"] - 0.2e-9 or abs(start_error) >= period / 2:
        raise BenchError(f"start error {start_error * 1e12:.1f} ps is outside the deck's reach")
    fb_edge = FIRST_EDGE + start_error
    fb_rise = fb_edge * (fnom + freq_offset) / fnom
    count = divider_count(fit, fb_rise)
    source_edge = FIRST_EDGE - fit["refbuf_delay"]
    stop = FIRST_EDGE + (cycles - 0.5) * period

    # The pump runs at its pulse gain on both sides, and the up path is set so
    # that the deck balances at the fitted offset, which holds the pump's
    # injection and skew as well as the detector's.
    up_delay = fit["pfd_delay_dn"] - fit["pump_offset"]

    # digital delays, each less what the element before it adds
    divider = fit["div_delay"] - BRIDGE_DELAY - MAX_STEP / 2
    reset_gate = fit["pfd_reset"] - RESET_DELAY - GATE_DELAY
    for label, value in (("divider", divider), ("reset gate", reset_gate),
                         ("up", up_delay - GATE_DELAY),
                         ("dn", fit["pfd_delay_dn"] - GATE_DELAY),
                         ("reference", fit["refbuf_delay"])):
        if not value > 0:
            raise BenchError(f"the fitted {label} delay leaves {value * 1e12:.2f} ps for the deck")

    return f"""* {name}: behavioural loop at {fit['corner']}, N = {ndiv}

* reference at the detector input
vref source 0 pulse(0 {vdd:g} {source_edge - SOURCE_EDGE / 2:.12g} {SOURCE_EDGE:g} {SOURCE_EDGE:g}
+ {period / 2 - SOURCE_EDGE:.12g} {period:.12g})
aref [source] [refd] reference_bridge
.model reference_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g}
+ rise_delay={fit['refbuf_delay']:.6g} fall_delay={fit['refbuf_delay']:.6g})

* oscillator and its divider
nosc gate osc fbsmooth theta nq_vco_fit
.model nq_vco_fit nq_vco a0={a0:.12g} a1={a1:.12g} a2={a2:.12g} vmid={fit['vmid']:.6g}
+ fref={fref:.9g} ndiv={ndiv} div_delay={fit['div_delay']:.6g} fb_rise={fb_rise:.12g} vdd={vdd:g}
aosc [osc] [oscd] oscillator_bridge
.model oscillator_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g}
+ rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
adiv oscd fbd divider
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv // 2} i_count={count}
+ rise_delay={divider:.6g} fall_delay={divider:.6g})

* tri-state detector, fb on the up side
aone one high
.model high d_pullup(load=0)
{lock.detector_lines(fit, up_delay, reset_gate)}

* pump, up sources into vctrl and dn sinks
aswitch [upd dnd] [up dn] switch_bridge
.model switch_bridge dac_bridge(out_low=0 out_high=1 t_rise={PROBE_EDGE:g} t_fall={PROBE_EDGE:g})
bpump 0 vctrl i = {fit['pump_gain']:.6g}*(v(up) - v(dn))

* filter, pump and wire capacitance, varactor path to the oscillator's input
nfilter vctrl nq_filter_fit
.model nq_filter_fit nq_filter r1={fit['r1']:.6g} c1={fit['c1']:.6g} c2={fit['c2']:.6g} v0={v0:.9g}
cnode vctrl 0 {fit['c_node']:.6g}
rvaractor vctrl gate {fit['varactor_r']:.6g}
cvaractor gate 0 {fit['varactor_c']:.6g}

.option method=trap
.control
save v(vctrl) v(theta)
tran {SAMPLE_STEP:g} {stop:.12g} 0 {MAX_STEP:g}
eprvcd refd fbd upd dnd oscd > {name}.vcd
linearize v(vctrl) v(theta)
set wr_singlescale
wrdata {name}.txt v(vctrl) v(theta)
.endc
.end
"""


def read_vcd(path, names):
    """Rising edge times (s) of the named one-bit signals in a VCD file."""
    events = lock.read_events(path, names)
    return {name: lock.rises(events, name) for name in names}


def lock_flags(up, dn, reference, window=LOCK_WINDOW):
    """1 for each reference cycle whose up and dn pulses start more than the
    lock window apart, as the detector's lock-window latch would see them."""
    flags = []
    period = float(np.median(np.diff(reference)))
    for edge in reference:
        near_up = up[np.abs(up - edge) < period / 2]
        near_dn = dn[np.abs(dn - edge) < period / 2]
        if len(near_up) != 1 or len(near_dn) != 1:
            raise BenchError(f"no single up and dn pulse at the reference edge at {edge * 1e9:.3f} ns")
        flags.append(int(abs(near_up[0] - near_dn[0]) > window))
    return flags


def run(fit, start_error, freq_offset, cycles, folder, name="model"):
    """Run the model deck, and return the phase errors, vctrl, the oscillator
    cycles in each fb period and the lock-window flag at each reference edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [sim.compile_osdi(ROOT / "model" / source, folder, logger=log)
            for source in ("vco.va", "filter.va")]
    sim.write_spiceinit(folder, osdi=osdi)
    sim.run_ngspice(folder, name, deck_text(fit, start_error, freq_offset, cycles, name), logger=log)

    edges = read_vcd(folder / f"{name}.vcd", ["refd", "fbd", "upd", "dnd", "oscd"])
    reference = edges["refd"][edges["refd"] > FIRST_EDGE - 1 / fit["fref"] / 2][:cycles]
    if len(reference) < cycles:
        raise BenchError(f"model deck gave {len(reference)} of {cycles} reference edges")
    errors = waves.phase_errors(reference, edges["fbd"])
    if len(errors) != cycles:
        raise BenchError(f"{len(errors)} of {cycles} reference edges have an fb edge in the model deck")
    if abs(errors[0] - start_error) > 0.5e-12:
        raise BenchError(f"the model deck starts {errors[0] * 1e12:+.2f} ps, not {start_error * 1e12:+.2f} ps")
    fb = reference + errors
    t, vectors = waves.read_wrdata(folder / f"{name}.txt", ["vctrl", "theta"])
    return {
        "errors": [float(error) for error in errors],
        "vctrl": [float(level) for level in np.interp(reference, t, vectors["vctrl"])],
        "counts": waves.count_cycles(edges["oscd"], fb),
        "flags": lock_flags(edges["upd"], edges["dnd"], reference),
    }


def predict(fit, start_error_s, freq_offset_hz, cycles, folder=None):
    """Phase errors (s, positive when fb lags) at each of `cycles` reference edges
    of the model deck, the first being start_error_s."""
    if folder is None:
        base = sim.corner(fit["nsel"])["dir"] / "model_runs"
        base.mkdir(parents=True, exist_ok=True)
        folder = base / f"predict_{len(list(base.iterdir())) + 1}"
    log(f"predicting {cycles} cycles from {start_error_s * 1e12:+.2f} ps and "
        f"{freq_offset_hz / 1e6:+.3f} MHz in {folder}")
    return run(fit, start_error_s, freq_offset_hz, cycles, folder)["errors"]
