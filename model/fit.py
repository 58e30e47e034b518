#!/usr/bin/env python3
"""Block fit for the behavioural loop"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import calibration, sim  # noqa: E402
from model.calibration import NOMINAL_ICP, SPAN, TARGET_PRODUCT  # noqa: E402
from model.sim import BenchError  # noqa: E402

FREF = 200e6
EDGE = 50e-12

# oscillator runs
OSC_STEP = 3.5e-12
FIRST_SETTLE = 45e-9
POINT_STOP = 24e-9
WINDOW = 4e-9
DRIFT_LIMIT = 0.5e6
KICK_CAPACITANCE = 1e-12
KICK_WIDTH = 30e-12
SETTLE_ATTEMPTS = 3

# divider run
DIVIDER_STOP = 27e-9
DIVIDER_FROM = 10e-9

# detector runs
# The timing run steps fb by cycle, alternating so that vctrl stays near vlock,
# and wide enough that two lead by over 100 ps either side whatever the refbuf
# delay. The pump gain comes from two runs that hold one fb offset in every
# cycle, because the charge of a cycle depends on the cycles before it, and
# errors that alternate read it low.
TIMING_OFFSETS = (0.0, 175e-12, -175e-12, 225e-12, -225e-12)
STEADY_OFFSETS = (-20e-12, 20e-12)
STEADY_CYCLES = 20
STEADY_READ = 4
STEADY_DRIFT = 0.03e-15
BUFFER_GUESS = 80e-12


def log(message):
    sim.log(message, "fit")


def includes(c):
    return f".include {c['header']}\n.include {c['netlist']}"


def ports(c, block):
    """Port names of a block's subcircuit in the corner's netlist."""
    text = Path(c["netlist"]).read_text()
    match = re.search(rf"^\.subckt\s+{block}\s+((?:.*\n\+.*)*.*)$", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise BenchError(f"block {block} is not in {c['netlist']}")
    return match.group(1).replace("\n+", " ").split()


def internal_nets(c, block):
    """Nets of a block's subcircuit that are not its ports, as ngspice names
    them inside an instance x<block>."""
    text = Path(c["netlist"]).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", text)
    if match is None:
        raise BenchError(f"block {block} is not in {c['netlist']}")
    lines = sim.joined_lines(match.group(0))
    outside = {name.lower() for name in lines[0].split()[2:]} | {"0"}
    nets = set()
    for line in lines[1:-1]:
        words = line.split()
        if line[0] in "xX":
            nets |= {word.lower() for word in [word for word in words[1:] if "=" not in word][:-1]}
        elif line[0] in "rRcClLvViIbBeEgG":
            nets |= {word.lower() for word in words[1:3]}
    return [f"x{block}.{net}" for net in sorted(nets - outside)]


def place(c, block, name=None, **nets):
    """Instance line of a block with every port on the net of its own name,
    except those given, and vss on ground."""
    names = ports(c, block)
    unknown = set(nets) - set(names)
    if unknown:
        raise BenchError(f"block {block} has no port {', '.join(sorted(unknown))}")
    wired = [nets.get(port, "0" if port == "vss" else port) for port in names]
    return f"{name or 'x' + block} {' '.join(wired)} {block}"


def band_sources(band, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))


def bias(c, pump_load=True):
    """The bias block with the corrector's input, and the pump's input unless the pump is there."""
    lines = [place(c, "bias"),
             "xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"]
    if pump_load:
        lines.append("xcp_in ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    return "\n".join(lines)


def oscillator(c, vctrl="vctrl"):
    return "\n".join([place(c, "vco", outp="tankp", outn="tankn", vctrl=vctrl),
                      place(c, "vcobuf", inp="tankp", inn="tankn", pp="prp", pn="prn", qp="clkp", qn="clkn"),
                      "cw_tankp tankp 0 9f", "cw_tankn tankn 0 9f"])


# tuning curve and lock point

def fit_tuning(points, vmid):
    """Quadratic a0 + a1*dv + a2*dv^2 through (vctrl, frequency) points, dv = vctrl - vmid."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3:
        raise BenchError("the tuning fit needs at least three (vctrl, frequency) points")
    if not np.all(np.isfinite(points)):
        raise BenchError("non-finite tuning point")
    if len(np.unique(points[:, 0])) < 3:
        raise BenchError("the tuning points need three distinct vctrl values")
    dv = points[:, 0] - vmid
    a2, a1, a0 = np.polyfit(dv, points[:, 1], 2)
    return [float(a0), float(a1), float(a2)]


def band_table(frequencies):
    """alpha and beta of 1/f^2 = alpha + beta*band through the bands measured at
    vmid ({band: Hz}), as for a linear capacitor bank, and the worst residual in Hz."""
    if len(frequencies) < 2:
        raise BenchError("the band table needs at least two measured bands")
    bands = np.array(sorted(frequencies), dtype=float)
    values = np.array([frequencies[band] for band in sorted(frequencies)], dtype=float)
    if not np.all(np.isfinite(values) & (values > 0)):
        raise BenchError("a measured band frequency is not a positive number")
    beta, alpha = np.polyfit(bands, 1 / values ** 2, 1)
    if not beta < 0:
        raise BenchError("the measured bands do not rise in frequency with the band code")
    residual = float(np.max(np.abs(1 / np.sqrt(alpha + beta * bands) - values)))
    return float(alpha), float(beta), residual


def tuning(poly, vmid, vctrl):
    a0, a1, a2 = poly
    dv = vctrl - vmid
    return a0 + a1 * dv + a2 * dv * dv


