#!/usr/bin/env python3
"""Control logic bench around the fitted model"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import lock, sim  # noqa: E402
from model.fit import NOMINAL_ICP, choose_icp_code, fit as fit_blocks  # noqa: E402
from model.sim import BenchError  # noqa: E402

LOCK_LIMIT = 8e-6
COLD_STOP = 8.5e-6
SETTLED_CYCLES = 16
ORDER_GAP = 4e-9
REF_LOST_LIMIT = 16 * 5.5e-9 + 30e-9
PHASES = 8
LOW_REFERENCE = 175e6
HIGH_REFERENCE = 225e6
KICK = 2e-12

# register map
CTRL, BAND, STATUS, COUNT, TRIM = range(5)
ENABLE, NSEL, BAND_FORCE, ICP_FORCE, DCC_EN = (1 << bit for bit in range(5))
CTRL_RESET = ENABLE | NSEL | DCC_EN

BAND_BITS = ("b3d", "b2d", "b1d", "b0d")
ICP_BITS = ("icp1d", "icp0d")
READ_BITS = tuple(f"r{bit}" for bit in range(7, -1, -1))


def log(message):
    sim.log(message, "logic")


class Checks:
    """Pass and fail of every check, printed as they are made."""

    def __init__(self):
        self.failures = 0
        self.total = 0

    def __call__(self, case, name, passed, detail=""):
        self.total += 1
        if not passed:
            self.failures += 1
        log(f"{case}: {'pass' if passed else 'FAIL'} {name}{': ' + detail if detail else ''}")


# figures of a run

def first(times, after=0.0, before=np.inf):
    """First of `times` inside (after, before), or None."""
    inside = [time for time in times if after < time < before]
    return inside[0] if inside else None


def order_gaps(events, start=0.0):
    """Gaps (s) from each fall of out_en to the next rise of hold, and from each
    fall of hold to the next rise of out_en, after `start`. A missing partner
    gives a gap of -inf."""
    gaps = []
    for earlier, later in ((lock.falls(events, "out_en"), lock.rises(events, "hold")),
                           (lock.falls(events, "hold"), lock.rises(events, "out_en"))):
        for time in earlier[earlier > start]:
            partner = first(later, after=time - 1e-15)
            gaps.append(-np.inf if partner is None else partner - time)
    return gaps


def held_changes(events, names, start=0.0):
    """Changes of the given outputs after `start` made while hold was low or out_en high."""
    bad = []
    for name in names:
        times, levels = events[name]
        for time in times[times > start]:
            if lock.level(events, "hold", time) != "1" or lock.level(events, "out_en", time) != "0":
                bad.append((name, time))
    return bad


def settled_errors(events, before, cycles=SETTLED_CYCLES):
    """Phase errors (s) of fb against the reference over the last `cycles` reference edges before `before`."""
    reference = lock.rises(events, "refd")
    reference = reference[reference < before][-cycles:]
    if len(reference) < cycles:
        raise BenchError(f"only {len(reference)} reference edges before {before * 1e6:.3f} us")
    return waves.phase_errors(reference, lock.rises(events, "fbd"))


def expected_code(fit, band):
    """The trim code whose nominal current times the model's secant gain over
    vmid +- 0.1 V lies nearest the target product."""
    vmid = fit["vmid"]
    gain = (lock.band_frequency(fit, band, vmid - 0.1) - lock.band_frequency(fit, band, vmid + 0.1)) / 0.2
    return choose_icp_code(NOMINAL_ICP, gain), gain


# checks shared by the cases

def check_lock(checks, name, result, fit, after, limit, ndiv, until=np.inf):
    """Lock within `limit` of `after`, a settled phase before `until` (the next
    disturbance), the band nearest the target, a trim near the product and the
    output order. Returns the lock time."""
    events, case = result["events"], result["case"]
    locked_at = first(lock.rises(events, "lock"), after=after)
    checks(name, "lock", locked_at is not None and locked_at - after <= limit,
           "never" if locked_at is None else f"{(locked_at - after) * 1e6:.3f} us after {after * 1e6:.3f} us")
    if locked_at is None:
        return None

    end = min(first(lock.falls(events, "lock"), after=locked_at) or case["stop"], until, case["stop"])
    errors = settled_errors(events, end)
    worst = float(np.max(np.abs(errors)))
    checks(name, "settled phase", worst < lock.LOCK_WINDOW,
           f"worst of the last {SETTLED_CYCLES} errors before {end * 1e6:.3f} us is {worst * 1e12:.1f} ps")

    band = lock.bus(events, BAND_BITS, locked_at)
    target = ndiv * case["fref"]
    vmid = fit["vmid"]
    frequencies = [lock.band_frequency(fit, b, vmid) for b in range(16)]
    nearest = min(range(16), key=lambda b: abs(frequencies[b] - target))
    count_hz = ndiv * case["fref"] / lock.TARGET_COUNT
    slack = abs(frequencies[band] - target) - abs(frequencies[nearest] - target) if band is not None else np.inf
    checks(name, "nearest band", slack <= 2 * count_hz,
           f"band {band} at {frequencies[band] / 1e9:.4f} GHz for {target / 1e9:.4f} GHz, nearest {nearest}"
           if band is not None else "band unknown")

    code = lock.bus(events, ICP_BITS, locked_at)
    wanted, gain = expected_code(fit, band if band is not None else nearest)
    checks(name, "pump trim", code is not None and abs(code - wanted) <= 1,
           f"code {code}, nearest {wanted} for {gain / 1e6:.1f} MHz/V")

    gaps = order_gaps(events)
    checks(name, "out_en and hold order", all(gap >= ORDER_GAP for gap in gaps),
           f"gaps {', '.join(f'{gap * 1e9:.1f}' for gap in gaps)} ns")
    return locked_at


# cases

class Runs:
    """Lock cases, all started at once and read back in the order of their checks."""

    def __init__(self, fit, folder):
        self.fit = fit
        self.folder = folder
        self.jobs = {}

    def start(self, case):
        if case["name"] in self.jobs:
            raise BenchError(f"two cases are named {case['name']}")
        self.jobs[case["name"]] = sim.start(lock.run, self.fit, case, self.folder / case["name"])

    def result(self, name):
        return self.jobs[name].result()

    def wait(self):
        for job in self.jobs.values():
            job.wait()


def cold_case(name, stop=COLD_STOP, **extra):
    case = {"name": name, "stop": stop}
    case.update(extra)
    return case


def target_placement(fit, ndiv, placement):
    """Target on a band's count of 768, or midway between two bands, at N, and that band."""
    vmid = fit["vmid"]
    nominal = ndiv * lock.FREF
    frequencies = [lock.band_frequency(fit, b, vmid) for b in range(16)]
    band = min(range(15), key=lambda b: abs(frequencies[b] - nominal))
    if placement == "on_band":
        return frequencies[band], band
    return (frequencies[band] + frequencies[band + 1]) / 2, band


