"""Figures from the DWA logic's OpenROAD reports."""

import re

CORNERS = ("slow", "fast")


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack of each corner, and the worst of each over the corners, in ns."""
    found = {}
    for corner in corners:
        for kind in ("setup", "hold"):
            values = re.findall(rf"(?m)^corner {corner} {kind}_slack_ns (\S+)$", text)
            if len(values) != 1:
                raise RuntimeError(f"{len(values)} lines give the {kind} slack at {corner}, one expected")
            try:
                found[f"{kind}_slack_{corner}_ns"] = float(values[0])
            except ValueError:
                raise RuntimeError(f"unreadable {kind} slack at {corner}: {values[0]!r}") from None
    for kind in ("setup", "hold"):
        found[f"{kind}_slack_ns"] = min(found[f"{kind}_slack_{corner}_ns"] for corner in corners)
    return found


def count(text, pattern, what, last=False):
    """The integer of a line that the pattern matches: exactly one, or the last one."""
    values = re.findall(pattern, text, re.M)
    if not values or (len(values) > 1 and not last):
        raise RuntimeError(f"{len(values)} lines give {what}, {'some' if last else 'one'} expected")
    return int(values[-1])


def electrical_violations(text):
    """Slew, capacitance and fanout violations, as the corner report counts them."""
    return {name: count(text, rf"^max_{name}_violations (\d+)$", f"max_{name} violations")
            for name in ("slew", "capacitance", "fanout")}


def route_violations(log, drc_report):
    """Routing DRC and antenna violations from the detailed router's log and DRC report."""
    drc = count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "the router's violations", last=True)
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    return {
        "drc": max(drc, listed),
        "antenna_nets": count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna nets", last=True),
        "antenna_pins": count(log, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", "antenna pins", last=True),
    }
