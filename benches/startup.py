#!/usr/bin/env python3
"""Deck start-up bench"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, sim  # noqa: E402
from model.sim import BenchError  # noqa: E402

ANALYSES = ("op", "dc", "tran", "ac", "noise", "tf", "pz", "sens", "disto", "sp")
POINT_STEP = "1p"
POINT_STOP = "5p"
RAMP_STEP = "10p"
RESULTS = "startup.json"

# The fit's first oscillator point is band 8 at vmid, and the stand-in pump code
# and varactor loads of the detector deck carry no DC current.
FIRST_BAND = 8
DETECTOR_CODE = 1
DETECTOR_LOADS = {"varactor_r": 2e3, "varactor_c": 1e-12}

NUMBER = re.compile(r"(?i)[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*")
CAUSE = re.compile(r"(?i)trouble with node|timestep too small|stepping failed|singular|"
                   r"aborted|^\s*(error|fatal)")


def log(message):
    sim.log(message, "startup")


# deck rewriting

def split_deck(text):
    """Circuit lines and .control lines of a deck, without .end."""
    circuit, control = [], None
    inside = False
    for line in text.splitlines():
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            if control is not None:
                raise BenchError("the deck has more than one .control block")
            inside, control = True, []
        elif word == ".endc":
            if not inside:
                raise BenchError(".endc without .control")
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    if control is None:
        raise BenchError("the deck has no .control block")
    if inside:
        raise BenchError("the .control block has no .endc")
    for line in circuit:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word.startswith(".") and word[1:] in ANALYSES:
            raise BenchError(f"analysis outside .control: {line.strip()}")
    return circuit, control


def first_analysis(control):
    """Words of the first analysis line of a .control block."""
    for line in control:
        words = line.split()
        if words and words[0].lower() in ANALYSES:
            return [words[0].lower()] + words[1:]
    raise BenchError("the .control block runs no analysis")


def supply_ramp(circuit):
    """End time of a supply (a source from vdd to ground) that ramps from zero, or None."""
    for line in sim.joined_lines("\n".join(circuit[1:])):
        words = line.split("$")[0].replace("(", " ").replace(")", " ").split()
        if len(words) < 4 or words[0][0].lower() != "v" or words[1].lower() != "vdd" or words[2] != "0":
            continue
        shape = [word.lower() for word in words[3:]]
        if "pwl" not in shape:
            return None
        points = words[3 + shape.index("pwl") + 1:]
        if len(points) < 4 or len(points) % 2 or points[:2] != ["0", "0"]:
            return None
        return points[-2].strip("{}")
    return None


def startup_deck(text, includes=""):
    """The deck's circuit with its first analysis cut to the start, and the check
    that judges the run: an op for an op, dc or small-signal analysis, a
    transient of a few points for a transient, or the whole supply ramp for a
    deck whose transient ramps its supply from zero."""
    circuit, control = split_deck(text)
    analysis = first_analysis(control)
    if not circuit:
        raise BenchError("the deck has no title line")
    lines = [circuit[0]] + ([includes] if includes else []) + circuit[1:]
    if analysis[0] != "tran":
        lines += [".control", "op", "echo startup_plot = $curplot", ".endc", ".end"]
        return "\n".join(lines) + "\n", {"analysis": "op"}
    ramp = supply_ramp(circuit)
    if ramp is None:
        run = f"tran {POINT_STEP} {POINT_STOP} 0 {POINT_STEP}"
        stop = f"let startup_stop = {POINT_STOP}"
        kind = "tran"
    else:
        step = analysis[1] if len(analysis) > 1 and NUMBER.fullmatch(analysis[1]) else RAMP_STEP
        lines.append(f".csparam startup_ramp_end={{{ramp}}}")
        run = f"tran {step} $&startup_ramp_end"
        stop = "let startup_stop = startup_ramp_end"
        kind = "ramp"
    lines += [".control", run, "echo startup_plot = $curplot",
              "let startup_end = vecmax(time)", "echo startup_end = $&startup_end",
              stop, "echo startup_stop = $&startup_stop", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"analysis": kind}


# judging a run

def failure_cause(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if CAUSE.search(line) and "no such vector" not in line and "startup_" not in line \
                and line not in lines:
            lines.append(line)
    return "; ".join(lines[:6]) or "no ngspice message"


def judge(text, code, check):
    """None when the run shows its operating point, else the cause of its failure."""
    plot = re.search(r"^startup_plot = (\S+)", text, re.MULTILINE)
    if code != 0 or sim.FAILURE.search(text) or plot is None:
        return failure_cause(text)
    wanted = "op" if check["analysis"] == "op" else "tran"
    if not plot.group(1).startswith(wanted):
        return f"no {wanted} plot ({plot.group(1)}): {failure_cause(text)}"
    if wanted == "tran":
        values = {}
        for name in ("end", "stop"):
            found = re.search(rf"^startup_{name} = (\S+)", text, re.MULTILINE)
            try:
                values[name] = float(found.group(1))
            except (AttributeError, ValueError):
                return f"no startup_{name} in the log: {failure_cause(text)}"
        if not values["stop"] > 0:
            return f"the transient's end {values['stop']} is not a positive time"
        if values["end"] < values["stop"] * (1 - 1e-6):
            return (f"the transient stopped at {values['end']:.4g} s of {values['stop']:.4g} s: "
                    f"{failure_cause(text)}")
    return None


def run_deck(folder, name, deck, check):
    folder.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    code, stdout, stderr, cpu, _ = sim.run_child(["ngspice", "-b", f"{name}.sp"], cwd=folder)
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    cause = judge(text, code, check)
    log(f"{name}: {check['analysis']}, {'started' if cause is None else 'FAILED'}, {cpu:.1f} s CPU")
    if cause is not None:
        log(f"{name}: {cause}")
    return cause


# decks of the IP

def block_decks(c):
    includes = f".include {c['header']}\n.include {c['netlist']}"
    paths = sorted((ROOT / "benches").glob("*.sp"))
    if not paths:
        raise BenchError("no block decks under benches/")
    for path in paths:
        try:
            deck, check = startup_deck(path.read_text(), includes)
        except BenchError as failure:
            raise BenchError(f"{path.relative_to(ROOT)}: {failure}") from None
        yield path.stem, deck, check


def settled_state(c, folder):
    """The state that the fit's first oscillator point ends in, which presets its later decks."""
    folder.mkdir(parents=True, exist_ok=True)
    sim.write_spiceinit(folder)
    vmid = c["vdd"] / 2
    _, _, state = fit.oscillator_point(c, folder, FIRST_BAND, vmid, None, fit.FIRST_SETTLE)
    return state


