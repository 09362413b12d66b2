"""Roatix plots: DCO tuning curves and lock transient, as small PNG files."""

import argparse
import math
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)

DPI = 90
FIGSIZE = (6.4, 4.0)
TUNING_COLUMNS = ("band", "fine", "f_ghz")
LOCK_COLUMNS = ("cycle", "e_ps", "early", "code")
REQUIRED_SPAN_GHZ = (3.90, 4.10)   # the bands must span 3.90 to 4.10 GHz


def read_csv(path, names):
    """Read a comma-separated table with the exact header names.

    Lines starting with '#' are comments; the first other line is the header,
    exactly the names in order, and every following line holds one number per
    column. Returns {name: float array}. Raises ValueError on a missing file,
    a wrong header, a ragged row, a non-numeric or non-finite cell, or an empty
    table.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="utf-8") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from None
    body = [(i, ln) for i, ln in enumerate(lines, start=1)
            if not ln.lstrip().startswith("#")]
    while body and not body[-1][1].strip():
        body.pop()
    if not body:
        raise ValueError(f"{path}: no header line")
    header = [c.strip() for c in body[0][1].split(",")]
    if tuple(header) != tuple(names):
        raise ValueError(f"{path}:{body[0][0]}: header {header}, expected {list(names)}")
    rows = []
    for lineno, line in body[1:]:
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != len(names):
            raise ValueError(f"{path}:{lineno}: {len(cells)} cells, expected {len(names)}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric cell in {line!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise ValueError(f"{path}:{lineno}: NaN or infinity in {line!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    a = np.array(rows, dtype=float)
    return {nm: a[:, i] for i, nm in enumerate(names)}


def _integers(a, name, lo, hi, path):
    """Raise unless every value of a is an integer in lo..hi."""
    if np.any(a != np.round(a)) or np.any(a < lo) or np.any(a > hi):
        raise ValueError(f"{path}: {name} must be integers {lo}..{hi}")


def _title(title):
    """Return the stripped title; raise when it is empty."""
    if title is None or not str(title).strip():
        raise ValueError("a title naming the run is required")
    return str(title).strip()


def _save(fig, out_png):
    """Write the figure as PNG and return its size in bytes."""
    fig.tight_layout()
    fig.savefig(out_png, dpi=DPI, format="png")
    plt.close(fig)
    return os.path.getsize(out_png)


def plot_tuning(in_csv, out_png, title, span=REQUIRED_SPAN_GHZ):
    """DCO frequency against band code, the fine range drawn as a band.

    The CSV has columns band,fine,f_ghz: band codes 0..63, fine codes 0..64
    (normally 0 and 64), the DCO frequency in GHz. For each band b:
    f_lo(b) = min over fine codes, f_hi(b) = max; the shaded area is
    f_lo..f_hi, the markers the points of the file (which says which points
    were measured and which fitted). span (GHz) is drawn as the required
    range. The title names the run that made the data (bench, corner,
    schematic/extracted or model). Returns the PNG size in bytes.
    """
    title = _title(title)
    d = read_csv(in_csv, TUNING_COLUMNS)
    _integers(d["band"], "band", 0, 63, in_csv)
    _integers(d["fine"], "fine", 0, 64, in_csv)
    if np.any(d["f_ghz"] <= 0):
        raise ValueError(f"{in_csv}: f_ghz must be > 0")
    bands = np.unique(d["band"])
    f_lo = np.array([d["f_ghz"][d["band"] == b].min() for b in bands])
    f_hi = np.array([d["f_ghz"][d["band"] == b].max() for b in bands])
    fig, ax = plt.subplots(figsize=FIGSIZE)
    if span:
        ax.axhspan(span[0], span[1], color="0.9", zorder=0,
                   label=f"required {span[0]:.2f}-{span[1]:.2f} GHz")
    ax.fill_between(bands, f_lo, f_hi, color="tab:blue", alpha=0.35,
                    label="fine range")
    ax.plot(d["band"], d["f_ghz"], ".", color="tab:blue", ms=3, label="points of the CSV")
    ax.set_xlabel("band code")
    ax.set_ylabel("DCO frequency (GHz)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="best")
    return _save(fig, out_png)


def plot_lock(in_csv, out_png, title, gear_shift=None):
    """Phase error (ps) against reference cycle, the gear shift marked.

    The CSV has columns cycle,e_ps,early,code: one row per reference cycle,
    e_ps = t_fb - t_ref (positive = fb late), the decision and the DCO code.
    Returns the PNG size in bytes.
    """
    title = _title(title)
    d = read_csv(in_csv, LOCK_COLUMNS)
    c = d["cycle"]
    if c.size > 1 and not np.all(np.diff(c) > 0):
        raise ValueError(f"{in_csv}: cycle must be strictly increasing")
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(c, d["e_ps"], "-", color="tab:blue", lw=0.8, marker=".", ms=2,
            label="phase error (fb late > 0)")
    ax.axhline(0.0, color="0.5", lw=0.5)
    if gear_shift is not None:
        g = float(gear_shift)
        if not math.isfinite(g):
            raise ValueError("gear_shift is not finite")
        ax.axvline(g, color="tab:red", ls="--", lw=1.0, label=f"gear shift (cycle {g:g})")
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("phase error (ps)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="best")
    return _save(fig, out_png)


def main(argv=None):
    """Command line: tuning or lock plot; exits non-zero on any error."""
    p = argparse.ArgumentParser(description="Roatix plots (PNG).")
    sub = p.add_subparsers(dest="kind", required=True)
    for kind in ("tuning", "lock"):
        s = sub.add_parser(kind)
        s.add_argument("in_csv")
        s.add_argument("out_png")
        s.add_argument("--title", required=True, help="the run that made the data")
        if kind == "lock":
            s.add_argument("--gear-shift", type=float, default=None,
                           help="reference cycle of the gear shift")
    a = p.parse_args(argv)
    try:
        if a.kind == "tuning":
            size = plot_tuning(a.in_csv, a.out_png, a.title)
        else:
            size = plot_lock(a.in_csv, a.out_png, a.title, a.gear_shift)
    except ValueError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    print(f"{a.out_png}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
