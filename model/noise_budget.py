#!/usr/bin/env python3
"""Random-jitter estimate of Roatix at one corner: an estimate, never a simulated jitter."""

import argparse
import concurrent.futures as cf
import math
import os
import re
import sys
import time

import numpy as np

from spice_number import spice_number

K_BOLTZMANN = 1.380649e-23
F_REF = 125e6
T_REF = 1.0 / F_REF
F_OUT = 4e9
BAND = (10e3, 62.5e6)

# tracking gear of the loop filter (benches/roatix_bench.py GAINS)
KP_TRACK = 0
KI_TRACK_SHIFT = 5
# prop acts this share of a cycle after the reference edge (doc/loop-design.md)
PROP_LATENCY = 0.03

# ISF transient: kicks of KICK_Q (and twice that at LINEARITY_PHASES of the
# phases), KICK_CYCLES apart, the first after START_NS; each kick a triangle of
# KICK_WIDTH. 12 fC is under 1 % of the tank's charge at its peak; with the
# NMOS-only core 6 fC read 2q against q 5.3 % apart at tt and 11.7 % at tt with
# bcs passives, 3 fC 11.7 and 20.8 %, 12 fC 3.3 and 6.6 %: a floor that does not
# grow with q, not a nonlinearity (dco_isf.sp by hand, lock band)
ISF_PHASES = 20
LINEARITY_PHASES = 5
KICK_Q = 12e-15
KICK_WIDTH = 4e-12
KICK_CYCLES = 9
SETTLE_CYCLES = 6
START_NS = 14.0
ISF_TMAX = 4e-12
ISF_ORDER = 4
LINEARITY_LIMIT = 0.10
NOISE_POINTS = 16
FLICKER_LOW = 100e3
FLICKER_MID = 10e6


# ---------------------------------------------------------------- checks

