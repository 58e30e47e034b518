#!/usr/bin/env python3
"""Detector and pump spur bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import fit, sim  # noqa: E402
from model.sim import BenchError  # noqa: E402

F_REF = 200e6
T_REF = 1 / F_REF
EDGE = 50e-12
SOURCE_OHMS = 50
FIRST_EDGE = 1e-9
SEARCH_CYCLES = 5
RIPPLE_CYCLES = 10
ANALYSED_CYCLES = 4
SEARCH_RANGE = (-30e-12, 30e-12)
SEARCH_TOLERANCE = 0.05e-12
SEARCH_RUNS = 6
I_OUTPUT_DB = 20 * math.log10(2)


def log(message):
    sim.log(message, "pfdcp")


# waveform arithmetic

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and values must be 1-D arrays of one length, 2 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def window(t, v, start, stop):
    """Samples of v over [start, stop], with both ends interpolated."""
    t, v = _trace(t, v)
    if not stop > start:
        raise ValueError("window must have stop > start")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s reaches outside the trace")
    inside = (t > start) & (t < stop)
    ends = [np.interp(start, t, v.real) + 1j * np.interp(start, t, v.imag),
            np.interp(stop, t, v.real) + 1j * np.interp(stop, t, v.imag)]
    if not np.iscomplexobj(v):
        ends = [end.real for end in ends]
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([ends[0]], v[inside], [ends[1]]))
    return times, values


def integral(t, v):
    """Trapezoidal integral on the simulator's own time grid."""
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2)


def charge_per_cycle(t, current, start, cycles, period=T_REF):
    """Charge of each whole cycle from start, for a current in A."""
    return [float(integral(*window(t, current, start + k * period, start + (k + 1) * period)))
            for k in range(cycles)]


def remove_drift(t, v, start, cycles, period=T_REF):
    """Ripple over whole cycles from start, with its drift and mean taken off.

    The drift is the least-squares slope of the cycle averages, which leaves
    a periodic ripple untouched. Returns (time, ripple, drift per cycle).
    """
    if cycles < 2:
        raise ValueError("need 2 cycles to see a drift")
    means = [integral(*window(t, v, start + k * period, start + (k + 1) * period)) / period
             for k in range(cycles)]
    drift = float(np.polyfit(np.arange(cycles), means, 1)[0])
    times, values = window(t, v, start, start + cycles * period)
    ripple = values - drift * (times - start) / period
    ripple = ripple - integral(times, ripple) / (cycles * period)
    return times, ripple, drift


def fourier_component(t, v, frequency, start, cycles):
    """Peak amplitude of the component of v at frequency, over whole cycles from start."""
    period = 1 / frequency
    times, values = window(t, v, start, start + cycles * period)
    rotated = values * np.exp(-2j * np.pi * frequency * (times - start))
    return float(abs(2 * integral(times, rotated) / (cycles * period)))


def spur_dbc(kvco, v1, fref=F_REF):
    """Reference spur at the I output for a ripple of amplitude v1 at fref on vctrl.

    The oscillator carries narrowband FM sidebands of Kvco*V1/(2*fref), and
    the I output, at half the oscillator frequency, has them 6.02 dB lower.
    """
    if not (v1 > 0 and kvco != 0 and fref > 0):
        raise ValueError(f"no spur from kvco {kvco}, ripple {v1} V, fref {fref}")
    return 20 * math.log10(abs(kvco) * v1 / (2 * fref)) - I_OUTPUT_DB


def measured_offset(t, ref, fb, level):
    """Mean fb-minus-reference rising-edge time, positive when fb lags."""
    errors = waves.phase_errors(waves.crossings(t, ref, level, "rise"),
                                waves.crossings(t, fb, level, "rise"))
    return float(np.mean(errors))


def zero_charge_offset(charge_at, low, high, tolerance=SEARCH_TOLERANCE, runs=SEARCH_RUNS):
    """Offset in [low, high] where charge_at(offset), the net charge per cycle, is zero.

    fb drives the up input, so the charge must fall as fb lags further. A
    charge that rises with the offset means a swapped sign and raises, as
    does a range that holds no zero. Each step takes the secant through the
    last two runs, or the bracket's when that falls outside it, and the search
    stops when the predicted move is under tolerance. Returns the offset and
    every (offset, charge) tried.
    """
    if not high > low:
        raise ValueError("search range must have high > low")
    q_low, q_high = charge_at(low), charge_at(high)
    tried = [(low, q_low), (high, q_high)]
    if not q_low > q_high:
        raise ValueError(f"net charge rises with the fb lag ({q_low:.3g} C at {low:.3g} s, "
                         f"{q_high:.3g} C at {high:.3g} s): the offset or pump sign is swapped")
    if not q_low >= 0 >= q_high:
        raise ValueError(f"no zero of the net charge between {low:.3g} and {high:.3g} s")

    # narrow the bracket
    while len(tried) < runs:
        (x0, q0), (x1, q1) = tried[-2:]
        guess = x1 - q1 * (x1 - x0) / (q1 - q0) if q1 != q0 else low
        if not low < guess < high:
            guess = (low * q_high - high * q_low) / (q_high - q_low)
        q = charge_at(guess)
        tried.append((guess, q))
        if abs(q * (high - low) / (q_high - q_low)) < tolerance:
            return guess, tried
        if q > 0:
            low, q_low = guess, q
        else:
            high, q_high = guess, q
    raise ValueError(f"net charge not within {tolerance:.3g} s of zero after {runs} runs")


