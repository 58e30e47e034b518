"""Behavioural loop with the control logic"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import sim  # noqa: E402
from model.sim import BenchError  # noqa: E402

RTL = ROOT / "rtl" / "pll_ctrl.sv"
COSIM_TROUBLE = re.compile(r"time is behind vtime|time reversal|in the past|impossible delay")
FREF = 200e6
TARGET_COUNT = 768

# The fb and prescaler edges are driven through 5 ps, so the step control
# shortens the step around each of them. The step limit only has to resolve
# the 2.4 GHz prescaler pulses, which the counter must never miss.
MAX_STEP = 80e-12
SAMPLE_STEP = 1e-9
EDGE_WIDTH = 0.03
OUTPUT_C = 0.1e-12

# XSPICE takes 1 ps for any shorter delay
GATE_DELAY = 1e-12
RESET_DELAY = 1e-12
SOURCE_EDGE = 0.1e-12
SOURCE_FALL = 1e-9
PUMP_EDGE = 20e-12
BRIDGE_EDGE = 20e-12
COUNTER_DELAY = 5e-12

# d_cosim can't undo a call. When the logic answers sooner than its output
# delay before the end of a step, d_cosim shortens the step, and the solver may
# cut it again to a time before the logic's, which makes Icarus run backwards.
# The output delay is therefore longer than the step limit. The logic's events
# are also kept away from the fast edges at each reference edge: clk100 follows
# the reference by 1 ns, the asynchronous inputs reach the logic half a
# reference period late, and the count reaches it only once the gate is shut.
LOGIC_DELAY = 100e-12
CLOCK_DELAY = 1e-9
INPUT_DELAY = 2.5e-9

# The detector's latch flags a leading pulse 55 to 95 ps wider than the
# trailing one over corners, so the model flags from the narrowest.
LOCK_WINDOW = 55e-12
PRESET_ON = 100.0
COMPARATOR_MARGIN = 0.35
TAP_STEP = 0.1
RESET_RELEASE = 20e-9
KICK_WIDTH = 20e-9

INPUTS = (["clk100", "rst_n", "fbl", "pe_flagl", "vc_lol", "vc_hil"]
          + [f"cl{bit}" for bit in range(10, -1, -1)]
          + [f"a{bit}" for bit in range(2, -1, -1)]
          + [f"w{bit}" for bit in range(7, -1, -1)] + ["we"])
OUTPUTS = ([f"b{bit}d" for bit in range(3, -1, -1)] + ["icp1d", "icp0d", "nseld", "cp_end", "presetd",
                                                          "ptap1d", "ptap0d", "gate", "clr", "pe_clear",
                                                          "out_en", "hold", "dcc_en", "lock", "lol",
                                                          "cal_fail", "ref_lost"]
           + [f"r{bit}" for bit in range(7, -1, -1)])
RECORDED = ("refd", "fbd", "clk100", "rst_n", "upd", "dnd", "pe_flag", "vc_lo", "vc_hi", "gate", "clr",
            "pe_clear", "out_en", "hold", "lock", "lol", "cal_fail", "ref_lost", "presetd", "cp_end",
            "nseld", "icp1d", "icp0d", "ptap1d", "ptap0d", "b3d", "b2d", "b1d", "b0d", "we",
            "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0")
COUNT_BITS = tuple(f"c{bit}" for bit in range(10, -1, -1))


def log(message):
    sim.log(message, "lock")


# oscillator and pump

def band_frequency(fit, band, vctrl):
    """Oscillator frequency of the model at a band and vctrl, as nq_vco_bands gives it."""
    a0, a1, a2 = fit["vco_poly"]
    dv = vctrl - fit["vmid"]
    tuning = 1 / (a0 + a1 * dv + a2 * dv * dv) ** 2 - 1 / a0 ** 2
    return 1 / math.sqrt(fit["band_alpha"] + fit["band_beta"] * band + tuning)


def pump_gains(fit):
    """Pulse gain of each trim code, the fitted code's gain scaled by the DC currents."""
    currents = {int(code): sum(pair) / 2 for code, pair in fit["icp_currents"].items()}
    if sorted(currents) != [0, 1, 2, 3]:
        raise BenchError("the fit lacks the pump current of a trim code")
    reference = currents[int(fit["icp_code"])]
    return [fit["pump_gain"] * currents[code] / reference for code in range(4)]


