#!/usr/bin/env python3
"""Phase noise and jitter estimate"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import linear, sim  # noqa: E402
from model.fit import prescaler_start  # noqa: E402
from model.sim import BenchError  # noqa: E402

BOLTZMANN = 1.380649e-23
CAVEAT = "estimate from simulated sensitivities and device noise, not random jitter of a run"
JITTER_BAND = (1e4, 1e8)
OFFSETS = np.logspace(3, 8, 26)

# oscillator transients
SETTLE_STEP = 4e-12
SETTLE_STOP = 65e-9
# The run stops a quarter step past SETTLE_STOP: after the push at STEP_AT the
# steps lie on a 4 ps grid that meets 65 ns, and ngspice then ends on a step
# of 1e-21 s, on which Newton failed at ff_hot_low.
SETTLE_WINDOW = 2e-9
STEP_AT = 5e-9
PUSH_CURRENT = 10e-6
PUSH_BIAS_CURRENT = 0.5e-6
BIAS_PUSH = ("xa", "tap")
PUSH_WINDOW = 5e-9
START_CHARGE = 1e-12
START_WIDTH = 30e-12
WARMUP_CYCLES = 10
KICKS = 32
LINEARITY_KICKS = 4
KICK_SPACING = 5
KICK_CHARGE = 20e-15
KICK_EDGE = 2e-12
STEPS_PER_CYCLE = 100
HARMONICS = 6
PHASES = 32
KICK_NODES = {"tank": "tp{copy}", "source": "xosc{copy}.sa"}
BIAS_NODES = ["outp", "outn", "sa", "xa", "va", "vvar"]


def log(message):
    sim.log(message, "noise")


# netlist access

def subcircuit(netlist, name):
    """Instance lines of one subcircuit of the netlist, continuations joined."""
    subcircuits = library(netlist)
    if name not in subcircuits:
        raise BenchError(f"subcircuit {name} not found in {netlist}")
    return [" ".join(words) for words in subcircuits[name][1]]


def instance(lines, name):
    """Nodes, model and parameters of one instance line."""
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            return words[1:split - 1], words[split - 1], " ".join(words[split:])
    raise BenchError(f"instance {name} not found in the oscillator")


# oscillator decks

def shared_lines(c, fit):
    vdd = c["vdd"]
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd * ((fit['band'] >> bit) & 1):g}" for bit in range(4))
    return f"""{includes(c)}
vdd vdd 0 {vdd:g}
vctrl vctrl 0 {fit['vlock']:.6g}
{bits}
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xcp_in ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"""


def includes(c):
    # Pin the Sparse solver in every deck. .noise refuses to run under KLU, the
    # kicked run's .ic names nodes that KLU's matrix lacks, and KLU found a step of
    # 1e-24 s onto a breakpoint singular in the settling and edge runs at two
    # crossings.
    return f".include {c['header']}\n.include {c['netlist']}\n.option sparse"


def copy_lines(copy):
    """One oscillator with its buffer and the loads of the vco bench."""
    return f"""xosc{copy} tp{copy} tn{copy} vctrl b0 b1 b2 b3 vdd 0 vco
xbuf{copy} tp{copy} tn{copy} prp{copy} prn{copy} clkp{copy} clkn{copy} vcml vdd 0 vcobuf
cw_tankp{copy} tp{copy} 0 9f
cw_tankn{copy} tn{copy} 0 9f
cw_prp{copy} prp{copy} 0 32f
cw_prn{copy} prn{copy} 0 32f
cw_clkp{copy} clkp{copy} 0 38f
cw_clkn{copy} clkn{copy} 0 38f"""


def inner_nodes(netlist, name):
    """Nodes of a subcircuit that are not its ports."""
    ports, lines = library(netlist)[name]
    nodes = set()
    for words in lines:
        if words[0][0].lower() == "x":
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nodes.update(words[1:split - 1])
        else:
            nodes.update(words[1:3])
    return sorted(node for node in nodes if node not in ports and node != "0")


def settle(c, fit, folder):
    """Run the oscillator from rest next to two copies that are pushed after STEP_AT,
    one by a DC current into its tank and one by a DC current into one gm cell gate.
    Returns the mean of every node of the first copy over its last whole cycles,
    its frequency and swing, and the phase rate of each pushed copy against it."""
    netlist = c["netlist"]
    kept = [f"xoscr.{node}" for node in inner_nodes(netlist, "vco")]
    kept += [f"xbufr.{node}" for node in inner_nodes(netlist, "vcobuf")]
    gate, tap = BIAS_PUSH
    step_probe = f"v(xoscg.{gate})-v(xoscg.{tap})-v(xoscr.{gate})+v(xoscr.{tap})"
    probes = ["v(tpr)-v(tnr)", "v(tpd)-v(tnd)", "v(tpg)-v(tng)", step_probe,
              "v(tpr)", "v(tnr)"] + [f"v({node})" for node in kept]
    saved = ["v(tpr)", "v(tnr)", "v(tpd)", "v(tnd)", "v(tpg)", "v(tng)", f"v(xoscg.{gate})", f"v(xoscg.{tap})"]
    saved += [f"v({node})" for node in kept]
    step = f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 50e-12:g} {{current:g}})"
    deck = f"""* oscillator settling at band {fit['band']}
{shared_lines(c, fit)}
{copy_lines('r')}
{copy_lines('d')}
{copy_lines('g')}
istartr tnr tpr pulse(0 2m 10p 10p 10p 40p)
istartd tnd tpd pulse(0 2m 10p 10p 10p 40p)
istartg tng tpg pulse(0 2m 10p 10p 10p 40p)
ipush_tank 0 tpd {step.format(current=PUSH_CURRENT)}
ipush_bias 0 xoscg.{gate} {step.format(current=PUSH_BIAS_CURRENT)}
.option method=trap
.control
save {' '.join(saved)}
tran {SETTLE_STEP:g} {SETTLE_STOP + SETTLE_STEP / 4:g} 0 {SETTLE_STEP:g}
linearize
wrdata settle.dat {' '.join(probes)}
.endc
.end
"""
    sim.run_ngspice(folder, "settle", deck, logger=log)
    names = ["tank", "tank pushed", "bias pushed", "bias step", "tpr", "tnr"] + kept
    t, traces = waves.read_wrdata(folder / "settle.dat", names)
    tank = traces["tank"]
    if np.ptp(tank[t > SETTLE_STOP / 2]) < 0.1:
        raise BenchError(f"the oscillator does not run at band {fit['band']}, vctrl {fit['vlock']:.4f} V")

    # mean over whole cycles of the last window
    rises = waves.crossings(t, tank, 0.0, "rise")
    rises = rises[rises > SETTLE_STOP - SETTLE_WINDOW]
    if len(rises) < 4:
        raise BenchError("fewer than four cycles in the settled window")
    window = (t >= rises[0]) & (t < rises[-1])
    nodes = {}
    for name in kept:
        if name.split(".")[-1] not in ("1", "dt"):
            nodes[name.replace("r.", "{copy}.", 1)] = float(traces[name][window].mean())
    for node in ("tp", "tn"):
        nodes[node + "{copy}"] = float(traces[node + "r"][window].mean())
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    swing = float(np.ptp(tank[window]) / 2)
    log(f"settled at {frequency / 1e9:.5f} GHz, differential swing {swing:.3f} V peak, "
        f"{len(nodes)} nodes kept")

    # phase rates of the pushed copies
    centres, tank_rates = phase_rates(t, tank, traces["tank pushed"], frequency)
    _, bias_rates = phase_rates(t, tank, traces["bias pushed"], frequency)
    bias_steps = [traces["bias step"][(t >= STEP_AT + x - PUSH_WINDOW / 2) & (t < STEP_AT + x + PUSH_WINDOW / 2)].mean()
                  for x in centres]
    return {"nodes": nodes, "frequency": frequency, "swing": swing, "centres": centres,
            "tank rates": tank_rates / PUSH_CURRENT, "bias rates": bias_rates, "bias steps": np.array(bias_steps)}


def phase_rates(t, reference, pushed, frequency):
    """Phase rate (rad/s) of a pushed copy against the reference in windows of
    PUSH_WINDOW after the step, from the crossings of both edges."""
    period = 1 / frequency
    pairs = []
    for edge in ("rise", "fall"):
        ref = waves.crossings(t, reference, 0.0, edge)
        other = waves.crossings(t, pushed, 0.0, edge)
        if len(ref) < 2 or len(other) < 2:
            raise BenchError("a pushed copy stopped oscillating")
        nearest = np.clip(np.searchsorted(other, ref), 1, len(other) - 1)
        nearest = np.where(np.abs(other[nearest - 1] - ref) < np.abs(other[nearest] - ref), nearest - 1, nearest)
        shift = ref - other[nearest]
        inside = (ref > STEP_AT) & (ref < t[-1] - period)
        if np.any(np.abs(shift[inside]) > period / 4):
            raise BenchError("a pushed copy drifted more than a quarter cycle, so its push is too large")
        pairs.append(np.column_stack([ref[inside], shift[inside]]))
    pairs = np.concatenate(pairs)
    pairs = pairs[np.argsort(pairs[:, 0])]
    phase = 2 * np.pi * pairs[:, 1] / period
    centres, rates = [], []
    start = STEP_AT + PUSH_WINDOW
    while start + PUSH_WINDOW <= SETTLE_STOP - period:
        inside = (pairs[:, 0] >= start) & (pairs[:, 0] < start + PUSH_WINDOW)
        rates.append(np.polyfit(pairs[inside, 0], phase[inside], 1)[0])
        centres.append(start + PUSH_WINDOW / 2 - STEP_AT)
        start += PUSH_WINDOW
    return np.array(centres), np.array(rates)


def read_table(path):
    """Header and rows of a wrdata file written with vector names and one scale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows):
        raise BenchError(f"{path} is short or ragged")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a non-numeric value") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds a non-finite value")
    return rows[0], values


