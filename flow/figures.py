import argparse
import math
import re
import sys
from pathlib import Path

REPORT_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = .+ on Layer \S+|\s*")
TIMING_KEYS = ("unannotated_drivers", "setup_slack", "hold_slack")
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with the count in its log."""
    text = read(report, "detailed-route report")
    unread = [line for line in text.splitlines() if not REPORT_LINE.fullmatch(line)]
    if unread:
        raise FlowError(f"{report}: unread line {unread[0]!r}")
    counted = len(re.findall(r"(?m)^violation type: ", text))

    logged = re.findall(r"Number of violations = (\d+)\.", read(log, "detailed-route log"))
    if not logged:
        raise FlowError(f"{log}: the router logged no count of violations")
    if int(logged[-1]) != counted:
        raise FlowError(f"{report} holds {counted} violations and {log} ends at {logged[-1]}")
    return counted


def corner_slacks(log):
    """(setup, hold) worst slack in ns of one corner's timing log."""
    text = read(log, "timing log")
    complaints = [line for line in text.splitlines() if re.match(r"\s*(warning|error)\b", line, re.I)]
    if complaints:
        raise FlowError(f"{log}: {complaints[0].strip()}")

    values = {}
    for key in TIMING_KEYS:
        found = re.findall(rf"(?m)^{key} (.*)$", text)
        if len(found) != 1:
            raise FlowError(f"{log}: {key} printed {len(found)} times")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise FlowError(f"{log}: {key} reads {found[0]!r}") from None
        if not math.isfinite(values[key]) or abs(values[key]) > LARGEST_SLACK_NS:
            raise FlowError(f"{log}: {key} is {found[0]}, so no path was timed")

    if values["unannotated_drivers"] != 0:
        raise FlowError(f"{log}: {values['unannotated_drivers']:g} loaded drivers have no parasitics")
    return values["setup_slack"], values["hold_slack"]


def worst_slacks(logs):
    if not logs:
        raise FlowError("no timing logs")
    slacks = [corner_slacks(log) for log in logs]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of a routed chasp_ctrl")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--timing", nargs="+", required=True)
    options = parser.parse_args(arguments)
    try:
        setup, hold = worst_slacks(options.timing)
        violations = route_violations(options.drc, options.route_log)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
