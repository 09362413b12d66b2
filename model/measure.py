"""Roatix measurements: period, TIE, duty, reference spur and loop figures, in SI units."""

import math
import os

import numpy as np

__all__ = [
    "read_wrdata", "crossings", "period", "tie", "tie_pp", "duty", "duty_diff", "cycle_mean",
    "spur_dbc", "phase_error", "settle_time", "hold_pp", "limit_cycle_period",
]

# Smallest number of phase samples per reference cycle that spur_dbc accepts;
# fewer samples alias the in-cycle excursion.
MIN_SAMPLES_PER_REF = 16


def _vector(x, name, min_len=1):
    """Return x as a finite 1-D float array of at least min_len entries."""
    if x is None:
        raise ValueError(f"{name}: missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return a


def _increasing(a, name):
    """Raise unless a is strictly increasing."""
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(f"{name}: not strictly increasing")


def _positive(x, name):
    """Return x as a finite positive float."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name}: must be finite and > 0, got {x!r}")
    return v


# ---------------------------------------------------------------------------
# ngspice output

def read_wrdata(path, columns=None, min_rows=2):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    File: one header line of vector names (the scale first), then rows of
    numbers, one row per time point, whitespace separated:
        time  v(a)  v(b) ...
        t_0   a_0   b_0
        ...
    Returns {name: array}; the scale (first column) is under the key 'time'
    (and also under its own name if that differs). columns: names that must be
    present. Raises ValueError on a missing or empty file, a missing header,
    duplicate names (wr_singlescale not set), a ragged row, a non-numeric or
    non-finite cell, fewer than min_rows rows, or a missing requested column.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: first line is blank, expected vector names")
    for nm in names:
        try:
            float(nm)
        except ValueError:
            continue
        raise ValueError(f"{path}: header line holds a number ({nm!r}); "
                         "write the file with 'set wr_vecnames'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}; "
                         "write the file with 'set wr_singlescale'")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise ValueError(f"{path}:{lineno}: {len(cells)} cells, "
                             f"header has {len(names)}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric cell in {line!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise ValueError(f"{path}:{lineno}: NaN or infinity in {line!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float)
    out = {nm: data[:, i].copy() for i, nm in enumerate(names)}
    out["time"] = data[:, 0].copy()
    for nm in columns or ():
        if nm not in out:
            raise ValueError(f"{path}: no column {nm!r} (have {names})")
    return out


# ---------------------------------------------------------------------------
# edges, period, TIE, duty

def crossings(t, v, level, edge):
    """Times where v crosses level, by linear interpolation between samples.

    The signal is high where v >= level. A rising crossing lies in a sample
    interval with v[i] < level <= v[i+1], a falling one where
    v[i] >= level > v[i+1]; its time is
        t_c = t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i]).
    edge is 'rise' or 'fall'. t must be strictly increasing. Returns an array
    (empty when v never crosses; callers that need edges check the count).
    """
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} vs {v.size})")
    _increasing(t, "t")
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"level: not a number: {level!r}") from None
    if not math.isfinite(level):
        raise ValueError("level: not finite")
    high = v >= level
    if edge == "rise":
        i = np.nonzero(~high[:-1] & high[1:])[0]
    elif edge == "fall":
        i = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period(edges):
    """Mean period and the periods of an edge-time sequence.

    T_k = t_{k+1} - t_k; T_mean = (t_{n-1} - t_0) / (n - 1).
    Returns (T_mean, array of T_k). Needs at least 2 strictly increasing edges.
    """
    e = _vector(edges, "edges", 2)
    _increasing(e, "edges")
    p = np.diff(e)
    return float((e[-1] - e[0]) / (e.size - 1)), p


def tie(edges, period=None):
    """Time-interval error of each edge against an ideal grid.

    The edges are taken as consecutive (edge k belongs to grid slot k).
    With period T given: TIE_k = t_k - (t_0' + k*T), the grid offset t_0'
    chosen so that mean(TIE) = 0. With period None: the grid is the
    least-squares line t_k ~ a + b*k, TIE_k = t_k - (a + b*k).
    Positive TIE = edge late. Raises on fewer than 2 edges (3 without a
    period) and on any interval outside 0.5..1.5 grid periods (a missing or
    extra edge).
    """
    e = _vector(edges, "edges", 2 if period is not None else 3)
    _increasing(e, "edges")
    k = np.arange(e.size, dtype=float)
    x = e - e[0]                      # keep the numbers small before fitting
    if period is not None:
        T = _positive(period, "period")
        r = x - k * T
        r = r - r.mean()
    else:
        km = k.mean()
        T = float(np.sum((k - km) * (x - x.mean())) / np.sum((k - km) ** 2))
        if not T > 0:
            raise ValueError("edges: least-squares period is not positive")
        r = x - (x.mean() + T * (k - km))
    d = np.diff(e)
    if np.any(d < 0.5 * T) or np.any(d > 1.5 * T):
        raise ValueError("edges: an interval is outside 0.5..1.5 periods "
                         "(missing or extra edge)")
    return r


def tie_pp(edges, period=None):
    """Peak-to-peak TIE of a segment: max(TIE) - min(TIE), TIE as in tie()."""
    r = tie(edges, period)
    return float(r.max() - r.min())


def duty(t, v, level):
    """High-time share of v about level, in %, over whole cycles only.

    With rising crossings r_0 < ... < r_m (m >= 1) and the falling crossing
    f_i inside each cycle (r_i, r_{i+1}):
        duty = 100 * sum_i (f_i - r_i) / (r_m - r_0).
    Partial cycles before r_0 and after r_m are ignored.
    """
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    if r.size < 2:
        raise ValueError(f"duty: {r.size} rising crossings, a whole cycle needs 2")
    f = f[(f > r[0]) & (f < r[-1])]
    if f.size != r.size - 1 or np.any(f <= r[:-1]) or np.any(f >= r[1:]):
        raise ValueError("duty: rising and falling crossings do not alternate")
    return float(100.0 * np.sum(f - r[:-1]) / (r[-1] - r[0]))


def duty_diff(t, vp, vn):
    """Duty of a differential pair in %: high where vp - vn >= 0.

    duty_diff(t, vp, vn) = duty(t, vp - vn, 0).
    """
    vp = _vector(vp, "vp", 2)
    vn = _vector(vn, "vn", 2)
    if vp.size != vn.size:
        raise ValueError(f"vp and vn differ in length ({vp.size} vs {vn.size})")
    return duty(t, vp - vn, 0.0)


def cycle_mean(t, v, level=0.0):
    """Mean of v over its whole cycles about level.

    With rising crossings r_0 < ... < r_m of level (m >= 1):
        mean = integral of v from r_0 to r_m / (r_m - r_0),
    trapezoidal on the samples, the ends taken at the crossings themselves.
    A rail-to-rail square of duty d between -A and A gives A * (2d - 1).
    """
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} vs {v.size})")
    r = crossings(t, v, level, "rise")
    if r.size < 2:
        raise ValueError(f"cycle_mean: {r.size} rising crossings, a whole cycle needs 2")
    inside = (t > r[0]) & (t < r[-1])
    tt = np.concatenate(([r[0]], t[inside], [r[-1]]))
    vv = np.concatenate(([float(level)], v[inside], [float(level)]))
    area = float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)))
    return area / float(r[-1] - r[0])


# ---------------------------------------------------------------------------
# reference spur

def spur_dbc(phase_s, fs, f0, f_ref):
    """Largest phase-modulation sideband in (0, f_ref], in dBc.

    phase_s: time error (TIE, seconds) of the carrier f0, sampled uniformly at
    fs, covering whole limit-cycle periods (the record is not windowed, so a
    record of whole periods puts each tone in one bin). Phase in radians:
        phi(t) = 2*pi*f0*tie(t).
    |Phi(f)| is the single-sided amplitude spectrum of phi (mean removed):
        |Phi(f_k)| = 2*|DFT(phi)[k]| / N.
    For narrow-band modulation each sideband, relative to the carrier, is
        L(f) = 20*log10(|Phi(f)| / 2)   [dBc].
    Every bin f_k in (0, f_ref] is searched. Returns (dBc, f_k).
    Raises when fs < 16*f_ref, when the record is not a whole number (>= 2) of
    reference cycles, or when the phase is constant.
    """
    x = _vector(phase_s, "phase_s", 2)
    fs = _positive(fs, "fs")
    f0 = _positive(f0, "f0")
    f_ref = _positive(f_ref, "f_ref")
    if fs < MIN_SAMPLES_PER_REF * f_ref * (1 - 1e-9):
        raise ValueError(f"spur_dbc: fs = {fs:g} Hz gives fewer than "
                         f"{MIN_SAMPLES_PER_REF} samples per reference cycle")
    n = x.size
    cycles = n * f_ref / fs
    if cycles < 2 - 1e-6 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"spur_dbc: record holds {cycles:.6g} reference cycles; "
                         "a whole number >= 2 is needed")
    phi = 2.0 * math.pi * f0 * (x - x.mean())
    amp = 2.0 * np.abs(np.fft.rfft(phi)) / n
    freq = np.fft.rfftfreq(n, 1.0 / fs)
    sel = np.nonzero((freq > 0) & (freq <= f_ref * (1 + 1e-9)))[0]
    k = sel[np.argmax(amp[sel])]
    if not amp[k] > 0:
        raise ValueError("spur_dbc: phase series is constant, no sideband to read")
    return 20.0 * math.log10(amp[k] / 2.0), float(freq[k])


# ---------------------------------------------------------------------------
# loop figures from edge times

def phase_error(ref_edges, fb_edges):
    """Loop phase error at each reference rising edge.

    For each ref edge t_ref,k the fb rising edge t_fb nearest to it is taken:
        e_k = t_fb - t_ref,k      (positive = fb late).
    Ref edges further than half the median fb period outside the span of fb
    edges have no neighbour on one side and are dropped. Returns
    (t_ref, e) for the kept edges; raises when none is kept.
    """
    r = _vector(ref_edges, "ref_edges", 1)
    f = _vector(fb_edges, "fb_edges", 2)
    _increasing(r, "ref_edges")
    _increasing(f, "fb_edges")
    h = 0.5 * float(np.median(np.diff(f)))
    r = r[(r >= f[0] - h) & (r <= f[-1] + h)]
    if r.size == 0:
        raise ValueError("phase_error: no ref edge lies within the fb edges' span")
    j = np.clip(np.searchsorted(f, r), 1, f.size - 1)
    before, after = f[j - 1], f[j]
    # nearest; on an exact tie the earlier fb edge
    t_fb = np.where(r - before <= after - r, before, after)
    return r, t_fb - r


def settle_time(t_ref, e, band_ps, final=None, min_hold=32):
    """First ref-edge time after which the phase error stays in band.

    final defaults to the mean of the last 32 values of e. Settled at index s,
    the smallest index with |e_j - final| <= band for every j >= s; returns
    t_ref[s]. e and t_ref in seconds, band_ps in picoseconds. Raises (the
    caller reports "not settled") when the last value is out of band or the
    settled stretch is shorter than min_hold cycles.
    """
    t_ref = _vector(t_ref, "t_ref", 1)
    e = _vector(e, "e", 1)
    if t_ref.size != e.size:
        raise ValueError(f"t_ref and e differ in length ({t_ref.size} vs {e.size})")
    _increasing(t_ref, "t_ref")
    band = _positive(band_ps, "band_ps") * 1e-12
    if final is None:
        if e.size < 32:
            raise ValueError(f"settle_time: {e.size} cycles, 32 needed for the final value")
        final = float(np.mean(e[-32:]))
    else:
        final = float(final)
        if not math.isfinite(final):
            raise ValueError("settle_time: final is not finite")
    out = np.nonzero(np.abs(e - final) > band)[0]
    s = int(out[-1]) + 1 if out.size else 0
    if e.size - s < max(int(min_hold), 1):
        raise ValueError(f"settle_time: not settled (in band for the last "
                         f"{e.size - s} cycles, {min_hold} needed)")
    return float(t_ref[s])


def hold_pp(e, n=32):
    """Peak-to-peak of the last n values: max(e[-n:]) - min(e[-n:])."""
    n = int(n)
    if n < 2:
        raise ValueError("hold_pp: n must be >= 2")
    e = _vector(e, "e", n)
    w = e[-n:]
    return float(w.max() - w.min())


def limit_cycle_period(x, n=32, deadband=0.05, max_period=16):
    """Period of the tracking limit cycle from phase errors or decisions.

    Signs s_i of the last n values taken about their mean:
        s_i = +1 if x_i - mean > d, -1 if x_i - mean < -d, else 0,
        d = deadband * (max - min) over the window,
    so that decisions (0/1 or -1/+1, any mix of both values) come out as
    their own signs and phase errors sampled on a triangle's mid-points
    (-K, 0, +K, 0 of a period-4 cycle) read 0 there. Returns the smallest p
    in 1..max_period with s_i = s_{i+p} for every i in the window, or None
    when no such p exists. Needs n >= 2*max_period.
    """
    n = int(n)
    max_period = int(max_period)
    if max_period < 1 or n < 2 * max_period:
        raise ValueError("limit_cycle_period: n must be >= 2 * max_period")
    x = _vector(x, "x", n)
    w = x[-n:]
    c = w - w.mean()
    tol = float(deadband) * float(w.max() - w.min())
    s = np.where(c > tol, 1, np.where(c < -tol, -1, 0))
    for p in range(1, max_period + 1):
        if np.array_equal(s[p:], s[:-p]):
            return p
    return None