def target_case(fit, ndiv, placement):
    target, _ = target_placement(fit, ndiv, placement)
    writes = [] if ndiv == 26 else [(40e-9, CTRL, CTRL_RESET & ~NSEL)]
    return cold_case(f"n{ndiv}_{placement}", fref=target / ndiv, writes=writes)


def check_target(checks, runs, fit, ndiv, placement):
    target, band = target_placement(fit, ndiv, placement)
    name = f"n{ndiv}_{placement}"
    log(f"{name}: target {target / 1e9:.5f} GHz (reference {target / ndiv / 1e6:.4f} MHz), "
        f"band {band} at {lock.band_frequency(fit, band, fit['vmid']) / 1e9:.5f} GHz")
    result = runs.result(name)
    check_lock(checks, name, result, fit, lock.RESET_RELEASE, LOCK_LIMIT, ndiv)
    kept = lock.bus(result["events"], BAND_BITS, result["case"]["stop"])
    if placement == "on_band":
        checks(name, "band on the target", kept == band, f"band {kept}, target on band {band}")
    else:
        checks(name, "band beside the target", kept in (band, band + 1),
               f"band {kept}, target between {band} and {band + 1}")


def phase_cases():
    """Lock from starting phases spread over a reference period."""
    return [cold_case(f"phase_{index}", phase0=index / PHASES) for index in range(PHASES)]


def check_phases(checks, runs, fit):
    """One settling from every starting phase, with the window comparators
    ignored while the loop pulls in."""
    fired = 0
    for index in range(PHASES):
        name = f"phase_{index}"
        result = runs.result(name)
        events = result["events"]
        locked_at = check_lock(checks, name, result, fit, lock.RESET_RELEASE, LOCK_LIMIT, 26)
        settle = first(lock.falls(events, "presetd"), after=lock.RESET_RELEASE)
        if settle is None or locked_at is None:
            checks(name, "one settling", False, "preset never fell or no lock")
            continue
        band_changes = [t for bit in BAND_BITS for t in events[bit][0] if settle < t < locked_at]
        checks(name, "one settling", not band_changes and len(lock.falls(events, "presetd")) == 1,
               f"settling from {settle * 1e6:.3f} us, band changes {len(band_changes)}")
        window = [t for name_ in ("vc_lo", "vc_hi") for t in lock.rises(events, name_)
                  if settle < t < settle + 1.5e-6]
        fired += bool(window)
        log(f"{name}: vctrl {np.min(result['vctrl'][result['t'] > settle]):.3f} to "
            f"{np.max(result['vctrl'][result['t'] > settle]):.3f} V after preset, "
            f"comparators fired {len(window)} times in the first 1.5 us")
    checks("phases", "comparators fired inside the blanking", fired > 0,
           f"in {fired} of {PHASES} starting phases")


