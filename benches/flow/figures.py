# ==========================================================================================
# figures.py: slack and routing figures from the flow's reports
# ==========================================================================================
import re

NS_PER = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
CHECKS = ("setup", "hold")

UNIT_LINE      = re.compile(r"^time_unit\s+(\d+(?:\.\d+)?)?\s*([fpnu]s)$")
SLACK_LINE     = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)$")
VIOLATION_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$", re.M)
ROUTE_DONE     = re.compile(r"Complete detail routing", re.M)


class FlowError(RuntimeError):
    """A flow report is missing, incomplete or unreadable."""


def time_unit_ns(text):
    units = [UNIT_LINE.match(line.strip()) for line in text.splitlines()
             if line.strip().startswith("time_unit")]
    if len(units) != 1 or units[0] is None:
        raise FlowError("the slack report needs exactly one readable time_unit line")
    scale, suffix = units[0].groups()
    return float(scale or 1) * NS_PER[suffix]


def corner_slacks(text, corners):
    """Slack in ns for each check and corner, from the report that figures.tcl writes."""
    unit = time_unit_ns(text)
    slacks = {check: {} for check in CHECKS}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("time_unit"):
            continue
        found = SLACK_LINE.match(line)
        if found is None:
            raise FlowError(f"unreadable line in the slack report: {line!r}")
        check, corner, value = found.groups()
        if check not in slacks or corner not in corners:
            raise FlowError(f"unexpected check or corner in the slack report: {line!r}")
        if corner in slacks[check]:
            raise FlowError(f"{check} slack at {corner} given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack is not a number: {line!r}") from None
        # OpenSTA gives a huge value where no path is constrained
        if abs(number) * unit > 1e6:
            raise FlowError(f"no constrained path for {check} at {corner}: {line!r}")
        slacks[check][corner] = number * unit

    for check in CHECKS:
        missing = [corner for corner in corners if corner not in slacks[check]]
        if missing:
            raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """The least slack of each check over the corners, with the corner that gave it."""
    return {check: min(((value, corner) for corner, value in by_corner.items()),
                       key=lambda pair: pair[0])
            for check, by_corner in slacks.items()}


def route_violations(log_text):
    """Violations left by the last detailed-routing pass in the route log."""
    if not ROUTE_DONE.search(log_text):
        raise FlowError("detailed routing did not complete in the route log")
    counts = VIOLATION_LINE.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])
