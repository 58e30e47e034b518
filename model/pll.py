#!/usr/bin/env python3
"""Fitted behavioural loop benches"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import waves  # noqa: E402
from model import deck, linear, lock, sim  # noqa: E402
from model.fit import fit as fit_blocks  # noqa: E402
from model.sim import BenchError  # noqa: E402

STEP = 30e-12
STEP_CYCLES = 40
SHORT_CYCLES = 12
WINDOW = 8
LOCK_STOP = 10e-6


def log(message):
    sim.log(message, "pll")


def figure(name, value, digits=3):
    sim.say(f"{name} = {value:.{digits}f}")


def fitted(run, tuned=None, trims=True):
    """Fit the blocks, print the fitted figures and return the fit with its CPU seconds."""
    with sim.metered() as meter:
        fit = fit_blocks(run, tuned=tuned, trims=trims)
    log(f"fit: {meter.cpu:.1f} s CPU")
    figure("band", fit["band"], 0)
    figure("kvco_mhz_per_v", fit["kvco"] / 1e6, 2)
    figure("vlock_v", fit["vlock"], 4)
    figure("icp_code", fit["icp_code"], 0)
    figure("icp_ua", fit["icp"] * 1e6, 2)
    figure("pump_gain_ua", fit["pump_gain"] * 1e6, 2)
    figure("pump_offset_ps", fit["pump_offset"] * 1e12, 2)
    figure("r1_kohm", fit["r1"] / 1e3, 3)
    figure("c1_pf", fit["c1"] * 1e12, 3)
    figure("c2_pf", fit["c2"] * 1e12, 3)
    figure("varactor_pf", fit["varactor_c"] * 1e12, 3)
    figure("div_delay_ps", fit["div_delay"] * 1e12, 1)
    return fit, meter.cpu


def phase_step(run, fit, cycles, name):
    """The model deck from fb STEP late, with its trajectory and lock conditions."""
    result = deck.run(fit, STEP, 0.0, cycles, Path(run["dir"]) / name, name)
    for cycle, (error, level) in enumerate(zip(result["errors"], result["vctrl"])):
        log(f"{name} cycle {cycle:2d}: phase error {error * 1e12:+8.2f} ps, vctrl {level:.5f} V")
    window = min(WINDOW, cycles)
    conditions = waves.lock_conditions(result["errors"], result["counts"], fit["ndiv"],
                                       result["flags"], window=window)
    log(f"{name}: last {window} errors {conditions['offset'] * 1e12:+.2f} ps "
        f"+-{conditions['deviation'] * 1e12:.2f} ps, trend {conditions['trend'] * 1e12:+.3f} ps a cycle, "
        f"counts {result['counts'][-window:]}, lock-window flags {result['flags'][-window:]}, "
        f"locked {conditions['locked']}")
    return result, conditions


def cold_start(run, fit):
    """Time from the release of reset to lock in the model deck with the logic.
    A run that never locks gives its own length, which fails the row."""
    case = {"name": "cold_start", "stop": LOCK_STOP}
    result = lock.run(fit, case, Path(run["dir"]) / "cold_start")
    events = result["events"]
    rises = lock.rises(events, "lock")
    band = lock.bus(events, ("b3d", "b2d", "b1d", "b0d"), LOCK_STOP)
    code = lock.bus(events, ("icp1d", "icp0d"), LOCK_STOP)
    if len(rises) == 0:
        log(f"cold start: no lock within {LOCK_STOP * 1e6:.1f} us (band {band}, trim {code}); "
            "lock_time_us is given as the run's length")
        return LOCK_STOP - lock.RESET_RELEASE
    log(f"cold start: locked {(rises[0] - lock.RESET_RELEASE) * 1e6:.3f} us after reset at band {band}, "
        f"trim code {code}")
    return rises[0] - lock.RESET_RELEASE


def noise_model():
    """model/noise.py, or None while it is not there."""
    if not (ROOT / "model" / "noise.py").exists():
        log("model/noise.py is not built yet, so jitter_ps and flicker_corner_khz are not given")
        return None
    from model import noise
    return noise


def loop_gain(fit):
    """Bandwidth and phase margin of the linear loop at every band and trim code
    that the logic can reach, with every load on vctrl and the divider's delay."""
    # The pump's pulse gain, not its DC current, sets the loop gain.
    if not fit["trims"]:
        raise BenchError("the fit found no band and trim that the logic can reach")
    bandwidths, margins = [], []
    for trim in fit["trims"]:
        p = {**fit, **trim, "icp": trim["pump_gain"], "delay": fit["div_delay"]}
        bandwidth, margin = linear.crossover(p)
        log(f"linear loop at band {trim['band']}, code {trim['code']}: {abs(trim['kvco']) / 1e6:.1f} MHz/V "
            f"times {trim['pump_gain'] * 1e6:.1f} uA, {bandwidth / 1e6:.3f} MHz, {margin:.2f} deg "
            f"with {fit['div_delay'] * 1e9:.2f} ns of divider delay")
        bandwidths.append(bandwidth)
        margins.append(margin)
    alone = dict(icp=fit["pump_gain"], **{key: fit[key] for key in ("kvco", "r1", "c1", "c2", "ndiv")})
    bandwidth_alone, margin_alone = linear.crossover(alone)
    log(f"linear loop with the filter alone at the fit's trim: {bandwidth_alone / 1e6:.3f} MHz, "
        f"{margin_alone:.2f} deg")

    figure("bandwidth_mhz", min(bandwidths) / 1e6)
    figure("bandwidth_max_mhz", max(bandwidths) / 1e6)
    figure("phase_margin_deg", min(margins), 2)
    figure("filter_only_bandwidth_mhz", bandwidth_alone / 1e6)
    figure("filter_only_phase_margin_deg", margin_alone, 2)