UNREACHABLE = (("unreachable_low", LOW_REFERENCE), ("unreachable_high", HIGH_REFERENCE))


def unreachable_cases():
    return [cold_case(name, fref=reference) for name, reference in UNREACHABLE]


def check_unreachable(checks, runs):
    """A reference that no band can reach sets cal_fail and holds the outputs."""
    for name, _ in UNREACHABLE:
        result = runs.result(name)
        events, stop = result["events"], result["case"]["stop"]
        failed = first(lock.rises(events, "cal_fail"))
        checks(name, "cal_fail", failed is not None and failed <= LOCK_LIMIT,
               "never" if failed is None else f"at {failed * 1e6:.3f} us")
        checks(name, "no lock", len(lock.rises(events, "lock")) == 0)
        checks(name, "outputs held", len(lock.rises(events, "out_en")) == 0
               and len(lock.falls(events, "hold")) == 0)
        checks(name, "pump parked", lock.level(events, "presetd", stop) == "1"
               and lock.level(events, "cp_end", stop) == "0")


REFERENCE_GAP = (7e-6, 8e-6)


def reference_stop_case():
    """Reference stopped while locked at N = 25 and restarted."""
    return cold_case("reference_stop", stop=17e-6, writes=[(40e-9, CTRL, CTRL_RESET & ~NSEL)],
                     ref_gaps=[REFERENCE_GAP], reads=[(16.5e-6, CTRL)])


def check_reference_stop(checks, runs, fit):
    name = "reference_stop"
    gap = REFERENCE_GAP
    result = runs.result(name)
    events = result["events"]
    check_lock(checks, name, result, fit, lock.RESET_RELEASE, LOCK_LIMIT, 25, until=gap[0])

    lost = first(lock.rises(events, "ref_lost"), after=gap[0])
    checks(name, "ref_lost", lost is not None and lost - gap[0] <= REF_LOST_LIMIT,
           "never" if lost is None else f"{(lost - gap[0]) * 1e9:.1f} ns after the reference stopped")
    checks(name, "lock falls", lock.level(events, "lock", gap[0] + REF_LOST_LIMIT + 20e-9) == "0"
           and lock.level(events, "cp_end", gap[0] + REF_LOST_LIMIT + 20e-9) == "0"
           and lock.level(events, "hold", gap[0] + REF_LOST_LIMIT + 20e-9) == "1")
    relocked = check_lock(checks, name + "_relock", result, fit, gap[1], LOCK_LIMIT, 25)
    checks(name, "nsel kept", all(level == "0" for time, level in zip(*events["nseld"]) if time > 1e-6),
           f"nsel levels {events['nseld'][1]}")
    checks(name, "lol set", lock.level(events, "lol", result["case"]["stop"]) == "1")
    ctrl = lock.bus(events, READ_BITS, 16.5e-6 + 50e-9)
    checks(name, "registers kept", ctrl == CTRL_RESET & ~NSEL,
           f"CTRL reads {ctrl if ctrl is None else hex(ctrl)}")
    if relocked is not None:
        log(f"{name}: relocked {(relocked - gap[1]) * 1e6:.3f} us after the reference returned")


LOSS_KICK, LOSS_CLEAR = 7e-6, 14.5e-6


def loss_of_lock_case():
    """A charge kick into vctrl while locked: loss of lock, relock, sticky lol."""
    return cold_case("loss_of_lock", stop=15.5e-6, kicks=[(LOSS_KICK, KICK)],
                     writes=[(LOSS_CLEAR, STATUS, 0x02)], reads=[(LOSS_CLEAR + 200e-9, STATUS)])


def check_loss_of_lock(checks, runs, fit):
    name = "loss_of_lock"
    kick, clear = LOSS_KICK, LOSS_CLEAR
    result = runs.result(name)
    events = result["events"]
    check_lock(checks, name, result, fit, lock.RESET_RELEASE, LOCK_LIMIT, 26, until=kick)
    lol = first(lock.rises(events, "lol"), after=kick)
    checks(name, "lol", lol is not None and lol - kick < 1e-6,
           "never" if lol is None else f"{(lol - kick) * 1e9:.0f} ns after the kick")
    checks(name, "lock falls", first(lock.falls(events, "lock"), after=kick) is not None)
    check_lock(checks, name + "_relock", result, fit, kick, LOCK_LIMIT, 26)
    checks(name, "lol sticky", lock.level(events, "lol", clear - 10e-9) == "1")
    checks(name, "lol cleared", lock.level(events, "lol", result["case"]["stop"]) == "0")