# stimulus

def snap(case, time, fraction):
    """The first time at or after `time` that lies `fraction` of a reference
    period after a reference edge."""
    period = 1 / case["fref"]
    k = math.ceil((time - case["first_edge"]) / period - fraction)
    return case["first_edge"] + (k + fraction) * period


def port_windows(case):
    """(start, stop, addr, data) of each register access, data None for a read.
    A write window opens halfway through a reference period and lasts two, so it
    holds exactly one clk100 rising edge whatever the divider's phase. A read sets
    the address alone and leaves it there."""
    period = 1 / case["fref"]
    windows = []
    accesses = [(time, addr, data) for time, addr, data in case.get("writes", [])]
    accesses += [(time, addr, None) for time, addr in case.get("reads", [])]
    for time, addr, data in sorted(accesses, key=lambda access: access[0]):
        if not 0 <= addr < 8 or not (data is None or 0 <= data < 256):
            raise BenchError(f"register access {addr}, {data} is out of range")
        start = snap(case, time, 0.5)
        windows.append((start, start + 2 * period, addr, data))
    for (_, stop, _, _), (start, _, _, _) in zip(windows, windows[1:]):
        if start < stop + period:
            raise BenchError("register accesses overlap")
    return windows


def pwl(levels, vdd, edge=BRIDGE_EDGE):
    """PWL text from (time, 0 or 1) steps, starting at the first level."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return " ".join(f"{time:.12g} {vdd * level:g}" for time, level in points)


def stimulus_lines(case, vdd):
    """Sources of reset, reference gate and register port, each through an
    adc_bridge, and the charge kicks into vctrl."""
    bits = {"rst_n": [(0.0, 0), (case.get("reset_release", RESET_RELEASE), 1)],
            "refon": [(0.0, 1)], "we": [(0.0, 0)]}
    period = 1 / case["fref"]
    for off, on in case.get("ref_gaps", []):
        # cut and restore the reference while it is low, so that no short pulse
        # reaches the detector or the divider
        bits["refon"] += [(snap(case, off, 0.75), 0), (snap(case, on, 0.75), 1)]
    for name in [f"a{bit}" for bit in range(3)] + [f"w{bit}" for bit in range(8)]:
        bits[name] = [(0.0, 0)]
    for start, stop, addr, data in port_windows(case):
        for bit in range(3):
            bits[f"a{bit}"].append((start - period / 4, (addr >> bit) & 1))
        if data is None:
            continue
        bits["we"] += [(start, 1), (stop, 0)]
        for bit in range(8):
            bits[f"w{bit}"].append((start - period / 4, (data >> bit) & 1))
    lines = [f"v{name}_src {name}_src 0 pwl({pwl(levels, vdd)})" for name, levels in bits.items()]
    names = list(bits)
    lines.append(f"astim [{' '.join(n + '_src' for n in names)}] [{' '.join(names)}] stimulus_bridge")
    lines.append(f".model stimulus_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
                 f"rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})")
    points = ["0 0"]
    for time, charge in case.get("kicks", []):
        current = charge / KICK_WIDTH
        points.append(f"{time:.12g} 0 {time + BRIDGE_EDGE:.12g} {current:.6g} "
                      f"{time + KICK_WIDTH:.12g} {current:.6g} {time + KICK_WIDTH + BRIDGE_EDGE:.12g} 0")
    lines.append(f"ikick 0 vctrl pwl({' '.join(points)})")
    return "\n".join(lines)


# deck

def deck_text(fit, case, logic):
    """The model deck with the logic compiled at `logic` (an Icarus vvp file)."""
    vdd, fref = fit["vdd"], case["fref"]
    period = 1 / fref
    a0, a1, a2 = fit["vco_poly"]
    gains = pump_gains(fit)
    source_edge = case["first_edge"] - fit["refbuf_delay"]
    if not LOGIC_DELAY > MAX_STEP:
        raise BenchError("the logic's output delay must exceed the step limit")
    up_delay = fit["pfd_delay_dn"] - fit["pump_offset"]
    reset_gate = fit["pfd_reset"] - RESET_DELAY - GATE_DELAY
    for label, value in (("reset gate", reset_gate), ("up", up_delay - GATE_DELAY),
                         ("dn", fit["pfd_delay_dn"] - GATE_DELAY), ("reference", fit["refbuf_delay"])):
        if not value > 0:
            raise BenchError(f"the fitted {label} delay leaves {value * 1e12:.2f} ps for the deck")
    gain = (f"{gains[0]:.6g}*(1-v(icp0))*(1-v(icp1)) + {gains[1]:.6g}*v(icp0)*(1-v(icp1))"
            f" + {gains[2]:.6g}*(1-v(icp0))*v(icp1) + {gains[3]:.6g}*v(icp0)*v(icp1)")

    return f"""* {case['name']}: behavioural loop with the control logic at {fit['corner']}