def gain_bench(run):
    cpu_before = sim.cpu_seconds()
    fit, _ = fitted(run)
    loop_gain(fit)
    figure("cpu_s", sim.cpu_seconds() - cpu_before, 1)


def model_bench(run):
    cpu_before = sim.cpu_seconds()
    noise = noise_model()

    # The noise estimate's oscillator runs need only the band and vlock, so they
    # start while the fit goes on with the pump, detector and divider.
    early = []
    fit, fit_cpu = fitted(run, tuned=None if noise is None else
                          lambda known: early.append(noise.start_settle(run, known)))
    loop_gain(fit)

    # noise budget beside the model deck runs
    estimate = None if noise is None else sim.start(noise.estimate, run, fit, early[0] if early else None,
                                                    detached=True)
    try:
        # phase step in the model deck
        with sim.metered() as stepped:
            result, conditions = phase_step(run, fit, STEP_CYCLES, "model_step")
        figure("model_locked", conditions["locked"], 0)
        figure("model_final_error_ps", result["errors"][-1] * 1e12, 2)
        figure("model_offset_ps", conditions["offset"] * 1e12, 2)
        log(f"fit and model deck: {fit_cpu + stepped.cpu:.1f} s CPU")

        # lock from reset through the logic
        lock_time = cold_start(run, fit)
        figure("lock_time_us", lock_time * 1e6)
    finally:
        if estimate is not None:
            estimate.wait()

    if estimate is not None:
        budget = estimate.result()
        figure("jitter_ps", budget["jitter_ps"], 4)
        figure("flicker_corner_khz", budget["flicker_corner_khz"], 2)
    figure("cpu_s", sim.cpu_seconds() - cpu_before, 1)


def loop_bench(run):
    import loop

    cpu_before = sim.cpu_seconds()
    fit, _ = fitted(run, trims=False)
    _, short = phase_step(run, fit, SHORT_CYCLES, "model_short")
    log(f"short model step: locked {short['locked']} after {SHORT_CYCLES} cycles")

    settled = loop.settling_run(run, fit, deck)
    in_lock = loop.in_lock_run(run, fit, settled, deck)
    locked = int(settled["locked"] and in_lock["passed"])
    log(f"locked {locked}: settling run {settled['locked']}, in-lock run {in_lock['passed']}")
    log("step_error_pct is from the settling run, power_mw from the in-lock run")

    figure("locked", locked, 0)
    figure("settling_locked", settled["locked"], 0)
    figure("in_lock_passed", in_lock["passed"], 0)
    figure("step_error_pct", settled["step_error_pct"], 2)
    figure("settling_offset_ps", settled["static_offset"] * 1e12, 2)
    figure("in_lock_final_error_ps", in_lock["final_error"] * 1e12, 2)
    figure("in_lock_predicted_error_ps", in_lock["predicted_error"] * 1e12, 2)
    figure("power_mw", in_lock["power_mw"], 3)
    figure("settling_cpu_s", settled["cpu_s"], 1)
    figure("in_lock_cpu_s", in_lock["cpu_s"], 1)
    figure("cpu_s", sim.cpu_seconds() - cpu_before, 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "gain", "loop"))
    parser.add_argument("--nsel", type=int, choices=(0, 1),
                        help="N = 25 (0) or 26 (1), where the bench's rows set no nsel")
    args = parser.parse_args()
    try:
        run = sim.corner(args.nsel)
        Path(run["dir"]).mkdir(parents=True, exist_ok=True)
        log(f"bench {args.bench} at {run['name']} in {run['dir']}")
        if args.bench == "model":
            model_bench(run)
        elif args.bench == "gain":
            gain_bench(run)
        else:
            loop_bench(run)
    except (BenchError, ValueError, OSError, KeyError) as failure:
        print(f"pll: FAILED: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