NSEL_AT, FORCE_AT = 7e-6, 14e-6


def forced_band(fit):
    """The band at N = 25 on its own and the next nearest, which the register case forces."""
    frequencies = [lock.band_frequency(fit, b, fit["vmid"]) for b in range(16)]
    target = 25 * lock.FREF
    order = sorted(range(16), key=lambda b: abs(frequencies[b] - target))
    return order[0], order[1], frequencies[order[1]] - target


def register_case(fit):
    """nsel and then the band written while locked."""
    _, forced, _ = forced_band(fit)
    return cold_case("register_writes", stop=20e-6,
                     writes=[(NSEL_AT, CTRL, CTRL_RESET & ~NSEL), (FORCE_AT - 100e-9, BAND, forced),
                             (FORCE_AT, CTRL, (CTRL_RESET & ~NSEL) | BAND_FORCE)])


def check_register(checks, runs, fit):
    name = "register_writes"
    own, forced, offset = forced_band(fit)
    log(f"{name}: N = 25 at band {own} on its own, then band {forced} forced, "
        f"{offset / 1e6:+.1f} MHz from the target at vmid")
    nsel_at, force_at = NSEL_AT, FORCE_AT
    result = runs.result(name)
    events = result["events"]
    check_lock(checks, name, result, fit, lock.RESET_RELEASE, LOCK_LIMIT, 26, until=nsel_at)
    check_lock(checks, name + "_nsel", result, fit, nsel_at, LOCK_LIMIT, 25, until=force_at)
    checks(name, "nsel applied", lock.level(events, "nseld", force_at) == "0")
    band = lock.bus(events, BAND_BITS, result["case"]["stop"])
    locked = first(lock.rises(events, "lock"), after=force_at)
    checks(name, "forced band", band == forced and locked is not None and locked - force_at < LOCK_LIMIT,
           f"band {band}, locked {'never' if locked is None else f'{(locked - force_at) * 1e6:.3f} us'} "
           "after the write")
    bad = held_changes(events, BAND_BITS + ("nseld",), start=lock.RESET_RELEASE + 1e-6)
    checks(name, "band and nsel change only while held", not bad,
           ", ".join(f"{signal} at {time * 1e6:.3f} us" for signal, time in bad))


TARGETS = [(ndiv, placement) for ndiv in (26, 25) for placement in ("on_band", "between_bands")]


def all_cases(fit):
    """Every case of the bench, in the order of its checks."""
    cases = [target_case(fit, ndiv, placement) for ndiv, placement in TARGETS]
    return (cases + phase_cases() + unreachable_cases()
            + [reference_stop_case(), loss_of_lock_case(), register_case(fit)])


def check_all(checks, runs, fit):
    for ndiv, placement in TARGETS:
        check_target(checks, runs, fit, ndiv, placement)
    check_phases(checks, runs, fit)
    check_unreachable(checks, runs)
    check_reference_stop(checks, runs, fit)
    check_loss_of_lock(checks, runs, fit)
    check_register(checks, runs, fit)


# reset test

def reset_test():
    """reset_unknown_outputs from the Icarus reset test."""
    result = subprocess.run(["bash", str(ROOT / "tb" / "reset.sh")], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    for line in text.splitlines():
        log(f"reset: {line}")
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError("the reset test failed or printed no reset_unknown_outputs")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nsel", type=int, choices=(0, 1), help="N = 25 (0) or 26 (1) of the fit")
    nsel = parser.parse_args().nsel
    try:
        run = sim.corner(nsel)
        folder = Path(run["dir"])
        folder.mkdir(parents=True, exist_ok=True)
        cpu_before = sim.cpu_seconds()
        unknown = reset_test()
        log(f"fitting the model at {run['name']}")
        fit = fit_blocks(run, trims=False)

        # run the cases a few at a time and check them in order
        cases = all_cases(fit)
        log(f"running {len(cases)} cases, {sim.PARALLEL_RUNS} at a time")
        runs = Runs(fit, folder)
        for case in cases:
            runs.start(case)
        checks = Checks()
        try:
            check_all(checks, runs, fit)
        finally:
            runs.wait()
        log(f"{checks.failures} of {checks.total} checks failed")
        sim.say(f"failures = {checks.failures}")
        sim.say(f"reset_unknown_outputs = {unknown}")
        sim.say(f"cpu_s = {sim.cpu_seconds() - cpu_before:.1f}")
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"logic: FAILED: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