def lock_voltage(poly, vmid, target):
    """vctrl where the tuning curve meets target, the root nearest vmid, and the slope there."""
    a0, a1, a2 = poly
    if abs(a2) < 1e-9 * abs(a1):
        roots = [(target - a0) / a1] if a1 != 0 else []
    else:
        discriminant = a1 * a1 - 4 * a2 * (a0 - target)
        roots = [] if discriminant < 0 else [(-a1 + sign * math.sqrt(discriminant)) / (2 * a2)
                                              for sign in (1, -1)]
    if not roots:
        raise BenchError(f"the tuning curve never reaches {target / 1e9:.4f} GHz")
    dv = min(roots, key=abs)
    return vmid + dv, a1 + 2 * a2 * dv


def choose_icp_code(currents, kvco, target=TARGET_PRODUCT):
    """Pump code whose current times |kvco| lies nearest target."""
    if len(currents) == 0:
        raise BenchError("no pump currents to choose from")
    if not (math.isfinite(kvco) and kvco != 0):
        raise BenchError(f"unusable oscillator gain {kvco}")
    products = [abs(current * kvco) for current in currents]
    return min(range(len(currents)), key=lambda code: abs(products[code] - target))


# oscillator

def preset_lines(preset, vctrl):
    """Start from scratch with a small kick, or from a settled state with a kick that
    puts the tank near its settled swing at once."""
    if preset is None:
        return "ikick tankn tankp pulse(0 2m 10p 10p 10p 40p)"
    # Moving the varactor gates with vctrl keeps their own offsets, and the tank is
    # kicked by charge rather than by an initial voltage, because an initial tank
    # voltage also shifts the charge of every coupling capacitor on the tank.
    kick = preset["swing"] * KICK_CAPACITANCE / KICK_WIDTH
    lines = [f"v({node})={value + (vctrl - preset['vctrl'] if node in preset['gates'] else 0):.6g}"
             for node, value in preset["nodes"].items()]
    return (f"ikick tankn tankp pulse(0 {kick:.4g} 10p 1p 1p {KICK_WIDTH - 1e-12:.4g})\n"
            + ".ic " + "\n+ ".join(lines))


def oscillator_deck(c, band, vctrl, preset, stop, loads, record):
    return f"""* oscillator at band {band}
{includes(c)}
vdd vdd 0 {c['vdd']:g}
vctrl vctrl 0 {vctrl:.6g}
{band_sources(band, c['vdd'])}
{bias(c)}
{oscillator(c)}
{loads}
{preset_lines(preset, vctrl)}
.option method=trap
.control
{record}
.endc
.end
"""


# prescaler and quadrature-divider inputs as on the vco bench
BUFFER_LOADS = """cw_prp prp 0 32f
cw_prn prn 0 32f
cw_clkp clkp 0 38f
cw_clkn clkn 0 38f"""


def settled_state(names, values):
    """Mean of every oscillator and buffer node, without the band cells, the coil's
    inner node and the kit's inner nodes."""
    # average over whole tank cycles only, since a part cycle biases every swinging node
    tank = values[:, names.index("tankp")] - values[:, names.index("tankn")]
    rises = np.nonzero((tank[:-1] < 0) & (tank[1:] >= 0))[0]
    if len(rises) < 3:
        raise BenchError("fewer than three tank cycles in the settled window")
    average = dict(zip(names, values[rises[0]:rises[-1]].mean(axis=0)))
    nodes = {}
    for name, value in average.items():
        if not re.fullmatch(r"(xvco|xvcobuf)\.[\w.]+", name):
            continue
        if ".xl." in name or ".xk" in name or name.split(".")[-1] in ("1", "dt"):
            continue
        nodes[name] = float(value)
    gates = [name for name in nodes if re.fullmatch(r"xvco\.v[ab]", name)]
    if len(gates) != 2:
        raise BenchError(f"varactor gate nodes not found in the oscillator ({gates})")
    nodes["tankp"] = float(average["tankp"])
    nodes["tankn"] = float(average["tankn"])
    return {"nodes": nodes, "gates": gates, "vctrl": float(average["vctrl"]),
            "swing": float((tank.max() - tank.min()) / 2)}


def point_name(band, vctrl):
    return f"osc_b{band}_{vctrl:.4f}"


def point_deck(c, band, vctrl, preset, stop):
    """Oscillator deck of one tuning point, which writes its last WINDOW."""
    nodes = ["tankp", "tankn", "vctrl"] + internal_nets(c, "vco") + internal_nets(c, "vcobuf")
    record = (f"save {' '.join(f'v({node})' for node in nodes)}\n"
              f"tran {OSC_STEP:g} {stop:.4g} {stop - WINDOW:.4g} {OSC_STEP:g}\nlinearize\n"
              f"set wr_vecnames\nset wr_singlescale\nwrdata {point_name(band, vctrl)}.txt all")
    return oscillator_deck(c, band, vctrl, preset, stop, BUFFER_LOADS, record)


def oscillator_point(c, folder, band, vctrl, preset, stop=POINT_STOP):
    """Frequency over the last WINDOW of a run, its drift between the two halves
    of that window, and the settled state at the end."""
    name = point_name(band, vctrl)
    sim.run_ngspice(folder, name, point_deck(c, band, vctrl, preset, stop), logger=log)
    rows = [line.split() for line in (folder / f"{name}.txt").read_text().splitlines()]
    if len(rows) < 100 or any(len(row) != len(rows[0]) for row in rows):
        raise BenchError(f"{name}.txt is short or ragged")
    names = rows[0]
    values = np.array([[float(x) for x in row] for row in rows[1:]])
    t = values[:, 0]
    tank = values[:, names.index("tankp")] - values[:, names.index("tankn")]
    if np.ptp(tank) < 0.1:
        raise BenchError(f"no oscillation at band {band}, vctrl {vctrl:.4f} V")
    middle = t[0] + WINDOW / 2
    early = waves.frequency(t[t <= middle], tank[t <= middle], 0.0)
    late = waves.frequency(t[t >= middle], tank[t >= middle], 0.0)
    frequency = waves.frequency(t, tank, 0.0)
    return frequency, late - early, settled_state(names, values)


