#!/usr/bin/env python3
"""Closed transistor loop runs"""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402
from model import fit as fitting  # noqa: E402
from model.sim import BenchError, write_spiceinit  # noqa: E402

F_REF = 200e6
T_REF = 1 / F_REF
EDGE = 50e-12
WINDOW = 8
TRIM_TOLERANCE = 0.3e6

# output resistance of the logic that drives the held inputs
LOGIC_OUTPUT = 1e3

# Both runs start with fb late, the sign of a positive phase error.
SETTLING_START = 30e-12
SETTLING_CYCLES = 100
IN_LOCK_START = 20e-12
IN_LOCK_CYCLES = 10
IN_LOCK_TOLERANCE = 0.2

WHOLE_CYCLES = 40

FIRST_EDGE = 1.5e-9
CLEAR_CYCLE = SETTLING_CYCLES - WINDOW - 2
WHOLE_CLEAR_CYCLE = WHOLE_CYCLES - WINDOW - 2

# Keep the settling run's step at 10 ps, because longer steps move the
# interpolated fb edge and the oscillator's phase integral by picoseconds.
SETTLING_MAX_STEP = 10e-12

# The fitted oscillator's fb edge rises in the time that the fit measured on
# the swallow counter's output, with the detector and the pin as its load,
# because the detector decides a few picoseconds later on a slower edge. fb
# is vdd/2 (1 + tanh(sin(theta) / width)), whose 10-to-90% time is
# 2 atanh(0.8) width / (2 pi fref).
EDGE_SPAN = 2 * np.arctanh(0.8)


def fb_width(fit):
    """Width of the fitted oscillator's fb edge for the measured rise time."""
    edge = fit["fb_edge"]
    if not 0 < edge < 0.1 / fit["fref"]:
        raise BenchError(f"fb rise time {edge * 1e12:.1f} ps is not a plausible edge")
    return edge * 2 * np.pi * fit["fref"] / EDGE_SPAN

# 50 steps a 5.2 GHz cycle on the whole loop
WHOLE_MAX_STEP = 4e-12

# The loop closes half a period before the first steady fb edge after
# 14 ns.  With the varactor bias preset (trim), the restarted tank's
# frequency lies within 0.15 MHz of its final value by 12 ns at ss_hot
# and ff_cold, and the trim reads it from there to the end of each open run.
OPEN_STOP = 20e-9
STEADY_FROM = 14e-9
FREQUENCY_FROM = 12e-9
TRIM_RUNS = 5
# The oscillator alone is settled again only behind a trim step of at least
# 5 mV, so that the next restart starts from the tank's state at its vctrl.
RESETTLE_STEP = 5e-3
PLATE_TOLERANCE = 0.2e-3

# The varactors' channel node sits on a divider with about 7 pF.  The
# tank's restart lifts it by 3 to 7 mV, and as that decays over 10 to
# 15 ns the open loop slows by up to 1.7 MHz, still 0.5 MHz after 14 ns
# (ff_cold, N = 26, schematic).  Each trim run therefore presets it so that
# the restart leaves it at its settled level, read over groups of tank
# cycles.
BIAS_FROM = 1e-9
BIAS_CYCLES = 5
BIAS_TOLERANCE = 0.2e-3
# time constant of the bias gains until a run reads one, while no lift is preset
BIAS_TAU_GUESS = 12e-9

# The trim steers with the fitted filter and vctrl loads.  Of the varactor
# network's capacitance, the varactors to the bias node hold about a fifth
# and the coupling to the tank the rest.  That share reproduces how far a
# bias preset pulls the plate mismatch (0.056 to 0.082 of the preset) in
# the open runs of the in-lock trim at ff_cold, ss_hot and tt (N = 25 and
# 26, schematic).
VARACTOR_SHARE = 0.2
NETWORK_STEP = 2e-12

# Output of ngspice that fails a run
FAILURE = re.compile(r"(?im)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small")
POLL = 0.5

LOOP_BLOCKS = ("bias", "refbuf", "pfd", "cp", "lf")
TOP = ROOT / "spice" / "pll.sp"


def log(message):
    sys.stdout.write(f"loop: {message}\n")
    sys.stdout.flush()


# child processes

# The settling run goes beside the in-lock trim, so two children may run at
# once.  resource.getrusage counts a child only once it is reaped, so every
# reaping and every call that reaps its own children holds this lock, and a
# difference of sim.cpu_seconds() across such a call is that call's alone.
REAPING = threading.Lock()


def finish(process, cancel=None):
    """Wait for a child without reaping it, then reap it alone; its exit code and CPU."""
    while os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT | os.WNOHANG) is None:
        if cancel is not None and cancel.is_set():
            process.kill()
        time.sleep(POLL)
    with REAPING:
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_process(command, folder, log_path, cancel=None):
    """Run a command in folder with its output in log_path; its exit code, CPU and wall time."""
    start = time.time()
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    code, cpu = finish(process, cancel)
    return code, cpu, time.time() - start


