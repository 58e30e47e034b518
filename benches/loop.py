#!/usr/bin/env python3
"""Closed transistor loop from preset codes and a phase error."""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.sim import BenchError, corner, run_ngspice, write_spiceinit  # noqa: E402


def log(message):
    print(f"loop: {message}", flush=True)



F_REF = 200e6
T_REF = 1 / F_REF
PHASE_ERROR = 30e-12
CYCLES = 40
EDGE = 50e-12


def held_levels(c, band, nsel, cp_en_at=None):
    """Logic outputs held at their locked values; cp_en may rise once."""
    vdd = c["vdd"]
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(icp0=1, icp1=0, nsel=nsel, preset=0, ptap0=0, ptap1=0,
                  gate=0, clr=1, out_en=1, hold=0, dcc_en=1, pe_clear=0)
    lines = [f"v{net} {net} 0 {vdd * value:g}" for net, value in levels.items()]
    if cp_en_at is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl 0 0 {cp_en_at:.6g} 0 {cp_en_at + EDGE:.6g} {vdd:g}")
    return "\n".join(lines)


def includes(c):
    return (f".include {c['header']}\n.include {c['netlist']}\n"
            f".include {ROOT / 'spice/pll.sp'}\n")


# oscillator alone, for the band, the locking vctrl and its settled state

def vco_deck(c, band, vctrl, stop, preset, record):
    vdd = c["vdd"]
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))
    return f"""* oscillator sweep point
{includes(c)}
vdd vdd 0 {vdd:g}
vctrl vctrl 0 {vctrl:.6g}
{bits}
xbias ib_cp ib_dcc vcml vmid vmid_lo vmid_hi vdd 0 bias
xvco tankp tankn vctrl b0 b1 b2 b3 vdd 0 vco
xvcobuf tankp tankn prp prn clkp clkn vcml vdd 0 vcobuf
cw_prp prp 0 30f
cw_prn prn 0 30f
cw_clkp clkp 0 30f
cw_clkn clkn 0 30f
rload_cp ib_cp 0 20k
rload_dcc ib_dcc 0 50k
{initial_state(preset, "")}
.option method=trap
.control
{record}
.endc
.end
"""


def initial_state(preset, prefix):
    """.ic lines from a settled state, with a differential kick on the tank."""
    lines = [f"v({prefix}tankp)={preset['cm'] + 0.06:.5g} v({prefix}tankn)={preset['cm'] - 0.06:.5g}"]
    lines += [f"v({prefix}{node})={value:.5g}" for node, value in preset["nodes"].items()]
    return ".ic " + "\n+ ".join(lines)


def vco_frequency(c, band, vctrl, preset, stop=12e-9):
    record = f"save v(tankp) v(tankn)\ntran 4p {stop:.4g} 0 4p\nwrdata vco.dat v(tankp)-v(tankn)"
    run_ngspice(c["dir"], f"vco_b{band}_{vctrl:.3f}", vco_deck(c, band, vctrl, stop, preset, record))
    t, vectors = waves.read_wrdata(c["dir"] / "vco.dat", ["tank"])
    return waves.frequency(t, vectors["tank"], 0.0, t_from=stop / 2)