def fit_decks(c, folder):
    """The fit's decks as it first builds them at a corner, each with its check.
    The decks that the fit presets from a settled oscillator come with the
    reason in place of a deck when no settled state could be had."""
    vmid = c["vdd"] / 2
    decks = {
        "fit_oscillator": fit.point_deck(c, FIRST_BAND, vmid, None, fit.FIRST_SETTLE),
        "fit_pump": fit.pump_deck(c, vmid),
        "fit_admittance": fit.admittance_deck(c, FIRST_BAND, vmid),
        "fit_detector": fit.detector_deck(c, vmid, DETECTOR_CODE, DETECTOR_LOADS, 1e-9),
    }
    for name, deck in decks.items():
        yield name, *startup_deck(deck)

    # preset the later decks from the first point's end
    log(f"fit: settling band {FIRST_BAND} at {vmid:.4f} V for the preset decks")
    try:
        state = settled_state(c, folder / "fit_settle")
    except BenchError as failure:
        reason = f"no settled oscillator state: {failure}"
        yield "fit_oscillator_preset", None, reason
        yield "fit_divider", None, reason
        return
    yield "fit_oscillator_preset", *startup_deck(
        fit.point_deck(c, FIRST_BAND, vmid + fit.SPAN, state, fit.POINT_STOP))
    yield "fit_divider", *startup_deck(fit.divider_deck(c, FIRST_BAND, vmid, state, c["nsel"]))


# bench

def bench(nsel):
    c = sim.corner(nsel)
    folder = Path(c["dir"])
    log(f"corner {c['name']}, {c['vdd']:g} V, {c['temp']:g} C")
    results = {}

    def record(name, deck, check):
        if deck is None:
            results[name] = check
            log(f"{name}: FAILED: {check}")
        else:
            results[name] = run_deck(folder / name, name, deck, check)

    for name, deck, check in block_decks(c):
        record(name, deck, check)
    for name, deck, check in fit_decks(c, folder):
        record(name, deck, check)

    failures = {name: cause for name, cause in results.items() if cause is not None}
    (folder / RESULTS).write_text(json.dumps({"corner": c["name"], "decks": results}, indent=2) + "\n")
    for name, cause in results.items():
        sim.say(f"start_{name} = {0 if cause else 1}")
    sim.say(f"start_failures = {len(failures)}")


# failure table

def table(folder, corners):
    """Failures by deck and corner of a make startup run, and their count."""
    found = {}
    for path in Path(folder).glob(f"*/**/{RESULTS}"):
        result = json.loads(path.read_text())
        found[result["corner"]] = result["decks"]
    rows = []
    for corner in corners:
        if corner not in found:
            rows.append(("(every deck)", corner, "the bench left no results"))
            continue
        rows += [(name, corner, cause) for name, cause in found[corner].items() if cause is not None]
    runs = sum(len(decks) for decks in found.values())
    print(f"startup: {len(corners)} corners, {runs} deck runs, {len(rows)} failures")
    if rows:
        print("| deck | corner | cause |")
        print("|---|---|---|")
        for deck, corner, cause in sorted(rows):
            print(f"| {deck} | {corner} | {cause} |")
    return len(rows)


def main():
    parser = argparse.ArgumentParser(description="start every deck of the IP at the corner")
    parser.add_argument("--nsel", type=int, help="N = 25 + nsel for the fit's decks")
    parser.add_argument("--table", metavar="FOLDER", help="print the failures of a make startup run")
    parser.add_argument("corners", nargs="*", help="the corners that the run should hold (--table)")
    args = parser.parse_args()
    try:
        if args.table:
            sys.exit(1 if table(args.table, args.corners) else 0)
        bench(args.nsel)
    except (BenchError, OSError, ValueError) as failure:
        print(f"startup: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