def settled_frequency(c, folder, band, vctrl, preset):
    """Frequency of a point, rerun from its own end state while it still drifts."""
    stop = FIRST_SETTLE if preset is None else POINT_STOP
    for attempt in range(SETTLE_ATTEMPTS):
        frequency, drift, state = oscillator_point(c, folder, band, vctrl, preset, stop)
        log(f"band {band:2d}, vctrl {vctrl:.4f} V: {frequency / 1e9:.5f} GHz, "
            f"drift {drift / 1e6:+.3f} MHz over the last {WINDOW * 1e9:.0f} ns")
        preset = state
        if abs(drift) <= DRIFT_LIMIT:
            return frequency, preset
        stop = POINT_STOP
    raise BenchError(f"band {band} at {vctrl:.4f} V still drifts {drift / 1e6:+.2f} MHz "
                     f"after {SETTLE_ATTEMPTS} runs")


def choose_band(c, folder, target, vmid, seen=None):
    """Successive approximation on the band code at vmid, then the band above,
    keeping the one nearer target, as the logic counts them. Every band measured
    goes into `seen` ({band: Hz}) when it is given."""
    seen = {} if seen is None else seen
    preset = None

    def measure(band):
        nonlocal preset
        if band not in seen:
            seen[band], preset = settled_frequency(c, folder, band, vmid, preset)
        return seen[band]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if measure(trial) <= target:
            code = trial
    candidates = [band for band in (code, code + 1) if band <= 15]
    for band in candidates:
        measure(band)
    band = min(candidates, key=lambda b: abs(seen[b] - target))
    log(f"band {band} kept: {seen[band] / 1e9:.5f} GHz at vmid for {target / 1e9:.3f} GHz "
        f"(measured {', '.join(f'{b}: {f / 1e9:.4f}' for b, f in sorted(seen.items()))} GHz)")
    return band, seen[band], preset


def tuning_points(c, folder, band, vmid, f_mid, preset):
    """The band at vmid - SPAN, vmid and vmid + SPAN, each read once settled.
    Both outer points start from the state at vmid and run at once, and the
    state at vmid + SPAN is returned."""
    (low, _), (high, preset) = sim.together(
        lambda: settled_frequency(c, folder, band, vmid - SPAN, preset),
        lambda: settled_frequency(c, folder, band, vmid + SPAN, preset))
    points = [[vmid - SPAN, low], [vmid, f_mid], [vmid + SPAN, high]]
    return sorted(points), preset


# wire loads of the top level

def wire_loads(nets):
    """cw_ capacitors of spice/pll.sp on the given nets, to ground."""
    lines = []
    for line in (ROOT / "spice" / "pll.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw_") and words[1] in nets:
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    missing = set(nets) - {line.split()[1] for line in lines}
    if missing:
        raise BenchError(f"no wire load in spice/pll.sp for {', '.join(sorted(missing))}")
    return "\n".join(lines)


def held(levels, vdd):
    return "\n".join(f"v{net} {net} 0 {vdd * value:g}" for net, value in levels.items())


def icp_bits(code):
    return {"icp0": code & 1, "icp1": code >> 1}


# pump

def pump_deck(c, vlock):
    """Up and down current of every trim code by DC with vctrl held at vlock."""
    vdd = c["vdd"]
    steps = []
    for code in range(4):
        bits = icp_bits(code)
        steps.append(f"alter vicp0 dc = {vdd * bits['icp0']:g}\nalter vicp1 dc = {vdd * bits['icp1']:g}")
        for branch, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            steps.append(f"alter vup dc = {vdd * up:g}\nalter vupb dc = {vdd * (1 - up):g}\n"
                         f"alter vdn dc = {vdd * dn:g}\nalter vdnb dc = {vdd * (1 - dn):g}\nop\n"
                         f"let current = i(vout)\necho pump code {code} {branch} $&current")
    return f"""* pump currents at vctrl = {vlock:.4f} V
{includes(c)}
vdd vdd 0 {vdd:g}
{bias(c, pump_load=False)}
{held(dict(up=0, upb=1, dn=0, dnb=1, icp0=0, icp1=0, cp_en=1), vdd)}
vout vctrl 0 {vlock:.6g}
{place(c, "cp")}
cload_vc_lo vc_lo 0 5f
cload_vc_hi vc_hi 0 5f
.control
{chr(10).join(steps)}
.endc
.end
"""


def pump_currents(c, folder, vlock, name="pump"):
    text = sim.run_ngspice(folder, name, pump_deck(c, vlock), logger=log)
    return read_pump(text, vlock)


def read_pump(text, vlock):
    """{code: (up, down)} in A from the pump run's echo lines."""
    found = {}
    for match in re.finditer(r"^pump code (\d) (up|dn) (\S+)\s*$", text, re.MULTILINE):
        try:
            value = float(match.group(3))
        except ValueError:
            raise BenchError(f"unreadable pump current {match.group(3)!r}") from None
        # ngspice gives the current into the source, so a sinking dn branch reads negative
        found[(int(match.group(1)), match.group(2))] = value if match.group(2) == "up" else -value
    if len(found) != 8:
        raise BenchError(f"{len(found)} of 8 pump currents in the pump run's log")
    currents = {}
    for code in range(4):
        up, dn = found[(code, "up")], found[(code, "dn")]
        if not (up > 0 and dn > 0):
            raise BenchError(f"pump code {code} gives no current (up {up:.3g} A, dn {dn:.3g} A)")
        currents[code] = (up, dn)
        log(f"pump code {code} at {vlock:.4f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA")
    return currents