* reference, gated for the stopped-reference cases, and clk100
vref source 0 pulse(0 {vdd:g} {source_edge - SOURCE_EDGE / 2:.12g} {SOURCE_EDGE:g} {SOURCE_FALL:g}
+ {period / 2 - SOURCE_EDGE:.12g} {period:.12g})
aref [source] [refraw] reference_bridge
.model reference_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g}
+ rise_delay={fit['refbuf_delay']:.6g} fall_delay={fit['refbuf_delay']:.6g})
{stimulus_lines(case, vdd)}
arefgate [refraw refon] refd gate_and
ahalf one refd null null clk100 null halver
.model halver d_tff(clk_delay={CLOCK_DELAY - GATE_DELAY:g} set_delay={RESET_DELAY:g} reset_delay={RESET_DELAY:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)
aone one high
.model high d_pullup(load=0)
.model gate_and d_and(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
.model gate_or d_or(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
.model gate_inv d_inverter(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})

* oscillator with its band bank and feedback divider
* The logic counts only while preset holds vctrl, so the prescaler output is
* drawn only then.
nosc vgate b0 b1 b2 b3 nsel preset fb presc phase nq_vco_bands_fit
.model nq_vco_bands_fit nq_vco_bands alpha={fit['band_alpha']:.9g} beta={fit['band_beta']:.9g}
+ a0={a0:.12g} a1={a1:.12g} a2={a2:.12g} vmid={fit['vmid']:.6g} fref={fref:.9g} phase0={case['phase0']:.6g}
+ div_delay={fit['div_delay']:.6g} width={EDGE_WIDTH:g} vdd={vdd:g} cout={OUTPUT_C:g}
afb [fb presc] [fbd prescd] divider_bridge
.model divider_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})

* tri-state detector, fb on the up side
{detector_lines(fit, up_delay, reset_gate)}

