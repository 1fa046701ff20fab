#!/usr/bin/env python3
"""Figures of the logic's OpenROAD run, from the flow's own reports."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"(\w+) (setup|hold) worst slack (\S+) ns")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")
UNANNOTATED = re.compile(r"unannotated\s+(\d+)")
# the logic runs from the macro's supply, at the typical library's 1.2 V
TYPICAL_VDD = 1.2


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(text, corners=CORNERS):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"line {number} of the slack report is not a slack: {line!r}")
        corner, check, value = match.groups()
        if corner not in corners:
            raise ReportError(f"line {number} names corner {corner}, not one of {', '.join(corners)}")
        if (corner, check) in slacks:
            raise ReportError(f"{check} slack of corner {corner} is given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"line {number} has no number for its slack: {value!r}") from None
        # OpenSTA gives an unconstrained corner a slack of about 1e30
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise ReportError(f"{check} slack of corner {corner} is {value}: no constrained path")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"the slack report has no {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def route_violations(text):
    counts = [VIOLATION_LINE.search(line.strip()) for line in text.splitlines()]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    # the router reports after each iteration, so the last count is the final one
    if not counts[-1].isdigit():
        raise ReportError(f"the detailed router's last violation count is {counts[-1]!r}")
    return int(counts[-1])


def logic_power(text):
    """Total power in watts from OpenSTA's report_power, once every pin has its activity from the run."""
    unannotated = UNANNOTATED.findall(text)
    if not unannotated:
        raise ReportError("the power report has no activity annotation count")
    if int(unannotated[-1]):
        raise ReportError(f"{unannotated[-1]} pins have no activity from the gate-level run")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise ReportError(f"the power report has {len(totals)} total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise ReportError(f"the power report's total row is not numbers: {totals[0]}") from None
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise ReportError(f"the power report's total {total} is not the sum of its parts")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, help="per-corner slack report of the final stage")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--power", help="OpenSTA's power report of the routed logic at typical")
    args = parser.parse_args(argv)

    try:
        slacks = corner_slacks(read(args.slack))
        violations = route_violations(read(args.route_log))
        power = logic_power(read(args.power)) if args.power else None
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    if power is not None:
        print(f"logic_power_uw = {1e6 * power:.3f}")
        print(f"logic_current_ua = {1e6 * power / TYPICAL_VDD:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