# small-signal loads on vctrl

FREQUENCIES = "dec 10 1e4 1e9"


def admittance_deck(c, band, vlock, name="admittance"):
    vdd = c["vdd"]
    return f"""* small-signal loads on vctrl at {vlock:.4f} V
{includes(c)}
vdd vdd 0 {vdd:g}
{bias(c, pump_load=False)}
{held(dict(preset=0, ptap0=0, ptap1=0, up=0, upb=1, dn=0, dnb=1, icp0=0, icp1=1, cp_en=1), vdd)}
{band_sources(band, vdd)}

* filter alone
vfilter vfilter 0 dc {vlock:.6g} ac 1
{place(c, "lf", vctrl="vfilter")}

* pump output, both branches on the dump node, with the wire
vpump vctrl 0 dc {vlock:.6g} ac 1
{place(c, "cp")}
{wire_loads({"vctrl"})}
cload_vc_lo vc_lo 0 5f
cload_vc_hi vc_hi 0 5f

* oscillator varactor path at its operating point, buffer as load
vvaractor vvaractor 0 dc {vlock:.6g} ac 1
{oscillator(c, vctrl="vvaractor")}
{BUFFER_LOADS}

.control
ac {FREQUENCIES}
set wr_singlescale
wrdata {name}.txt real(i(vfilter)) imag(i(vfilter)) real(i(vpump)) imag(i(vpump)) real(i(vvaractor)) imag(i(vvaractor))
.endc
.end
"""


def filter_admittance(s, r1, c1, c2):
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def series_admittance(s, r, cap):
    return s * cap / (1 + s * r * cap)


def fit_admittance(frequency, measured, model, start, iterations=40):
    """Least squares on the relative complex error, over the logarithms of the values."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if len(s) < len(start) + 2 or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise BenchError("admittance data is short or unusable")
    x = np.log(np.asarray(start, dtype=float))

    def residual(x):
        error = (model(s, *np.exp(x)) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    for _ in range(iterations):
        r = residual(x)
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            dx = np.zeros_like(x)
            dx[k] = 1e-6
            jacobian[:, k] = (residual(x + dx) - r) / 1e-6
        step = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        x = x + np.clip(step, -1, 1)
    rms = float(np.sqrt(np.mean(residual(x) ** 2)))
    return [float(v) for v in np.exp(x)], rms


def read_admittance(path):
    frequency, vectors = waves.read_wrdata(path, ["filter_re", "filter_im", "pump_re", "pump_im",
                                                  "varactor_re", "varactor_im"])
    # a source's current is negative when it drives the load
    return frequency, {name: -(vectors[f"{name}_re"] + 1j * vectors[f"{name}_im"])
                       for name in ("filter", "pump", "varactor")}


def small_signal_loads(c, folder, band, vlock, name="admittance"):
    """R1, C1, C2 of the filter, the pump and wire capacitance on vctrl, and the
    varactor path as a series R and C, all from one AC run."""
    sim.run_ngspice(folder, name, admittance_deck(c, band, vlock, name), logger=log)
    frequency, y = read_admittance(folder / f"{name}.txt")

    # fit the filter over the loop's range
    band_mask = (frequency >= 1e4) & (frequency <= 3e8)
    total = y["filter"][0].imag / (2 * np.pi * frequency[0])
    (r1, c1, c2), rms = fit_admittance(frequency[band_mask], y["filter"][band_mask],
                                       filter_admittance, (9e3, 0.9 * total, 0.1 * total))
    log(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
        f"rms error {rms * 100:.2f} %")
    if rms > 0.05:
        raise BenchError(f"the filter fit misses the AC run by {rms * 100:.1f} % rms")

    # read the pump and wire as a capacitance between 1 and 100 MHz
    mask = (frequency >= 1e6) & (frequency <= 1e8)
    node = y["pump"][mask].imag / (2 * np.pi * frequency[mask])
    c_node = float(np.median(node))
    log(f"pump and wire on vctrl: {c_node * 1e15:.1f} fF (spread {np.ptp(node) * 1e15:.1f} fF)")
    if not c_node > 0:
        raise BenchError("the pump output shows no capacitance")

    # fit the varactor path
    mask = (frequency >= 1e5) & (frequency <= 3e8)
    low = y["varactor"][0].imag / (2 * np.pi * frequency[0])
    (r_var, c_var), rms = fit_admittance(frequency[mask], y["varactor"][mask],
                                         series_admittance, (2e3, low))
    log(f"varactor path: {r_var:.0f} ohm in series with {c_var * 1e12:.3f} pF "
        f"(time constant {r_var * c_var * 1e9:.2f} ns), rms error {rms * 100:.2f} %")
    if rms > 0.05:
        raise BenchError(f"the varactor path fit misses the AC run by {rms * 100:.1f} % rms")
    return {"r1": r1, "c1": c1, "c2": c2, "c_node": c_node, "varactor_r": r_var, "varactor_c": c_var}


# detector and reference buffer

def detector_deck(c, vlock, code, loads, first, offsets=TIMING_OFFSETS, name="detector"):
    """Reference through refbuf, fb from a source late by offsets[k] in cycle k,
    detector loaded by the pump, and the pump by the filter and the fitted
    varactor path. vctrl carries its real load rather than a source, because
    the switches' injection steps on vctrl change the charge that the pump
    delivers."""
    vdd = c["vdd"]
    period = 1 / FREF
    stop = first + (len(offsets) + 0.5) * period
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = first + k * period + BUFFER_GUESS + offset
        points += [(rise - 20e-12, 0.0), (rise + 20e-12, vdd),
                   (rise + period / 2 - 20e-12, vdd), (rise + period / 2 + 20e-12, 0.0)]
    fb_source = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    return f"""* detector and pump, fb late by {offsets[0] * 1e12:.0f} ps first
{includes(c)}
vdd vdd 0 {vdd:g}
{bias(c, pump_load=False)}