def settle(c, band, vctrl, preset, stop=30e-9):
    """Run the oscillator until its bias has settled and average every node
    over the last 2 ns, so that later runs start from that state."""
    record = (f"tran 4p {stop:.4g} {stop - 2e-9:.4g} 4p\nlinearize\n"
              "set wr_vecnames\nset wr_singlescale\nwrdata settled.txt all")
    run_ngspice(c["dir"], f"settle_b{band}_{vctrl:.3f}", vco_deck(c, band, vctrl, stop, preset, record))
    rows = [line.split() for line in (c["dir"] / "settled.txt").read_text().splitlines()]
    if len(rows) < 10 or any(len(row) != len(rows[0]) for row in rows):
        raise BenchError("settled state file is short or ragged")
    names = rows[0]
    values = [[float(x) for x in row] for row in rows[1:]]
    average = {name: sum(row[k] for row in values) / len(values) for k, name in enumerate(names)}
    nodes = {}
    for name, value in average.items():
        if not re.fullmatch(r"(xvco|xvcobuf)\.[\w.]+", name):
            continue
        # skip the coil's inner node and the kit's own inner nodes
        if ".xl." in name or name.split(".")[-1] in ("1", "dt"):
            continue
        nodes[name] = value
    tank = [row[names.index("tankp")] - row[names.index("tankn")] for row in values]
    times = [row[0] for row in values]
    frequency = waves.frequency(times, tank, 0.0)
    cm = (average["tankp"] + average["tankn"]) / 2
    log(f"settled state of band {band} at {vctrl:.4f} V: {frequency / 1e9:.5f} GHz, "
        f"{len(nodes)} nodes, tank at {cm:.4f} V")
    return {"cm": cm, "nodes": nodes}, frequency