def largest(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=abs)


def read_run(path, names):
    """Waveforms of one run, failing on a missing, short or garbled file."""
    t, vectors = waves.read_wrdata(path, names)
    if len(t) < 100:
        raise ValueError(f"{path}: only {len(t)} samples")
    return t, vectors


# netlist access

def netlist_lines(text):
    """Logical lines of a netlist, with continuations joined and comments dropped."""
    return sim.joined_lines("\n".join(raw.split(" $")[0] for raw in text.splitlines()))


def subckt(text, cell):
    """Port names and body lines of .subckt cell."""
    lines = netlist_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports = [token for token in tokens[2:] if "=" not in token]
            for end, body_line in enumerate(lines[index + 1:]):
                if body_line.split()[0].lower() == ".ends":
                    return ports, lines[index + 1:index + 1 + end]
            raise BenchError(f"subcircuit {cell} has no .ends")
    raise BenchError(f"subcircuit {cell} is not in the netlist")


def varactor_path(text):
    """Subcircuit of the oscillator's devices on vctrl, out to the tank and the rails."""
    ports, body = subckt(text, "vco")
    boundary = {"outp", "outn", "vdd", "vss"}
    if not boundary | {"vctrl"} <= set(ports):
        raise BenchError(f"oscillator ports {ports} lack one of vctrl, outp, outn, vdd, vss")
    devices = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens if "=" not in token]
        devices.append((line, set(plain[1:-1])))

    # walk out from vctrl
    reached, frontier, chosen = {"vctrl"}, ["vctrl"], []
    while frontier:
        node = frontier.pop()
        for line, nodes in devices:
            if node in nodes and line not in chosen:
                chosen.append(line)
                for other in nodes - boundary - reached:
                    reached.add(other)
                    frontier.append(other)
    if len(chosen) < 2:
        raise BenchError("no varactor path found on the oscillator's vctrl")
    return ".subckt pfdcp_varactor outp outn vctrl vdd vss\n" + "\n".join(chosen) + "\n.ends\n"


# decks

RECORD = ["refclk", "fb", "pump", "vctrl", "up", "dn", "dump", "cp_en", "pe_flag"]


def deck(c, text, name, settings, offset, stop, cp_en_at=None):
    """Detector, pump and filter with the oscillator's varactor path on vctrl."""
    vdd = c["vdd"]
    code = settings["icp_code"]
    levels = {"icp0": code & 1, "icp1": (code >> 1) & 1, "preset": 0, "ptap0": 0, "ptap1": 0,
              "pe_clear": 0}
    held = "\n".join(f"v{net} {net} 0 {vdd * level:g}" for net, level in levels.items())
    if cp_en_at is None:
        enable = f"vcp_en cp_en 0 {vdd:g}"
    else:
        enable = f"vcp_en cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + EDGE:.6g} {vdd:g})"
    pulse = f"{EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6g} {T_REF:.6g}"
    pfd = fit.place(c, "pfd", a="fb", b="refclk")
    cp = fit.place(c, "cp", vctrl="pump")
    lf = fit.place(c, "lf")
    record = " ".join(f"i(vprobe)" if net == "pump" else
                      f"v(xcp.{net})" if net == "dump" else f"v({net})" for net in RECORD)
    return f"""* detector and pump, fb {offset * 1e12:+.3f} ps from the reference
.include {c['header']}
.include {c['netlist']}
{varactor_path(text)}
vsup vdd 0 {vdd:g}

* reference and fb, 50 ohm sources with 50 ps edges
vref_source ref_source 0 pulse(0 {vdd:g} {FIRST_EDGE:.6g} {pulse})
rref ref_source refclk {SOURCE_OHMS}
vfb_source fb_source 0 pulse(0 {vdd:g} {FIRST_EDGE + offset:.6g} {pulse})
rfb fb_source fb {SOURCE_OHMS}
cw_refclk refclk 0 15f
cw_fb fb 0 15f

* logic levels
{held}
{enable}

* blocks
{pfd}
{cp}
{lf}
{fit.bias(c, pump_load=False)}

* oscillator varactor path
* The tank side sits on ground, because at the reference rate the tank is an
* AC ground and the coupling capacitors block its DC level.
xvaractor 0 0 vctrl vdd 0 pfdcp_varactor

* zero-volt probe that reads the pump current into the filter
vprobe pump vctrl 0

* wires between the blocks
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_vctrl vctrl 0 30f
cw_ib_cp ib_cp 0 20f
cw_vmid vmid 0 30f
cw_vcml vcml 0 120f

* logic inputs on the flags
xlo_n lo_in vc_lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo_p lo_in vc_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi_n hi_in vc_hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhi_p hi_in vc_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xflag_n flag_in pe_flag 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xflag_p flag_in pe_flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_flag pe_flag 0 15f

.ic v(vctrl)={settings['vlock']:.6g}
.option method=trap reltol=1e-4
.control
tran 1p {stop:.6g} 0 10p
wrdata {name}.dat {record}
.endc
.end
"""