* reference through its source impedance and pad
vref src 0 pulse(0 {vdd:g} {first - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6g} {period:.6g})
rref src ref 50
cpad ref 0 200f
{place(c, "refbuf")}
cload_clk100 clk100 0 20f

* fb from a source as strong as the counter's output inverter
vfb fb_source 0 pwl {fb_source}
rfb fb_source fb 1k

{place(c, "pfd", a="fb", b="refclk")}
vpe_clear pe_clear 0 0
cload_pe_flag pe_flag 0 5f
{place(c, "cp", vctrl="pump")}
{held(dict(cp_en=1, preset=0, ptap0=0, ptap1=0, **icp_bits(code)), vdd)}
cload_vc_lo vc_lo 0 5f
cload_vc_hi vc_hi 0 5f
{wire_loads({"fb", "refclk", "up", "upb", "dn", "dnb", "vctrl"})}

* pump into the filter and the varactor path through an ammeter
vout pump vctrl 0
{place(c, "lf")}
rvaractor vctrl gate {loads['varactor_r']:.6g}
cvaractor gate 0 {loads['varactor_c']:.6g}
* 1 Mohm sets vctrl in the operating point against the leakage at 125 C and
* takes under 0.01 fC a cycle
rhold vctrl hold 1meg
vhold hold 0 {vlock:.6g}

