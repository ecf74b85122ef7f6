import pathlib
import re
import sys

FLOW_REPORTS = pathlib.Path("reports/ihp-sg13g2/krel_cal/base")
CORNERS = ("slow", "fast")

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1000.0

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"\s+srcs:.*")
BOX = re.compile(r"\s+bbox = \(\s*" + NUMBER + r",\s*" + NUMBER + r"\s*\) - \(\s*" + NUMBER
                 + r",\s*" + NUMBER + r"\s*\) on Layer \S+")
CORNER = re.compile(r"corner (\S+)")
SLACK = re.compile(r"worst slack (max|min) " + NUMBER)


# ROUTING REPORT
def route_violations(path):
    """Violations in a detailed router's report: one block of three lines for each."""
    lines = pathlib.Path(path).read_text().splitlines()
    count = 0
    expected = VIOLATION
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if not expected.fullmatch(line):
            raise ValueError(f"{path}:{number}: unexpected line: {line!r}")
        if expected is VIOLATION:
            count += 1
            expected = SOURCES
        elif expected is SOURCES:
            expected = BOX
        else:
            expected = VIOLATION
    if expected is not VIOLATION:
        raise ValueError(f"{path}: the last violation is cut short")
    return count


# TIMING REPORT
def worst_slack(path, corner):
    """Worst of setup and hold slack, in ns, from one corner's report."""
    found_corner = None
    slacks = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if match := CORNER.fullmatch(line):
            if found_corner is not None:
                raise ValueError(f"{path}:{number}: a second corner line")
            found_corner = match.group(1)
        elif match := SLACK.fullmatch(line):
            side, value = match.group(1), float(match.group(2))
            if side in slacks:
                raise ValueError(f"{path}:{number}: a second {side} slack")
            if abs(value) > LARGEST_SLACK_NS:
                raise ValueError(f"{path}:{number}: {side} slack {value} ns, no path timed")
            slacks[side] = value
        else:
            raise ValueError(f"{path}:{number}: unexpected line: {line!r}")
    if found_corner != corner:
        raise ValueError(f"{path}: corner {found_corner}, expected {corner}")
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"{path}: no {side} slack")
    return min(slacks.values())


# FIGURES
def figures(work):
    work = pathlib.Path(work)
    violations = max(route_violations(work / FLOW_REPORTS / "5_route_drc.rpt"),
                     route_violations(work / "route_final.rpt"))
    result = {"route_violations": violations}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = worst_slack(work / f"timing_{corner}.rpt", corner)
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