* lock-window latch
* A pulse still alone LOCK_WINDOW after it rose sets the flag, which holds
* until the logic clears it.
aupwait upd upwait window
adnwait dnd dnwait window
.model window d_buffer(rise_delay={LOCK_WINDOW:g} fall_delay={GATE_DELAY:g})
aupset [upwait upd ~dnd] upset gate_and
adnset [dnwait dnd ~upd] dnset gate_and
aset [upset dnset] flagset gate_or
aflag one flagset null pe_clear pe_flag null flag_flop
.model flag_flop d_dff(clk_delay={GATE_DELAY:g} set_delay={RESET_DELAY:g} reset_delay={RESET_DELAY:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)

* pump at the pulse gain of the trim code in use
aswitch [upd dnd] [up dn] switch_bridge
.model switch_bridge dac_bridge(out_low=0 out_high=1 t_rise={PUMP_EDGE:g} t_fall={PUMP_EDGE:g})
bpump 0 vctrl i = ({gain}) * (v(up) - v(dn)) * v(cp_en)

* filter with preset, pump and wire capacitance, varactor path
nfilter vctrl preset tap nq_filter_preset_fit
.model nq_filter_preset_fit nq_filter_preset r1={fit['r1']:.6g} c1={fit['c1']:.6g} c2={fit['c2']:.6g}
+ ron={PRESET_ON:g} vdd=1
btap tap 0 v = {fit['vmid']:.6g} + {TAP_STEP:g} * (v(ptap1) - v(ptap0))
cnode vctrl 0 {fit['c_node']:.6g}
rvaractor vctrl vgate {fit['varactor_r']:.6g}
cvaractor vgate 0 {fit['varactor_c']:.6g}

* window comparators
acmp [vctrl] [vc_above] comparator
.model comparator adc_bridge(in_low={COMPARATOR_MARGIN:g} in_high={COMPARATOR_MARGIN:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
acmphi [vctrl] [vc_hi] comparator_hi
.model comparator_hi adc_bridge(in_low={vdd - COMPARATOR_MARGIN:g} in_high={vdd - COMPARATOR_MARGIN:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
alo vc_above vc_lo gate_inv

* frequency counter, gate latched while the prescaler output is low
agatel gate ~prescd null null gatel null gate_latch
.model gate_latch d_dlatch(data_delay={GATE_DELAY:g} enable_delay={GATE_DELAY:g} set_delay={RESET_DELAY:g}
+ reset_delay={RESET_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)
acount_clk [prescd gatel] tick gate_and
{counter_lines()}

* control logic
ainfb fbd fbl logic_input
ainflag pe_flag pe_flagl logic_input
ainlo vc_lo vc_lol logic_input
ainhi vc_hi vc_hil logic_input
.model logic_input d_buffer(rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g})
{count_latch_lines()}
alogic [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{logic}"] delay={LOGIC_DELAY:g}
alevels [b3d b2d b1d b0d nseld icp1d icp0d cp_end presetd ptap1d ptap0d]
+ [b3 b2 b1 b0 nsel icp1 icp0 cp_en preset ptap1 ptap0] levels
.model levels dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g})

* Gear integration, because trap rang on the fb node between its edges and the
* step collapsed at an fb edge once the logic's events were forced in.
.option method=gear
.control
save v(vctrl) v(phase)
tran {SAMPLE_STEP:g} {case['stop']:.12g} 0 {MAX_STEP:g}
eprvcd {' '.join(RECORDED + COUNT_BITS)} > {case['name']}.vcd
linearize v(vctrl) v(phase)
set wr_singlescale
wrdata {case['name']}.txt v(vctrl) v(phase)
.endc
.end
"""


def detector_lines(fit, up_delay, reset_gate):
    """Flip-flops and reset gate of the tri-state detector with the fitted
    delays, fb (fbd) on the up side and the reference (refd) on the down side."""
    return f"""aup one fbd null reset upd upbd up_flop
adn one refd null reset dnd dnbd dn_flop
.model up_flop d_dff(clk_delay={up_delay - GATE_DELAY:.6g} set_delay={RESET_DELAY:g}
+ reset_delay={RESET_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)
.model dn_flop d_dff(clk_delay={fit['pfd_delay_dn'] - GATE_DELAY:.6g} set_delay={RESET_DELAY:g}
+ reset_delay={RESET_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)
aand [upd dnd] reset reset_gate
.model reset_gate d_and(rise_delay={reset_gate:.6g} fall_delay={reset_gate:.6g})"""


def counter_lines():
    """11-bit ripple counter with clear, each stage clocked by the one before."""
    lines = [f".model counter_stage d_tff(clk_delay={COUNTER_DELAY:g} set_delay={RESET_DELAY:g}"
             f" reset_delay={RESET_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)"]
    clock = "tick"
    for bit in range(11):
        lines.append(f"acount{bit} one {clock} null clr c{bit} cb{bit} counter_stage")
        clock = f"cb{bit}"
    return "\n".join(lines)


def count_latch_lines():
    """Latches that pass the count to the logic only while the gate is shut."""
    lines = [f".model count_latch d_dlatch(data_delay={GATE_DELAY:g} enable_delay={GATE_DELAY:g}"
             f" set_delay={RESET_DELAY:g} reset_delay={RESET_DELAY:g} rise_delay={GATE_DELAY:g}"
             f" fall_delay={GATE_DELAY:g} ic=0)"]
    for bit in range(11):
        lines.append(f"acountl{bit} c{bit} ~gatel null null cl{bit} null count_latch")
    return "\n".join(lines)


# runs

def compile_logic(folder, source=None):
    """Compile the logic for d_cosim into folder and return the vvp file's name."""
    source = Path(source or RTL)
    if not source.exists():
        raise BenchError(f"missing {source}")
    target = Path(folder) / "pll_ctrl.vvp"
    code, stdout, stderr, _, _ = sim.run_child(["iverilog", "-g2012", "-o", str(target), str(source)])
    if code != 0 or not target.exists():
        raise BenchError(f"iverilog failed on {source}: {(stdout + stderr).strip()}")
    return target.name


def defaults(case):
    """A case with the reference, start phase and first edge filled in."""
    full = {"fref": FREF, "phase0": 0.0, "first_edge": 3e-9}
    full.update(case)
    for key in ("name", "stop"):
        if key not in full:
            raise BenchError(f"case lacks {key}")
    return full


def run(fit, case, folder, source=None):
    """Run one case of the model deck with the logic (rtl/pll_ctrl.sv unless
    `source` names another), and return its events ({signal: (times, levels)})
    and vctrl and the fb excess phase sampled each ns."""
    case = defaults(case)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [sim.compile_osdi(ROOT / "model" / source, folder, logger=log)
            for source in ("vco_bands.va", "filter_preset.va")]
    sim.write_spiceinit(folder, osdi=osdi)
    logic = compile_logic(folder, source)
    text = sim.run_ngspice(folder, case["name"], deck_text(fit, case, logic), logger=log)
    # a logic that ran backwards may have seen an edge twice
    if COSIM_TROUBLE.search(text):
        raise BenchError(f"the logic and the analog solver fell out of step in {case['name']} "
                         f"(see {folder / (case['name'] + '.log')})")
    events = read_events(folder / f"{case['name']}.vcd", RECORDED + COUNT_BITS)
    t, vectors = waves.read_wrdata(folder / f"{case['name']}.txt", ["vctrl", "phase"])
    return {"case": case, "events": events, "t": t, "vctrl": vectors["vctrl"], "phase": vectors["phase"]}


# events

def read_events(path, names):
    """{name: (times, levels)} of one-bit signals in a VCD file, the levels as
    '0', '1' or 'x', starting with the value at time zero."""
    text = Path(path).read_text()
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise ValueError(f"{path}: no $enddefinitions")
    tokens = header.split()
    scale = None
    codes = {}
    for index, token in enumerate(tokens):
        if token == "$timescale":
            unit = "".join(tokens[index + 1:index + 3]).replace("$end", "")
            number = "".join(ch for ch in unit if ch.isdigit())
            factor = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            if not number or unit[len(number):] not in factor:
                raise ValueError(f"{path}: unreadable timescale {unit!r}")
            scale = int(number) * factor[unit[len(number):]]
        if token == "$var":
            codes[tokens[index + 3]] = tokens[index + 4]
    if scale is None:
        raise ValueError(f"{path}: no timescale")
    missing = set(names) - set(codes.values())
    if missing:
        raise ValueError(f"{path}: no signal {', '.join(sorted(missing))}")
    changes = {name: ([], []) for name in names}
    now = 0.0
    for token in body.split():
        if token.startswith("#"):
            try:
                now = int(token[1:]) * scale
            except ValueError:
                raise ValueError(f"{path}: unreadable time {token!r}") from None
        elif token[0] in "01xzXZ" and token[1:] in codes:
            name = codes[token[1:]]
            if name in changes:
                level = token[0] if token[0] in "01" else "x"
                times, levels = changes[name]
                if times and times[-1] == now:
                    levels[-1] = level
                elif not levels or levels[-1] != level:
                    times.append(now)
                    levels.append(level)
        elif token.startswith("$") or token in codes:
            continue
        else:
            raise ValueError(f"{path}: unexpected token {token!r}")
    for name, (times, _) in changes.items():
        if not times or times[0] != 0.0:
            raise ValueError(f"{path}: {name} has no value at time zero")
    return {name: (np.asarray(times), levels) for name, (times, levels) in changes.items()}


def level(events, name, time):
    """Level of a signal just after `time`."""
    times, levels = events[name]
    return levels[int(np.searchsorted(times, time, side="right")) - 1]


def bus(events, names, time):
    """Integer value of a bus (names MSB first) just after `time`, None if any bit is unknown."""
    value = 0
    for name in names:
        bit = level(events, name, time)
        if bit not in "01":
            return None
        value = 2 * value + int(bit)
    return value


def rises(events, name):
    """Times at which a signal goes from 0 to 1."""
    times, levels = events[name]
    return np.array([times[i] for i in range(1, len(levels)) if levels[i] == "1" and levels[i - 1] == "0"])


def falls(events, name):
    times, levels = events[name]
    return np.array([times[i] for i in range(1, len(levels)) if levels[i] == "0" and levels[i - 1] == "1"])