class OperatingPointFailure(BenchError):
    """ngspice found no operating point for a deck; cpu is what the attempt took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def run_deck(folder, name, deck, cancel=None):
    """Run one deck in folder, fail on any ngspice error; its log and CPU."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    code, cpu, wall = run_process(["ngspice", "-b", f"{name}.sp"], folder, log_path, cancel)
    if cancel is not None and cancel.is_set():
        raise BenchError(f"{name} was stopped")
    text = log_path.read_text()
    if code != 0 or FAILURE.search(text):
        if "Initial Transient Solution" not in text:
            raise OperatingPointFailure(f"ngspice found no operating point for {name} (see {log_path})",
                                        cpu)
        raise BenchError(f"ngspice failed on {name} (see {log_path})")
    log(f"{name}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    return text, cpu


def accounted(call, *args):
    """Result of a call that runs and reaps its own children, and their CPU."""
    with REAPING:
        before = sim.cpu_seconds()
        result = call(*args)
        return result, sim.cpu_seconds() - before


class Background:
    """A chain of runs on a thread of its own, stopped by setting `cancel`."""

    def __init__(self, call, *args):
        self.cancel = threading.Event()
        self.result, self.failure = None, None
        self.thread = threading.Thread(target=self.work, args=(call, args), daemon=True)
        self.thread.start()

    def work(self, call, args):
        try:
            self.result = call(*args, cancel=self.cancel)
        except BaseException as failure:
            self.failure = failure

    def join(self):
        self.thread.join()
        if self.failure is not None:
            raise self.failure
        return self.result

    def stop(self):
        self.cancel.set()
        self.thread.join()


# netlist reading

def statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt(text, name):
    """Port list and body statements of one subcircuit."""
    lines = statements(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"no subcircuit {name}")


def instance(line):
    """Name, nodes and model of an instance line (parameters dropped)."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise BenchError(f"cannot read instance line: {line}")
    return words[0], words[1:-1], words[-1]


def block_instances(c, blocks):
    """Instance lines of blocks, connected as spice/pll.sp connects them.

    An instance whose port count no longer matches its block is connected by
    port name, which is the top level's own convention.  Ground is renamed
    to node 0.
    """
    cells = Path(c["netlist"]).read_text()
    _, top = subckt(TOP.read_text(), "pll")
    ports = {block: subckt(cells, block)[0] for block in blocks}
    lines, nets, found = [], set(), set()
    for line in top:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model = instance(line)
        if model not in ports:
            continue
        if len(nodes) != len(ports[model]):
            log(f"{name} has {len(nodes)} nodes in spice/pll.sp but {model} has ports "
                f"{' '.join(ports[model])}; connected by name")
            nodes = ports[model]
        nodes = ["0" if node == "vss" else node for node in nodes]
        lines.append(f"{name} {' '.join(nodes)} {model}")
        nets.update(nodes)
        found.add(model)
    if found != set(blocks):
        raise BenchError(f"spice/pll.sp places no {' '.join(sorted(set(blocks) - found))}")
    return lines, nets


def wire_loads(nets):
    """The cw_* capacitors of spice/pll.sp on the given nets."""
    _, top = subckt(TOP.read_text(), "pll")
    lines = []
    for line in top:
        words = line.split()
        if words[0].startswith("cw_") and words[1] in nets:
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return lines


def varactor_load(c):
    """The oscillator's varactor input network as subcircuit varactor_load.

    Every device reached from vctrl without crossing another port of the vco
    is kept, and the tank ports go to ground.  Ports: vctrl, the varactor
    gate node that the tank follows, vdd, vss.
    """
    ports, body = subckt(Path(c["netlist"]).read_text(), "vco")
    if "vctrl" not in ports:
        raise BenchError("the vco has no vctrl port")
    stops = set(ports) - {"vctrl"}
    devices = [instance(line) + (line,) for line in body if line.lower().startswith("x")]
    reached, frontier, kept = {"vctrl"}, ["vctrl"], []
    while frontier:
        node = frontier.pop()
        for name, nodes, model, line in devices:
            if node in nodes and line not in kept:
                kept.append(line)
                for other in nodes:
                    if other not in stops and other not in reached:
                        reached.add(other)
                        frontier.append(other)
    gates = [nodes for _, nodes, _, line in devices if line in kept and "vctrl" in nodes]
    gate = next((node for nodes in gates for node in nodes if node not in stops | {"vctrl"}), None)
    if gate is None:
        raise BenchError("no varactor gate node behind vctrl in the vco")

    tank = {"outp", "outn"} & set(ports) or set(ports[:2])
    renamed = []
    for line in kept:
        words = line.split()
        renamed.append(" ".join("vss" if word in tank else word for word in words))
    log(f"varactor load: {len(kept)} devices from the vco, oscillator follows node {gate}")
    return (f".subckt varactor_load vctrl {gate} vdd vss\n" + "\n".join(renamed)
            + "\n.ends varactor_load"), gate


def varactor_bias(c):
    """The varactors' node on the far side from their gates, as xvco.<node>.

    The gates are the vco's inner nodes one device from vctrl, and the
    varactors are the devices on a gate that touch neither vctrl nor the
    tank.
    """
    ports, body = subckt(Path(c["netlist"]).read_text(), "vco")
    devices = [instance(line)[1] for line in body if line.lower().startswith("x")]
    tank = {"outp", "outn"} & set(ports) or set(ports[:2])
    gates = {node for nodes in devices if "vctrl" in nodes for node in nodes} - set(ports)
    far = set()
    for nodes in devices:
        if gates & set(nodes) and not (tank | {"vctrl"}) & set(nodes):
            far.update(set(nodes) - gates - set(ports))
    if len(far) != 1:
        raise BenchError(f"expected one varactor bias node in the vco, found {sorted(far)}")
    return f"xvco.{far.pop()}"


def coil_taps(c):
    """Nodes of the vco's coil besides its two ends, as xvco.<node>."""
    _, body = subckt(Path(c["netlist"]).read_text(), "vco")
    for line in body:
        if line.lower().startswith("x"):
            _, nodes, model = instance(line)
            if model == "coil":
                return {f"xvco.{node}" for node in nodes[2:]}
    raise BenchError("no coil in the vco")


def filter_plate(c):
    """C1's plate inside the lf: the far end of the rppd zero resistor on vctrl."""
    _, body = subckt(Path(c["netlist"]).read_text(), "lf")
    plates = []
    for line in body:
        if line.lower().startswith("x"):
            _, nodes, model = instance(line)
            if model == "rppd" and "vctrl" in nodes[:2]:
                plates.append(nodes[1] if nodes[0] == "vctrl" else nodes[0])
    if len(plates) != 1:
        raise BenchError(f"expected one zero resistor on vctrl in lf, found {len(plates)}")
    return plates[0]


# stimulus

def includes(c):
    return f".include {c['header']}\n.include {c['netlist']}\n"


def reference(vdd, first_rise):
    """200 MHz source through 50 ohm whose first edge is mid-swing at first_rise."""
    delay = first_rise - EDGE / 2
    if delay < 0:
        raise BenchError(f"reference edge at {first_rise * 1e9:.3f} ns is too early")
    return (f"vref src 0 pulse(0 {vdd:g} {delay:.6g} {EDGE:g} {EDGE:g} "
            f"{T_REF / 2 - EDGE:.6g} {T_REF:.6g})\nrref src ref 50\ncpad ref 0 200f")


def driven(net, source):
    """A logic input driven from `source` through a logic output's resistance.

    out_en feeds only the drains of the output buffers' retiming pass gates,
    whose clocks couple into it.  Held by an ideal source, every charge spike
    fell on that source's branch current, and the closed loop stopped on
    "Timestep too small" at vout_en#branch (ss_hot, N = 26, schematic).
    """
    return f"v{net} {net}_drive 0 {source}\nr{net} {net}_drive {net} {LOGIC_OUTPUT:g}"


def step(net, vdd, at, high_to=None):
    """A logic level that rises at `at` and may fall again, or stays low."""
    if at is None:
        return driven(net, "0")
    points = [(0, 0), (at, 0), (at + EDGE, vdd)]
    if high_to is not None:
        points += [(high_to, vdd), (high_to + EDGE, 0)]
    return driven(net, "pwl " + " ".join(f"{t:.6g} {v:g}" for t, v in points))


def held_levels(vdd, levels):
    return "\n".join(driven(net, f"{vdd * value:g}") for net, value in levels.items())


def icp_levels(fit):
    code = int(fit["icp_code"])
    if not 0 <= code <= 3:
        raise BenchError(f"pump code {code} outside 0 to 3")
    return {"icp0": code & 1, "icp1": code >> 1}


# measurement

def trajectory(t, v, half, first, cycles):
    """Phase errors of the reference edges from `first` on, and vctrl at them."""
    ref_edges = waves.crossings(t, v["refclk"], half, "rise")
    ref_edges = ref_edges[ref_edges > first - T_REF / 4][:cycles]
    fb_edges = waves.crossings(t, v["fb"], half, "rise")
    if len(ref_edges) < cycles:
        raise BenchError(f"only {len(ref_edges)} of {cycles} reference edges")
    errors = waves.phase_errors(ref_edges, fb_edges)
    if len(errors) != cycles:
        raise BenchError(f"{len(errors)} of {cycles} reference edges have an fb edge")
    return ref_edges, errors, np.interp(ref_edges, t, v["vctrl"])


def log_trajectory(errors, vctrl, model_errors=None):
    for cycle, (error, level) in enumerate(zip(errors, vctrl)):
        model = "" if model_errors is None else f", model {model_errors[cycle] * 1e12:+8.2f} ps"
        log(f"cycle {cycle:2d}: phase error {error * 1e12:+8.2f} ps{model}, vctrl {level:.5f} V")


def step_error(errors, model_errors, window=WINDOW):
    """Largest difference of the two step responses, each less its own static
    offset and divided by its own initial step, in %."""
    responses = []
    for label, trajectory in (("measured", errors), ("model", model_errors)):
        trajectory = np.asarray(trajectory, dtype=float)
        if trajectory.ndim != 1 or len(trajectory) < window + 1 or not np.all(np.isfinite(trajectory)):
            raise BenchError(f"the {label} trajectory is short or has non-finite errors")
        settled = trajectory - trajectory[-window:].mean()
        if abs(settled[0]) < 5e-12:
            raise BenchError(f"the {label} initial step of {settled[0] * 1e12:.2f} ps is too small "
                             f"to compare")
        responses.append(settled / settled[0])
    if len(responses[0]) != len(responses[1]):
        raise BenchError(f"{len(responses[1])} model errors against {len(responses[0])} measured")
    return float(100 * np.max(np.abs(responses[0] - responses[1])))


def write_trajectory(folder, errors, vctrl, model_errors=None):
    rows = ["cycle,error_ps,vctrl_v" + ("" if model_errors is None else ",model_ps")]
    for cycle, (error, level) in enumerate(zip(errors, vctrl)):
        row = f"{cycle},{error * 1e12:.4f},{level:.6f}"
        if model_errors is not None:
            row += f",{model_errors[cycle] * 1e12:.4f}"
        rows.append(row)
    (folder / "trajectory.csv").write_text("\n".join(rows) + "\n")


def subfolder(run, name):
    folder = Path(run["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# settling run

def settling_deck(c, fit, plate, varactor, gate, ref_first, stop, clear_at):
    vdd = fit["vdd"]
    lines, nets = block_instances(c, LOOP_BLOCKS)
    loads = wire_loads(nets | {"fb"})
    a0, a1, a2 = fit["vco_poly"]
    levels = {"preset": 0, "ptap0": 0, "ptap1": 0, "cp_en": 1, **icp_levels(fit)}
    return f"""* narrow-quad settling run
{includes(c)}
{varactor}

vdd vdd 0 {vdd:g}
{reference(vdd, ref_first)}

* transistor detector, pump and filter with their bias and reference
{chr(10).join(lines)}
{chr(10).join(loads)}

* the corrector's bias input
xdcc_in ib_dcc ib_dcc 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* oscillator and its divider
* The oscillator follows the varactor gate node, as the tank does, so the
* gate resistors' lag stays in the loop.
xvar vctrl {gate} vdd 0 varactor_load
nosc {gate} osc fb theta nq_vco_fit
.model nq_vco_fit nq_vco a0={a0:.9g} a1={a1:.9g} a2={a2:.9g} vmid={fit['vmid']:.6g}
+ fref={fit['fref']:.6g} ndiv={int(fit['ndiv'])} div_delay={fit['div_delay']:.6g}
+ fb_rise={FIRST_EDGE:.6g} vdd={vdd:g} width={fb_width(fit):.6g}

* logic levels and loads
{held_levels(vdd, levels)}
{step("pe_clear", vdd, clear_at, clear_at + 2e-9)}
cload_clk100 clk100 0 20f
cload_pe_flag pe_flag 0 5f
cload_vc_lo vc_lo 0 5f
cload_vc_hi vc_hi 0 5f

.ic v(vctrl)={fit['vlock']:.6g} v(xlf.{plate})={fit['vlock']:.6g}
.option method=trap
.control
save v(refclk) v(fb) v(osc) v(vctrl) v(pe_flag) i(vdd) v(theta)
tran 5p {stop:.6g} 0 {SETTLING_MAX_STEP:g}
wrdata settling.dat v(refclk) v(fb) v(osc) v(vctrl) v(pe_flag) i(vdd) v(theta)
.endc
.end
"""


def settling_run(run, fit, model):
    """Transistor detector, pump and filter around the fitted oscillator.

    The loop starts with fb 30 ps late at its first compared edge and runs
    100 reference cycles.  pe_clear is pulsed in cycle 90, after the error
    has settled, and `locked` follows waves.lock_conditions over the last 8
    cycles.  The static offset is the mean of those 8 errors.

    step_error_pct compares the phase-error trajectory with the model's
    from the same first error (model.predict with no frequency offset).
    Each trajectory less its own static offset is divided by its own
    initial step (first error less offset), and the figure is the largest
    difference between the two over the 100 cycles, in %.  The two loops may
    settle to different offsets, so each is judged on its own step.
    """
    c = run
    folder = subfolder(run, "settling")
    vdd, ndiv = fit["vdd"], int(fit["ndiv"])

    # start the in-lock trim beside this run
    # Only the in-lock run's reference placement needs the static offset, so
    # the trim and its oscillator points run meanwhile as a second ngspice.
    pending = Background(in_lock_trim, run, fit)
    PENDING[str(run["dir"])] = (fit, pending)
    try:
        osdi, cpu = accounted(sim.compile_osdi, ROOT / "model" / "vco.va", folder)
        write_spiceinit(folder, osdi=[osdi])
        varactor, gate = varactor_load(c)
        plate = filter_plate(c)

        ref_first = FIRST_EDGE - fit["refbuf_delay"] - SETTLING_START
        stop = FIRST_EDGE + SETTLING_CYCLES * T_REF
        clear_at = FIRST_EDGE + (CLEAR_CYCLE + 0.3) * T_REF
        log(f"settling run: band {fit['band']}, icp code {fit['icp_code']}, vctrl {fit['vlock']:.4f} V, "
            f"fb {SETTLING_START * 1e12:.0f} ps late, {SETTLING_CYCLES} cycles, "
            f"pe_clear in cycle {CLEAR_CYCLE}")
        deck = settling_deck(c, fit, plate, varactor, gate, ref_first, stop, clear_at)
        _, run_cpu = run_deck(folder, "settling", deck)
        cpu += run_cpu
        t, v = waves.read_wrdata(folder / "settling.dat",
                                 ["refclk", "fb", "osc", "vctrl", "pe_flag", "isupply", "theta"])

        # judge the trajectory
        half = vdd / 2
        edges, errors, vctrl = trajectory(t, v, half, FIRST_EDGE, SETTLING_CYCLES)
        fb_edges = waves.crossings(t, v["fb"], half, "rise")
        window_fb = fb_edges[fb_edges > edges[-WINDOW] - T_REF / 2]
        counts = waves.count_cycles(waves.crossings(t, v["osc"], half, "rise"), window_fb)
        flags = waves.high_in_windows(t, v["pe_flag"], half, np.append(edges[-WINDOW:], t[-1]))
        conditions = waves.lock_conditions(errors, counts, ndiv, flags)

        # compare with the model deck
        model_errors, model_cpu = accounted(model.predict, fit, float(errors[0]), 0.0, SETTLING_CYCLES)
        model_errors = np.asarray(model_errors, dtype=float)
        cpu += model_cpu
        step_error_pct = step_error(errors, model_errors)
    except BaseException:
        PENDING.pop(str(run["dir"]), None)
        pending.stop()
        raise
    log_trajectory(errors, vctrl, model_errors)
    write_trajectory(folder, errors, vctrl, model_errors)

    log(f"settling run: static offset {conditions['offset'] * 1e12:+.2f} ps, last {WINDOW} within "
        f"+-{conditions['deviation'] * 1e12:.2f} ps, trend {conditions['trend'] * 1e12:+.3f} ps a cycle")
    log(f"settling run: counts {counts}, pe_flag by cycle {flags}, locked {conditions['locked']}")
    model_offset = float(np.mean(model_errors[-WINDOW:]))
    log(f"settling run: step_error_pct {step_error_pct:.2f} is the largest difference between the "
        f"transistor and model step responses, each less its own static offset "
        f"({conditions['offset'] * 1e12:+.2f} and {model_offset * 1e12:+.2f} ps) and divided by its "
        f"own initial step, in %")
    log(f"settling run: {cpu:.1f} s CPU in {folder}")
    return {
        "locked": conditions["locked"],
        "conditions": conditions,
        "static_offset": conditions["offset"],
        "errors": [float(error) for error in errors],
        "vctrl": [float(level) for level in vctrl],
        "model_errors": [float(error) for error in model_errors],
        "step_error_pct": step_error_pct,
        "counts": counts,
        "flags": flags,
        "cpu_s": cpu,
        "folder": folder,
    }


# whole loop

INPUTS = ("b0", "b1", "b2", "b3", "icp0", "icp1", "nsel", "cp_en", "preset", "ptap0", "ptap1",
          "gate", "clr", "out_en", "hold", "dcc_en", "pe_clear")
OUTPUT_LOADS = {"i_p": "30f", "i_n": "30f", "q_p": "30f", "q_n": "30f", "clk100": "20f",
                "fb": "10f", "pe_flag": "5f", "vc_lo": "5f", "vc_hi": "5f"}


def operating_point(text):
    """Node voltages of the "Initial Transient Solution" table of an ngspice log.

    Branch currents and nodes with a '#' in their name are left out.  A log
    without the table, or a table with no node, is an error.
    """
    if "Initial Transient Solution" not in text:
        raise BenchError("the log has no initial transient solution")
    nodes = {}
    for line in text.split("Initial Transient Solution", 1)[1].splitlines()[1:]:
        words = line.split()
        if not words:
            if nodes:
                break
            continue
        if len(words) != 2 or "#" in words[0] or words[0] in ("Node", "----"):
            continue
        try:
            nodes[words[0]] = float(words[1])
        except ValueError:
            if nodes:
                break
    if not nodes:
        raise BenchError("the initial transient solution lists no node")
    return nodes


def nodeset_lines(guess, held):
    """.nodeset for every node of an earlier operating point that no .ic holds.

    A whole-loop deck started from the operating point of the run before it
    converges in seconds, where its own gmin and source stepping can fail
    when the held tank and filter nodes move by a few millivolts.
    """
    if not guess:
        return ""
    free = [f"v({node})={value:.6g}" for node, value in guess.items()
            if node not in held and node != "0"]
    return ".nodeset " + "\n+ ".join(free) if free else ""


# Decks of the fit at the same corner whose operating points cover the whole
# loop but for the quadrature divider, corrector and output buffers: the
# divider deck holds bias, oscillator, buffer, prescaler, counters and
# detector, the detector deck the pump, filter and reference buffer.
FIT_SEEDS = (("divider", None),
             ("detector", ("xcp.", "xlf.", "xrefbuf.", "clk100", "vc_lo", "vc_hi")))


def fit_seed(c):
    """Node voltages of the fit's operating points at this corner (FIT_SEEDS)."""
    seed = {}
    for name, keep in FIT_SEEDS:
        path = Path(c["dir"]) / f"{name}.log"
        if not path.exists():
            continue
        try:
            nodes = operating_point(path.read_text())
        except BenchError:
            continue
        seed.update({node: value for node, value in nodes.items()
                     if keep is None or node.startswith(keep)})
    return seed


def whole_deck(c, fit, vctrl, drop, preset, plate, bias, ref_first, cp_en_at, clear_at, stop,
               name, guess=None):
    vdd = c["vdd"]
    ports, body = subckt(TOP.read_text(), "pll")
    counts = [port for port in ports if re.fullmatch(r"c\d+", port)]
    unknown = set(ports) - set(INPUTS) - set(OUTPUT_LOADS) - set(counts) - {"ref", "vdd", "vss"}
    missing = set(INPUTS) - set(ports)
    if unknown or missing:
        raise BenchError(f"the pll ports changed: {' '.join(sorted(unknown | missing))}")

    # The top level is written out flat, so that the settled oscillator's
    # tank can take the charge kick that restarts it at full swing.
    blocks = [instance(line)[2] for line in body if line.lower().startswith("x")]
    lines, nets = block_instances(c, blocks)

    # Leave the coil's centre tap to the operating point, which often fails
    # to converge when the tap is held as well as both tank ends.
    taps = coil_taps(c)
    preset = {**preset, "nodes": {node: value for node, value in preset["nodes"].items()
                                  if node not in taps}}
    levels = {f"b{bit}": (fit["band"] >> bit) & 1 for bit in range(4)}
    levels.update(icp_levels(fit), nsel=fit["nsel"], preset=0, ptap0=0, ptap1=0,
                  gate=0, clr=1, out_en=1, hold=0, dcc_en=1)
    loads = "\n".join(f"cload_{net} {net} 0 {value}" for net, value in OUTPUT_LOADS.items())
    held = set(preset["nodes"]) | {"vctrl", f"xlf.{plate}", "dcc_ctl", "pout"}
    clear = step("pe_clear", vdd, clear_at, None if clear_at is None else clear_at + 2e-9)
    return f"""* narrow-quad whole loop
{includes(c)}
vdd vdd 0 {vdd:g}
{reference(vdd, ref_first)}
{held_levels(vdd, levels)}
{step("cp_en", vdd, cp_en_at)}
{clear}

{chr(10).join(lines)}
{chr(10).join(wire_loads(nets))}
{loads}

{fitting.preset_lines(preset, vctrl)}
* The corrector's integrator sets no DC level of its own, so dcc_ctl starts at
* its parked level. Without it the whole loop's first operating point can fail.
.ic v(vctrl)={vctrl:.6g} v(xlf.{plate})={vctrl + drop:.6g} v(dcc_ctl)={vdd / 2:.6g}
{fitting.prescaler_start()}
{nodeset_lines(guess, held)}
.option method=trap
.control
save v(refclk) v(fb) v(tankp) v(tankn) i(vdd) v(vctrl) v(pe_flag) v(xlf.{plate}) v(i_p) v(q_p) v({bias})
tran 4p {stop:.6g} 0 {WHOLE_MAX_STEP:g}
wrdata {name}.dat v(refclk) v(fb) v(tankp)-v(tankn) i(vdd) v(vctrl) v(pe_flag) v(xlf.{plate}) v(i_p) v(q_p) v({bias})
.endc
.end
"""


def run_whole(c, folder, fit, vctrl, drop, preset, plate, bias, ref_first, cp_en_at, clear_at, stop,
              name, guess=None, cancel=None):
    """One whole-loop deck; returns its waves, its operating point and its CPU."""
    deck = whole_deck(c, fit, vctrl, drop, preset, plate, bias, ref_first, cp_en_at, clear_at, stop,
                      name, guess)
    text, cpu = run_deck(folder, name, deck, cancel)
    t, v = waves.read_wrdata(folder / f"{name}.dat",
                             ["refclk", "fb", "tank", "isupply", "vctrl", "pe_flag", "plate", "i_p",
                              "q_p", "bias"])
    return t, v, operating_point(text), cpu


def network_gains(fit, bias_tau):
    """Open-loop gains of the fitted filter and vctrl loads.

    The plate (C1), vctrl (C2 and the pump's node) and the varactor gates
    (varactor_c behind varactor_r) form a linear network.  A plate preset
    below vctrl relaxes through R1, and a varactor bias preset away from its
    level relaxes over bias_tau and pulls the gates through the varactors'
    share of varactor_c.  Returns, per volt of plate drop and per volt of
    bias preset, the plate mismatch (plate less vctrl) over the reference
    period before STEADY_FROM and the gates' mean from FREQUENCY_FROM to
    OPEN_STOP.
    """
    capacitance = np.array([fit["c1"], fit["c2"] + fit["c_node"], fit["varactor_c"]], dtype=float)
    resistance = np.array([fit["r1"], fit["varactor_r"]], dtype=float)
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0)
            and np.all(np.isfinite(resistance)) and np.all(resistance > 0)):
        raise BenchError("the fitted filter and vctrl loads need positive values")
    if not bias_tau > 0:
        raise BenchError(f"bias time constant {bias_tau} is not positive")

    # exact step of the unforced network
    g1, gv = 1 / resistance
    conductance = np.array([[g1, -g1, 0], [-g1, g1 + gv, -gv], [0, -gv, gv]])
    scale = 1 / np.sqrt(capacitance)
    rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
    propagator = (scale[:, None] * modes) @ np.diag(np.exp(-rates * NETWORK_STEP)) \
        @ (modes.T / scale[None, :])

    # relax a plate drop and a bias preset
    times = np.arange(0, OPEN_STOP + NETWORK_STEP / 2, NETWORK_STEP)
    lift = np.diff(np.exp(-times / bias_tau))
    drop_states, bias_states = np.zeros((len(times), 3)), np.zeros((len(times), 3))
    drop_states[0] = (1.0, 0.0, 0.0)
    for k in range(len(times) - 1):
        drop_states[k + 1] = propagator @ drop_states[k]
        bias_states[k + 1] = propagator @ (bias_states[k] + (0.0, 0.0, VARACTOR_SHARE * lift[k]))

    # read them as the trim reads an open run
    closing = (times > STEADY_FROM - T_REF) & (times < STEADY_FROM)
    counting = times >= FREQUENCY_FROM
    gains = {}
    for label, states in (("drop", drop_states), ("bias", bias_states)):
        gains[f"{label}_mismatch"] = float(np.mean(states[closing, 0] - states[closing, 1]))
        gains[f"{label}_gate"] = float(np.mean(states[counting, 2]))
    return gains


def trim_step(vctrl, drop, error, mismatch, slope, gains, bias_step):
    """Next vctrl and plate drop of the open-loop trim.

    error is the open loop's frequency less the target (Hz), mismatch C1's
    plate less vctrl where the loop would close (V), and bias_step the
    change of the varactor bias preset that the next run makes (V).  The
    frequency follows vctrl by `slope` (Hz/V) and the varactor gates, which
    the plate drop and the bias preset move by `gains` (network_gains).
    The drop nulls the mismatch left after the bias step, and vctrl takes up
    the frequency error left after both, so that a linear plant is trimmed
    in one step.
    """
    if slope == 0 or not gains["drop_mismatch"] > 0:
        raise BenchError(f"trim needs a nonzero slope and a positive plate decay, got {slope} and "
                         f"{gains['drop_mismatch']}")
    moved = -(mismatch + gains["bias_mismatch"] * bias_step) / gains["drop_mismatch"]
    expected = error + slope * (gains["drop_gate"] * moved + gains["bias_gate"] * bias_step)
    return vctrl - expected / slope, drop + moved


def relaxation(times, mismatch, tau=None):
    """Amplitude and time constant of mismatch = amplitude * exp(-t / tau).

    Without tau, the time constant is read from a straight line through
    log|mismatch|, weighted by |mismatch|, which needs one sign throughout.
    The amplitude is then the least-squares fit for that time constant.
    """
    times = np.asarray(times, dtype=float)
    mismatch = np.asarray(mismatch, dtype=float)
    if times.ndim != 1 or times.shape != mismatch.shape or len(times) < 3:
        raise BenchError("the bias mismatch needs three or more points, one for each time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(mismatch))):
        raise BenchError("the bias mismatch has non-finite points")
    if tau is None:
        if not (np.all(mismatch > 0) or np.all(mismatch < 0)):
            raise BenchError("the bias mismatch changes sign, so its time constant cannot be read")
        rate, _ = np.polyfit(times, np.log(np.abs(mismatch)), 1, w=np.abs(mismatch))
        if rate >= 0:
            raise BenchError("the bias mismatch does not decay")
        tau = -1 / rate
    if not tau > 0:
        raise BenchError(f"time constant {tau} is not positive")
    shape = np.exp(-times / tau)
    return float(np.dot(shape, mismatch) / np.dot(shape, shape)), float(tau)


def bias_means(t, v, t_from, t_to):
    """Times and means of the varactor bias over groups of BIAS_CYCLES tank
    cycles from t_from to t_to, whole cycles only, so that the bias's ripple
    at twice the tank frequency drops out."""
    rises = waves.crossings(t, v["tank"], 0.0, "rise")
    bounds = rises[(rises >= t_from) & (rises <= t_to)][::BIAS_CYCLES]
    means = waves.interval_means(t, v["bias"], bounds)
    return 0.5 * (bounds[1:] + bounds[:-1]), means


def trim(c, folder, fit, plate, bias, cancel=None):
    """Settle the oscillator at the fitted vctrl, then move vctrl until the
    open loop, with the pump off, runs within 0.3 MHz of N x 200 MHz.

    The open loop runs off the oscillator alone by its loads.  The tank's
    restart draws charge from vctrl into the varactor gates within a few
    nanoseconds, and C1 would give it back through R1 while the loop runs,
    a drift as large as the 20 ps correction itself.  C1's plate is
    therefore preset below vctrl, by a drop that each run corrects, until
    the two stand within 0.2 mV where the loop would close.  A lower plate
    also speeds the open loop, so each step moves vctrl for the frequency
    error left after the plate's correction (trim_step), with the gains of
    the fitted network (network_gains).

    The same restart puts charge on the varactor bias node, which decays
    with a time constant of 10 to 15 ns.  The first run leaves that node to
    the operating point, whose divider gives its settled level, and reads
    the decay's amplitude and time constant.  Each later run presets the
    node lower by the amplitude left, so that the restart lifts it onto its
    settled level.  Until then the frequency that steers vctrl is taken as
    it would be with the bias settled: the bias moves the varactors' gate
    to channel voltage as vctrl does, so a bias above its level counts as
    vctrl that much lower.  Each run starts its operating point from the
    one before (nodeset_lines).  Returns vctrl, that drop, the settled
    state with the bias preset, the frequency offset left, the last open
    run, its operating point and the CPU of every run.
    """
    target = fit["ndiv"] * F_REF
    vctrl, slope, drop = fit["vlock"], fit["kvco"], 0.0
    (alone, preset), cpu = accounted(fitting.settled_frequency, c, folder, fit["band"], vctrl, None)
    guess, level, settled_bias, tau = None, None, None, None
    for attempt in range(TRIM_RUNS):

        # preset the bias node, or leave it to the operating point
        nodes = {node: value for node, value in preset["nodes"].items() if node != bias}
        if level is not None:
            nodes[bias] = level
        run_preset = {**preset, "nodes": nodes}
        name = f"open{attempt}"
        try:
            t, v, guess, run_cpu = run_whole(c, folder, fit, vctrl, drop, run_preset, plate, bias,
                                             1e-9, None, None, OPEN_STOP, name, guess, cancel)
        except OperatingPointFailure as failure:
            # The first deck searches from nothing, and ngspice's gmin and source
            # stepping then fail or pass by chance (ff_hot_low); search once more
            # from the fit's operating points at this corner.
            seed = fit_seed(c) if guess is None else {}
            if not seed:
                raise
            cpu += failure.cpu
            log(f"{name} found no operating point in {failure.cpu:.1f} s CPU; rerunning it "
                f"from the {len(seed)} node voltages of the fit's operating points")
            name += "_seeded"
            t, v, guess, run_cpu = run_whole(c, folder, fit, vctrl, drop, run_preset, plate, bias,
                                             1e-9, None, None, OPEN_STOP, name, seed, cancel)
        cpu += run_cpu
        if settled_bias is None:
            if bias not in guess:
                raise BenchError(f"the operating point of open{attempt} has no {bias}")
            settled_bias = guess[bias]

        # frequency, plate and bias where the loop would close
        frequency = waves.frequency(t, v["tank"], 0.0, t_from=FREQUENCY_FROM)
        closing = (t > STEADY_FROM - T_REF) & (t < STEADY_FROM)
        mismatch = float(np.mean(v["plate"][closing] - v["vctrl"][closing]))
        times, means = bias_means(t, v, BIAS_FROM, OPEN_STOP)
        lifted = means - settled_bias
        at_closing = float(np.interp(STEADY_FROM, times, lifted))
        amplitude = 0.0
        if tau is not None or np.max(np.abs(lifted)) >= BIAS_TOLERANCE:
            amplitude, tau = relaxation(times, lifted, tau)
        window = times >= FREQUENCY_FROM
        settled = frequency + slope * float(np.mean(lifted[window]))
        log(f"open loop at vctrl {vctrl:.4f} V, C1 {drop * 1e3:+.2f} mV: {frequency / 1e9:.5f} GHz, "
            f"{(frequency - target) / 1e6:+.3f} MHz from target, {(frequency - alone) / 1e6:+.2f} MHz "
            f"from the oscillator alone, C1 {mismatch * 1e3:+.2f} mV from vctrl at "
            f"{STEADY_FROM * 1e9:.0f} ns")
        decaying = "" if tau is None else f" decaying over {tau * 1e9:.1f} ns"
        log(f"varactor bias {at_closing * 1e3:+.3f} mV from its settled {settled_bias * 1e3:.2f} mV at "
            f"{STEADY_FROM * 1e9:.0f} ns, restart lift {amplitude * 1e3:+.3f} mV{decaying}, "
            f"{(settled - target) / 1e6:+.3f} MHz from target with it settled")
        if (abs(frequency - target) < TRIM_TOLERANCE and abs(mismatch) < PLATE_TOLERANCE
                and abs(at_closing) < BIAS_TOLERANCE):
            return {"vctrl": vctrl, "drop": drop, "preset": run_preset, "offset": frequency - target,
                    "open": (t, v), "guess": guess, "cpu": cpu}

        # step vctrl, the plate and the bias preset together
        gains = network_gains(fit, BIAS_TAU_GUESS if tau is None else tau)
        if attempt == 0:
            log(f"fitted network: plate mismatch {gains['drop_mismatch']:.4f} and varactor gates "
                f"{gains['drop_gate']:.4f} per volt of plate drop, {gains['bias_mismatch']:+.4f} and "
                f"{gains['bias_gate']:+.4f} per volt of bias preset")
        step_to, drop = trim_step(vctrl, drop, settled - target, mismatch, slope, gains, -amplitude)
        level = (settled_bias if level is None else level) - amplitude

        # settle the oscillator alone again only after a large step
        if abs(step_to - vctrl) < RESETTLE_STEP:
            vctrl, alone = step_to, alone + slope * (step_to - vctrl)
            continue
        if cancel is not None and cancel.is_set():
            raise BenchError("the trim was stopped")
        (alone, preset), point_cpu = accounted(fitting.settled_frequency, c, folder, fit["band"],
                                               step_to, preset)
        cpu += point_cpu
        vctrl = step_to
    raise BenchError(f"open loop did not come within 0.3 MHz of the target with C1 and the "
                     f"varactor bias settled in {TRIM_RUNS} runs")


def first_steady_edge(t, v, half, period):
    """First fb edge after STEADY_FROM whose two periods before it are steady."""
    rises = waves.crossings(t, v["fb"], half, "rise")
    for k in range(2, len(rises)):
        steady = all(abs(rises[j] - rises[j - 1] - period) < 0.01 * period for j in (k - 1, k))
        if rises[k] > STEADY_FROM and steady:
            return rises[k]
    raise BenchError("fb never settled open loop")


def in_lock_trim(run, fit, cancel=None):
    """The in-lock run's trim, in its own folder."""
    folder = subfolder(run, "in_lock")
    write_spiceinit(folder)
    start = time.time()
    trimmed = trim(run, folder, fit, filter_plate(run), varactor_bias(run), cancel)
    log(f"in-lock trim: {trimmed['cpu']:.1f} s CPU, {time.time() - start:.1f} s wall")
    return trimmed


# trims started beside the settling run, by run folder
PENDING = {}


def closed_run(c, folder, fit, trimmed, start_error, cycles, clear_cycle, name):
    """Place the reference start_error ahead of a steady fb edge of the
    trimmed open loop, close the loop half a period before that edge and
    run `cycles`."""
    half = c["vdd"] / 2
    plate = filter_plate(c)
    bias = varactor_bias(c)
    t, v = trimmed["open"]
    offset = trimmed["offset"]

    # align the reference to a steady fb edge
    refbuf_delay = waves.crossings(t, v["refclk"], half, "rise")[0] - 1e-9
    start = first_steady_edge(t, v, half, fit["ndiv"] / (fit["ndiv"] * F_REF + offset))
    ref_first = (start - start_error - refbuf_delay) % T_REF
    cp_en_at = start - T_REF / 2
    stop = start + (cycles - 0.5) * T_REF
    clear_at = None if clear_cycle is None else start + (clear_cycle + 0.3) * T_REF
    log(f"first compared fb edge {start * 1e9:.4f} ns, refbuf delay {refbuf_delay * 1e12:.1f} ps, "
        f"fb {start_error * 1e12:.2f} ps late")

    t, v, _, cpu = run_whole(c, folder, fit, trimmed["vctrl"], trimmed["drop"], trimmed["preset"], plate,
                             bias, ref_first, cp_en_at, clear_at, stop, name, trimmed["guess"])
    edges, errors, levels = trajectory(t, v, half, start, cycles)
    fb_edges = waves.crossings(t, v["fb"], half, "rise")
    fb_edges = fb_edges[fb_edges > start - T_REF / 2]
    counts = waves.count_cycles(waves.crossings(t, v["tank"], 0.0, "rise"), fb_edges)
    return {"t": t, "v": v, "edges": edges, "errors": errors, "vctrl": levels, "counts": counts,
            "offset_hz": offset, "vlock": trimmed["vctrl"], "stop": stop, "cpu": cpu}


def in_lock_run(run, fit, settled, model):
    """Every block on transistors, starting 20 ps from the settled phase.

    vctrl is trimmed open loop at the fitted band, the reference is placed
    so that fb is 20 ps later than the settling run's static offset, and
    the loop runs 10 reference cycles.  It passes when every fb period holds
    N oscillator cycles and the error after 10 cycles, less the static
    offset, lies within 20% of the model's prediction from the same start
    and the trim's residual frequency offset.  The model starts the same
    distance from its own static offset (the mean of the last 8 errors of
    its settling trajectory) and its prediction is taken less that offset,
    so each loop is judged from its own settled phase.  power_mw is the
    supply power over the last 8 cycles.  The trim is the one that the
    settling run started, when it started one for this fit.
    """
    c = run
    folder = subfolder(run, "in_lock")
    offset = settled["static_offset"]
    log(f"in-lock run: band {fit['band']}, icp code {fit['icp_code']}, fb {IN_LOCK_START * 1e12:.0f} ps "
        f"late of the static offset {offset * 1e12:+.2f} ps, {IN_LOCK_CYCLES} cycles")
    started, pending = PENDING.pop(str(run["dir"]), (None, None))
    if pending is not None and started is fit:
        trimmed = pending.join()
    else:
        if pending is not None:
            pending.stop()
        trimmed = in_lock_trim(run, fit)
    result = closed_run(c, folder, fit, trimmed, offset + IN_LOCK_START, IN_LOCK_CYCLES + 1, None,
                        "in_lock")

    errors = result["errors"] - offset
    start, final = float(errors[0]), float(errors[-1])
    model_offset = float(np.mean(settled["model_errors"][-WINDOW:]))
    prediction, model_cpu = accounted(model.predict, fit, model_offset + start,
                                      float(result["offset_hz"]), IN_LOCK_CYCLES + 1)
    prediction = np.asarray(prediction, dtype=float) - model_offset
    if len(prediction) != IN_LOCK_CYCLES + 1 or not np.all(np.isfinite(prediction)):
        raise BenchError(f"model gave {len(prediction)} errors, expected {IN_LOCK_CYCLES + 1}")
    predicted = float(prediction[-1])
    counts_right = all(count == fit["ndiv"] for count in result["counts"])
    agrees = abs(final - predicted) <= IN_LOCK_TOLERANCE * abs(predicted)
    edges = result["edges"]
    power = waves.average_power(result["t"], result["v"]["isupply"], c["vdd"],
                                edges[-1 - WINDOW], edges[-1])

    # check that both sampling clocks run at N x 100 MHz
    for output in ("i_p", "q_p"):
        try:
            toggle = waves.check_toggle(result["t"], result["v"], output, c["vdd"], edges[0],
                                        edges[-1], fit["ndiv"] * F_REF / 2)
        except ValueError as failure:
            raise BenchError(f"in-lock run: {failure}") from None
        log(f"in-lock run: {output} swings {toggle['low']:.3f} to {toggle['high']:.3f} V with "
            f"{toggle['rises']} rising edges, {toggle['expected']:.1f} expected")
    log_trajectory(result["errors"], result["vctrl"], [p + offset for p in prediction])
    write_trajectory(folder, result["errors"], result["vctrl"], [p + offset for p in prediction])
    cpu = trimmed["cpu"] + result["cpu"] + model_cpu

    log(f"in-lock run: counts {result['counts']}, residual offset {result['offset_hz'] / 1e6:+.3f} MHz")
    log(f"in-lock run: error after {IN_LOCK_CYCLES} cycles {final * 1e12:+.2f} ps from a "
        f"{start * 1e12:+.2f} ps start, model {predicted * 1e12:+.2f} ps from its own offset "
        f"{model_offset * 1e12:+.2f} ps, {'within' if agrees else 'outside'} {IN_LOCK_TOLERANCE:.0%}")
    log(f"in-lock run: power {power * 1e3:.3f} mW, {cpu:.1f} s CPU in {folder}")
    return {
        "passed": int(counts_right and agrees),
        "counts": result["counts"],
        "errors": [float(error) for error in result["errors"]],
        "start_error": start,
        "final_error": final,
        "predicted_error": predicted,
        "prediction": [float(p) for p in prediction],
        "offset_hz": float(result["offset_hz"]),
        "power_mw": float(power * 1e3),
        "cpu_s": cpu,
        "folder": folder,
    }


def whole_run(run, fit):
    """The 40-cycle loop on transistors from fb 30 ps late, judged like the settling run."""
    c = run
    folder = subfolder(run, "whole")
    write_spiceinit(folder)
    log(f"whole run: band {fit['band']}, icp code {fit['icp_code']}, fb {SETTLING_START * 1e12:.0f} ps "
        f"late, {WHOLE_CYCLES} cycles, pe_clear in cycle {WHOLE_CLEAR_CYCLE}")
    trimmed = trim(c, folder, fit, filter_plate(c), varactor_bias(c))
    result = closed_run(c, folder, fit, trimmed, SETTLING_START, WHOLE_CYCLES, WHOLE_CLEAR_CYCLE,
                        "whole")
    t, v, edges = result["t"], result["v"], result["edges"]
    half = c["vdd"] / 2
    flags = waves.high_in_windows(t, v["pe_flag"], half, np.append(edges[-WINDOW:], t[-1]))
    conditions = waves.lock_conditions(result["errors"], result["counts"], int(fit["ndiv"]), flags)
    power = waves.average_power(t, v["isupply"], c["vdd"], edges[-WINDOW], t[-1])
    log_trajectory(result["errors"], result["vctrl"])
    write_trajectory(folder, result["errors"], result["vctrl"])
    cpu = trimmed["cpu"] + result["cpu"]
    log(f"whole run: static offset {conditions['offset'] * 1e12:+.2f} ps, last {WINDOW} within "
        f"+-{conditions['deviation'] * 1e12:.2f} ps, trend {conditions['trend'] * 1e12:+.3f} ps a cycle")
    log(f"whole run: counts {result['counts'][-WINDOW:]}, pe_flag by cycle {flags}")
    return {"locked": conditions["locked"], "conditions": conditions, "power_mw": float(power * 1e3),
            "errors": result["errors"], "cpu_s": cpu, "folder": folder}


def main():
    if sys.argv[1:] != ["whole"]:
        print("usage: python3 benches/loop.py whole", file=sys.stderr)
        sys.exit(2)
    try:
        run = sim.corner()
        Path(run["dir"]).mkdir(parents=True, exist_ok=True)
        fit = fitting.fit(run)
        result = whole_run(run, fit)
    except (BenchError, ValueError, OSError) as failure:
        print(f"loop: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)

    conditions = result["conditions"]
    print(f"locked = {result['locked']}")
    print(f"static_offset_ps = {conditions['offset'] * 1e12:.3f}")
    print(f"last_spread_ps = {conditions['deviation'] * 1e12:.3f}")
    print(f"last_trend_ps = {conditions['trend'] * 1e12:.4f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"band = {fit['band']}")
    print(f"icp_code = {fit['icp_code']}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