def choose_band(c, target):
    """Binary search on the band code at vmid, then the nearer neighbour."""
    vmid = c["vdd"] / 2
    preset, _ = settle(c, 8, vmid, {"cm": vmid, "nodes": {}}, stop=60e-9)
    low, high = 0, 15
    seen = {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = vco_frequency(c, middle, vmid, preset)
        log(f"band {middle}: {seen[middle] / 1e9:.4f} GHz at vmid")
        if seen[middle] < target:
            low = middle + 1
        else:
            high = middle
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in seen:
            seen[band] = vco_frequency(c, band, vmid, preset)
            log(f"band {band}: {seen[band] / 1e9:.4f} GHz at vmid")
    band = min(seen, key=lambda b: abs(seen[b] - target))
    kvco = (vco_frequency(c, band, vmid + 0.1, preset)
            - vco_frequency(c, band, vmid - 0.1, preset)) / 0.2
    if kvco >= 0:
        raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V has the wrong sign")
    vlock = vmid + (target - seen[band]) / kvco
    log(f"band {band}, Kvco {kvco / 1e6:.1f} MHz/V, vctrl {vlock:.4f} V for {target / 1e9:.3f} GHz")
    return band, kvco, vlock, preset


# whole loop

def loop_deck(c, band, nsel, vlock, preset, ref_delay, cp_en_at, stop, name):
    vdd = c["vdd"]
    pins = ("ref i_p i_n q_p q_n clk100 fb pe_flag pe_clear vc_lo vc_hi b0 b1 b2 b3 icp0 icp1 "
            "nsel cp_en preset ptap0 ptap1 gate clr " + " ".join(f"c{k}" for k in range(11)) +
            " out_en hold dcc_en vdd 0")
    return f"""* narrow-quad closed loop
{includes(c)}
vdd vdd 0 {vdd:g}
vref src 0 pulse(0 {vdd:g} {ref_delay:.6g} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})
rref src ref 50
cpad ref 0 200f
{held_levels(c, band, nsel, cp_en_at)}
xpll {pins} pll
cload_ip i_p 0 30f
cload_in i_n 0 30f
cload_qp q_p 0 30f
cload_qn q_n 0 30f
cload_clk100 clk100 0 20f
cload_fb fb 0 10f
{initial_state(preset, "xpll.")}
+ v(xpll.vctrl)={vlock:.6g} v(xpll.xlf.n1)={vlock:.6g}
.option method=trap
.control
save v(xpll.refclk) v(fb) v(xpll.tankp) v(xpll.tankn) i(vdd) v(xpll.vctrl)
tran 4p {stop:.6g} 0 4p
wrdata {name}.dat v(xpll.refclk) v(fb) v(xpll.tankp)-v(xpll.tankn) i(vdd) v(xpll.vctrl)
.endc
.end
"""


def run_loop(c, band, nsel, vlock, preset, ref_delay, cp_en_at, stop, name):
    run_ngspice(c["dir"], name,
                loop_deck(c, band, nsel, vlock, preset, ref_delay, cp_en_at, stop, name))
    return waves.read_wrdata(c["dir"] / f"{name}.dat",
                             ["refclk", "fb", "tank", "isupply", "vctrl"])


def main():
    c = corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    n = 25 + c["nsel"]
    target = n * F_REF
    half = c["vdd"] / 2
    log(f"corner {c['name']}, N = {n}, target {target / 1e9:.3f} GHz")

    # preset band and vctrl from the oscillator
    band, kvco, vlock, preset = choose_band(c, target)

    # trim vctrl: the open loop sets the offset from the oscillator alone,
    # whose settled runs then find the vctrl that cancels it
    preset, f_alone = settle(c, band, vlock, preset)
    open_stop = 20e-9
    t, v = run_loop(c, band, c["nsel"], vlock, preset, 1e-9, None, open_stop, "open0")
    offset = waves.frequency(t, v["tank"], 0.0, t_from=open_stop - 8e-9) - f_alone
    log(f"open loop runs {offset / 1e6:+.2f} MHz from the oscillator alone")
    slope = kvco
    for attempt in range(4):
        error = target - offset - f_alone
        if abs(error) < 0.3e6:
            break
        v_next = vlock + error / slope
        preset, f_next = settle(c, band, v_next, preset)
        if abs(v_next - vlock) > 1e-4:
            slope = (f_next - f_alone) / (v_next - vlock)
        vlock, f_alone = v_next, f_next
    t, v = run_loop(c, band, c["nsel"], vlock, preset, 1e-9, None, open_stop, "open1")
    f_osc = waves.frequency(t, v["tank"], 0.0, t_from=open_stop - 8e-9)
    log(f"open loop at vctrl {vlock:.4f} V: {f_osc / 1e9:.5f} GHz")

    # align the reference 30 ps ahead of a steady fb edge
    fb_rises = waves.crossings(t, v["fb"], half, "rise")
    ref_rises = waves.crossings(t, v["refclk"], half, "rise")
    refbuf_delay = (ref_rises[0] - (1e-9 + EDGE / 2)) % T_REF
    period = n / f_osc
    start = None
    for k in range(2, len(fb_rises)):
        steady = all(abs(fb_rises[j] - fb_rises[j - 1] - period) < 0.01 * period
                     for j in (k - 1, k))
        if fb_rises[k] > 12e-9 and steady:
            start = fb_rises[k]
            break
    if start is None:
        raise BenchError("fb never settled open loop")
    ref_delay = (start - PHASE_ERROR - refbuf_delay - EDGE / 2) % T_REF
    cp_en_at = start - T_REF / 2
    stop = start + CYCLES * T_REF + 1e-9
    log(f"first compared fb edge {start * 1e9:.4f} ns, refbuf delay {refbuf_delay * 1e12:.1f} ps")

    # closed loop
    t, v = run_loop(c, band, c["nsel"], vlock, preset, ref_delay, cp_en_at, stop, "closed")
    ref_edges = [x for x in waves.crossings(t, v["refclk"], half, "rise") if x > start - 1e-9]
    fb_edges = waves.crossings(t, v["fb"], half, "rise")
    errors = waves.phase_errors(ref_edges, fb_edges)[:CYCLES]
    for cycle, error in enumerate(errors):
        log(f"cycle {cycle:2d}: phase error {error * 1e12:+8.2f} ps")
    if len(errors) < CYCLES:
        raise BenchError(f"only {len(errors)} compared cycles")
    counts = waves.count_cycles(waves.crossings(t, v["tank"], 0.0, "rise"),
                                [x for x in fb_edges if x > stop - 9 * T_REF])
    log(f"oscillator cycles per fb period, last cycles: {counts}")
    locked = waves.is_locked(errors) and all(count == n for count in counts)
    power = waves.average_power(t, v["isupply"], c["vdd"], stop - 8 * T_REF, stop - 1e-9)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"locked = {int(locked)}")
    print(f"first_phase_error_ps = {errors[0] * 1e12:.3f}")
    print(f"final_phase_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"loop: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
