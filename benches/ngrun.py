#!/usr/bin/env python3
"""Run one Roatix bench deck in ngspice, in a run folder of its own.

A deck in benches/ is a plain ngspice deck that includes, by relative name:
  header.spice  the corner's models, temperature and vdd (from signoff's
                $SIGNOFF_HEADER, or a given file while designing)
  cells.spice   the circuits (signoff's $SIGNOFF_NETLIST, or circuits/*.sp)
  params.spice  .param lines that the caller sets (may be empty)
and may reach project files through the link `root` (root/benches/fixtures/...).
It prints its figures as 'name = number'. This runner fails when ngspice
reports an error, when a figure that the caller expects is missing or not a
number, or when ngspice exits non-zero; it never returns a partial result as
a pass.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                    "libs.tech", "ngspice", "osdi")
# The kit's compiled device models; PSP for the MOS devices, r3_cmc for rppd.
OSDI_FILES = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b")
# Lines where ngspice says that a run or a measure went wrong.
ERROR = re.compile(r"(^Error|^ERROR|error:|Error on line|failed|"
                   r"timestep too small|singular matrix|"
                   r"simulation\(s\) aborted|Unable to find definition)",
                   re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that did not give what the bench needs."""


def _write(path, text):
    with open(path, "w") as f:
        f.write(text)


def prepare(rundir, deck, header=None, cells=None, params=None, extra=None,
            files=None):
    """Lay out a run folder: deck, header, cells, params, .spiceinit, root,
    and any further files (name -> text) that the deck includes."""
    os.makedirs(rundir, exist_ok=True)
    for name, text in (files or {}).items():
        _write(os.path.join(rundir, name), text)
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise BenchError("no corner header: set SIGNOFF_HEADER or pass --header")
    shutil.copyfile(header, os.path.join(rundir, "header.spice"))
    if cells is None:
        net = os.environ.get("SIGNOFF_NETLIST")
        cells = [net] if net else sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))
    text = []
    for c in cells:
        if not os.path.isfile(c):
            raise BenchError("missing cell file " + c)
        with open(c) as f:
            text.append(f.read())
    _write(os.path.join(rundir, "cells.spice"), "\n".join(text) + "\n")
    plines = ["* parameters set by the caller"]
    for k, v in (params or {}).items():
        plines.append(".param %s=%s" % (k, v))
    _write(os.path.join(rundir, "params.spice"), "\n".join(plines) + "\n")
    init = ["* written by benches/ngrun.py: the kit's OSDI models, one thread"]
    init += ["osdi '%s'" % os.path.join(OSDI, f) for f in OSDI_FILES]
    init += extra or []
    init += ["set num_threads=1"]
    _write(os.path.join(rundir, ".spiceinit"), "\n".join(init) + "\n")
    link = os.path.join(rundir, "root")
    if os.path.islink(link) or os.path.exists(link):
        os.remove(link)
    os.symlink(ROOT, link)
    dst = os.path.join(rundir, "deck.sp")
    if os.path.abspath(deck) != os.path.abspath(dst):
        shutil.copyfile(deck, dst)
    return dst


def parse(log_text):
    """Figures printed as 'name = number'; the last value of a name wins."""
    figs = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError("garbled figure line: " + line.strip())
    return figs


def stats(log_text):
    """Transient time points and analysis seconds from ngspice's rusage."""
    pts = re.findall(r"Transient timepoints\s*=\s*(\d+)", log_text)
    secs = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    if not pts or not secs:
        return None
    n, s = int(pts[-1]), float(secs[-1])
    return {"points": n, "seconds": s, "ms_per_step": 1e3 * s / max(n, 1)}


def run(deck, rundir, expect=(), header=None, cells=None, params=None,
        extra_init=None, allow_errors=(), files=None):
    """Run a deck; return (figures, stats). Raise BenchError on any failure."""
    path = prepare(rundir, deck, header, cells, params, extra_init, files)
    proc = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=rundir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout
    _write(os.path.join(rundir, "deck.log"), log)
    bad = [l for l in log.splitlines() if ERROR.search(l)
           and not any(a in l for a in allow_errors)]
    if proc.returncode != 0 or bad:
        raise BenchError("%s: ngspice exit %d; %s (log %s)" % (
            os.path.basename(deck), proc.returncode,
            "; ".join(bad[:3]) or "no error line", os.path.join(rundir, "deck.log")))
    figs = parse(log)
    missing = [e for e in expect if e not in figs]
    if missing:
        raise BenchError("%s: figures not printed: %s (log %s)" % (
            os.path.basename(deck), ", ".join(missing), os.path.join(rundir, "deck.log")))
    return figs, stats(log)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    ap.add_argument("--dir", help="run folder (default build/run/DECKNAME)")
    ap.add_argument("-p", action="append", default=[], help="NAME=VALUE parameter")
    ap.add_argument("--expect", action="append", default=[], help="figure that must be printed")
    a = ap.parse_args()
    params = dict(p.split("=", 1) for p in a.p)
    rundir = a.dir or os.path.join(ROOT, "build", "run",
                                   os.path.splitext(os.path.basename(a.deck))[0])
    try:
        figs, st = run(a.deck, rundir, a.expect, header=a.header, params=params)
    except BenchError as e:
        print("bench error:", e, file=sys.stderr)
        return 1
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    if st:
        print("ms_per_step = %.4g" % st["ms_per_step"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
