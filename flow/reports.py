# Flow report figures

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RULE = re.compile(r"^={20,}$")
DASHES = re.compile(r"^-{20,}$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ACTIVITY = ("clk100 at 100 MHz, fb at 232.6 MHz (its 4.3 ns constraint), data inputs toggling "
            "0.1 times a clk100 cycle at half duty, propagated through the logic")


class ReportError(ValueError):
    pass


def sections(text, source):
    """{title: body lines} of a report whose sections open with a rule of '=', a title and a rule of '-'."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index].strip()):
            index += 1
            continue
        if index + 2 >= len(lines) or not DASHES.match(lines[index + 2].strip()):
            raise ReportError(f"{source}: a section at line {index + 1} has no title between its rules")
        title = lines[index + 1].strip()
        if title in found:
            raise ReportError(f"{source}: section '{title}' appears twice")
        end = index + 3
        while end < len(lines) and not RULE.match(lines[end].strip()):
            end += 1
        found[title] = lines[index + 3:end]
        index = end
    if not found:
        raise ReportError(f"{source}: no report sections")
    return found


def section(found, title, source):
    if title not in found:
        raise ReportError(f"{source}: section '{title}' is missing")
    return found[title]


def group_slacks(lines, source):
    """{path group: worst slack in ns} from a slack_only table."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 2 or rows[0].split() != ["Group", "Slack"] or not re.fullmatch(r"-+", rows[1]):
        raise ReportError(f"{source}: no slack table")
    slacks = {}
    for row in rows[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row)
        if not match:
            raise ReportError(f"{source}: unreadable slack row '{row}'")
        slacks[match[1]] = float(match[2])
    if not slacks:
        raise ReportError(f"{source}: no path group in the slack table")
    return slacks


def total_power(lines, source):
    """Total power in W from a report_power table."""
    rows = [line.strip() for line in lines if line.strip()]
    if not rows or rows[0].split()[:5] != ["Group", "Internal", "Switching", "Leakage", "Total"]:
        raise ReportError(f"{source}: no power table")
    totals = [row for row in rows if row.split()[0] == "Total"]
    if len(totals) != 1:
        raise ReportError(f"{source}: no single Total row")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%", totals[0])
    if not match:
        raise ReportError(f"{source}: unreadable Total row '{totals[0]}'")
    return float(match[4])


def corner_figures(text, source="corner report"):
    """{corner: (worst slack, check, group)} and {corner: power in W}."""
    found = sections(text, source)
    worst, power = {}, {}
    for corner in CORNERS:
        candidates = []
        for check in CHECKS:
            title = f"{corner} {check} slack"
            slacks = group_slacks(section(found, title, source), f"{source}, {title}")
            candidates += [(slack, check, group) for group, slack in slacks.items()]
        worst[corner] = min(candidates)
        title = f"{corner} power"
        power[corner] = total_power(section(found, title, source), f"{source}, {title}")
    return worst, power


def route_violations(text, source="route log"):
    """Violations left after the detailed router's last iteration."""
    if "Complete detail routing" not in text:
        raise ReportError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise ReportError(f"{source}: no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"{source}: unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


def design_size(text, source="final log"):
    """Cells without fill, and their area in um^2."""
    area = re.findall(rf"^Design area ({NUMBER}) um\^2 ", text, re.M)
    total = re.findall(r"^\s*Total\s+(\d+)\s+" + NUMBER + r"\s*$", text, re.M)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+" + NUMBER + r"\s*$", text, re.M)
    if not area or not total:
        raise ReportError(f"{source}: no design area or cell count")
    return int(total[-1]) - int(fill[-1] if fill else 0), float(area[-1])


def flow_time(logs):
    """Elapsed and CPU seconds summed over the stage logs."""
    elapsed = cpu = 0.0
    stages = 0
    for log in sorted(logs.glob("*.log")):
        for clock, user, system in re.findall(
                r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)",
                log.read_text(errors="replace")):
            parts = [float(part) for part in clock.split(":")]
            elapsed += sum(part * 60 ** power for power, part in enumerate(reversed(parts)))
            cpu += float(user) + float(system)
            stages += 1
    if not stages:
        raise ReportError(f"{logs}: no stage log gives its time")
    return elapsed, cpu


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def main():
    parser = argparse.ArgumentParser(description="Print the routed logic's figures from the flow's reports")
    parser.add_argument("reports", type=Path, help="the flow's reports folder")
    parser.add_argument("logs", type=Path, help="the flow's logs folder")
    arguments = parser.parse_args()
    try:
        worst, power = corner_figures(read(arguments.reports / "6_corners.rpt"), "6_corners.rpt")
        violations = route_violations(read(arguments.logs / "5_2_route.log"), "5_2_route.log")
        cells, area = design_size(read(arguments.logs / "6_report.log"), "6_report.log")
        elapsed, cpu = flow_time(arguments.logs)
    except (OSError, ReportError) as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    # Report the worst check at each corner
    for corner in CORNERS:
        slack, check, group = worst[corner]
        print(f"{corner} corner: worst {check} slack {slack:.4f} ns in path group {group}")
    print(f"design: {cells} cells, {area:.0f} um^2, flow {elapsed:.0f} s wall and {cpu:.0f} s CPU")
    print(f"power: larger of slow {1e3 * power['slow']:.3f} mW and fast {1e3 * power['fast']:.3f} mW, "
          f"with {ACTIVITY}")

    # Print the figures
    print(f"slack_slow_ns = {worst['slow'][0]:.4f}")
    print(f"slack_fast_ns = {worst['fast'][0]:.4f}")
    print(f"drc_violations = {violations}")
    print(f"power_mw = {1e3 * max(power.values()):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
