#!/usr/bin/env python3
"""Figures of the flow bench, read from the OpenROAD logs that flow/run.sh leaves."""

import re
import sys
from itertools import product
from pathlib import Path

LIBRARY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
DERATED = {"-cell_delay": "cell_delay", "-net_delay": "net_delay", "-cell_check": "cell_check"}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def check_log(text, name):
    bad = re.findall(r"^(?:\[ERROR.*|Error.*|\[WARNING STA-.*)$", text, re.M)
    if bad:
        raise ReportError(f"{name}: {bad[0]}")


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    check_log(text, f"timing_{corner}.log")
    if one(r"^corner (\S+)$", text, "corner") != corner:
        raise ReportError(f"timing_{corner}.log was run for another corner")
    libraries = re.findall(r"^library (\S+)$", text, re.M)
    if libraries != [LIBRARY[corner]]:
        raise ReportError(f"timing_{corner}.log loaded {libraries}, not {LIBRARY[corner]} alone")
    setup = float(one(rf"^worst slack max {NUMBER}$", text, "setup slack"))
    hold = float(one(rf"^worst slack min {NUMBER}$", text, "hold slack"))
    return setup, hold


def derate_pct(sdc):
    """Smallest early and late derate (%) on cell and net delays, from write_sdc's output."""
    factors = {}
    specific = []
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        objects = []
        if "[" in line:
            head, tail = line.split("[", 1)
            words = head.split()[1:]
            objects = [tail]
        try:
            value = float(words[-1])
        except (IndexError, ValueError):
            raise ReportError(f"unparsed derate line: {line}") from None
        flags = words[:-1]
        unknown = set(flags) - set(DERATED) - {"-early", "-late", "-rise", "-fall", "-clock", "-data"}
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        if unknown or len(sides) != 1:
            raise ReportError(f"unparsed derate line: {line}")
        kinds = [DERATED[f] for f in flags if f in DERATED] or ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in flags] or ["rise", "fall"]
        for key in product(kinds, paths, edges, sides):
            if objects:
                specific.append((key, value))
            else:
                factors[key] = value

    def margin(key, value):
        return (1.0 - value if key[3] == "early" else value - 1.0) * 100.0

    needed = product(("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall"), ("early", "late"))
    margins = [margin(key, factors.get(key, 1.0)) for key in needed]
    margins += [margin(key, value) for key, value in specific if key[0] != "cell_check"]
    return min(margins)


def route_violations(log, drc):
    """DRC markers, antenna violations and open nets of the routed layout."""
    check_log(log, "routed.log")
    markers = len(re.findall(r"^violation type:", drc, re.M))
    if drc.strip() and not markers:
        raise ReportError("drc.rpt holds no violation lines that could be read")
    antenna = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, "antenna violations"))
    unrouted = int(one(r"^unrouted_nets (\d+)$", log, "unrouted nets"))
    partial = int(one(r"^Found (\d+) partially unannotated drivers\.$", log, "partially annotated drivers"))
    return markers, antenna, unrouted + partial


def figures(folder):
    folder = Path(folder)
    values = {}
    derates = []
    for corner in ("slow", "fast"):
        setup, hold = corner_slacks(read(folder / f"timing_{corner}.log"), corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate_pct(read(folder / f"constraints_{corner}.sdc")))
    values["derate_pct"] = min(derates)
    markers, antenna, opens = route_violations(read(folder / "routed.log"), read(folder / "drc.rpt"))
    values["route_violations"] = markers + antenna + opens
    return values, (markers, antenna, opens)


def main(argv):
    if len(argv) != 2:
        print("usage: report.py CHECKS_FOLDER", file=sys.stderr)
        return 2
    try:
        values, (markers, antenna, opens) = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"routing: {markers} DRC markers, {antenna} antenna violations, {opens} open nets")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