# impulse sensitivity

def kick_schedule(period):
    """Kick times and charges: phases spread over the cycle in a scrambled order so
    that a slow drift can't pose as a phase dependence, then a few double kicks."""
    fractions = [(k * 13 % KICKS) / KICKS for k in range(KICKS)]
    charges = [KICK_CHARGE] * KICKS
    fractions += [(2 * k + 1) / (2 * LINEARITY_KICKS) for k in range(LINEARITY_KICKS)]
    charges += [2 * KICK_CHARGE] * LINEARITY_KICKS
    start = WARMUP_CYCLES * period
    times = [start + (k * KICK_SPACING + fraction) * period for k, fraction in enumerate(fractions)]
    return np.array(times), np.array(charges)


def kick_source(name, node, times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = charge / KICK_EDGE
        points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {peak:.6e}", f"{time + 2 * KICK_EDGE:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_deck(c, fit, state, times, charges):
    period = 1 / state["frequency"]
    copies = ["r"] + [key[0] for key in KICK_NODES]
    start = state["swing"] * START_CHARGE / START_WIDTH
    lines = [f"* impulse sensitivity at band {fit['band']}", shared_lines(c, fit)]
    initial = []
    for copy in copies:
        lines.append(copy_lines(copy))
        lines.append(f"istart{copy} tn{copy} tp{copy} pulse(0 {start:.4g} 10p 1p 1p {START_WIDTH - 1e-12:.4g})")
        initial += [f"v({node.format(copy=copy)})={value:.6g}" for node, value in state["nodes"].items()]
    for key, node in KICK_NODES.items():
        lines.append(kick_source(f"ikick_{key}", node.format(copy=key[0]), times, charges))
    lines.append(".ic " + "\n+ ".join(initial))
    step = period / STEPS_PER_CYCLE
    stop = times[-1] + (KICK_SPACING + 1) * period
    probes = ["v(tpr)-v(tnr)"] + [f"v(tp{key[0]})-v(tn{key[0]})" for key in KICK_NODES]
    probes += ["v(tpr)", "v(tnr)"] + [f"v(xoscr.{node})" for node in BIAS_NODES[2:]]
    lines.append(f""".option method=trap
.control
save {' '.join(probe for probe in probes if '-' not in probe)} {' '.join(f'v(tp{k[0]}) v(tn{k[0]})' for k in KICK_NODES)}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata isf.dat {' '.join(probes)}
.endc
.end
""")
    return "\n".join(lines), ["ref"] + list(KICK_NODES) + BIAS_NODES


def run_isf(c, fit, folder, state):
    times, charges = kick_schedule(1 / state["frequency"])
    deck, names = isf_deck(c, fit, state, times, charges)
    sim.run_ngspice(folder, "isf", deck, logger=log)
    t, traces = waves.read_wrdata(folder / "isf.dat", names)
    return t, traces, times, charges


def phase_increments(reference, kicked, times, period, window=2):
    """Phase step of the kicked copy at each kick, from zero-crossing times.

    reference and kicked are the (rising, falling) crossing times of the two copies.
    The phase difference 2*pi*(t_reference - t_kicked)/period, positive when the
    kicked copy leads, is averaged over the last window cycles before each kick and
    after the last one. Returns the oscillator phase of each kick (rad, from the
    reference's rising crossing), the phase steps (rad) and the reading times.
    """
    times = np.asarray(times, dtype=float)
    if period <= 0 or len(times) < 1 or np.any(np.diff(times) <= window * period):
        raise ValueError("kicks must be in time order and further apart than the reading window")
    pairs = []
    for edge in (0, 1):
        ref = np.asarray(reference[edge], dtype=float)
        kick = np.asarray(kicked[edge], dtype=float)
        if len(ref) < 2 or len(kick) < 2:
            raise ValueError("too few crossings")
        nearest = np.clip(np.searchsorted(kick, ref), 1, len(kick) - 1)
        nearest = np.where(np.abs(kick[nearest - 1] - ref) < np.abs(kick[nearest] - ref),
                           nearest - 1, nearest)
        shift = ref - kick[nearest]
        keep = np.abs(shift) < period / 4
        pairs.append(np.column_stack([ref[keep], shift[keep]]))
    pairs = np.concatenate(pairs)
    pairs = pairs[np.argsort(pairs[:, 0])]

    # read the phase before each kick and after the last
    ends = np.append(times, times[-1] + (times[-1] - times[-2] if len(times) > 1 else 4 * period))
    readings, moments = [], []
    for end in ends:
        inside = (pairs[:, 0] > end - window * period) & (pairs[:, 0] < end)
        if np.count_nonzero(inside) < 2 * window - 1:
            raise ValueError(f"no crossings to read the phase before {end:.4g} s")
        readings.append(2 * np.pi * pairs[inside, 1].mean() / period)
        moments.append(pairs[inside, 0].mean())
    steps = np.diff(readings)

    # oscillator phase at each kick
    rises = np.asarray(reference[0], dtype=float)
    index = np.searchsorted(rises, times) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising crossing")
    phases = 2 * np.pi * ((times - rises[index]) / period % 1.0)
    return phases, steps, np.array(moments)


def slow_columns(times, charges, moments, tau):
    """Phase that a slow mode of time constant tau adds in each reading interval,
    per unit of its full response to a unit charge."""
    def realised(moment):
        age = moment - times
        return np.sum(np.where(age > 0, charges * (1 - np.exp(-np.clip(age, 0, None) / tau)), 0.0))
    total = np.array([realised(moment) for moment in moments])
    return np.diff(total)


def fourier_columns(phases, charges, harmonics=HARMONICS):
    columns = [charges]
    for n in range(1, harmonics + 1):
        columns += [charges * np.cos(n * phases), charges * np.sin(n * phases)]
    return np.column_stack(columns)


def fit_isf(phases, steps, charges, times, moments, taus=np.logspace(-9, -7, 41)):
    """Fourier series of the fast sensitivity (rad/C) and one slow mode shared by
    the kicked nodes.

    phases, steps and charges are dicts by node of the kicks' phases, phase steps
    and charges. The first KICKS kicks of each node enter the fit, the double kicks
    after them only the linearity check. Returns, by node, the coefficients
    [c0, a1, b1, a2, b2 ...] of Gamma(phi) = c0 + sum(an cos n phi + bn sin n phi),
    the extra DC sensitivity of the slow mode, the shared tau and the rms misfit.
    """
    best = None
    for tau in taus:
        result, misfit = {}, 0.0
        for node in phases:
            q = np.asarray(charges[node], dtype=float)
            slow = slow_columns(np.asarray(times), q, np.asarray(moments[node]), tau)
            matrix = np.column_stack([fourier_columns(phases[node], q), slow])
            used = slice(0, KICKS)
            solution, *_ = np.linalg.lstsq(matrix[used], steps[node][used], rcond=None)
            residual = steps[node][used] - matrix[used] @ solution
            misfit += float(np.mean(residual ** 2))
            result[node] = {"fourier": solution[:-1], "slow": float(solution[-1]),
                            "rms": float(np.sqrt(np.mean(residual ** 2))),
                            "predicted": matrix @ solution}
        if best is None or misfit < best[0]:
            best = (misfit, tau, result)
    _, tau, result = best

    # compare the double kicks with twice the fitted response
    for node, fitted in result.items():
        double = slice(KICKS, None)
        measured = steps[node][double]
        predicted = fitted["predicted"][double]
        fitted["linearity"] = float(np.sum(np.abs(measured - predicted)) / np.sum(np.abs(predicted)))
    return result, tau


def isf_value(fourier, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, fourier[0])
    for n in range(1, (len(fourier) - 1) // 2 + 1):
        value = value + fourier[2 * n - 1] * np.cos(n * phases) + fourier[2 * n] * np.sin(n * phases)
    return value


# device noise

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name, in file order (names may repeat)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing {path}")
    text = path.read_text()
    try:
        head, body = text.split("Values:\n", 1)
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        names = re.findall(r"^\t\d+\t([^\t]+)\t", head, re.MULTILINE)
        numbers = np.array(body.split(), dtype=float).reshape(points, count + 1)[:, 1:]
    except (ValueError, AttributeError):
        raise BenchError(f"unreadable raw file {path}") from None
    if len(names) != count or not np.all(np.isfinite(numbers)):
        raise BenchError(f"unreadable raw file {path}")
    return [(name, numbers[:, k]) for k, name in enumerate(names)]


def split_noise(vectors, groups):
    """Output noise power density by group, total and flicker part.

    vectors come from the spectrum plot of a noise run with a summary per device.
    A device belongs to the first group whose pattern matches its name. A vector
    whose name extends another one's is a part of that device, and the parts named
    after 1/f noise make the flicker share."""
    names = [name for name, _ in vectors]
    frequency = dict(vectors)["frequency"]
    total = {group: np.zeros_like(frequency) for group in groups}
    flicker = {group: np.zeros_like(frequency) for group in groups}
    for name, values in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        owner = next((other for other in names if name.startswith(other + "_") and other != name), None)
        group = next((key for key, pattern in groups.items() if re.search(pattern, name)), None)
        if group is None:
            continue
        if owner is None:
            total[group] += values ** 2
        elif re.search(r"flicker|1/f|1overf", name):
            flicker[group] += values ** 2
    return frequency, total, flicker


ELEMENT_GROUPS = {
    "gm cell": r"\.xgm_m\.",
    "core pair": r"\.xcore_",
    "core source resistor": r"\.xrs_",
    "coil": r"\.xcoil_",
    "varactor": r"\.xvar_[vc]",
    "varactor gate resistor": r"\.xvar_r\.",
    "band switches on": r"\.xon_",
    "band switches off": r"\.xoff_",
}


def element_lines(netlist, vdd):
    """Every noisy part of one side of the tank, each with its terminals held by
    sources, and one output that sums their sense currents."""
    vco = subcircuit(netlist, "vco")

    def copy(name, new_name, nodes):
        old_nodes, model, params = instance(vco, name)
        if len(old_nodes) != len(nodes):
            raise BenchError(f"the oscillator's {name} has {len(old_nodes)} nodes, not {len(nodes)}")
        return f"{new_name} {' '.join(nodes)} {model} {params}"

    lines = [
        copy("xm2a", "xgm_m", ["gm_d", "gm_g", "0", "0"]),
        "vgm_sense gm_p gm_d 0", "vgm_p gm_p 0 0",
        copy("xrga", "xgm_r", ["gm_g", "gm_bias", "0"]),
        "vgm_bias gm_bias 0 0 ac 1",
        copy("xcca", "xgm_c", ["gm_n", "gm_g"]),
        "vgm_n gm_n 0 0",
        copy("xm1a", "xcore_m", ["core_d", "core_g", "core_s", "core_b"]),
        "vcore_sense core_p core_d 0", "vcore_p core_p 0 0", "vcore_g core_g 0 0",
        "vcore_s core_s 0 0", f"vcore_b core_b 0 {vdd:g}",
        copy("xrsa", "xrs_r", ["rs_vdd", "rs_x", "0"]),
        f"vrs_vdd rs_vdd 0 {vdd:g}", "vrs_sense rs_sa rs_x 0", "vrs_sa rs_sa 0 0",
        copy("xl", "xcoil_l", ["coil_a", "coil_b", "coil_t"]),
        "vcoil_sa coil_pa coil_a 0", "vcoil_pa coil_pa 0 0",
        "vcoil_sb coil_pb coil_b 0", "vcoil_pb coil_pb 0 0", "vcoil_t coil_t 0 0",
        copy("xcva", "xvar_c", ["var_x", "var_g"]),
        "vvar_sense var_p var_x 0", "vvar_p var_p 0 0",
        copy("xrva", "xvar_r", ["var_g", "var_bias", "0"]),
        "vvar_bias var_bias 0 0", "vvar_sd var_sd 0 0",
    ]
    varactors = [line.split()[0] for line in vco
                 if line.split()[-1].lower() == "vco_var" and line.split()[1] == "va"]
    if not varactors:
        raise BenchError("no varactor cell on va in the oscillator")
    lines += [f"xvar_v{k} var_g var_sd 0 vco_var" for k in range(len(varactors))]
    for state, bit, bitb in (("on", 0, vdd), ("off", vdd, 0)):
        lines += [f"x{state}_c {state}_a {state}_b {state}_bit {state}_bitb 0 vco_cell",
                  f"v{state}_sa {state}_pa {state}_a 0", f"v{state}_pa {state}_pa 0 0",
                  f"v{state}_sb {state}_pb {state}_b 0", f"v{state}_pb {state}_pb 0 0",
                  f"v{state}_bit {state}_bit 0 {bit:g}", f"v{state}_bitb {state}_bitb 0 {bitb:g}"]
    senses = ["vgm_sense", "vcore_sense", "vrs_sense", "vcoil_sa", "vcoil_sb", "vvar_sense",
              "von_sa", "von_sb", "voff_sa", "voff_sb"]
    weights = [1, 1, 1, 0.5, -0.5, 1, 0.5, -0.5, 0.5, -0.5]
    lines.append(f"hsum noise_out 0 poly({len(senses)}) {' '.join(senses)} 0 "
                 + " ".join(f"{w:g}" for w in weights))
    return lines


def band_cells(netlist, band):
    """Number of band cells whose switch is closed and open at this band code."""
    closed = opened = 0
    for line in subcircuit(netlist, "vco"):
        words = line.split()
        if words[-1].lower() == "vco_cell":
            bit = re.fullmatch(r"b(\d)", words[3].lower())
            if not bit:
                raise BenchError(f"band cell {words[0]} is not driven by a band bit")
            if (band >> int(bit.group(1))) & 1:
                opened += 1
            else:
                closed += 1
    if closed + opened == 0:
        raise BenchError("no band cells in the oscillator")
    return closed, opened


def held_values(bias, phase):
    """Source values of the element deck at one phase of the cycle."""
    outp, outn, sa, xa, va, vvar = (bias[node][phase] for node in BIAS_NODES)
    middle = (outp + outn) / 2
    return {"vgm_p": outp, "vgm_bias": xa, "vgm_n": outn,
            "vcore_p": outp, "vcore_g": outn, "vcore_s": sa, "vrs_sa": sa,
            "vcoil_pa": middle, "vcoil_pb": middle, "vcoil_t": middle,
            "vvar_p": outp, "vvar_bias": va, "vvar_sd": vvar,
            "von_pa": outp, "von_pb": outn, "voff_pa": outp, "voff_pb": outn}


def element_noise(c, folder, bias, frequency):
    """Sense-current noise of every tank part at each phase of the cycle, at the
    offsets (total and flicker) and at the oscillation frequency."""
    phases = len(bias[BIAS_NODES[0]])
    # Sweep two points at the carrier, because a one-point noise run writes no
    # integrated plot and "setplot previous" would then pick an older one.
    commands = ["set filetype=ascii"]
    for phase in range(phases):
        commands += [f"alter {source} dc = {value:.6g}" for source, value in held_values(bias, phase).items()]
        commands += [f"noise v(noise_out) vgm_bias dec 5 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1",
                     "setplot previous", f"write elements_low_{phase}.raw all",
                     f"noise v(noise_out) vgm_bias lin 2 {frequency:.6g} {1.01 * frequency:.6g} 1",
                     "setplot previous", f"write elements_carrier_{phase}.raw all"]
    deck = "\n".join([f"* tank parts held at {phases} phases of the cycle", includes(c),
                      *element_lines(c["netlist"], c["vdd"]),
                      ".control", *commands, ".endc", ".end", ""])
    sim.run_ngspice(folder, "elements", deck, logger=log)

    low, carrier = [], []
    for phase in range(phases):
        offsets, total, flicker = split_noise(read_raw(folder / f"elements_low_{phase}.raw"), ELEMENT_GROUPS)
        low.append((total, flicker))
        _, total_carrier, _ = split_noise(read_raw(folder / f"elements_carrier_{phase}.raw"), ELEMENT_GROUPS)
        carrier.append({group: values[0] for group, values in total_carrier.items()})
    if not np.allclose(offsets, OFFSETS, rtol=1e-6):
        raise BenchError("the element noise sweep missed the offset grid")
    return low, carrier


def cycle_bias(t, traces, times, period):
    """Node voltages of the reference copy at PHASES points of its last whole cycle
    before the first kick, from its rising zero crossing."""
    rises = waves.crossings(t, traces["ref"], 0.0, "rise")
    rises = rises[rises < times[0]]
    if len(rises) < 2:
        raise BenchError("no whole cycle before the first kick")
    moments = rises[-2] + np.arange(PHASES) / PHASES * (rises[-1] - rises[-2])
    return {node: np.interp(moments, t, traces[node]) for node in BIAS_NODES}


FM_NODES = {"varactor gate": ("va", None, r"."), "varactor channel": ("vvar", None, r"."),
            "gm gate resistor": ("xa", "tap", r"\.xrga\.")}


def fm_noise(c, fit, folder):
    """Low-offset voltage noise of the varactor gate, the varactor channel bias and
    the gm gate against the coil's centre tap from the gate resistor, from the
    oscillator at its operating point without swing."""
    commands = ["set filetype=ascii"]
    for node, reference, _ in FM_NODES.values():
        output = f"xoscr.{node}" + (f",xoscr.{reference}" if reference else "")
        commands += [f"noise v({output}) vctrl dec 5 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1",
                     "setplot previous", f"write fm_{node}.raw all"]
    deck = "\n".join([f"* slow nodes of the oscillator at band {fit['band']}",
                      shared_lines(c, fit).replace(f"vctrl vctrl 0 {fit['vlock']:.6g}",
                                                   f"vctrl vctrl 0 {fit['vlock']:.6g} ac 1"),
                      copy_lines("r"), ".control", *commands, ".endc", ".end", ""])
    sim.run_ngspice(folder, "fm", deck, logger=log)
    result = {}
    for name, (node, _, devices) in FM_NODES.items():
        offsets, total, flicker = split_noise(read_raw(folder / f"fm_{node}.raw"), {name: devices})
        if not np.allclose(offsets, OFFSETS, rtol=1e-6):
            raise BenchError("the slow-node noise sweep missed the offset grid")
        result[name] = (total[name], flicker[name])
    return result


# oscillator phase noise

def fit_settling(centres, values):
    """value(t) = final + step*exp(-t/tau) through a pushed copy's readings, with tau
    at most a third of the run so that the final value stays within reach of it."""
    centres = np.asarray(centres, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(centres) < 4 or len(values) != len(centres) or not np.all(np.isfinite(values)):
        raise BenchError("too few pushing windows to fit")
    best = None
    for tau in np.logspace(-9, math.log10((SETTLE_STOP - STEP_AT) / 3), 41):
        matrix = np.column_stack([np.ones_like(centres), np.exp(-centres / tau)])
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        misfit = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
        if best is None or misfit < best[0]:
            best = (misfit, tau, solution)
    misfit, tau, (final, step) = best
    late = centres >= centres[-1] - 20e-9
    drift = float((values[late][-1] - values[late][0]) / values[late][-1])
    return {"final": float(final), "start": float(final + step), "tau": float(tau), "misfit": misfit,
            "drift": drift}


def bias_pushing(state):
    """Frequency pushing of one gm gate against the centre tap (Hz/V at DC) and the
    time constants of the phase rate and of the gate after the current step."""
    rate = fit_settling(state["centres"], state["bias rates"])
    voltage = fit_settling(state["centres"], state["bias steps"])
    if abs(voltage["final"]) < 1e-6:
        raise BenchError("the gate push did not move the gm cell gate")
    hertz = rate["final"] / (2 * np.pi * voltage["final"])
    log(f"gm gate pushing {hertz / 1e6:+.1f} MHz/V, settling in {rate['tau'] * 1e9:.1f} ns "
        f"(gate {voltage['tau'] * 1e9:.1f} ns)")
    return {"hertz_per_volt": hertz, "tau": rate["tau"], "node_tau": voltage["tau"]}


def sensitivities(t, traces, times, charges, period, push):
    """Fast impulse sensitivity of every kicked node with its slow part, the slow
    part set so that the tank's DC sensitivity matches the pushed copy."""
    reference = (waves.crossings(t, traces["ref"], 0.0, "rise"), waves.crossings(t, traces["ref"], 0.0, "fall"))
    centre = times + KICK_EDGE
    phases, steps, moments = {}, {}, {}
    for node in KICK_NODES:
        kicked = (waves.crossings(t, traces[node], 0.0, "rise"), waves.crossings(t, traces[node], 0.0, "fall"))
        phases[node], steps[node], moments[node] = phase_increments(reference, kicked, centre, period)
    result, _ = fit_isf(phases, steps, {node: charges for node in KICK_NODES}, centre, moments,
                        taus=[push["tau"]])
    correction = push["final"] - (result["tank"]["fourier"][0] + result["tank"]["slow"])
    for node, fitted in result.items():
        fitted["slow"] += correction
        log(f"{node} node: fast c0 {fitted['fourier'][0]:.3e} rad/C, DC {fitted['fourier'][0] + fitted['slow']:.3e} rad/C, "
            f"first harmonic {np.hypot(*fitted['fourier'][1:3]):.3e} rad/C, misfit {fitted['rms'] * 1e3:.3f} mrad, "
            f"double kicks off by {100 * fitted['linearity']:.1f}%")
    log(f"slow mode {push['tau'] * 1e9:.1f} ns, tank DC sensitivity {push['final']:.3e} rad/C from the pushed copy, "
        f"{result['tank']['fourier'][0] + result['tank']['slow'] - correction:.3e} rad/C from the kicks alone; "
        f"the pushed copy still moved {100 * push['drift']:+.0f}% over its last 20 ns")
    return result, push["tau"]


def node_isf(isf, tau, node, phases, frequency):
    """Gamma of a node (rad/C) at phases and one offset frequency, with the slow
    part unless the frequency is None."""
    if node is None:
        return np.zeros(len(phases), dtype=complex)
    shift = np.pi if node.endswith("'") else 0.0
    fitted = isf[node.rstrip("'")]
    slow = 0.0 if frequency is None else fitted["slow"] / (1 + 2j * np.pi * frequency * tau)
    return isf_value(fitted["fourier"], np.asarray(phases) + shift) + slow


# Each part injects its noise current into the first node and draws it from the
# second. A primed node is the opposite side of the tank, half a cycle later.
TANK_PARTS = {
    "gm cell": ("tank", None, 2),
    "core pair": ("tank", "source", 2),
    "core source resistor": ("source", None, 2),
    "coil": ("tank", "tank'", 1),
    "varactor": ("tank", None, 2),
    "varactor gate resistor": ("tank", None, 2),
    "band switches on": ("tank", "tank'", None),
    "band switches off": ("tank", "tank'", None),
}


def tank_noise(isf, tau, low, carrier, counts):
    """Phase noise density (rad^2/Hz, single-sided) of the free-running oscillator
    from every tank part, as (thermal, flicker) arrays over OFFSETS."""
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    result = {}
    for part, (into, out_of, count) in TANK_PARTS.items():
        count = counts.get(part, count)
        white = np.array([carrier[k][part] for k in range(PHASES)])
        fast = (node_isf(isf, tau, into, phases, None) - node_isf(isf, tau, out_of, phases, None)).real
        thermal, flicker = np.zeros(len(OFFSETS)), np.zeros(len(OFFSETS))
        for i, offset in enumerate(OFFSETS):
            gamma = node_isf(isf, tau, into, phases, offset) - node_isf(isf, tau, out_of, phases, offset)
            pink = np.array([low[k][1][part][i] for k in range(PHASES)])
            excess = np.array([low[k][0][part][i] for k in range(PHASES)]) - pink - white
            excess = np.clip(excess, 0, None)
            converted = (np.mean(fast ** 2 * white) - np.mean(fast * np.sqrt(white)) ** 2
                         + abs(np.mean(gamma * np.sqrt(white))) ** 2
                         + abs(np.mean(gamma * np.sqrt(excess))) ** 2)
            thermal[i] = converted
            flicker[i] = abs(np.mean(gamma * np.sqrt(pink))) ** 2
        scale = count / (2 * np.pi * OFFSETS) ** 2
        result[part] = (thermal * scale, flicker * scale)
    return result


def slow_node_noise(fm, kvco, pushing):
    """Phase noise density of the slow bias nodes through their frequency pushing:
    the varactor gates and channel bias through the oscillator gain (a gate has half
    of it) and each gm gate as its pushed copy showed."""
    omega = 2j * np.pi * OFFSETS
    gate = (pushing["hertz_per_volt"] * (1 + omega * pushing["node_tau"]) / (1 + omega * pushing["tau"]))
    gains = {"varactor gate": (kvco / 2, 2), "varactor channel": (kvco, 1), "gm gate resistor": (gate, 2)}
    result = {}
    for part, (gain, count) in gains.items():
        total, pink = fm[part]
        scale = count * np.abs(gain) ** 2 / OFFSETS ** 2
        result[part] = ((total - pink) * scale, pink * scale)
    return result


# loop

def loop_shaping(offsets, p):
    """Closed-loop transfer of the oscillator's own noise (high-pass) and of noise
    referred to the detector input, divided by N (low-pass)."""
    gain = np.array([linear.open_loop_gain(f, p) for f in np.atleast_1d(offsets)])
    return 1 / (1 + gain), gain / (1 + gain)


def resistor_noise(offsets, p, temp):
    """Phase noise density at the oscillator from R1's thermal noise, open loop.

    The noise voltage in series with R1 drives vctrl through the R1-C1 branch
    against every load on vctrl, and the oscillator follows vctrl through the
    varactor path when p has one."""
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    branch = s * p["c1"] / (1 + s * p["r1"] * p["c1"])
    total = branch + s * p["c2"] + s * p.get("c_node", 0.0)
    follow = 1.0
    if p.get("varactor_c", 0.0) > 0:
        lag = 1 + s * p["varactor_r"] * p["varactor_c"]
        total = total + s * p["varactor_c"] / lag
        follow = 1 / lag
    voltage = 4 * BOLTZMANN * (temp + 273.15) * p["r1"]
    return voltage * np.abs(branch / total * follow) ** 2 * (p["kvco"] / offsets) ** 2


def pump_lines(c, fit):
    vdd = c["vdd"]
    code = int(fit["icp_code"])
    return f"""* pump with both branches on at vctrl = {fit['vlock']:.4f} V
{includes(c)}
vdd vdd 0 {vdd:g}
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp up upb dn dnb pump_out icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd 0 cp
vup up 0 {vdd:g}
vupb upb 0 0
vdn dn 0 {vdd:g}
vdnb dnb 0 0
vcp_en cp_en 0 {vdd:g}
vicp0 icp0 0 {vdd * (code & 1):g}
vicp1 icp1 0 {vdd * (code >> 1 & 1):g}
vsense pump_out held 0
vheld held 0 {fit['vlock']:.6g} ac 1
hout pump_noise 0 vsense 1
cvc_lo vc_lo 0 10f
cvc_hi vc_hi 0 10f
.control
set filetype=ascii
noise v(pump_noise) vheld dec 5 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1
setplot previous
write pump.raw all
.endc
.end
"""


def pump_noise(c, fit, folder):
    """Output current noise of the pump with both branches on (A^2/Hz), thermal and
    flicker, as seen in lock where it is on for the reset pulse of every cycle."""
    sim.run_ngspice(folder, "pump", pump_lines(c, fit), logger=log)
    offsets, total, flicker = split_noise(read_raw(folder / "pump.raw"), {"all": r"."})
    if not np.allclose(offsets, OFFSETS, rtol=1e-6):
        raise BenchError("the pump noise sweep missed the offset grid")
    duty = fit["pfd_reset"] * fit["fref"]
    if not 0 < duty < 0.5:
        raise BenchError(f"pump on-time duty {duty:.3f} from the fitted reset pulse is out of range")
    thermal = (total["all"] - flicker["all"]) * duty
    pink = flicker["all"] * duty ** 2
    log(f"pump on for {fit['pfd_reset'] * 1e12:.0f} ps a cycle (duty {duty:.3f}): "
        f"{math.sqrt(total['all'][-1]) * 1e12:.2f} pA/rtHz on at {OFFSETS[-1] / 1e6:.0f} MHz")
    return thermal, pink


# integration

def rms_jitter(offsets, phase_noise_dbc, carrier, band=JITTER_BAND):
    """Rms jitter (s) of a clock at carrier whose single-sideband phase noise is
    phase_noise_dbc (dBc/Hz) at offsets, integrated over band on a log grid."""
    offsets = np.asarray(offsets, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != level.shape or len(offsets) < 2:
        raise ValueError("offsets and phase noise must be 1-D arrays of one length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(level))) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise and every value must be finite")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the phase noise does not cover the integration band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    ssb = 10 ** (np.interp(np.log10(grid), np.log10(offsets), level) / 10)
    variance = 2 * np.trapezoid(ssb, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def output_jitter(offsets, oscillator_dbc, oscillator_frequency, band=JITTER_BAND):
    """Rms jitter at the I output, which is the oscillator divided by 2."""
    divided = np.asarray(oscillator_dbc, dtype=float) - 20 * math.log10(2)
    return rms_jitter(offsets, divided, oscillator_frequency / 2, band)


def to_dbc(density):
    """Single-sideband phase noise (dBc/Hz) of a single-sided phase density (rad^2/Hz)."""
    return 10 * np.log10(np.clip(np.asarray(density, dtype=float), 1e-30, None) / 2)


# reference, detector and divider edges

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NOISELESS_MODELS = ("cap_cmim", "cap_rfcmim")


def library(netlist):
    """Ports and lines of every subcircuit in the netlist, continuations joined."""
    subcircuits, current = {}, None
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subcircuits[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, instance_words, prefix=""):
    """Leaf devices under one instance line: (path, model, nodes, parameters)."""
    words = instance_words
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    name, nodes, model, params = words[0], words[1:split - 1], words[split - 1].lower(), words[split:]
    path = prefix + name.lower()
    if model not in subcircuits:
        return [(path, model, nodes, params)]
    ports, body = subcircuits[model]
    if len(ports) != len(nodes):
        raise BenchError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nodes))
    devices = []
    for line in body:
        if line[0][0].lower() != "x":
            if line[0][0].lower() in "rl":
                devices.append((f"{path}.{line[0].lower()}", line[0][0].lower(),
                                [mapping.get(n, f"{path}.{n}") for n in line[1:3]], line[3:]))
            continue
        inner_split = next((k for k, word in enumerate(line) if "=" in word), len(line))
        renamed = [line[0]] + [mapping.get(n, f"{path}.{n}") if n != "0" else "0"
                               for n in line[1:inner_split - 1]] + line[inner_split - 1:]
        devices += flatten(subcircuits, renamed, path + ".")
    return devices


def injecting_terminals(model, nodes):
    """Terminals through which a device's noise current flows."""
    if model in MOS_MODELS:
        return [nodes[0], nodes[2]]
    if model in NOISELESS_MODELS or model == "c":
        return []
    return nodes[:2]


EDGE = 50e-12
FB_EDGE = 40e-12
FB_LAG = 400e-12
EDGE_STEP = 2e-12
SWITCHING_SWING = 0.2
CARRIER_PROBE = 1e9


def detector_deck(c, fit, start):
    """Reference buffer, detector and pump switch drivers for two reference cycles,
    fb driven like the swallow counter's output. fb rises FB_LAG after the
    reference so that the two edge paths switch at separate times."""
    vdd, period = c["vdd"], 1 / fit["fref"]
    code = int(fit["icp_code"])
    rise = period + 1e-9
    return f"""* detector edges
{includes(c)}
vdd vdd 0 {vdd:g}
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vref source 0 pulse(0 {vdd:g} {1e-9 - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6g} {period:.6g})
rref source ref 50
cpad ref 0 200f
xrefbuf ref refclk clk100 vdd 0 refbuf
cload_clk100 clk100 0 20f
vfb fb_source 0 pulse(0 {vdd:g} {1e-9 + FB_LAG - FB_EDGE / 2:.6g} {FB_EDGE:g} {FB_EDGE:g} {period / 2 - FB_EDGE:.6g} {period:.6g})
rfb fb_source fb 200
xpfd fb refclk up upb dn dnb pe_flag pe_clear vdd 0 pfd
vpe_clear pe_clear 0 0
xcp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd 0 cp
vvctrl vctrl_held 0 {fit['vlock']:.6g}
rvctrl vctrl_held vctrl 100
cvctrl vctrl 0 2p
vcp_en cp_en 0 {vdd:g}
vicp0 icp0 0 {vdd * (code & 1):g}
vicp1 icp1 0 {vdd * (code >> 1 & 1):g}
cw_refclk refclk 0 15f
cw_fb fb 0 15f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
.option method=trap
.control
tran {EDGE_STEP:g} {rise + 1.2e-9:.6g} {start:.6g} {EDGE_STEP:g}
linearize
set wr_vecnames
set wr_singlescale
wrdata detector_edges.txt all
.endc
.end
""", rise


DIVIDER_BLOCKS = ("xvcobuf tankp tankn prp prn clkp clkn vcml vdd 0 vcobuf",
                  "xpresc prp prn mc pout vcml vdd 0 presc",
                  "xswallow pout nsel mc fb vdd 0 swallow")
DETECTOR_BLOCKS = ("xrefbuf ref refclk clk100 vdd 0 refbuf",
                   "xpfd fb refclk up upb dn dnb pe_flag pe_clear vdd 0 pfd",
                   "xcp up upb dn dnb vctrl icp0 icp1 cp_en ib_cp vc_lo vc_hi vdd 0 cp")


def divider_deck(c, fit, state, stop):
    """Oscillator buffer, prescaler and swallow counter driven by a tank-like sine
    at N times the reference, through 100 ohm a side, with the loads of the top level."""
    vdd = c["vdd"]
    frequency = fit["ndiv"] * fit["fref"]
    middle = (state["nodes"]["tp{copy}"] + state["nodes"]["tn{copy}"]) / 2
    amplitude = state["swing"] / 2
    return f"""* divider edges
{includes(c)}
vdd vdd 0 {vdd:g}
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xcp_in ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vtankp tank_source_p 0 dc {middle:.4g} sin({middle:.4g} {amplitude:.4g} {frequency:.6g} 0 0 0)
vtankn tank_source_n 0 dc {middle:.4g} sin({middle:.4g} {amplitude:.4g} {frequency:.6g} 0 0 180)
rtankp tank_source_p tankp 100
rtankn tank_source_n tankn 100
{chr(10).join(DIVIDER_BLOCKS)}
vnsel nsel 0 {vdd * fit['nsel']:g}
cload_clkp clkp 0 20f
cload_clkn clkn 0 20f
cload_pout pout 0 10f
cload_fb fb 0 10f
cw_tankp tankp 0 9f
cw_tankn tankn 0 9f
cw_prp prp 0 12f
cw_prn prn 0 12f
cw_clkp clkp 0 18f
cw_clkn clkn 0 18f
cw_pout pout 0 12f
cw_mc mc 0 6f
cw_fb fb 0 15f
{prescaler_start()}
.option method=trap
.control
tran {1 / frequency / 100:.4g} {stop:.6g} {stop - 1 / fit['fref'] - 1e-9:.6g} {1 / frequency / 100:.4g}
linearize
set wr_vecnames
set wr_singlescale
wrdata divider_edges.txt all
.endc
.end
"""


def net_crossings(names, values):
    """Mid-level crossing times and transition time of every net that switches."""
    t = values[:, 0]
    found = {}
    for column, name in enumerate(names[1:], start=1):
        trace = values[:, column]
        swing = float(trace.max() - trace.min())
        if swing < SWITCHING_SWING:
            continue
        level = (trace.max() + trace.min()) / 2
        times = np.sort(np.concatenate([waves.crossings(t, trace, level, "rise"),
                                        waves.crossings(t, trace, level, "fall")]))
        slopes = [abs(np.interp(x + EDGE_STEP / 2, t, trace) - np.interp(x - EDGE_STEP / 2, t, trace)) / EDGE_STEP
                  for x in times]
        found[name] = [(float(x), swing / slope) for x, slope in zip(times, slopes) if slope > 0]
    return found


def trace_path(crossings, devices, net, moment, earliest):
    """Nets of the edge path that ends with net switching at moment, traced back
    through the latest switching input of the transistors that drive each net:
    (net, time, transition) from the output back."""
    # A net that only resistors and capacitors drive, such as a buffer gate behind
    # its coupling capacitor, ends the path, because the held operating point can't
    # show the capacitive current that slews it.
    driven = {}
    for _, model, nodes, _ in devices:
        if model in MOS_MODELS:
            for terminal, other in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                driven.setdefault(terminal, set()).update([other, nodes[1]])
    transition = next((tr for x, tr in crossings.get(net, []) if abs(x - moment) < EDGE_STEP), None)
    if transition is None:
        raise BenchError(f"{net} does not switch at {moment * 1e9:.4f} ns")
    path = [(net, moment, transition)]
    while len(path) < 100:
        net, moment, _ = path[-1]
        seen = {entry[0] for entry in path}
        latest = None
        for candidate in driven.get(net, ()):
            if candidate in seen:
                continue
            for time, tr in crossings.get(candidate, []):
                if earliest <= time < moment and (latest is None or time > latest[1]):
                    latest = (candidate, time, tr)
        if latest is None or latest[0] not in driven:
            break
        path.append(latest)
    else:
        raise BenchError(f"the edge path into {path[0][0]} does not end")

    # keep the nets that drive a gate, since a node inside a series stack only follows its output
    gates = {nodes[1] for _, model, nodes, _ in devices if model in MOS_MODELS}
    return [entry for k, entry in enumerate(path) if k == 0 or entry[0] in gates]


def first_crossing(names, values, net, after):
    t = values[:, 0]
    trace = values[:, names.index(net)]
    level = (trace.max() + trace.min()) / 2
    times = np.sort(np.concatenate([waves.crossings(t, trace, level, "rise"), waves.crossings(t, trace, level, "fall")]))
    times = times[times > after]
    if len(times) == 0:
        raise BenchError(f"{net} does not switch after {after * 1e9:.3f} ns")
    return float(times[0])


def held_net_lines(index, net, moment, devices, names, values):
    """The devices on one net, every terminal held at its voltage at moment and
    the net itself through a sense source."""
    t = values[:, 0]

    def voltage(node):
        if node == "0":
            return 0.0
        return float(np.interp(moment, t, values[:, names.index(node)]))

    lines, held = [], {}
    for count, (path, model, nodes, params) in enumerate(devices):
        if net not in injecting_terminals(model, nodes):
            continue
        mapped = []
        for node in nodes:
            if node == net:
                mapped.append(f"e{index}_net")
            elif node == "0":
                mapped.append("0")
            else:
                held.setdefault(node, f"e{index}_h{len(held)}")
                mapped.append(held[node])
        prefix = "x" if model not in ("r", "l") else model
        lines.append(f"{prefix}e{index}_{count} {' '.join(mapped)} {model if prefix == 'x' else ''} {' '.join(params)}")
    lines += [f"v{name} {name} 0 {voltage(node):.6g}" for node, name in held.items()]
    lines += [f"vsense{index} e{index}_held e{index}_net 0", f"ve{index}_held e{index}_held 0 {voltage(net):.6g}",
              f"hsum{index} sum{index + 1} sum{index} vsense{index} 1"]
    return lines


def edge_noise(c, folder, crossings, devices, names, values, name):
    """Noise current density into each switching net at its crossing, and the
    current that slews it there."""
    lines = [f"* {name} nets held at their crossings", includes(c), "vsum0 sum0 0 0",
             "vprobe probe 0 0 ac 1", "rprobe probe 0 1k"]
    for index, (net, moment, _) in enumerate(crossings):
        lines += held_net_lines(index, net, moment, devices, names, values)
    top = f"sum{len(crossings)}"
    lines += [".control", "set filetype=ascii", "op", f"write {name}_op.raw all",
              f"noise v({top}) vprobe dec 5 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1", "setplot previous",
              f"write {name}_low.raw all",
              f"noise v({top}) vprobe lin 2 {CARRIER_PROBE:g} {1.01 * CARRIER_PROBE:g} 1", "setplot previous",
              f"write {name}_white.raw all", ".endc", ".end", ""]
    sim.run_ngspice(folder, f"{name}_held", "\n".join(lines), logger=log)
    operating = dict(read_raw(folder / f"{name}_op.raw"))
    groups = {index: rf"\.xe{index}_\d|\.re{index}_\d|^onoise_re{index}_" for index in range(len(crossings))}
    _, low, flicker = split_noise(read_raw(folder / f"{name}_low.raw"), groups)
    _, white, _ = split_noise(read_raw(folder / f"{name}_white.raw"), groups)
    result = []
    for index, (net, moment, transition) in enumerate(crossings):
        current = abs(float(operating[f"i(vsense{index})"][0]))
        result.append({"net": net, "time": moment, "transition": transition, "current": current,
                       "white": float(white[index][0]), "flicker": flicker[index]})
    return result


def timing_density(edges, fref):
    """Single-sided timing noise density (s^2/Hz) of an edge passing these nets once
    a reference cycle.

    Each net's crossing moves by the noise charge collected from the start of its
    transition, half its transition time, over the current that slews it. White
    noise gives a variance S*t/(4*I^2) per edge, spread over the reference band,
    and flicker moves every edge alike."""
    density = np.zeros(len(OFFSETS))
    for edge in edges:
        if edge["current"] <= 0:
            raise BenchError(f"no slewing current into {edge['net']} at its crossing")
        density += 2 * edge_variance(edge) / fref + edge["flicker"] * (edge["transition"] / (2 * edge["current"])) ** 2
    return density


def edge_variance(edge):
    return edge["white"] * edge["transition"] / (4 * edge["current"] ** 2)


def edge_floor(c, fit, folder, state):
    """Timing noise density (s^2/Hz) that the reference path, the feedback path
    through the detector and the divider add to the edges that reach the pump."""
    paths = detector_paths(c, fit, folder)
    paths.update(divider_path(c, fit, folder, state))
    return edge_densities(fit, paths)


def detector_paths(c, fit, folder):
    """Noisy nets of the reference path and of the feedback path in the detector."""
    subcircuits = library(c["netlist"])
    period = 1 / fit["fref"]
    deck, rise = detector_deck(c, fit, period + 0.7e-9)
    sim.run_ngspice(folder, "detector_edges", deck, logger=log)
    names, values = read_table(folder / "detector_edges.txt")
    devices = [device for line in DETECTOR_BLOCKS for device in flatten(subcircuits, line.split())]
    crossings = net_crossings(names, values)
    paths = {}
    for path, start, switch in (("reference path", rise - EDGE, "xcp.dn_on"),
                                ("feedback path in the detector", rise + FB_LAG - FB_EDGE, "xcp.up_onb")):
        nets = trace_path(crossings, devices, switch, first_crossing(names, values, switch, start), start)
        paths[path] = edge_noise(c, folder, nets, devices, names, values, path.split()[0])
    return paths


def divider_path(c, fit, folder, state):
    """Noisy nets of the prescaler and swallow counter up to fb."""
    subcircuits = library(c["netlist"])
    stop = 4 / fit["fref"]
    sim.run_ngspice(folder, "divider_edges", divider_deck(c, fit, state, stop), logger=log)
    names, values = read_table(folder / "divider_edges.txt")
    rises = waves.crossings(values[:, 0], values[:, names.index("fb")], c["vdd"] / 2, "rise")
    if len(rises) == 0:
        raise BenchError("the divider gives no fb edge in its last reference period")
    devices = [device for line in DIVIDER_BLOCKS for device in flatten(subcircuits, line.split())]
    nets = trace_path(net_crossings(names, values), devices, "fb", rises[-1], rises[-1] - 2 * fit["div_delay"])
    return {"divider": edge_noise(c, folder, nets, devices, names, values, "divider")}


def edge_densities(fit, paths):
    densities = {}
    for path, edges in paths.items():
        densities[path] = timing_density(edges, fit["fref"])
        jitter = math.sqrt(sum(edge_variance(edge) for edge in edges))
        log(f"{path}: {len(edges)} nets from {edges[-1]['net']} to {edges[0]['net']}, "
            f"{jitter * 1e15:.1f} fs rms white jitter per edge")
    return densities, paths


# estimate

LOOP_KEYS = ("icp", "kvco", "r1", "c1", "c2", "ndiv", "c_node", "varactor_r", "varactor_c", "pump_gain")
FIT_KEYS = ("band", "vlock", "kvco", "icp", "icp_code", "r1", "c1", "c2", "ndiv", "fref",
            "pfd_reset", "div_delay", "nsel")


def check_fit(fit):
    if not isinstance(fit, dict):
        raise BenchError("the fit must be a dict of numbers")
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise BenchError(f"the fit lacks {', '.join(missing)}")
    for key in FIT_KEYS:
        value = fit[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"fit value {key} = {value!r} is not a finite number")
    if not 0 <= fit["band"] <= 15 or int(fit["band"]) != fit["band"]:
        raise BenchError(f"band {fit['band']} is not a code from 0 to 15")
    for key in ("icp", "r1", "c1", "c2", "ndiv", "fref", "pfd_reset", "div_delay"):
        if fit[key] <= 0:
            raise BenchError(f"fit value {key} = {fit[key]} must be positive")
    if fit["kvco"] == 0:
        raise BenchError("the oscillator gain is zero")
    for key in LOOP_KEYS:
        value = fit.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or (
                key != "kvco" and value < 0):
            raise BenchError(f"fit value {key} = {value!r} is not a usable loop value")


def corner_frequency(offsets, thermal, flicker):
    """Offset where the 1/f^3 part meets the 1/f^2 part, extrapolated as 1/f
    beyond the offsets."""
    ratio = np.asarray(flicker) / np.asarray(thermal)
    above = ratio >= 1
    if above.all():
        return float(offsets[-1] * ratio[-1])
    if not above.any():
        return float(offsets[0] * ratio[0])
    k = int(np.nonzero(above[:-1] & ~above[1:])[0][-1]) if np.any(above[:-1] & ~above[1:]) else 0
    x0, x1 = math.log10(offsets[k]), math.log10(offsets[k + 1])
    y0, y1 = math.log10(ratio[k]), math.log10(ratio[k + 1])
    return float(10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def interpolate_dbc(offsets, density, offset):
    return float(np.interp(math.log10(offset), np.log10(offsets), to_dbc(density)))


def noise_folder(run):
    folder = Path(run["dir"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(folder)
    return folder


class Oscillator:
    """The settling run and the kicked run after it, which need only the band and vlock."""

    def __init__(self, run, known, detached=False):
        for key in ("band", "vlock"):
            value = known.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the settling run needs a finite {key}, not {value!r}")
        c = dict(run)
        point = {"band": known["band"], "vlock": known["vlock"]}
        folder = noise_folder(c)
        self.operating_point = (point["band"], point["vlock"])
        self.settle = sim.start(settle, c, point, folder, detached=detached)
        self.isf = sim.start(self.kicked, c, point, folder, detached=detached)

    def kicked(self, c, point, folder):
        return run_isf(c, point, folder, self.settle.result())

    @property
    def cpu(self):
        return self.settle.cpu + self.isf.cpu

    def wait(self):
        self.settle.wait()
        self.isf.wait()


def start_settle(run, known):
    """Start the oscillator runs as soon as the band and vlock are known (`known`
    holds them as the fit names them), for estimate() to take up."""
    return Oscillator(run, known, detached=True)


def estimate(run, fit, settling=None):
    """Phase noise and jitter estimate of the locked loop at one corner.

    run is the corner of model.sim.corner() (dir, header, netlist, vdd, temp);
    fit is the block fit of that corner, and settling what start_settle() gave
    if the oscillator runs were started early. The runs and the table of phase
    noise by source go to a noise folder in the run folder."""
    check_fit(fit)
    if settling is not None and settling.operating_point != (fit["band"], fit["vlock"]):
        settling.wait()
        raise BenchError(f"the settling run at band {settling.operating_point[0]}, "
                         f"{settling.operating_point[1]:.4f} V is not at the fit's operating point")
    c = dict(run)
    folder = noise_folder(c)
    log(f"corner {c.get('name', '?')}, band {fit['band']}, vctrl {fit['vlock']:.4f} V, "
        f"N = {fit['ndiv']:g}; every figure below is an {CAVEAT}")
    with sim.metered() as meter:
        oscillator = settling or Oscillator(c, fit)
        jobs = {"divider": sim.start(lambda: divider_path(c, fit, folder, oscillator.settle.result())),
                "detector": sim.start(detector_paths, c, fit, folder),
                "pump": sim.start(pump_noise, c, fit, folder),
                "fm": sim.start(fm_noise, c, fit, folder)}
        try:
            result = estimate_parts(c, fit, folder, oscillator, jobs)
        finally:
            oscillator.wait()
            for job in jobs.values():
                job.wait()
    result["cpu_s"] = meter.cpu + (settling.cpu if settling is not None else 0.0)
    log(f"noise estimate took {result['cpu_s']:.0f} s of CPU")
    return result


def estimate_parts(c, fit, folder, runs, jobs):
    # free-running oscillator
    state = runs.settle.result()
    t, traces, times, charges = runs.isf.result()
    period = 1 / state["frequency"]
    push = fit_settling(state["centres"], state["tank rates"])
    pushing = bias_pushing(state)
    isf, tau = sensitivities(t, traces, times, charges, period, push)
    bias = cycle_bias(t, traces, times, period)
    low, carrier = element_noise(c, folder, bias, state["frequency"])
    fm = jobs["fm"].result()
    closed, opened = band_cells(c["netlist"], fit["band"])
    oscillator = tank_noise(isf, tau, low, carrier, {"band switches on": closed, "band switches off": opened})
    oscillator.update(slow_node_noise(fm, fit["kvco"], pushing))
    thermal = sum(part[0] for part in oscillator.values())
    flicker = sum(part[1] for part in oscillator.values())
    free_running = thermal + flicker
    corner_khz = corner_frequency(OFFSETS, thermal, flicker) / 1e3

    # loop sources at their transfers
    # The pump's pulse gain, where the fit measured it, sets the loop gain and refers
    # the pump's current noise to phase.
    p = {key: fit[key] for key in LOOP_KEYS if key in fit}
    p["icp"] = fit.get("pump_gain", fit["icp"])
    high, low_pass = loop_shaping(OFFSETS, p)
    crossover, margin = linear.crossover(p)
    closed_loop = {name: (part[0] + part[1]) * np.abs(high) ** 2 for name, part in oscillator.items()}
    closed_loop["filter resistor R1"] = resistor_noise(OFFSETS, p, c["temp"]) * np.abs(high) ** 2
    pump_thermal, pump_flicker = jobs["pump"].result()
    to_phase = (2 * np.pi / p["icp"] * fit["ndiv"]) ** 2 * np.abs(low_pass) ** 2
    closed_loop["charge pump"] = (pump_thermal + pump_flicker) * to_phase
    paths = jobs["detector"].result()
    paths.update(jobs["divider"].result())
    densities, _ = edge_densities(fit, paths)
    for path, density in densities.items():
        closed_loop[path] = (2 * np.pi * fit["fref"] * fit["ndiv"]) ** 2 * density * np.abs(low_pass) ** 2

    # integrate at the I output
    carrier_frequency = fit["ndiv"] * fit["fref"]
    total = sum(closed_loop.values())
    sources = {name: output_jitter(OFFSETS, to_dbc(density), carrier_frequency) * 1e12
               for name, density in closed_loop.items()}
    jitter = output_jitter(OFFSETS, to_dbc(total), carrier_frequency) * 1e12
    result = {
        "jitter_ps": jitter,
        "flicker_corner_khz": corner_khz,
        "sources": sources,
        "oscillator_1mhz_dbc": interpolate_dbc(OFFSETS, free_running, 1e6),
        "output_1mhz_dbc": interpolate_dbc(OFFSETS, total / 4, 1e6),
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "isf": {node: {"c0_fast": float(f["fourier"][0]), "c0_dc": float(f["fourier"][0] + f["slow"]),
                       "first_harmonic": float(np.hypot(*f["fourier"][1:3])), "linearity": f["linearity"]}
                for node, f in isf.items()},
        "slow_mode_ns": tau * 1e9,
        "gate_pushing_mhz_per_v": pushing["hertz_per_volt"] / 1e6,
    }
    write_table(Path(c["dir"]) / "phase_noise.csv", oscillator, closed_loop, free_running, total)
    report(result, oscillator, closed_loop)
    return result


def write_table(path, oscillator, closed_loop, free_running, total):
    """Phase noise by source (dBc/Hz): the free-running oscillator's own parts at the
    oscillator, and every part of the locked loop at the I output."""
    columns = {"oscillator free-running": free_running}
    columns.update({f"oscillator {name}": part[0] + part[1] for name, part in oscillator.items()})
    columns["I output locked"] = total / 4
    columns.update({f"I output {name}": density / 4 for name, density in closed_loop.items()})
    lines = [f"# phase noise (dBc/Hz), {CAVEAT}",
             "offset_hz," + ",".join(columns)]
    for k, offset in enumerate(OFFSETS):
        lines.append(f"{offset:.6g}," + ",".join(f"{to_dbc(values[k]):.2f}" for values in columns.values()))
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote the table of phase noise by source to {path}")


def report(result, oscillator, closed_loop):
    note = f"({CAVEAT})"
    log(f"loop crossover {result['crossover_mhz']:.2f} MHz, phase margin {result['phase_margin_deg']:.1f} deg "
        f"from the fit {note}")
    log(f"oscillator L(1 MHz) {result['oscillator_1mhz_dbc']:.1f} dBc/Hz free-running, "
        f"I output L(1 MHz) {result['output_1mhz_dbc']:.1f} dBc/Hz locked {note}")
    log(f"oscillator 1/f^3 corner {result['flicker_corner_khz']:.1f} kHz {note}")
    for name, value in sorted(result["sources"].items(), key=lambda item: -item[1]):
        log(f"  {name:32s} {value * 1e3:8.1f} fs rms at the I output {note}")
    log(f"jitter at the I output, 10 kHz to 100 MHz: {result['jitter_ps']:.3f} ps rms {note}")


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "fit.json"
    else:
        raise BenchError("give a fit file or set SIGNOFF_DIR")
    if not path.exists():
        raise BenchError(f"missing fit file {path}")
    try:
        fit = json.loads(path.read_text())
        nsel = int(fit["nsel"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"unreadable fit file {path}: {error}") from None

    # N comes with the fit
    c = sim.corner(nsel)
    result = estimate(c, fit)
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    print(f"flicker_corner_khz = {result['flicker_corner_khz']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        log(f"error: {error}")
        sys.exit(1)