# runs

def edge(k):
    """Mid-edge time of the k-th reference rising edge at its source."""
    return FIRST_EDGE + EDGE / 2 + k * T_REF


def run(c, text, name, settings, offset, cycles, cp_en_at=None):
    """One transient over `cycles` whole cycles after the first edge pair."""
    stop = edge(cycles) + T_REF / 2 + 20e-12
    sim.run_ngspice(c["dir"], name, deck(c, text, name, settings, offset, stop, cp_en_at),
                    logger=log)
    t, vectors = read_run(c["dir"] / f"{name}.dat", RECORD)
    if t[-1] < stop - 1e-12:
        raise BenchError(f"{name} stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    seen = measured_offset(t, vectors["refclk"], vectors["fb"], c["vdd"] / 2)
    if abs(seen - offset) > 1e-12:
        raise BenchError(f"{name}: fb sits {seen * 1e12:+.2f} ps from the reference at the "
                         f"detector, not {offset * 1e12:+.2f} ps")
    return t, vectors


def pulse_widths(t, vectors, level):
    """Mean up and dn pulse widths and the up pulse's middle after its reference edge."""
    result = {}
    for net in ("up", "dn"):
        rises = waves.crossings(t, vectors[net], level, "rise")
        falls = waves.crossings(t, vectors[net], level, "fall")
        falls = falls[falls > rises[0]]
        count = min(len(rises), len(falls))
        if count < 2:
            raise BenchError(f"fewer than 2 {net} pulses")
        result[net] = float(np.mean(falls[:count] - rises[:count]))
        if net == "up":
            starts = rises[:count] - FIRST_EDGE - EDGE / 2
            result["up_middle"] = float(np.mean(starts % T_REF + result[net] / 2))
    return result


def loop_settings(c):
    """Band, oscillator gain, pump trim and C2 at this corner, from the model's fit.

    The fit's own oscillator, pump and filter steps run here in this bench's
    folder, so the trim and Kvco are this corner's, measured in this run. Its
    detector and divider steps are left out because the spur does not use them.
    """
    folder = c["dir"]
    vmid = c["vdd"] / 2
    target = (25 + c["nsel"]) * fit.FREF
    band, f_mid, preset = fit.choose_band(c, folder, target, vmid)
    points, preset = fit.tuning_points(c, folder, band, vmid, f_mid, preset)
    poly = fit.fit_tuning(points, vmid)
    vlock, kvco = fit.lock_voltage(poly, vmid, target)
    if not kvco < 0:
        raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not negative")
    if not 0.3 <= vlock <= c["vdd"] - 0.3:
        raise BenchError(f"vlock {vlock:.3f} V lies outside the pump window")
    code = fit.choose_icp_code(fit.NOMINAL_ICP, poly[1])
    up, dn = fit.pump_currents(c, folder, vlock)[code]
    loads = fit.small_signal_loads(c, folder, band, vlock)
    return {"band": band, "kvco": kvco, "vlock": vlock, "icp_code": code, "icp": (up + dn) / 2,
            "c2": loads["c2"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nsel", type=int, choices=(0, 1), help="N = 25 (0) or 26 (1)")
    c = sim.corner(parser.parse_args().nsel)
    c["dir"].mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(c["dir"])
    text = c["netlist"].read_text()
    log(f"corner {c['name']}, {c['vdd']:g} V, {c['temp']:g} C")
    settings = loop_settings(c)
    log(f"band {settings['band']}, Kvco {settings['kvco'] / 1e6:.1f} MHz/V, icp code "
        f"{settings['icp_code']} ({settings['icp'] * 1e6:.1f} uA), vctrl {settings['vlock']:.4f} V, "
        f"C2 {settings['c2'] * 1e12:.3f} pF")

    # zero-charge offset
    runs = []

    def charge_at(offset):
        index = len(runs)
        t, vectors = run(c, text, f"search{index}", settings, offset, SEARCH_CYCLES)
        charges = charge_per_cycle(t, vectors["pump"], edge(1) - T_REF / 2, SEARCH_CYCLES)
        charge = float(np.mean(charges[-2:]))
        runs.append((offset, charge))
        log(f"fb {offset * 1e12:+8.3f} ps: charge per cycle "
            + " ".join(f"{q * 1e15:+.3f}" for q in charges) + f" fC, using {charge * 1e15:+.4f} fC")
        return charge

    offset, tried = zero_charge_offset(charge_at, *SEARCH_RANGE)
    log(f"zero net charge at fb {offset * 1e12:+.3f} ps after {len(tried)} runs")

    # ripple at that offset
    t, vectors = run(c, text, "ripple", settings, offset, RIPPLE_CYCLES)
    start = edge(RIPPLE_CYCLES - ANALYSED_CYCLES + 1) - T_REF / 2
    charges = charge_per_cycle(t, vectors["pump"], start, ANALYSED_CYCLES)
    times, ripple, drift = remove_drift(t, vectors["vctrl"], start, ANALYSED_CYCLES)
    v1 = fourier_component(times, ripple, F_REF, start, ANALYSED_CYCLES)
    spur = spur_dbc(settings["kvco"], v1)
    widths = pulse_widths(t, vectors, c["vdd"] / 2)
    _, dump = window(t, vectors["dump"] - vectors["vctrl"], start, start + ANALYSED_CYCLES * T_REF)
    flag_high = float(np.max(window(t, vectors["pe_flag"], start,
                                    start + ANALYSED_CYCLES * T_REF)[1])) > c["vdd"] / 2
    log(f"ripple {np.ptp(ripple) * 1e3:.3f} mV peak to peak, {v1 * 1e6:.2f} uV at fref, "
        f"drift {drift * 1e6:+.2f} uV a cycle, charge "
        + " ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC")
    log(f"up {widths['up'] * 1e12:.1f} ps, dn {widths['dn'] * 1e12:.1f} ps wide")

    # enabling the pump, between pulses and halfway through one
    pulse_step = settings["icp"] * widths["up"] / settings["c2"]
    kicks = {}
    for label, moment in (("quiet", edge(3) - T_REF / 4), ("pulse", edge(3) + widths["up_middle"])):
        kt, kv = run(c, text, f"enable_{label}", settings, offset, 6, cp_en_at=moment)
        samples = np.interp([edge(k) - T_REF / 2 for k in range(1, 7)], kt, kv["vctrl"])
        steps = np.diff(samples)
        kicks[label] = float(steps[2] - drift)
        low = (kt > edge(1) - T_REF / 2) & (kt < moment)
        idle = float(np.mean(kv["dump"][low] - kv["vctrl"][low]))
        log(f"cp_en rising {label}: steps " + " ".join(f"{s * 1e3:+.3f}" for s in steps)
            + f" mV, dump {idle * 1e3:+.2f} mV from vctrl while idle")
    kick = largest(kicks.values())

    print(f"static_phase_error_ps = {offset * 1e12:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"ripple_v1_uv = {v1 * 1e6:.3f}")
    print(f"ripple_pp_mv = {np.ptp(ripple) * 1e3:.3f}")
    print(f"drift_uv_per_cycle = {drift * 1e6:.3f}")
    print(f"enable_kick_mv = {kick * 1e3:.3f}")
    print(f"enable_kick_quiet_mv = {kicks['quiet'] * 1e3:.3f}")
    print(f"enable_kick_pulse_mv = {kicks['pulse'] * 1e3:.3f}")
    print(f"pulse_step_mv = {pulse_step * 1e3:.3f}")
    print(f"dump_offset_mv = {float(np.mean(dump)) * 1e3:.3f}")
    print(f"up_width_ps = {widths['up'] * 1e12:.2f}")
    print(f"dn_width_ps = {widths['dn'] * 1e12:.2f}")
    print(f"pe_flag_in_lock = {int(flag_high)}")
    print(f"band = {settings['band']}")
    print(f"icp_code = {settings['icp_code']}")
    print(f"kvco_mhz_per_v = {settings['kvco'] / 1e6:.2f}")
    print(f"vctrl_v = {settings['vlock']:.4f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"pfdcp: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
