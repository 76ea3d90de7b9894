import argparse
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(text):
    """The detailed router's count after its last iteration."""
    count = None
    count_line = done_line = -1
    for number, line in enumerate(text.splitlines()):
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match or not match.group(1).isdigit():
                raise ReportError(f"unparsed violation count: {line.strip()}")
            count = int(match.group(1))
            count_line = number
        elif ROUTE_DONE.match(line):
            done_line = number
    if count is None:
        raise ReportError("no violation count in the routing log")

    # an antenna repair reruns the router, and a run cut short leaves no completion line
    if done_line < count_line:
        raise ReportError("the detailed router did not complete after its last count")
    return count


def worst_slack(text, check):
    mentions = [line for line in text.splitlines() if line.startswith("worst slack")]
    if len(mentions) != 1:
        raise ReportError(f"expected one worst slack line, found {len(mentions)}")
    match = WORST_SLACK.match(mentions[0])
    if not match:
        raise ReportError(f"unparsed slack line: {mentions[0].strip()}")
    if match.group(1) != check:
        raise ReportError(f"slack is for {match.group(1)} paths, expected {check}")
    try:
        value = float(match.group(2))
    except ValueError as error:
        raise ReportError(f"slack is not a number: {match.group(2)}") from error

    # OpenSTA reports an infinite slack when no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"slack {match.group(2)} means no constrained path")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the control logic's flow run")
    parser.add_argument("route_log", help="log of the detailed routing step")
    parser.add_argument("setup_log", help="timing at the slow corner alone")
    parser.add_argument("hold_log", help="timing at the fast corner alone")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(args.route_log))
        setup = worst_slack(read_text(args.setup_log), "max")
        hold = worst_slack(read_text(args.hold_log), "min")
    except ReportError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