.option method=trap
.control
tran 1p {stop:.6g} 0 5p
set wr_singlescale
wrdata {name}.txt v(src) v(refclk) v(fb) v(up) v(dn) i(vout) v(vctrl)
.endc
.end
"""


def detector_timing(t, v, vdd, first, cycles=len(TIMING_OFFSETS)):
    """Reference buffer delay, detector delays and reset width from the detector run.

    A cycle whose fb leads by more than 100 ps gives the up delay and the
    width of the trailing dn pulse, and one whose reference leads gives the dn
    delay and the up pulse width.
    """
    half = vdd / 2
    period = 1 / FREF
    source = waves.crossings(t, v["src"], half, "rise")
    refclk = waves.crossings(t, v["refclk"], half, "rise")
    fb = waves.crossings(t, v["fb"], half, "rise")
    edges = {name: (waves.crossings(t, v[name], half, "rise"), waves.crossings(t, v[name], half, "fall"))
             for name in ("up", "dn")}

    def pulse(name, after):
        rises, falls = edges[name]
        rise = rises[rises > after - 20e-12]
        if len(rise) == 0:
            raise BenchError(f"no {name} pulse after {after * 1e9:.3f} ns")
        fall = falls[falls > rise[0]]
        if len(fall) == 0:
            raise BenchError(f"{name} pulse at {rise[0] * 1e9:.3f} ns never ends")
        return rise[0], fall[0] - rise[0]

    buffer_delays, up_delays, dn_delays, widths = [], [], [], []
    for k in range(1, cycles):
        edge = first + k * period
        ref_edge = refclk[np.argmin(np.abs(refclk - edge))]
        source_edge = source[np.argmin(np.abs(source - edge))]
        fb_edge = fb[np.argmin(np.abs(fb - ref_edge))]
        buffer_delays.append(ref_edge - source_edge)
        lead = ref_edge - fb_edge
        if abs(lead) < 100e-12:
            continue
        if lead > 0:
            up_rise, _ = pulse("up", fb_edge)
            _, trailing = pulse("dn", ref_edge)
            up_delays.append(up_rise - fb_edge)
        else:
            dn_rise, _ = pulse("dn", ref_edge)
            _, trailing = pulse("up", fb_edge)
            dn_delays.append(dn_rise - ref_edge)
        widths.append(trailing)
    if len(up_delays) < 2 or len(dn_delays) < 2:
        raise BenchError(f"the detector run gave {len(up_delays)} fb-leading and "
                         f"{len(dn_delays)} reference-leading cycles, need 2 of each")
    spread = max(np.ptp(up_delays), np.ptp(dn_delays), np.ptp(widths), np.ptp(buffer_delays))
    if spread > 5e-12:
        raise BenchError(f"detector timing varies by {spread * 1e12:.1f} ps between cycles")
    return {"refbuf_delay": float(np.mean(buffer_delays)), "pfd_delay_up": float(np.mean(up_delays)),
            "pfd_delay_dn": float(np.mean(dn_delays)), "pfd_reset": float(np.mean(widths))}


def steady_charge(t, v, vdd, first, cycles=STEADY_CYCLES, read=STEADY_READ):
    """Phase error and charge into vctrl a cycle, averaged over the last `read`
    whole cycles of a run with one fb offset in every cycle. The average of the
    `read` cycles before them must lie within STEADY_DRIFT, or the charge has
    not settled."""
    half = vdd / 2
    period = 1 / FREF
    refclk = waves.crossings(t, v["refclk"], half, "rise")
    fb = waves.crossings(t, v["fb"], half, "rise")
    errors, charges = [], []
    for k in range(1, cycles):
        if first + k * period + period / 2 > t[-1]:
            break
        nearest = np.abs(refclk - (first + k * period))
        if len(refclk) == 0 or len(fb) == 0 or nearest.min() > period / 4:
            raise BenchError(f"no reference edge in cycle {k} of the steady run")
        edge = refclk[np.argmin(nearest)]
        if edge + period / 2 > t[-1]:
            break
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        errors.append(float(fb[np.argmin(np.abs(fb - edge))] - edge))
        charges.append(float(np.trapezoid(v["pump"][inside], t[inside])))
    if len(charges) < 2 * read:
        raise BenchError(f"{len(charges)} whole cycles in the steady run, need {2 * read}")
    if np.ptp(errors[-read:]) > 1e-12:
        raise BenchError(f"the fb offset of the steady run moves by {np.ptp(errors[-read:]) * 1e12:.2f} ps")
    last, before = np.mean(charges[-read:]), np.mean(charges[-2 * read:-read])
    if abs(last - before) > STEADY_DRIFT:
        raise BenchError(f"the pump charge still moves by {(last - before) * 1e15:+.4f} fC a cycle "
                         f"over the last {2 * read} cycles")
    return float(np.mean(errors[-read:])), float(last)


def pump_gain(points):
    """Pulse gain and static offset of the detector and pump from steady
    (error, charge) pairs, the charge into vctrl a cycle being
    -gain * (error - offset)."""
    errors = np.array([error for error, _ in points], dtype=float)
    charges = np.array([charge for _, charge in points], dtype=float)
    if len(points) < 2 or np.ptp(errors) < 5e-12:
        raise BenchError("the pump gain needs two steady runs at least 5 ps apart")
    slope, intercept = np.polyfit(errors, charges, 1)
    gain = -slope
    if not gain > 0:
        raise BenchError(f"the pump charge rises with the fb delay ({slope:.3g} C/s): "
                         "detector or pump swapped")
    return {"pump_gain": float(gain), "pump_offset": float(intercept / gain),
            "pump_points": [[float(e), float(q)] for e, q in zip(errors, charges)]}


def steady_run(c, folder, vlock, code, loads, offset, first, prefix="steady"):
    name = f"{prefix}_{offset * 1e12:+.0f}ps".replace("+", "late").replace("-", "early")
    offsets = (offset,) * STEADY_CYCLES
    sim.run_ngspice(folder, name, detector_deck(c, vlock, code, loads, first, offsets, name), logger=log)
    t, v = waves.read_wrdata(folder / f"{name}.txt", ["src", "refclk", "fb", "up", "dn", "pump", "vctrl"])
    return steady_charge(t, v, c["vdd"], first)


def steady_runs(c, folder, vlock, code, loads, prefix="steady", first=1e-9):
    """Zero-argument calls of the steady runs at one lock point and trim code."""
    return [lambda offset=offset: steady_run(c, folder, vlock, code, loads, offset, first, prefix)
            for offset in STEADY_OFFSETS]


def detector(c, folder, vlock, code, loads):
    first = 1e-9
    runs = [lambda: sim.run_ngspice(folder, "detector", detector_deck(c, vlock, code, loads, first), logger=log)]
    _, *points = sim.together(*runs, *steady_runs(c, folder, vlock, code, loads))
    t, v = waves.read_wrdata(folder / "detector.txt", ["src", "refclk", "fb", "up", "dn", "pump", "vctrl"])
    timing = detector_timing(t, v, c["vdd"], first)
    log(f"reference buffer {timing['refbuf_delay'] * 1e12:.1f} ps, detector up "
        f"{timing['pfd_delay_up'] * 1e12:.1f} ps, dn {timing['pfd_delay_dn'] * 1e12:.1f} ps, "
        f"reset pulse {timing['pfd_reset'] * 1e12:.1f} ps")
    charge = pump_gain(points)
    for error, value in charge["pump_points"]:
        log(f"detector and pump: fb {error * 1e12:+7.2f} ps late in every cycle gives "
            f"{value * 1e15:+8.4f} fC a cycle once settled")
    log(f"detector and pump: {charge['pump_gain'] * 1e6:.2f} uA of pulse gain, "
        f"no charge at fb {charge['pump_offset'] * 1e12:+.2f} ps late")
    return {**timing, **charge}


# feedback divider

# tank, prescaler clock, prescaler state, prescaler output, first counter stage,
# divide-by-3 stage, fb: each stage acts on a rising edge of the one before
DIVIDER_CHAIN = (("tank", "v(tankp)-v(tankn)", "zero"),
                 ("clock", "v(prp)-v(prn)", "zero"),
                 ("state", "v(xpresc.qap)-v(xpresc.qan)", "zero"),
                 ("pout", "v(pout)", "half"),
                 ("q1", "v(xswallow.q1)", "half"),
                 ("x", "v(xswallow.x)", "half"),
                 ("fb", "v(fb)", "half"))


def prescaler_start(net="pout"):
    """Initial condition of the prescaler output for a deck that places the swallow counter."""
    # At the operating point the tank is balanced, so the prescaler can rest with
    # pout high. With their clock high the swallow flip-flops leave x and y to
    # leakage, and the search failed at -40 C and at fs, 1.26 V and 125 C. pout is
    # therefore held low until the transient starts, where every flip-flop is in
    # its precharge phase and its output rests on its pull-down.
    return f".ic v({net})=0"


def divider_deck(c, band, vlock, preset, nsel):
    vdd = c["vdd"]
    record = (f"tran {OSC_STEP:g} {DIVIDER_STOP:.4g} 0 {OSC_STEP:g}\nset wr_singlescale\n"
              "wrdata divider.txt " + " ".join(vector for _, vector, _ in DIVIDER_CHAIN))
    loads = f"""{place(c, "presc", inp="prp", inn="prn")}
{place(c, "swallow", pin="pout")}
{place(c, "fcount", pin="pout")}
{place(c, "pfd", a="fb", b="refclk")}
{held(dict(nsel=nsel, gate=0, clr=1, refclk=0, pe_clear=0), vdd)}
{wire_loads({"prp", "prn", "clkp", "clkn", "pout", "mc", "fb", "refclk"})}
cload_clkp clkp 0 20f
cload_clkn clkn 0 20f
cload_fb fb 0 10f
cload_pe_flag pe_flag 0 5f
{prescaler_start()}"""
    return oscillator_deck(c, band, vlock, preset, DIVIDER_STOP, loads, record)


def chain_delay(t, v, vdd, ndiv, start=DIVIDER_FROM):
    """Delay from a tank rising zero crossing to the fb rising edge it makes,
    summed stage by stage, and the tank cycles in every fb period."""
    edges = {}
    for name, _, level in DIVIDER_CHAIN:
        edges[name] = waves.crossings(t, v[name], 0.0 if level == "zero" else vdd / 2, "rise")
    fb = edges["fb"][edges["fb"] > start]
    if len(fb) < 3:
        raise BenchError(f"{len(fb)} fb edges after {start * 1e9:.0f} ns: the divider does not divide")
    counts = waves.count_cycles(edges["tank"], fb)
    if any(count != ndiv for count in counts):
        raise BenchError(f"the divider counts {counts} tank cycles per fb period, not {ndiv}")

    # walk back from each fb edge to the tank edge that started it
    names = [name for name, _, _ in DIVIDER_CHAIN]
    targets = fb
    total = 0.0
    for earlier, later in zip(names[-2::-1], names[:0:-1]):
        sources = []
        for edge in targets:
            before = edges[earlier][edges[earlier] < edge]
            if len(before) == 0:
                raise BenchError(f"no {earlier} edge ahead of a {later} edge")
            sources.append(before[-1])
        delays = np.asarray(targets) - np.asarray(sources)
        if np.ptp(delays) > 5e-12:
            raise BenchError(f"the {earlier} to {later} delay varies by {np.ptp(delays) * 1e12:.1f} ps")
        log(f"divider stage {earlier} to {later}: {delays.mean() * 1e12:.1f} ps")
        total += float(delays.mean())
        targets = np.asarray(sources)
    return total, counts


def divider_delay(c, folder, band, vlock, preset, ndiv):
    """Delay from tank to fb, and fb's 10-to-90% rise time with the detector
    and the pin as its load."""
    sim.run_ngspice(folder, "divider", divider_deck(c, band, vlock, preset, c["nsel"]), logger=log)
    t, v = waves.read_wrdata(folder / "divider.txt", [name for name, _, _ in DIVIDER_CHAIN])
    delay, counts = chain_delay(t, v, c["vdd"], ndiv)
    edge = waves.rise_time(t, v["fb"], 0.0, c["vdd"], t_from=DIVIDER_FROM)
    log(f"divider: {counts} tank cycles per fb period, delay {delay * 1e12:.1f} ps from tank to fb, "
        f"fb rises in {edge * 1e12:.1f} ps")
    return delay, edge


# every calibration that the logic can reach

def reachable_trims(c, folder, fitted, currents, seen, vmid_state):
    """Every band that the search can keep and every trim code that the logic can
    set there, each with its lock point, oscillator gain, vctrl loads and pump
    gain, the last from its own steady runs."""
    vdd, vmid, ndiv = c["vdd"], fitted["vmid"], fitted["ndiv"]
    target = ndiv * FREF

    def frequency(band):
        if band in seen:
            return seen[band]
        return 1 / math.sqrt(fitted["band_alpha"] + fitted["band_beta"] * band)

    bands = calibration.kept_bands(frequency, ndiv, FREF) | {fitted["band"]}
    log(f"the search can keep band {' or '.join(str(band) for band in sorted(bands))}")
    trims = []
    for band in sorted(bands):
        if band == fitted["band"]:
            points, vlock, kvco = fitted["vco_points"], fitted["vlock"], fitted["kvco"]
            band_currents, loads = currents, fitted
        else:
            f_mid, state = settled_frequency(c, folder, band, vmid, vmid_state)
            points, _ = tuning_points(c, folder, band, vmid, f_mid, state)
            poly = fit_tuning(points, vmid)
            try:
                vlock, kvco = lock_voltage(poly, vmid, target)
            except BenchError:
                log(f"band {band} never reaches {target / 1e9:.3f} GHz, so the logic steps off it")
                continue
            if not 0.35 <= vlock <= vdd - 0.35:
                log(f"band {band} locks at {vlock:.4f} V, where a comparator fires and the logic steps off it")
                continue
            if not kvco < 0:
                raise BenchError(f"band {band}: oscillator gain {kvco / 1e6:.1f} MHz/V is not negative")
            log(f"tuning of band {band}: f = {poly[0] / 1e9:.5f} GHz {poly[1] / 1e6:+.2f} MHz/V * dv "
                f"{poly[2] / 1e6:+.2f} MHz/V^2 * dv^2, vlock {vlock:.4f} V, Kvco there {kvco / 1e6:.2f} MHz/V")
            band_currents = pump_currents(c, folder, vlock, f"pump_b{band}")
            loads = small_signal_loads(c, folder, band, vlock, f"admittance_b{band}")
        codes = calibration.reachable_codes(points[0][1], points[-1][1], ndiv, FREF)
        if band == fitted["band"]:
            codes.add(fitted["icp_code"])
        for code in sorted(codes):
            trims.append({"band": band, "code": code, "vlock": vlock, "kvco": kvco,
                          "icp": sum(band_currents[code]) / 2,
                          **{key: loads[key] for key in ("c_node", "varactor_r", "varactor_c")}})

    # pump gain of every trim but the fit's own, measured at once
    own = [trim["band"] == fitted["band"] and trim["code"] == fitted["icp_code"] for trim in trims]
    runs = [steady_runs(c, folder, trim["vlock"], trim["code"], trim, f"steady_b{trim['band']}_c{trim['code']}")
            for trim, mine in zip(trims, own) if not mine]
    points = iter(sim.together(*[run for pair in runs for run in pair]))
    for trim, mine in zip(trims, own):
        if mine:
            trim["pump_gain"] = fitted["pump_gain"]
        else:
            trim["pump_gain"] = pump_gain([next(points), next(points)])["pump_gain"]
        log(f"reachable: band {trim['band']}, code {trim['code']}, vlock {trim['vlock']:.4f} V, "
            f"Kvco {trim['kvco'] / 1e6:.1f} MHz/V, pump {trim['icp'] * 1e6:.1f} uA DC and "
            f"{trim['pump_gain'] * 1e6:.1f} uA of pulse gain")
    return trims


# whole fit

def fit(run, tuned=None, trims=True):
    """Fit every block at the corner of `run` (a corner from model.sim.corner())
    and write fit.json into its folder. `tuned`, when given, is called with the
    band, the tuning curve and vlock as soon as they are known. With `trims`
    the fit goes on to every band and trim that the logic can reach."""
    with sim.metered() as meter:
        return fit_corner(run, tuned, meter, trims)


def fit_corner(run, tuned, meter, trims):
    folder = Path(run["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(folder)
    vdd = run["vdd"]
    vmid = vdd / 2
    ndiv = 25 + run["nsel"]
    target = ndiv * FREF
    log(f"corner {run['name']}, {vdd:g} V, {run['temp']:g} C, N = {ndiv}, target {target / 1e9:.3f} GHz")

    # band and tuning curve
    seen = {}
    band, f_mid, vmid_state = choose_band(run, folder, target, vmid, seen)
    points, preset = tuning_points(run, folder, band, vmid, f_mid, vmid_state)
    alpha, beta, residual = band_table(seen)
    log(f"band table: 1/f^2 = {alpha:.6g} {beta:+.6g}*band, worst residual {residual / 1e6:.2f} MHz "
        f"over bands {sorted(seen)}")
    poly = fit_tuning(points, vmid)
    vlock, kvco = lock_voltage(poly, vmid, target)
    log(f"tuning of band {band}: f = {poly[0] / 1e9:.5f} GHz {poly[1] / 1e6:+.2f} MHz/V * dv "
        f"{poly[2] / 1e6:+.2f} MHz/V^2 * dv^2, vlock {vlock:.4f} V, Kvco there {kvco / 1e6:.2f} MHz/V")
    if not kvco < 0:
        raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not negative")
    if not 0.3 <= vlock <= vdd - 0.3:
        raise BenchError(f"vlock {vlock:.3f} V lies outside the pump window 0.30 V to {vdd - 0.3:.2f} V")

    # divider beside the pump, loads and detector, which it does not need
    divider = sim.start(divider_delay, run, folder, band, vlock, preset, ndiv)
    try:
        if tuned is not None:
            tuned({"corner": run["name"], "vdd": vdd, "temp": run["temp"], "nsel": run["nsel"], "ndiv": ndiv,
                   "fref": FREF, "band": band, "vmid": vmid, "vco_points": points, "vco_poly": poly,
                   "vlock": vlock, "kvco": kvco})

        # pump trim as the logic sets it
        # The logic counts at vmid - SPAN and vmid + SPAN and knows only the nominal
        # currents, so the code follows that secant slope and the nominal table.
        secant = poly[1]
        code = choose_icp_code(NOMINAL_ICP, secant)
        currents = pump_currents(run, folder, vlock)
        icp_up, icp_dn = currents[code]
        icp = (icp_up + icp_dn) / 2
        log(f"icp code {code}: nominal {NOMINAL_ICP[code] * 1e6:.0f} uA times {abs(secant) / 1e6:.1f} MHz/V "
            f"is {NOMINAL_ICP[code] * abs(secant) / 1e3:.1f} uA*GHz/V; measured {icp * 1e6:.2f} uA "
            f"times {abs(kvco) / 1e6:.1f} MHz/V at vlock is {icp * abs(kvco) / 1e3:.1f} uA*GHz/V")

        # filter, loads and timing
        loads = small_signal_loads(run, folder, band, vlock)
        timing = detector(run, folder, vlock, code, loads)
    finally:
        divider.wait()
    div_delay, fb_edge = divider.result()

    result = {
        "corner": run["name"], "vdd": vdd, "temp": run["temp"], "nsel": run["nsel"], "ndiv": ndiv,
        "fref": FREF, "band": band, "vmid": vmid, "vco_points": points, "vco_poly": poly,
        "band_vmid": {str(key): value for key, value in sorted(seen.items())},
        "band_alpha": alpha, "band_beta": beta,
        "icp_currents": {str(key): list(pair) for key, pair in currents.items()},
        "vlock": vlock, "kvco": kvco, "icp_code": code, "icp": icp, "icp_up": icp_up, "icp_dn": icp_dn,
        **loads, **timing, "div_delay": div_delay, "fb_edge": fb_edge,
    }
    if trims:
        result["trims"] = reachable_trims(run, folder, result, currents, seen, vmid_state)
    (folder / "fit.json").write_text(json.dumps(result, indent=2) + "\n")
    log(f"fit written to {folder / 'fit.json'}, {meter.cpu:.1f} s CPU in {meter.runs} runs")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nsel", type=int, choices=(0, 1), help="N = 25 (0) or 26 (1)")
    nsel = parser.parse_args().nsel
    try:
        fit(sim.corner(nsel))
    except (BenchError, ValueError, OSError) as failure:
        print(f"fit: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