def _finite(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError("%s: not a number: %r" % (name, x)) from None
    if not math.isfinite(v):
        raise ValueError("%s: not finite" % name)
    return v


def _positive(x, name):
    v = _finite(x, name)
    if v <= 0:
        raise ValueError("%s: must be > 0, got %r" % (name, x))
    return v


def _array(x, name, min_len=1):
    if x is None:
        raise ValueError("%s: missing" % name)
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("%s: not numeric" % name) from None
    if a.ndim != 1 or a.size < min_len:
        raise ValueError("%s: need a 1-D array of at least %d values" % (name, min_len))
    if not np.all(np.isfinite(a)):
        raise ValueError("%s: NaN or infinity" % name)
    return a


# ---------------------------------------------------------------- spectra

def integrate_psd(f, s, f_lo, f_hi):
    """Integral of a one-sided density s(f) from f_lo to f_hi.

    Between table points the density is taken as a power law (straight in
    log-log), so flat and 1/f^n stretches integrate exactly. The table must
    cover the band; s must be positive."""
    f = _array(f, "f", 2)
    s = _array(s, "s", 2)
    if f.size != s.size:
        raise ValueError("f and s differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("f: must be positive and strictly increasing")
    if np.any(s <= 0):
        raise ValueError("s: must be positive")
    f_lo, f_hi = _positive(f_lo, "f_lo"), _positive(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise ValueError("f_lo must be below f_hi")
    if f_lo < f[0] * (1 - 1e-12) or f_hi > f[-1] * (1 + 1e-12):
        raise ValueError("table %.4g..%.4g Hz does not cover %.4g..%.4g Hz"
                         % (f[0], f[-1], f_lo, f_hi))
    lf, ls = np.log(f), np.log(s)
    inner = (f > f_lo) & (f < f_hi)
    fx = np.concatenate(([f_lo], f[inner], [f_hi]))
    lsx = np.interp(np.log(fx), lf, ls)
    total = 0.0
    for i in range(fx.size - 1):
        f1, f2 = fx[i], fx[i + 1]
        s1 = math.exp(lsx[i])
        n = (lsx[i + 1] - lsx[i]) / math.log(f2 / f1)
        if abs(n + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (n + 1) * ((f2 / f1) ** (n + 1) - 1)
    return total


def timing_psd(l_ssb, f0):
    """One-sided timing density (s^2/Hz) from single-sideband phase noise L
    (linear, 1/Hz) of a carrier f0: S_t = 2 L / (2 pi f0)^2."""
    l_ssb = np.asarray(l_ssb, dtype=float)
    return 2.0 * l_ssb / (2 * math.pi * _positive(f0, "f0")) ** 2


def ssb_from_timing(s_t, f0):
    """The inverse of timing_psd."""
    return np.asarray(s_t, dtype=float) * (2 * math.pi * _positive(f0, "f0")) ** 2 / 2.0


def rms_jitter(f, l_ssb, f0, band=BAND):
    """rms jitter (s) of a carrier f0 with phase noise L(f) over band."""
    return math.sqrt(integrate_psd(f, timing_psd(l_ssb, f0), band[0], band[1]))


def dbc(l_ssb):
    return 10.0 * np.log10(l_ssb)


# ---------------------------------------------------------------- DCO

def hajimiri_l(gamma2_s, q_max, df):
    """Single-sideband phase noise (linear, 1/Hz) in the 1/f^2 region:
    L = <Gamma^2 S> / (2 q_max^2 (2 pi df)^2), with <Gamma^2 S> the cycle
    average of the ISF squared times the one-sided noise current density
    (A^2/Hz); for a stationary source it is Gamma_rms^2 S."""
    gamma2_s = _positive(gamma2_s, "gamma2_s")
    q_max = _positive(q_max, "q_max")
    df = np.asarray(df, dtype=float)
    if np.any(df <= 0):
        raise ValueError("df: must be positive")
    return gamma2_s / (2.0 * q_max ** 2 * (2 * math.pi * df) ** 2)


def flicker_corner(s_low, s_mid, f_low=FLICKER_LOW, f_mid=FLICKER_MID):
    """Corner of a density W (1 + f_c / f) seen at two frequencies:
    returns (f_c, W). Fails when the two points do not fit that form."""
    s_low, s_mid = _positive(s_low, "s_low"), _positive(s_mid, "s_mid")
    f_low, f_mid = _positive(f_low, "f_low"), _positive(f_mid, "f_mid")
    if not f_low < f_mid:
        raise ValueError("f_low must be below f_mid")
    flick = (s_low - s_mid) / (1.0 / f_low - 1.0 / f_mid)
    white = s_mid - flick / f_mid
    if flick < 0 or white <= 0:
        raise ValueError("densities %.3g at %.3g Hz and %.3g at %.3g Hz do not "
                         "fit W (1 + f_c/f)" % (s_low, f_low, s_mid, f_mid))
    return flick / white, white


def coil_values(cells_text):
    """Differential series inductance (H) and resistance (ohm) of the coil
    subcircuit (.subckt coil ... .ends) in a netlist: the sums of its L and R
    lines, and for a K line coupling two of its inductors 2 k sqrt(L1 L2) more
    (both carry the differential current the same way round)."""
    m = re.search(r"^\.subckt\s+coil\b.*?$(.*?)^\.ends", cells_text or "",
                  re.M | re.S | re.I)
    if not m:
        raise ValueError("no .subckt coil in the netlist")
    ind = res = 0.0
    inds, couplings = {}, []
    for line in m.group(1).splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0] in "Ll":
            inds[w[0].lower()] = _spice_number(w[3], "coil " + w[0])
            ind += inds[w[0].lower()]
        elif w[0][0] in "Rr":
            res += _spice_number(w[3], "coil " + w[0])
        elif w[0][0] in "Kk":
            if len(w) < 4:
                raise ValueError("coil %s: a K line needs two inductors and k" % w[0])
            couplings.append((w[1].lower(), w[2].lower(), _spice_number(w[3], "coil " + w[0])))
    for a, b, k in couplings:
        if a not in inds or b not in inds or not 0 <= k < 1:
            raise ValueError("coil: K %s %s %g couples no two of its inductors" % (a, b, k))
        ind += 2 * k * math.sqrt(inds[a] * inds[b])
    if ind <= 0 or res <= 0:
        raise ValueError("coil subcircuit without L or R")
    return ind, res


def _spice_number(text, name):
    try:
        return spice_number(text)
    except ValueError as e:
        raise ValueError("%s: %s" % (name, e)) from None


def tank_loss_density(ind, res, f0, temp_c):
    """One-sided differential noise current density (A^2/Hz) of the coil's
    loss at f0: 4 k T / R_p, R_p = R_s (1 + Q^2), Q = 2 pi f0 L / R_s."""
    q = 2 * math.pi * _positive(f0, "f0") * _positive(ind, "L") / _positive(res, "R")
    return 4 * K_BOLTZMANN * (_finite(temp_c, "temp_c") + 273.15) / (res * (1 + q * q))


def kick_plan(t_first, period, phases=ISF_PHASES, linearity=LINEARITY_PHASES,
              q=KICK_Q, cycles=KICK_CYCLES):
    """Kick times and charges (t, q): one kick of q at each of `phases`
    phases a cycle apart in steps of 1/phases, and one of 2 q at every
    (phases / linearity)-th of them, right after it; consecutive kicks are
    `cycles` cycles (plus the phase step) apart."""
    t_first, period = _positive(t_first, "t_first"), _positive(period, "period")
    if phases < 8 or linearity < 1 or phases % linearity:
        raise ValueError("phases must be >= 8 and a multiple of linearity")
    every = phases // linearity
    plan = []
    k = 0
    for i in range(phases):
        sizes = [q, 2 * q] if i % every == 0 else [q]
        for size in sizes:
            plan.append((t_first + (k * cycles + i / phases) * period, size))
            k += 1
    return plan


def stim_text(band, fine, prop, vdd, kicks, width=KICK_WIDTH):
    """Band, fine and prop sources and the kick source Ikick for the DCO
    decks; kicks as (t, q) triangles of base width from tn into tp."""
    lines = ["* band, fine code and prop of this run"]
    for i in range(6):
        lines.append("Vb%d b%d 0 %g" % (i, i, vdd * ((int(band) >> i) & 1)))
    for i in range(64):
        lines.append("Vf%d f%d 0 %g" % (i, i, vdd if i < int(fine) else 0.0))
    lines.append("Vfh fh 0 0")
    lines.append("Vfq fq 0 0")
    lines.append("Vpr pr 0 %g" % (vdd * int(prop)))
    if kicks:
        lines.append("* charge kicks: triangles of %g ps, charge q = peak x width / 2"
                     % (width * 1e12))
        lines.append("Ikick tn tp pwl(0 0")
        for t, q in kicks:
            peak = 2.0 * q / width
            lines.append("+ %.6e 0 %.6e %.6g %.6e 0"
                         % (t - width / 2, t, peak, t + width / 2))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def all_crossings(t, v):
    """Zero crossings of v, rising and falling, in time order, by linear
    interpolation: (times, rising flags)."""
    t = _array(t, "t", 2)
    v = _array(v, "v", 2)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing and as long as v")
    up = v >= 0
    i = np.nonzero(up[:-1] != up[1:])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, up[i + 1]


def fit_kicks(t, vd, kicks, settle_cycles=SETTLE_CYCLES, width=KICK_WIDTH,
              t_start=None):
    """Phase shift of every kick from the zero crossings of vd.

    The crossing times after t_start (default: 4 cycles before the first
    kick) are fitted by least squares with
        t_m = a + b m + c m^2 + d rising_m + e exp(-t_m / tau) + sum_k D_k [t_m > t_k]
    m the half-period count; tau (slow settling of the bias, in 1 to 40 ns,
    or none) is picked by the smallest residual. Only crossings at least
    settle_cycles after the last kick and before the next one enter.
    Returns a dict: period, phase (rad, from vd's rising crossing), dt (s,
    later crossings positive), dphi (rad, advance positive), q, residual_s,
    used (crossings fitted)."""
    kicks = sorted(kicks)
    if len(kicks) < 2:
        raise ValueError("need at least two kicks")
    tk = np.array([k[0] for k in kicks])
    qk = np.array([k[1] for k in kicks])
    tc, rising = all_crossings(t, vd)
    if tc.size < 8:
        raise ValueError("vd crosses zero only %d times" % tc.size)
    half = np.median(np.diff(tc))
    period = 2 * half
    if t_start is None:
        t_start = tk[0] - 4 * period
    sel = tc > t_start
    tc, rising = tc[sel], rising[sel]
    if tc.size < 8:
        raise ValueError("too few crossings after %.4g s" % t_start)
    gaps = np.diff(tc)
    if np.any(gaps > 1.5 * half) or np.any(gaps < 0.5 * half) or \
            np.any(rising[1:] == rising[:-1]):
        raise ValueError("the crossings skip or repeat a half period")
    m = np.arange(tc.size, dtype=float)
    # settled windows
    last = np.searchsorted(tk, tc) - 1
    nxt = last + 1
    ok = np.ones(tc.size, bool)
    has_last = last >= 0
    ok[has_last] &= tc[has_last] - tk[last[has_last]] > settle_cycles * period
    has_next = nxt < tk.size
    ok[has_next] &= tc[has_next] < tk[nxt[has_next]] - width
    counts = np.bincount(last[ok] + 1, minlength=tk.size + 1)
    if np.any(counts < 4):
        raise ValueError("a kick window holds fewer than 4 settled crossings "
                         "(counts %s)" % counts.tolist())
    tc_u, m_u, r_u = tc[ok], m[ok], rising[ok].astype(float)
    steps = (tc_u[:, None] > tk[None, :]).astype(float)
    span = max(m_u[-1] - m_u[0], 1.0)
    x = (m_u - m_u[0]) / span
    base = [np.ones_like(x), x, x * x, r_u]
    best = None
    for tau in [None] + list(np.geomspace(1e-9, 40e-9, 25)):
        cols = list(base)
        if tau is not None:
            cols.append(np.exp(-(tc_u - tc_u[0]) / tau))
        a = np.column_stack(cols + [steps])
        coef, _, rank, _ = np.linalg.lstsq(a, tc_u, rcond=None)
        if rank < a.shape[1]:
            continue
        res = tc_u - a @ coef
        rss = float(res @ res)
        if best is None or rss < best[0]:
            best = (rss, coef[len(cols):], res, tau)
    if best is None:
        raise ValueError("the crossing fit is rank deficient")
    rss, dt, res, tau = best
    # mean period over the fit, the kicks' shifts taken out
    period = 2 * (tc_u[-1] - tc_u[0] - dt.sum()) / (m_u[-1] - m_u[0])
    # phase of each kick from the last rising crossing before it
    rise_t = tc[rising]
    phase = np.empty(tk.size)
    for i, tki in enumerate(tk):
        before = rise_t[rise_t < tki - width / 2]
        if before.size == 0:
            raise ValueError("kick %d comes before any rising crossing" % i)
        phase[i] = 2 * math.pi * (((tki - before[-1]) / period) % 1.0)
    return {"period": period, "phase": phase, "dt": dt,
            "dphi": -2 * math.pi * dt / period, "q": qk, "times": tk,
            "residual_s": float(np.sqrt(rss / res.size)), "used": int(res.size),
            "tau_s": tau}


def fourier_fit(x, y, order):
    """Least-squares Fourier series y(x) = a0 + sum_n a_n cos(n x) + b_n sin(n x);
    returns [a0, a1, b1, a2, b2, ...]."""
    x, y = _array(x, "x", 1), _array(y, "y", 1)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if x.size < 2 * order + 2:
        raise ValueError("%d points cannot fit order %d with a residual" % (x.size, order))
    a = _fourier_basis(x, order)
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise ValueError("the phases do not spread enough for order %d" % order)
    return coef


def _fourier_basis(x, order):
    cols = [np.ones_like(x)]
    for n in range(1, order + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(cols)


def fourier_eval(coef, x):
    order = (len(coef) - 1) // 2
    return _fourier_basis(np.asarray(x, dtype=float), order) @ np.asarray(coef)


def fourier_dc_rms(coef):
    """dc value and rms over the cycle of a Fourier series."""
    c = np.asarray(coef, dtype=float)
    return float(c[0]), float(math.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))


def isf(kick_fit, q_max, order=ISF_ORDER):
    """ISF Gamma(x) = dphi q_max / q from the kicks of the smaller size,
    fitted by a Fourier series. The kicks of twice the size give the
    linearity: their largest distance from that fit at their own phases, as
    a share of the peak of |Gamma|; scatter is the rms distance of the small
    kicks themselves, the measurement's own floor."""
    q_max = _positive(q_max, "q_max")
    q = np.asarray(kick_fit["q"], dtype=float)
    phase = np.asarray(kick_fit["phase"], dtype=float)
    gamma = np.asarray(kick_fit["dphi"], dtype=float) * q_max / q
    small = np.isclose(q, q.min(), rtol=1e-6, atol=0)
    large = np.isclose(q, 2 * q.min(), rtol=1e-6, atol=0)
    if not np.all(small | large) or not large.any():
        raise ValueError("kicks must come in two sizes, q and 2 q")
    coef = fourier_fit(phase[small], gamma[small], order)
    grid = np.linspace(0, 2 * math.pi, 721)[:-1]
    peak = float(np.max(np.abs(fourier_eval(coef, grid))))
    worst = float(np.max(np.abs(gamma[large] - fourier_eval(coef, phase[large])))) / peak
    scatter = float(np.sqrt(np.mean((gamma[small] - fourier_eval(coef, phase[small])) ** 2))) / peak
    dc, rms = fourier_dc_rms(coef)
    return {"coef": coef, "gamma_dc": dc, "gamma_rms": rms, "linearity": worst,
            "scatter": scatter, "phase": phase, "gamma": gamma, "small": small}


def bias_points(t, vtp, vtn, t_before, period, n=NOISE_POINTS):
    """Tank voltages at n phases of the last whole cycle before t_before,
    phase 0 at the rising zero crossing of vtp - vtn: (phases, vtp, vtn)."""
    t = _array(t, "t", 2)
    vtp, vtn = _array(vtp, "vtp", 2), _array(vtn, "vtn", 2)
    tc, rising = all_crossings(t, vtp - vtn)
    starts = tc[rising & (tc + period < t_before)]
    if starts.size == 0:
        raise ValueError("no whole cycle before %.4g s" % t_before)
    phases = 2 * math.pi * np.arange(n) / n
    times = starts[-1] + phases / (2 * math.pi) * period
    return phases, np.interp(times, t, vtp), np.interp(times, t, vtn)


def points_text(vtp, vtn):
    """points.spice for benches/dco_noise.sp: the bias points as vectors.
    Each value in parentheses: compose reads "0.08 -0.002" as one difference,
    and the NMOS-only tank dips a few mV under ground."""
    def row(name, values):
        return "compose %s values %s" % (name, " ".join("(%.6f)" % v for v in values))
    return "\n".join([".control", row("vtp_pts", vtp), row("vtn_pts", vtn), ".endc"]) + "\n"


def tank_noise(figs, n):
    """Densities (A^2/Hz) from benches/dco_noise.sp's figures at n points:
    devices at f0 (the coil's share removed), the coil at f0, devices at
    FLICKER_LOW and FLICKER_MID."""
    out = {k: np.empty(n) for k in ("dev_f0", "coil_f0", "dev_low", "dev_mid")}
    if int(round(figs.get("points", -1))) != n:
        raise ValueError("dco_noise gave %r points, %d expected" % (figs.get("points"), n))
    for j in range(n):
        try:
            total = _positive(figs["nz_f0_all_%d" % j], "nz_f0_all_%d" % j)
            coil = _positive(figs["nz_f0_coil_%d" % j], "nz_f0_coil_%d" % j)
            low = _positive(figs["nz_lo_dev_%d" % j], "nz_lo_dev_%d" % j)
            mid = _positive(figs["nz_mid_dev_%d" % j], "nz_mid_dev_%d" % j)
        except KeyError as exc:
            raise ValueError("dco_noise: figure %s missing" % exc) from None
        if total < coil:
            raise ValueError("dco_noise point %d: total below the coil's share" % j)
        out["dev_f0"][j] = total ** 2 - coil ** 2
        out["coil_f0"][j] = coil ** 2
        out["dev_low"][j] = low ** 2
        out["dev_mid"][j] = mid ** 2
    return out


def cycle_average(isf_coef, phases, density, grid_n=720):
    """<Gamma(x)^2 S(x)> over the cycle, S interpolated linearly (and
    periodically) between the bias points."""
    phases = _array(phases, "phases", 2)
    density = _array(density, "density", 2)
    grid = np.linspace(0, 2 * math.pi, grid_n + 1)[:-1]
    s = np.interp(grid, phases, density, period=2 * math.pi)
    return float(np.mean(fourier_eval(isf_coef, grid) ** 2 * s))


def dco_phase_noise(gamma2_s, q_max, flicker3_hz, f):
    """Free-running DCO phase noise (linear) at offsets f: Hajimiri's 1/f^2
    level raised by the flicker corner, L (1 + f3 / f)."""
    f = np.asarray(f, dtype=float)
    return hajimiri_l(gamma2_s, q_max, f) * (1.0 + flicker3_hz / f)


# ---------------------------------------------------------------- detector

def detector_jitter(f, s_in, tau, slope):
    """rms timing noise (s) of a regenerative detector: the input-referred
    density s_in (V^2/Hz, one-sided) weighted by the regeneration window
    exp(-t / tau), |W|^2 = 1 / (1 + (2 pi f tau)^2), over the input's slope
    (V/s). White s_in gives sqrt(s_in / (4 tau)) / slope."""
    f = _array(f, "f", 2)
    s_in = _array(s_in, "s_in", 2)
    tau, slope = _positive(tau, "tau"), _positive(slope, "slope")
    w = 1.0 / (1.0 + (2 * math.pi * f * tau) ** 2)
    return math.sqrt(integrate_psd(f, s_in * w, f[0], f[-1])) / slope


# ---------------------------------------------------------------- loop

def bb_gain(sigma):
    """Linearised gain (1/s) of a bang-bang detector (output +-1) for a
    Gaussian timing error of rms sigma: sqrt(2/pi) / sigma."""
    return math.sqrt(2.0 / math.pi) / _positive(sigma, "sigma")


def limit_cycle_sigma(prop_hz, f0=F_OUT, t_ref=T_REF):
    """rms of the tracking limit cycle as the detector samples it: the
    period-2 triangle of P / (2 f0) x T peak-to-peak is seen at its two
    extremes, +-half of it."""
    return _positive(prop_hz, "prop_hz") * _positive(t_ref, "t_ref") / \
        (4.0 * _positive(f0, "f0"))


def open_loop(f, k_bb, prop_hz, lsb_hz, f0=F_OUT, t_ref=T_REF,
              ki_shift=KI_TRACK_SHIFT, kp=KP_TRACK, latency=PROP_LATENCY):
    """Loop gain G(z) at z = exp(j 2 pi f T), one step a reference cycle.
    The detector's decision d = K_bb e (e > 0: fb late) raises the DCO by
    P/2 (prop, latency L of a cycle) and, one cycle later, by LSB times the
    integral (2^-ki a cycle) plus kp d:
        A(z) = P/2 ((1 - L) + L z^-1) + LSB (2^-ki / (z - 1) + kp z^-1)
        G(z) = K_bb (T / f0) A(z) / (z - 1)."""
    z = np.exp(2j * math.pi * np.asarray(f, dtype=float) * t_ref)
    a = prop_hz / 2 * ((1 - latency) + latency / z) \
        + lsb_hz * (2.0 ** -ki_shift / (z - 1) + kp / z)
    return k_bb * t_ref / f0 * a / (z - 1)


def loop_poles(k_bb, prop_hz, lsb_hz, f0=F_OUT, t_ref=T_REF,
               ki_shift=KI_TRACK_SHIFT, kp=KP_TRACK, latency=PROP_LATENCY):
    """Closed-loop poles: roots of z (z - 1)^2 + c [P/2 ((1 - L) z + L)(z - 1)
    + LSB (2^-ki z + kp (z - 1))] = 0, c = K_bb T / f0."""
    c = k_bb * t_ref / f0
    p = np.polynomial.polynomial
    poly = p.polymul([0, 1], p.polymul([-1, 1], [-1, 1]))
    prop = p.polymul([latency, 1 - latency], [-1, 1]) * prop_hz / 2
    integ = lsb_hz * (np.array([0, 2.0 ** -ki_shift]) + kp * np.array([-1, 1]))
    poly = p.polyadd(poly, c * p.polyadd(prop, integ))
    return np.roots(poly[::-1])


def white_timing_psd(sigma, f, t_ref=T_REF):
    """One-sided density (s^2/Hz) of white timing noise sampled once a
    reference cycle, rms sigma: 2 sigma^2 T up to f_ref / 2."""
    return np.full(np.shape(f), 2.0 * _finite(sigma, "sigma") ** 2 * t_ref)


def solve_loop(f, s_dco, sigma_ref, sigma_det, prop_hz, lsb_hz, f0=F_OUT,
               t_ref=T_REF, iterations=100):
    """The linearised loop at its own operating point. f: offsets up to
    f_ref / 2; s_dco: the free-running DCO's timing density on f. sigma_in
    (the rms error at the detector, limit cycle included) and K_bb are
    solved together; returns K_bb, sigma_in, the output's timing densities
    by source and the closed-loop poles."""
    f = _array(f, "f", 2)
    s_dco = _array(s_dco, "s_dco", f.size)
    s_ref = white_timing_psd(sigma_ref, f, t_ref)
    s_det = white_timing_psd(sigma_det, f, t_ref)
    sig_lc = limit_cycle_sigma(prop_hz, f0, t_ref)
    sigma = math.sqrt(sig_lc ** 2 + sigma_ref ** 2 + sigma_det ** 2)
    for _ in range(iterations):
        k = bb_gain(sigma)
        g = open_loop(f, k, prop_hz, lsb_hz, f0, t_ref)
        err = np.abs(1.0 / (1.0 + g)) ** 2
        s_e = err * (s_dco + s_ref + s_det)
        new = math.sqrt(integrate_psd(f, s_e, f[0], f[-1]) + sig_lc ** 2)
        if abs(new - sigma) < 1e-9 * sigma:
            sigma = new
            break
        sigma = new
    else:
        raise ValueError("the loop's operating point did not converge in %d steps"
                         % iterations)
    k = bb_gain(sigma)
    poles = loop_poles(k, prop_hz, lsb_hz, f0, t_ref)
    if np.any(np.abs(poles) >= 1):
        raise ValueError("the linearised loop is unstable (poles %s)" % poles)
    g = open_loop(f, k, prop_hz, lsb_hz, f0, t_ref)
    hp = np.abs(1.0 / (1.0 + g)) ** 2
    lp = np.abs(g / (1.0 + g)) ** 2
    return {"k_bb": k, "sigma_in": sigma, "sigma_lc": sig_lc, "poles": poles,
            "dco": hp * s_dco, "ref": lp * s_ref, "det": lp * s_det}


def jitter_parts(f, parts, band=BAND):
    """rms (s) of each output timing density over band, and of their sum."""
    out = {k: math.sqrt(integrate_psd(f, v, band[0], band[1])) for k, v in parts.items()}
    out["total"] = math.sqrt(sum(v ** 2 for v in out.values()))
    return out


# ---------------------------------------------------------------- the run

# fb's edge at the detector, 0 to 100 % (benches/bbpd.sp drives the same)
FB_EDGE = 40e-12
PN_COLUMNS = ("f_hz", "dco_free_dbc", "dco_dbc", "refbuf_dbc", "bbpd_dbc", "total_dbc")


def step_corrected(f_meas, h_meas, h):
    """A tank frequency that trap gave at step h_meas, moved to step h: trap
    slows an LC tank by about (2 pi f h)^2 / 12."""
    w = 2 * math.pi * _positive(f_meas, "f_meas")
    return f_meas * (1 - (w * h) ** 2 / 12) / (1 - (w * h_meas) ** 2 / 12)


def estimate(runner, cells_text, temp_c, vdd, band, fine, f_est, prop_hz, lsb_hz,
             refbuf_s, tau_s, out_dir, workers=2):
    """The whole estimate at one corner.

    runner(name, deck, params, expect, files) runs a deck of benches/ in a run
    folder of its own and returns (figures, stats, folder); f_est is the DCO's
    frequency at (band, fine) with the ISF deck's step. Writes
    phase_noise.csv in out_dir and returns the figures.

    We assume that device noise is white near f0 and that its density at a
    phase of the cycle is that of the quasi-static bias point with tp and tn
    held there (slow nodes such as the tail settle at DC). The coil's loss
    follows from its Q. The ISF comes from differential charge kicks read after
    the amplitude has settled, and the flicker corner is Hajimiri's
    f_1/f (Gamma_dc / Gamma_rms)^2. The detector is linearised from the rms
    error it sees, limit cycle included. Reference buffer and detector noise is
    white and independent from edge to edge, and the dividers' own jitter is
    left out."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import measure
    t0 = time.time()
    period = 1.0 / _positive(f_est, "f_est")
    kicks = kick_plan(START_NS * 1e-9, period)
    tstop = kicks[-1][0] + (KICK_CYCLES + 1) * period

    # kicks and detector at once, then the tank's noise at the bias points
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        fut_isf = ex.submit(runner, "noise_isf", "dco_isf.sp",
                            {"tstop": "%.6e" % tstop, "tmax": "%.6e" % ISF_TMAX,
                             "kicks": len(kicks)}, ("kick_count",),
                            {"stim.spice": stim_text(band, fine, 0, vdd, kicks)})
        fut_pd = ex.submit(runner, "noise_bbpd", "bbpd_noise.sp", {}, ("o1_v", "o2_v"), None)
        _, st_isf, dir_isf = fut_isf.result()
        _, _, dir_pd = fut_pd.result()
    if not st_isf:
        raise ValueError("dco_isf: no time-step count from ngspice")
    wave = measure.read_wrdata(os.path.join(dir_isf, "isf_wave.txt"), ["v(tp)", "v(tn)"])
    t, vtp, vtn = wave["time"], wave["v(tp)"], wave["v(tn)"]
    kick_fit = fit_kicks(t, vtp - vtn, kicks)
    f_osc = 1.0 / kick_fit["period"]
    ind, res = coil_values(cells_text)
    phases, vp, vn = bias_points(t, vtp, vtn, kicks[0][0] - KICK_WIDTH, kick_fit["period"])
    t_cycle = (t > kicks[0][0] - 2 * kick_fit["period"]) & (t < kicks[0][0] - KICK_WIDTH)
    amplitude = float(np.max(vtp[t_cycle] - vtn[t_cycle]) - np.min(vtp[t_cycle] - vtn[t_cycle])) / 2
    q_max = amplitude / ((2 * math.pi * f_osc) ** 2 * ind)
    gamma = isf(kick_fit, q_max)
    if gamma["linearity"] > LINEARITY_LIMIT:
        raise ValueError("kicks not linear: 2q and q differ by %.1f %% of the ISF's peak"
                         % (100 * gamma["linearity"]))

    figs, _, _ = runner("noise_tank", "dco_noise.sp",
                        {"fosc": "%.6e" % f_osc, "flo": "%.6e" % FLICKER_LOW,
                         "fmid": "%.6e" % FLICKER_MID}, ("points",),
                        {"stim.spice": stim_text(band, fine, 0, vdd, []),
                         "points.spice": points_text(vp, vn)})
    tank = tank_noise(figs, NOISE_POINTS)
    s_coil = tank_loss_density(ind, res, f_osc, temp_c)
    coil_ratio = float(np.mean(tank["coil_f0"])) / s_coil
    if not 0.8 < coil_ratio < 1.25:
        raise ValueError("the coil's .noise share is %.3f of 4kT/Rp: the tank's "
                         "current sensing is off" % coil_ratio)
    gamma2_s = cycle_average(gamma["coef"], phases, tank["dev_f0"] + s_coil)
    f_corner, _ = flicker_corner(float(np.mean(tank["dev_low"])), float(np.mean(tank["dev_mid"])))
    flicker3 = f_corner * (gamma["gamma_dc"] / gamma["gamma_rms"]) ** 2

    f = np.geomspace(1e3, F_REF / 2, 1200)
    l_free = dco_phase_noise(gamma2_s, q_max, flicker3, f)
    pd = measure.read_wrdata(os.path.join(dir_pd, "bbpd_noise.txt"), ["inoise_spectrum"])
    sigma_det = detector_jitter(pd["time"], pd["inoise_spectrum"] ** 2, tau_s, vdd / FB_EDGE)
    loop = solve_loop(f, timing_psd(l_free, F_OUT), refbuf_s, sigma_det, prop_hz, lsb_hz)
    parts = jitter_parts(f, {"dco": loop["dco"], "ref": loop["ref"], "det": loop["det"]})

    out = {
        "rj_ps": parts["total"] * 1e12,
        "rj_dco_ps": parts["dco"] * 1e12,
        "rj_ref_ps": parts["ref"] * 1e12,
        "rj_bbpd_ps": parts["det"] * 1e12,
        "noise_dco_1mhz_dbc": float(dbc(dco_phase_noise(gamma2_s, q_max, flicker3, 1e6))),
        "noise_isf_gamma_rms": gamma["gamma_rms"],
        "noise_isf_gamma_dc": gamma["gamma_dc"],
        "noise_isf_linearity_pct": 100 * gamma["linearity"],
        "noise_isf_scatter_pct": 100 * gamma["scatter"],
        "noise_isf_fit_fs": kick_fit["residual_s"] * 1e15,
        "noise_isf_f_ghz": f_osc / 1e9,
        "noise_isf_qmax_pc": q_max * 1e12,
        "noise_dco_flicker3_khz": flicker3 / 1e3,
        "noise_device_corner_mhz": f_corner / 1e6,
        "noise_coil_ratio": coil_ratio,
        "noise_bbpd_fs": sigma_det * 1e15,
        "noise_refbuf_fs": refbuf_s * 1e15,
        "noise_sigma_in_ps": loop["sigma_in"] * 1e12,
        "noise_limit_cycle_ps": loop["sigma_lc"] * 1e12,
        "noise_k_bb_per_ps": loop["k_bb"] * 1e-12,
        "noise_pole_max": float(np.max(np.abs(loop["poles"]))),
        "noise_isf_ms_per_step": st_isf["ms_per_step"],
        "noise_isf_steps": st_isf["points"],
        "noise_wall_min": (time.time() - t0) / 60,
    }
    write_csv(os.path.join(out_dir, "phase_noise.csv"), f, {
        "dco_free_dbc": l_free,
        "dco_dbc": ssb_from_timing(loop["dco"], F_OUT),
        "refbuf_dbc": ssb_from_timing(loop["ref"], F_OUT),
        "bbpd_dbc": ssb_from_timing(loop["det"], F_OUT),
        "total_dbc": ssb_from_timing(loop["dco"] + loop["ref"] + loop["det"], F_OUT)},
        out)
    return out


def write_csv(path, f, lines, figures):
    with open(path, "w") as fh:
        fh.write("# phase noise at 4 GHz by source, single sideband (dBc/Hz); an "
                 "estimate (model/noise_budget.py)\n")
        for k in ("rj_ps", "rj_dco_ps", "rj_ref_ps", "rj_bbpd_ps"):
            fh.write("# %s = %.4f\n" % (k, figures[k]))
        fh.write(",".join(PN_COLUMNS) + "\n")
        for i, fi in enumerate(f):
            fh.write("%.6e,%s\n" % (fi, ",".join("%.3f" % float(dbc(lines[c][i]))
                                                for c in PN_COLUMNS[1:])))


# ---------------------------------------------------------------- plot

def plot_phase_noise(in_csv, out_png, title="estimate, schematic, blocks bench at tt"):
    """Phase noise by source against offset frequency, from phase_noise.csv."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import plots
    d = plots.read_csv(in_csv, PN_COLUMNS)
    if np.any(d["f_hz"] <= 0) or np.any(np.diff(d["f_hz"]) <= 0):
        raise ValueError("%s: f_hz must be positive and increasing" % in_csv)
    fig, ax = plots.plt.subplots(figsize=plots.FIGSIZE)
    ax.semilogx(d["f_hz"], d["dco_free_dbc"], color="0.6", ls="--", label="DCO, free-running")
    ax.semilogx(d["f_hz"], d["dco_dbc"], label="DCO, in the loop")
    ax.semilogx(d["f_hz"], d["refbuf_dbc"], label="reference buffer")
    ax.semilogx(d["f_hz"], d["bbpd_dbc"], label="detector")
    ax.semilogx(d["f_hz"], d["total_dbc"], color="k", lw=2, label="total")
    ax.axvspan(BAND[0], BAND[1], color="0.93", zorder=0)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(bottom=float(np.min(d["total_dbc"])) - 40)
    ax.set_title(plots._title(title), fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return plots._save(fig, out_png)


# ---------------------------------------------------------------- command line

def _ngspice_runner(header, cells, root_dir):
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
    import ngrun

    def run(name, deck, params, expect, files):
        folder = os.path.join(root_dir, name)
        figs, st = ngrun.run(os.path.join(os.path.dirname(here), "benches", deck), folder,
                             expect, header=header, cells=cells, params=params, files=files)
        return figs, st, folder
    return run


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("plot", help="phase noise by source from phase_noise.csv")
    p.add_argument("csv")
    p.add_argument("png")
    p.add_argument("--title", default="estimate, schematic, blocks bench at tt")
    e = sub.add_parser("estimate", help="run the estimate outside signoff")
    e.add_argument("--header", required=True, help="corner header (header.spice)")
    e.add_argument("--dir", required=True, help="run folder")
    e.add_argument("--temp", type=float, default=27.0)
    e.add_argument("--vdd", type=float, default=1.2)
    e.add_argument("--band", type=int, required=True)
    e.add_argument("--fine", type=int, required=True)
    e.add_argument("--f-ghz", type=float, required=True, help="DCO at band, fine (ISF step)")
    e.add_argument("--prop-mhz", type=float, required=True)
    e.add_argument("--lsb-mhz", type=float, required=True)
    e.add_argument("--refbuf-fs", type=float, required=True)
    e.add_argument("--tau-ps", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "plot":
            plot_phase_noise(a.csv, a.png, a.title)
            return 0
        here = os.path.dirname(os.path.abspath(__file__))
        import glob
        cells = sorted(glob.glob(os.path.join(os.path.dirname(here), "circuits", "*.sp")))
        text = "\n".join(open(c).read() for c in cells)
        os.makedirs(a.dir, exist_ok=True)
        out = estimate(_ngspice_runner(a.header, cells, a.dir), text, a.temp, a.vdd,
                       a.band, a.fine, a.f_ghz * 1e9, a.prop_mhz * 1e6, a.lsb_mhz * 1e6,
                       a.refbuf_fs * 1e-15, a.tau_ps * 1e-12, a.dir)
    except (ValueError, RuntimeError, OSError) as exc:
        print("noise_budget: %s" % exc, file=sys.stderr)
        return 1
    for k, v in out.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
