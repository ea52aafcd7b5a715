import argparse
import re
import sys
from pathlib import Path

RULE = re.compile(r"^={20,}$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(r"^worst slack max (\S+)$")
CORNER = re.compile(r"^Corner: (\S+)$")
VIOLATION = re.compile(r"^\s*violation type: \S")
VIOLATION_DETAIL = re.compile(r"^\s*(srcs:|bbox = )")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
CLOCK = re.compile(r"^create_clock\b.*\s-period\s+(\S+)")
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


def sections(text, stage="finish"):
    """Each section of an ORFS metrics report by its title, the stage's name stripped."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            start = index + 3
            end = start
            while end < len(lines) and not RULE.match(lines[end].strip()):
                end += 1
            name = title[len(stage) + 1:] if title.startswith(stage + " ") else title
            found[name] = lines[start:end]
            index = end
        else:
            index += 1
    return found


def section(found, name):
    if name not in found:
        raise ValueError(f"the final report has no section '{name}'")
    return found[name]


def path_slacks(lines, name):
    """Slack and corner of every path in a report_checks section."""
    slacks = []
    corner = None
    for line in lines:
        match = CORNER.match(line.strip())
        if match:
            corner = match.group(1)
            continue
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ValueError(f"unreadable slack line in '{name}': {line.strip()}")
            if corner is None:
                raise ValueError(f"a path in '{name}' names no corner")
            slacks.append((float(match.group(1)), corner))
            corner = None
    if not slacks:
        raise ValueError(f"no timed path in '{name}'")
    return slacks


def report_corners(found):
    corners = []
    for line in section(found, "report_power"):
        match = re.match(r"^Corner: (\S+)$", line.strip())
        if match:
            corners.append(match.group(1))
    return corners


def timing(text, corners):
    """Worst setup and hold slack in ns, with the corner of each, from the finish report."""
    found = sections(text)

    timed = report_corners(found)
    if sorted(timed) != sorted(corners):
        raise ValueError(f"the final report times corners {timed or 'none'}, not {corners}")

    worst_lines = [line.strip() for line in section(found, "report_worst_slack") if line.strip()]
    match = WORST_SLACK.match(worst_lines[0]) if len(worst_lines) == 1 else None
    if not match:
        raise ValueError(f"unreadable report_worst_slack: {worst_lines}")
    try:
        worst = float(match.group(1))
    except ValueError:
        raise ValueError(f"unreadable worst slack '{match.group(1)}'") from None

    setup = min(path_slacks(section(found, "report_checks -path_delay max"), "report_checks -path_delay max"))
    hold = min(path_slacks(section(found, "report_checks -path_delay min"), "report_checks -path_delay min"))
    if abs(worst - setup[0]) > 0.005:
        raise ValueError(f"worst slack {worst} and worst setup path {setup[0]} disagree")
    for slack, corner in (setup, hold):
        if corner not in corners:
            raise ValueError(f"a worst path is timed at corner '{corner}', not one of {corners}")
    return setup, hold


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log's last count."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not VIOLATION_DETAIL.match(line) or count == 0:
            raise ValueError(f"unreadable line in the route DRC report: {line.strip()}")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ValueError("the route log gives no count of violations")
    if int(counts[-1]) != count:
        raise ValueError(f"the route DRC report lists {count} violations and the log {counts[-1]}")
    return count


def constraints(text):
    """Clock period in ns and the smallest early and late derate in percent, from the flow's final SDC."""
    periods = []
    derates = {}
    for line in text.splitlines():
        line = line.strip()
        match = CLOCK.match(line)
        if match:
            try:
                periods.append(float(match.group(1)))
            except ValueError:
                raise ValueError(f"unreadable clock period in: {line}") from None
            continue
        match = DERATE.match(line)
        if match:
            words = match.group(1).split()
            try:
                factor = float(words[-1])
            except (IndexError, ValueError):
                raise ValueError(f"unreadable derate in: {line}") from None
            options = set(words[:-1])
            sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
            kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
            if "-cell_check" in options and not kinds:
                continue
            for side in sides:
                margin = 100 * (1 - factor if side == "early" else factor - 1)
                for kind in kinds or ["cell_delay", "net_delay"]:
                    derates[side, kind] = min(margin, derates.get((side, kind), margin))
    if not periods:
        raise ValueError("the final SDC creates no clock")

    # a delay without a derate counts as none
    return max(periods), min(derates.get((side, kind), 0.0)
                             for side in ("early", "late") for kind in ("cell_delay", "net_delay"))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow",
                                     description="Slack, period, derate and route violations from a finished ORFS run.")
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--variant", default="base")
    parser.add_argument("--corners", required=True, help="the flow's CORNERS, comma-separated")
    args = parser.parse_args(argv)

    run = Path(args.platform) / args.design / args.variant
    reports = Path(args.work) / "reports" / run
    results = Path(args.work) / "results" / run
    logs = Path(args.work) / "logs" / run
    corners = [name for name in args.corners.split(",") if name]

    try:
        setup, hold = timing(read(reports / "6_finish.rpt"), corners)
        violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        period, derate = constraints(read(results / "6_final.sdc"))
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at {setup[1]}, worst hold at {hold[1]}", file=sys.stderr)
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"period_ns = {period:.4f}")
    print(f"derate_pct = {derate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
