#!/usr/bin/env python3
"""The RTL duty-trim search (rtl/dcc_trim.sv in tb/dcc_search.sv, Icarus) against a
table of settled sensor decisions, for the dcc sign-off bench.

    from dcc_search import search
    figures = search(table, workdir)

table: {(chop, code): dec} for chop 0 and 1 and every signed code -63..63, the sensor's
settled decision in its own convention (chop 0: dec 1 = duty above 50 %; chop 1:
dec 1 = duty below 50 %); a dict of two 127-long lists {0: [...], 1: [...]} indexed by
code + 63 is taken too. search() writes the table into workdir, uses
build/rtl/dcc_search.vvp (rtl/build.sh builds it) when it is newer than its sources,
else compiles it there once, runs vvp and returns
    trim (7-bit int, {tsgn, t5..t0}), trim_signed, flip0, flip1, miss, trials,
    calib_cycles, calib_ns
Raises DccSearchError on a table that is not whole, on a failed compile or run, and on
any figure missing or unparsable.

    python3 tb/dcc_search.py --duty 42 --offset 0.3 [--step 0.188] [--margin N]
runs a linear sensor model (duty = duty + step * code, offset referred to duty) and
prints the figures.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "dcc_search.vvp")
SOURCES = [os.path.join(ROOT, "tb", "dcc_search.sv"), os.path.join(ROOT, "rtl", "dcc_trim.sv")]
CODES = range(-63, 64)
FIGURES = {
    "trim": re.compile(r"^trim = ([01]{7})$"),
    "trim_signed": re.compile(r"^trim_signed = (-?\d+)$"),
    "flip0": re.compile(r"^flip0 = (-?\d+)$"),
    "flip1": re.compile(r"^flip1 = (-?\d+)$"),
    "miss": re.compile(r"^miss = ([01])$"),
    "trials": re.compile(r"^trials = (\d+)$"),
    "calib_cycles": re.compile(r"^calib_cycles = (\d+)$"),
    "calib_ns": re.compile(r"^calib_ns = (\d+\.\d+)$"),
}
RUN_TIMEOUT_S = 60


class DccSearchError(RuntimeError):
    """The search could not be run or read."""


def _entries(table):
    """Every (chop, code, dec), checked whole and binary."""
    out = []
    for chop in (0, 1):
        for code in CODES:
            if (chop, code) in table:
                d = table[(chop, code)]
            elif chop in table:
                row = table[chop]
                if len(row) != len(CODES):
                    raise DccSearchError("chop %d row has %d entries, not %d"
                                         % (chop, len(row), len(CODES)))
                d = row[code + 63]
            else:
                raise DccSearchError("table: chop %d code %d missing" % (chop, code))
            if isinstance(d, bool):
                d = int(d)
            if d not in (0, 1):
                raise DccSearchError("table: chop %d code %d is %r, not 0 or 1"
                                     % (chop, code, d))
            out.append((chop, code, d))
    return out


def build(out=VVP):
    """The bench's object: rtl/build.sh's, or compiled here when older than its sources."""
    if os.path.isfile(out) and all(os.path.getmtime(out) >= os.path.getmtime(s)
                                   for s in SOURCES):
        return out
    os.makedirs(os.path.dirname(out), exist_ok=True)
    tmp = out + ".tmp%d" % os.getpid()
    r = subprocess.run(["iverilog", "-g2012", "-s", "dcc_search", "-o", tmp] + SOURCES,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise DccSearchError("iverilog failed:\n" + r.stdout + r.stderr)
    os.replace(tmp, out)
    return out


def parse(text):
    """The figures of one run; raises on an error line, a missing or garbled figure."""
    lines = [ln.strip() for ln in text.splitlines()]
    if any("ERROR" in ln or ln.startswith("FATAL") for ln in lines):
        raise DccSearchError("the search failed:\n" + text)
    if "dcc_search: done" not in lines:
        raise DccSearchError("the search did not finish:\n" + text)
    got = {}
    for name, pat in FIGURES.items():
        hits = [pat.match(ln) for ln in lines if ln.startswith(name + " =")]
        if len(hits) != 1 or hits[0] is None:
            raise DccSearchError("figure %s missing, repeated or unparsable:\n%s" % (name, text))
        v = hits[0].group(1)
        got[name] = int(v, 2) if name == "trim" else (float(v) if name == "calib_ns" else int(v))
    t = got["trim"]
    if (-(t & 63) if t & 64 else t & 63) != got["trim_signed"]:
        raise DccSearchError("trim %07d and trim_signed %d disagree" % (t, got["trim_signed"]))
    return got


def search(table, workdir, margin=None, vvp=None):
    """Run the RTL search on a table of settled decisions; returns its figures."""
    entries = _entries(table)
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    path = os.path.join(workdir, "dcc_table.txt")
    with open(path, "w") as f:
        f.write("# chop code dec (dccsense convention: chop 0 dec 1 = above 50 %, "
                "chop 1 dec 1 = below)\n")
        for c, s, d in entries:
            f.write("%d %d %d\n" % (c, s, d))
    return run_file(path, workdir, margin=margin, vvp=vvp)


def run_file(path, workdir, margin=None, vvp=None, timeout_cycles=None):
    """Run the bench on a table file as it stands (the bench checks it too)."""
    obj = os.path.abspath(vvp) if vvp else build()
    cmd = ["vvp", "-n", obj, "+table=" + os.path.abspath(path)]
    if margin is not None:
        cmd.append("+margin=%d" % margin)
    if timeout_cycles is not None:
        cmd.append("+timeout=%d" % timeout_cycles)
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise DccSearchError("vvp ran over %d s" % RUN_TIMEOUT_S) from e
    with open(os.path.join(workdir, "dcc_search.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise DccSearchError("vvp exited %d:\n%s%s" % (r.returncode, r.stdout, r.stderr))
    return parse(r.stdout)


def linear_table(duty, offset=0.0, step=0.188):
    """Decisions of a linear sensor: duty + step * code, the offset referred to duty."""
    tab = {}
    for s in CODES:
        d = duty + step * s - 50.0
        tab[(0, s)] = int(d + offset > 0.0)
        tab[(1, s)] = int(-d + offset > 0.0)
    return tab


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--duty", type=float, required=True)
    ap.add_argument("--offset", type=float, default=0.0)
    ap.add_argument("--step", type=float, default=0.188)
    ap.add_argument("--margin", type=int)
    ap.add_argument("--vvp")
    ap.add_argument("--dir")
    a = ap.parse_args()
    work = a.dir or tempfile.mkdtemp(prefix="dcc_search_")
    got = search(linear_table(a.duty, a.offset, a.step), work, margin=a.margin, vvp=a.vvp)
    for k, v in got.items():
        print("%s = %s" % (k, format(v, "07b") if k == "trim" else v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
