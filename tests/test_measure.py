"""Known-answer tests for model/measure.py (and a smoke test of model/plots.py).

Every expected value is derived in a comment from a closed form; none was
taken from running the code under test. Run: python3 -m pytest tests/
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure as m  # noqa: E402
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
F0 = 4e9          # carrier
F_REF = 125e6     # reference
T_REF = 8 * NS


# ---------------------------------------------------------------------------
# helpers that build signals with known answers

def tri_wave(t, period, pp, t0=0.0):
    """Symmetric triangle of peak-to-peak pp: rises from -pp/2 at t0 to +pp/2
    at t0 + period/2, back at t0 + period."""
    u = np.mod((t - t0) / period, 1.0)
    return pp * (0.5 - 2.0 * np.abs(u - 0.5))


def pwl(t_knots, v_knots, t):
    """Piecewise-linear signal through the knots, evaluated at t."""
    return np.interp(t, t_knots, v_knots)


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# read_wrdata

def test_read_wrdata_ngspice_file():
    # tests/cases/wrdata_rc.txt was written by ngspice-45 from
    # tests/cases/wrdata_rc.sp (wr_singlescale, wr_vecnames, default digits):
    # 70 time points from 0 to 1 ns, columns time v(a) v(b) i(v1).
    d = m.read_wrdata(CASES / "wrdata_rc.txt", columns=["v(a)", "v(b)", "i(v1)"])
    assert set(d) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert d["time"].size == 70
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(1 * NS, rel=1e-9)
    # pulse(0 1 0.1n 0.05n 0.05n 0.4n): the 0.5 V crossing lies half way up
    # each 50 ps ramp: rise at 0.1 + 0.025 = 0.125 ns, fall at
    # 0.1 + 0.05 + 0.4 + 0.025 = 0.575 ns (ramps are linear between the
    # breakpoints, so interpolation is exact to the printed 9 digits).
    r = m.crossings(d["time"], d["v(a)"], 0.5, "rise")
    f = m.crossings(d["time"], d["v(a)"], 0.5, "fall")
    assert r == pytest.approx([0.125 * NS], abs=1e-15)
    assert f == pytest.approx([0.575 * NS], abs=1e-15)


def test_read_wrdata_values_and_scale_name(tmp_path):
    p = write(tmp_path / "a.txt",
              " time  v(x)  v(y) \n 0 1 -2 \n 1e-9 3.5 4e-3 \n 2e-9 -1 0 \n\n")
    d = m.read_wrdata(p)
    assert list(d["time"]) == [0.0, 1e-9, 2e-9]
    assert list(d["v(x)"]) == [1.0, 3.5, -1.0]
    assert list(d["v(y)"]) == [-2.0, 4e-3, 0.0]
    # a scale with another name is under 'time' and under its own name
    p = write(tmp_path / "b.txt", "v-sweep v(o)\n0 1\n0.5 2\n")
    d = m.read_wrdata(p)
    assert list(d["time"]) == [0.0, 0.5] and list(d["v-sweep"]) == [0.0, 0.5]


@pytest.mark.parametrize("text, what", [
    ("", "empty file"),
    ("\n\n", "blank file"),
    ("time v(a)\n", "header only"),
    ("time v(a)\n0 1\n", "one row"),
    ("0 1\n1 2\n2 3\n", "no header (wr_vecnames not set)"),
    ("time v(a) time v(b)\n0 1 0 2\n1 2 1 3\n", "repeated scale (wr_singlescale not set)"),
    ("time v(a)\n0 1\n1 abc\n", "non-numeric cell"),
    ("time v(a)\n0 1\n1 nan\n", "NaN cell"),
    ("time v(a)\n0 1\n1 inf\n", "infinite cell"),
    ("time v(a)\n0 1\n1 2 3\n", "ragged row, too long"),
    ("time v(a)\n0 1\n1\n", "ragged row, too short"),
    ("time v(a)\n0 1 2\n1 2 3\n", "every row one cell longer than the header"),
    ("time v(a)\n0 1\n\n1 2\n", "blank line inside the table"),
])
def test_read_wrdata_garbled_raises(tmp_path, text, what):
    p = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        m.read_wrdata(p)


def test_read_wrdata_missing_file_and_column(tmp_path):
    with pytest.raises(ValueError):
        m.read_wrdata(tmp_path / "nope.txt")
    p = write(tmp_path / "a.txt", "time v(a)\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        m.read_wrdata(p, columns=["v(a)", "v(b)"])


# ---------------------------------------------------------------------------
# crossings

def test_crossings_asymmetric_triangle():
    # Period 1 ns: rises 0 -> 1 V over 0.2 ns, falls 1 -> 0 V over 0.8 ns.
    # At 0.5 V: rise at k + 0.1 ns, fall at k + 0.2 + 0.4 = k + 0.6 ns.
    # Samples every 7 ps (not aligned with the corners); each crossing lies
    # between two samples on one straight ramp, so interpolation is exact.
    knots_t = np.concatenate([[k, k + 0.2] for k in range(4)] + [[4.0]]) * NS
    knots_v = np.concatenate([[0.0, 1.0] for _ in range(4)] + [[0.0]])
    t = np.arange(0, 4 * NS, 7e-12)
    v = pwl(knots_t, knots_v, t)
    r = m.crossings(t, v, 0.5, "rise")
    f = m.crossings(t, v, 0.5, "fall")
    assert r == pytest.approx((np.arange(4) + 0.1) * NS, abs=1e-18)
    assert f == pytest.approx((np.arange(4) + 0.6) * NS, abs=1e-18)
    # level moves the crossing along the ramp: 0.25 V -> rise k + 0.05 ns,
    # fall k + 0.2 + 0.8*0.75 = k + 0.8 ns
    assert m.crossings(t, v, 0.25, "rise") == pytest.approx((np.arange(4) + 0.05) * NS, abs=1e-18)
    assert m.crossings(t, v, 0.25, "fall") == pytest.approx((np.arange(4) + 0.8) * NS, abs=1e-18)


def test_crossings_sample_on_level_counted_once():
    # v = -1, 0, 1, 0, -1 with level 0: high where v >= 0, so one rise at the
    # sample t=1 (v = 0 exactly) and one fall between t=3 and t=4 at t=3.
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert list(m.crossings(t, v, 0.0, "rise")) == [1.0]
    assert list(m.crossings(t, v, 0.0, "fall")) == [3.0]
    assert m.crossings(t, v, 5.0, "rise").size == 0


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),            # bad edge name
    ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),          # time not increasing
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),             # length mismatch
    ([0], [0], 0.5, "rise"),                      # too short
    ([], [], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),     # NaN
    ([0, 1, 2], [0, 1, 0], float("nan"), "rise"),
    ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),    # garbled
    (None, [0, 1, 0], 0.5, "rise"),               # missing
])
def test_crossings_bad_input_raises(args):
    with pytest.raises(ValueError):
        m.crossings(*args)


# ---------------------------------------------------------------------------
# period, tie, tie_pp

def test_period_known():
    # edges 0.25, 1.25, 3.25, 6.25 ns: periods 1, 2, 3 ns, mean (6.25-0.25)/3 = 2 ns
    mean, p = m.period(np.array([0.25, 1.25, 3.25, 6.25]) * NS)
    assert mean == pytest.approx(2 * NS, rel=1e-12)
    assert p == pytest.approx(np.array([1, 2, 3]) * NS, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9], [0, np.nan], None])
def test_period_bad_input_raises(edges):
    with pytest.raises(ValueError):
        m.period(edges)


def test_tie_known_pattern():
    # d = [+1, -1, -1, +1] x 0.1 ps is orthogonal to [1, k] for k = 0..3
    # (sum d = 0, sum k*d = 0 - 1 - 2 + 3 = 0), so both the least-squares
    # grid and the given-period grid (T exact) leave TIE = d.
    T = 0.25 * NS
    d = np.array([1.0, -1.0, -1.0, 1.0]) * 0.1 * PS
    edges = 3 * NS + np.arange(4) * T + d
    assert m.tie(edges) == pytest.approx(d, abs=1e-19)
    assert m.tie(edges, period=T) == pytest.approx(d, abs=1e-19)
    # tie_pp = 0.1 - (-0.1) = 0.2 ps
    assert m.tie_pp(edges) == pytest.approx(0.2 * PS, abs=1e-19)


def test_tie_sign_late_edge_positive():
    # 8 edges on a 1 ns grid, edge 5 late by 1 ps. With T given the grid
    # offset takes the mean: TIE_5 = 1 - 1/8 = 0.875 ps, others -0.125 ps.
    T = 1 * NS
    edges = np.arange(8) * T
    edges[5] += 1 * PS
    expect = np.full(8, -0.125 * PS)
    expect[5] = 0.875 * PS
    assert m.tie(edges, period=T) == pytest.approx(expect, abs=1e-19)
    assert m.tie_pp(edges, period=T) == pytest.approx(1 * PS, abs=1e-19)


def test_tie_given_period_differs_from_true():
    # true grid T, given period T' = T - 1 ps: TIE_k = k*(T - T') - mean, a ramp
    # rising by +1 ps a cycle: k = 0..4 -> (k - 2) ps.
    T = 1 * NS
    edges = np.arange(5) * T
    assert m.tie(edges, period=T - PS) == pytest.approx((np.arange(5) - 2) * PS, abs=1e-19)
    # the least-squares grid absorbs the ramp: TIE = 0
    assert m.tie(edges) == pytest.approx(np.zeros(5), abs=1e-19)


@pytest.mark.parametrize("edges, per", [
    ([0, 1e-9, 3e-9, 4e-9, 5e-9], 1e-9),     # missing edge (gap of 2 T)
    ([0, 1e-9, 3e-9, 4e-9, 5e-9], None),
    ([0, 1e-9, 1.2e-9, 2e-9, 3e-9], 1e-9),   # extra edge
    ([0, 1e-9], None),                       # too short for a fitted grid
    ([0], 1e-9),                             # too short
    ([0, 1e-9, 2e-9], 0.0),                  # bad period
    ([0, 1e-9, 2e-9], -1e-9),
    ([0, 1e-9, 2e-9], "x"),
    ([0, 2e-9, 1e-9], None),                 # not increasing
    (None, None),
])
def test_tie_bad_input_raises(edges, per):
    with pytest.raises(ValueError):
        m.tie(edges, per)
    with pytest.raises(ValueError):
        m.tie_pp(edges, per)


# ---------------------------------------------------------------------------
# duty, duty_diff

def trapezoid_35():
    """1 ns period, 0 -> 1 V ramps of 0.1 ns, crossing 0.5 V at mid-ramp:
    rise at k + 0.05, top 0.1..0.35, fall crossing at 0.35 + 0.05 = 0.40 ns,
    so high time (0.5 V) = 0.40 - 0.05 = 0.35 ns -> 35 %. The record starts
    at 0.2 ns (inside a high phase) and ends at 5.3 ns (inside a high phase),
    so the whole cycles are 1.05..5.05 ns (4 cycles); counting the partial
    phases too would read (0.2 + 4*0.35 + 0.25)/5.1 -> 36.3 %."""
    kt, kv = [], []
    for k in range(6):
        kt += [k, k + 0.1, k + 0.35, k + 0.45]
        kv += [0.0, 1.0, 1.0, 0.0]
    t = np.arange(0.2, 5.3, 0.003) * NS
    return t, pwl(np.array(kt) * NS, np.array(kv), t)


def test_duty_known():
    t, v = trapezoid_35()
    # whole cycles only: 35 % exactly; a swapped edge would give 65 %
    assert m.duty(t, v, 0.5) == pytest.approx(35.0, abs=1e-9)
    # inverted signal: 100 - 35 = 65 %
    assert m.duty(t, 1.0 - v, 0.5) == pytest.approx(65.0, abs=1e-9)


def test_duty_diff_known():
    t, v = trapezoid_35()
    vp, vn = 0.6 + 0.2 * v, 0.8 - 0.2 * v   # vp - vn = 0.4 * (v - 0.5)
    assert m.duty_diff(t, vp, vn) == pytest.approx(35.0, abs=1e-9)
    # swapped legs: 65 %
    assert m.duty_diff(t, vn, vp) == pytest.approx(65.0, abs=1e-9)


def test_duty_bad_input_raises():
    t, v = trapezoid_35()
    short = t < 1.2 * NS       # one rising crossing only (1.05 ns): no whole cycle
    with pytest.raises(ValueError):
        m.duty(t[short], v[short], 0.5)
    with pytest.raises(ValueError):
        m.duty(t, v, 2.0)      # never crosses
    with pytest.raises(ValueError):
        m.duty(t, v[:-1], 0.5)
    with pytest.raises(ValueError):
        m.duty_diff(t, v, v[:-1])
    with pytest.raises(ValueError):
        m.duty_diff(t, v, None)


def test_cycle_mean_known():
    t, v = trapezoid_35()
    # 0..1 V trapezoid with ramps symmetric about 0.5 V: mean over whole cycles
    # is 0.35 V, the partial phases left out (with them it would read 0.363)
    assert m.cycle_mean(t, v, 0.5) == pytest.approx(0.35, abs=1e-6)
    # a pair about 0 V: 2 * 0.35 - 1 = -0.3 V, and +0.3 V with its legs swapped
    # (the 3 ps grid misses the ramps' corners by a few uV)
    assert m.cycle_mean(t, v - (1.0 - v), 0.0) == pytest.approx(-0.3, abs=1e-4)
    assert m.cycle_mean(t, (1.0 - v) - v, 0.0) == pytest.approx(0.3, abs=1e-4)


def test_cycle_mean_bad_input_raises():
    t, v = trapezoid_35()
    with pytest.raises(ValueError):
        m.cycle_mean(t, v, 2.0)            # never crosses
    with pytest.raises(ValueError):
        m.cycle_mean(t[t < 1.2 * NS], v[t < 1.2 * NS], 0.5)
    with pytest.raises(ValueError):
        m.cycle_mean(t, v[:-1], 0.5)
    with pytest.raises(ValueError):
        m.cycle_mean(t, None, 0.5)


# ---------------------------------------------------------------------------
# spur_dbc

FS = 16 * F_REF     # 16 samples per 8 ns reference cycle (2 GHz)


def spur_case(pp, ref_cycles_per_period, periods):
    """Triangle of TIE, peak-to-peak pp, period = ref_cycles_per_period
    reference cycles, sampled at FS over whole periods."""
    n = 16 * ref_cycles_per_period * periods
    t = np.arange(n) / FS
    return tri_wave(t, ref_cycles_per_period * T_REF, pp)


def test_spur_r1_period4_triangle():
    # R1: ++-- limit cycle, 1.12 ps p-p triangle of TIE at 125/4 = 31.25 MHz.
    # Fundamental of a triangle of peak A = pp/2 is (8/pi^2) A:
    #   c1 = 0.8106 * 0.56 ps = 0.45392 ps.
    # Phase amplitude Phi = 2 pi f0 c1 = 2 pi * 4e9 * 0.45392e-12 = 11.408 mrad.
    # Sideband 20 log10(Phi/2) = 20 log10(5.704e-3) = -44.876 dBc.
    # Sampling: N = 64 samples a period fold the odd harmonics mN +- 1 (all
    # of the same sign, amplitude 1/k^2) onto the fundamental:
    #   sum_m 1/(1 + mN)^2 = (x / sin x)^2, x = pi/N = 0.049087 -> 1.000804,
    # +0.007 dB: the DFT reads -44.869 dBc.
    dbc, f = m.spur_dbc(spur_case(1.12 * PS, 4, 8), FS, F0, F_REF)
    assert f == pytest.approx(31.25e6, rel=1e-9)
    assert abs(dbc - (-44.9)) <= 0.3          # R1's acceptance
    assert dbc == pytest.approx(-44.869, abs=0.003)


def test_spur_period2_triangle():
    # Period-2 limit cycle: 0.6 ps p-p triangle at 62.5 MHz.
    # c1 = (8/pi^2) * 0.3 ps = 0.24317 ps; Phi = 2 pi * 4e9 * 0.24317e-12
    # = 6.1115 mrad; 20 log10(Phi/2) = 20 log10(3.0558e-3) = -50.298 dBc.
    # (Design review R1 puts this case at about -50 dBc; the closed form gives
    # -44.876 + 20 log10(0.6/1.12) = -44.876 - 5.421 = -50.297.)
    # Sampling: N = 32 a period, x = pi/32 = 0.098175, (x / sin x)^2 = 1.003219,
    # +0.028 dB: the DFT reads -50.270 dBc.
    dbc, f = m.spur_dbc(spur_case(0.6 * PS, 2, 16), FS, F0, F_REF)
    assert f == pytest.approx(62.5e6, rel=1e-9)
    assert dbc == pytest.approx(-50.270, abs=0.003)
    # negating the TIE (a swapped sign) leaves a sideband magnitude unchanged
    assert m.spur_dbc(-spur_case(0.6 * PS, 2, 16), FS, F0, F_REF)[0] == pytest.approx(dbc, abs=1e-9)


def test_spur_sine_exact():
    # TIE a*sin(2 pi fm t), a = 0.1 ps, fm = 15.625 MHz (8 ref cycles):
    # Phi = 2 pi f0 a, sideband 20 log10(pi f0 a) = 20 log10(1.2566e-3) = -58.016 dBc.
    n = 16 * 8 * 4
    t = np.arange(n) / FS
    x = 0.1 * PS * np.sin(2 * np.pi * 15.625e6 * t + 0.3)
    dbc, f = m.spur_dbc(x, FS, F0, F_REF)
    assert f == pytest.approx(15.625e6, rel=1e-9)
    assert dbc == pytest.approx(-58.016, abs=0.005)
    # 8 GHz carrier: +6.021 dB (phase scales with f0)
    assert m.spur_dbc(x, FS, 2 * F0, F_REF)[0] == pytest.approx(-58.016 + 6.021, abs=0.005)


@pytest.mark.parametrize("a_lo, a_hi, expect_f, expect_dbc", [
    # two tones, 0.2 ps at 31.25 MHz and 0.1 ps at 62.5 MHz, then swapped.
    # 0.2 ps: 20 log10(pi * 4e9 * 0.2e-12) = 20 log10(2.5133e-3) = -51.995 dBc
    (0.2, 0.1, 31.25e6, -51.995),
    (0.1, 0.2, 62.5e6, -51.995),
])
def test_spur_picks_largest_both_orders(a_lo, a_hi, expect_f, expect_dbc):
    n = 16 * 4 * 4
    t = np.arange(n) / FS
    x = PS * (a_lo * np.sin(2 * np.pi * 31.25e6 * t) + a_hi * np.cos(2 * np.pi * 62.5e6 * t))
    dbc, f = m.spur_dbc(x, FS, F0, F_REF)
    assert f == pytest.approx(expect_f, rel=1e-9)
    assert dbc == pytest.approx(expect_dbc, abs=0.005)


def test_spur_band_edges():
    n = 16 * 4 * 4
    t = np.arange(n) / FS
    # a tone at f_ref itself is inside (0, f_ref]: 0.05 ps ->
    # 20 log10(pi * 4e9 * 0.05e-12) = 20 log10(6.2832e-4) = -64.037 dBc
    small = 0.05 * PS * np.sin(2 * np.pi * F_REF * t)
    dbc, f = m.spur_dbc(small, FS, F0, F_REF)
    assert f == pytest.approx(F_REF, rel=1e-9)
    assert dbc == pytest.approx(-64.037, abs=0.005)
    # a larger tone above f_ref (250 MHz, 1 ps) is outside the band and ignored
    big_out = 1.0 * PS * np.sin(2 * np.pi * 250e6 * t)
    dbc, f = m.spur_dbc(small + big_out, FS, F0, F_REF)
    assert f == pytest.approx(F_REF, rel=1e-9)
    assert dbc == pytest.approx(-64.037, abs=0.005)
    # a DC offset (constant TIE) is no sideband
    dbc, f = m.spur_dbc(small + 3 * PS, FS, F0, F_REF)
    assert f == pytest.approx(F_REF, rel=1e-9)


def test_spur_bad_input_raises():
    x = spur_case(1.12 * PS, 4, 2)
    with pytest.raises(ValueError):
        m.spur_dbc(x, 15 * F_REF, F0, F_REF)       # < 16 samples a ref cycle
    with pytest.raises(ValueError):
        m.spur_dbc(x[:-3], FS, F0, F_REF)          # not whole reference cycles
    with pytest.raises(ValueError):
        m.spur_dbc(x[:16], FS, F0, F_REF)          # one ref cycle only
    with pytest.raises(ValueError):
        m.spur_dbc(np.zeros(64), FS, F0, F_REF)    # constant: nothing to read
    bad = x.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        m.spur_dbc(bad, FS, F0, F_REF)
    for args in [(None, FS, F0, F_REF), (x, 0, F0, F_REF), (x, FS, -F0, F_REF),
                 (x, FS, F0, 0), (x, FS, F0, None), (x.reshape(8, -1), FS, F0, F_REF)]:
        with pytest.raises(ValueError):
            m.spur_dbc(*args)


# ---------------------------------------------------------------------------
# loop figures

def test_phase_error_sign_and_nearest():
    # ref edges every 8 ns; fb edges at ref + e_k with e = +30, -20, +5, 0, -1 ps
    # -> e_k = t_fb - t_ref, positive = fb late. An extra fb edge 2 ns after
    # ref edge 2 is farther than the true one and must not be picked.
    e_true = np.array([30.0, -20.0, 5.0, 0.0, -1.0]) * PS
    ref = 100 * NS + np.arange(5) * T_REF
    fb = np.sort(np.concatenate([ref + e_true, [ref[2] + 2 * NS]]))
    t, e = m.phase_error(ref, fb)
    assert t == pytest.approx(ref, abs=0)
    assert e == pytest.approx(e_true, abs=1e-18)
    # arguments swapped: the sign flips (the test above would catch it)
    _, e_sw = m.phase_error(fb[[0, 1, 2, 4, 5]], ref)
    assert e_sw == pytest.approx(-e_true, abs=1e-18)


def test_phase_error_drops_ref_edges_outside_fb_span():
    # fb edges at 16..40 ns (8 ns apart, h = 4 ns); ref edges 0..56 ns:
    # 0 and 8 ns lie more than 4 ns before the first fb edge, 48 and 56 ns
    # more than 4 ns after the last; 16..40 ns are kept with e = +2 ps.
    ref = np.arange(8) * T_REF
    fb = ref[2:6] + 2 * PS
    t, e = m.phase_error(ref, fb)
    assert t == pytest.approx(ref[2:6], abs=0)
    assert e == pytest.approx(np.full(4, 2 * PS), abs=1e-18)


@pytest.mark.parametrize("ref, fb", [
    ([], [0, 8e-9]), ([0.0], [1e-9]), (None, [0, 8e-9]), ([0, 8e-9], None),
    ([8e-9, 0], [0, 8e-9]), ([0, 8e-9], [8e-9, 0]),
    ([1e-6, 2e-6], [0, 8e-9]),            # no ref edge near the fb edges
    ([0, np.nan], [0, 8e-9]),
])
def test_phase_error_bad_input_raises(ref, fb):
    with pytest.raises(ValueError):
        m.phase_error(ref, fb)


def decay(n=100, start_ps=50.0, offset_ps=0.0):
    """e_k = offset + start * 0.5^k (ps): |e_k - offset| <= 1 ps first at
    k = ceil(log2(50)) = 6 (50/64 = 0.78 ps; k = 5 gives 1.56 ps)."""
    k = np.arange(n)
    return k * T_REF, (offset_ps + start_ps * 0.5 ** k) * PS


def test_settle_time_known():
    t, e = decay()
    # settles at k = 6 -> t = 6 * 8 ns = 48 ns
    assert m.settle_time(t, e, 1.0, final=0.0) == pytest.approx(48 * NS, abs=0)
    # negative approach (a swapped sign) settles at the same cycle
    assert m.settle_time(t, -e, 1.0, final=0.0) == pytest.approx(48 * NS, abs=0)
    # final = None: mean of the last 32 = offset + a term below 1e-20 ps
    t, e = decay(offset_ps=2.0)
    assert m.settle_time(t, e, 1.0) == pytest.approx(48 * NS, abs=0)
    # band 0.1 ps: 50 * 0.5^k <= 0.1 first at k = ceil(log2(500)) = 9 -> 72 ns
    assert m.settle_time(t, e, 0.1) == pytest.approx(72 * NS, abs=0)


def test_settle_time_final_is_mean_of_last_32():
    # 100 cycles: 5 ps at k = 10, then 0 up to k = 67, +0.8 ps for k = 68..83,
    # 0 for k = 84..99. Mean of the last 32 = 16 * 0.8 / 32 = 0.4 ps; every
    # value after k = 10 is within 0.4 ps of it (band 0.5 ps): settled at
    # k = 11 -> 88 ns. (A mean of the last 16 only, 0 ps, would put k = 83
    # out of band and leave 16 < 32 settled cycles: not settled.)
    e = np.zeros(100)
    e[10] = 5 * PS
    e[68:84] = 0.8 * PS
    t = np.arange(100) * T_REF
    assert m.settle_time(t, e, 0.5) == pytest.approx(11 * T_REF, abs=0)


@pytest.mark.parametrize("k1, a1, k2, a2, expect_k", [
    # two excursions of unequal size out of a 1 ps band around 0, both orders;
    # the settle point is after the LATER excursion whatever its size.
    (10, 8.0, 40, 3.0, 41),
    (10, 3.0, 40, 8.0, 41),
    (10, -8.0, 40, 3.0, 41),
    # the later one inside the band (0.9 ps) does not count: settle after k1
    (10, 8.0, 40, 0.9, 11),
    (10, 0.9, 40, 8.0, 41),
])
def test_settle_time_excursions_both_orders(k1, a1, k2, a2, expect_k):
    e = np.zeros(120)
    e[k1], e[k2] = a1 * PS, a2 * PS
    t = np.arange(120) * T_REF
    assert m.settle_time(t, e, 1.0, final=0.0) == pytest.approx(expect_k * T_REF, abs=0)


def test_settle_time_not_settled_raises():
    t, e = decay(n=100)
    e2 = e.copy()
    e2[-1] = 5 * PS                       # last value out of band
    with pytest.raises(ValueError):
        m.settle_time(t, e2, 1.0, final=0.0)
    e3 = e.copy()
    e3[-10] = 5 * PS                      # in band for only 9 cycles < 32
    with pytest.raises(ValueError):
        m.settle_time(t, e3, 1.0, final=0.0)
    with pytest.raises(ValueError):
        m.settle_time(t[:20], e[:20], 1.0)          # < 32 cycles for final
    with pytest.raises(ValueError):
        m.settle_time(t, e[:-1], 1.0, final=0.0)    # length mismatch
    with pytest.raises(ValueError):
        m.settle_time(t, e, 0.0, final=0.0)         # bad band
    with pytest.raises(ValueError):
        m.settle_time(t, e, 1.0, final=float("nan"))
    with pytest.raises(ValueError):
        m.settle_time(None, e, 1.0)


@pytest.mark.parametrize("i_max, i_min", [(3, 20), (20, 3)])
def test_hold_pp_both_orders(i_max, i_min):
    # last 32 values: 0 except +0.7 ps and -0.2 ps -> 0.9 ps; a 5 ps value
    # just before the window (index -33) is outside it.
    e = np.zeros(50)
    w0 = 50 - 32
    e[w0 - 1] = 5 * PS
    e[w0 + i_max] = 0.7 * PS
    e[w0 + i_min] = -0.2 * PS
    assert m.hold_pp(e) == pytest.approx(0.9 * PS, abs=1e-19)
    # n = 33 takes in the 5 ps value: 5 - (-0.2) = 5.2 ps
    assert m.hold_pp(e, n=33) == pytest.approx(5.2 * PS, abs=1e-19)


def test_hold_pp_bad_input_raises():
    with pytest.raises(ValueError):
        m.hold_pp(np.zeros(31))
    with pytest.raises(ValueError):
        m.hold_pp(None)
    with pytest.raises(ValueError):
        m.hold_pp(np.r_[np.zeros(40), np.nan])
    with pytest.raises(ValueError):
        m.hold_pp(np.zeros(40), n=1)


@pytest.mark.parametrize("seq, expect", [
    ([1, 0] * 20, 2),                       # decisions +-: period 2
    ([1, 1, 0, 0] * 10, 4),                 # ++--: period 4 (R1's failing case)
    ([1, -1, -1] * 14, 3),                  # +-- in +-1 form: period 3
    ([1] * 40, 1),                          # constant
])
def test_limit_cycle_period_decisions(seq, expect):
    assert m.limit_cycle_period(np.array(seq, dtype=float)) == expect


def test_limit_cycle_period_phase_errors():
    K = 0.6 * PS
    # period 2: e alternates a, a + K about a detector offset a = 3 ps
    e2 = 3 * PS + K * (np.arange(40) % 2)
    assert m.limit_cycle_period(e2) == 2
    # period 4 (++--): phase at the ref edges -K, 0, +K, 0 about the mean
    e4 = np.tile([-K, 0.0, K, 0.0], 10) + 1e-17 * np.sin(np.arange(40))
    assert m.limit_cycle_period(e4) == 4
    # a settling transient before the window does not count: the last 32 only
    e = np.r_[np.linspace(50, 1, 20) * PS, e2]
    assert m.limit_cycle_period(e) == 2
    # no period up to 16: a seeded random sign sequence of 32
    rng = np.random.default_rng(7)
    s = rng.integers(0, 2, 32)
    assert all(not np.array_equal(s[p:], s[:-p]) for p in range(1, 17))  # the data itself
    assert m.limit_cycle_period(s.astype(float)) is None
    assert m.limit_cycle_period(3 * PS + K * s) is None


def test_limit_cycle_period_bad_input_raises():
    with pytest.raises(ValueError):
        m.limit_cycle_period(np.ones(31))
    with pytest.raises(ValueError):
        m.limit_cycle_period(None)
    with pytest.raises(ValueError):
        m.limit_cycle_period(np.r_[np.ones(40), np.nan])
    with pytest.raises(ValueError):
        m.limit_cycle_period(np.ones(40), n=20)     # n < 2 * max_period


# ---------------------------------------------------------------------------
# plots (smoke test: files are written, small, and bad input raises)

def test_plots_write_small_pngs(tmp_path):
    tun = tmp_path / "tuning.csv"
    rows = ["# test data: f = 4.35 - 0.0111*band - 0.0003*fine GHz", "band,fine,f_ghz"]
    for b in range(64):
        for fc in (0, 64):
            rows.append(f"{b},{fc},{4.35 - 0.0111 * b - 0.0003 * fc:.5f}")
    write(tun, "\n".join(rows) + "\n")
    out = tmp_path / "tuning.png"
    size = plots.plot_tuning(tun, out, "test: tuning")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and 0 < size < 100_000
    lock = tmp_path / "lock.csv"
    e = 50 * 0.9 ** np.arange(200)
    write(lock, "cycle,e_ps,early,code\n"
          + "".join(f"{k},{v:.4f},{k % 2},32.00\n" for k, v in enumerate(e)))
    out = tmp_path / "lock.png"
    assert plots.main(["lock", str(lock), str(out), "--title", "test: lock",
                       "--gear-shift", "60"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 100_000


@pytest.mark.parametrize("text", [
    "", "band,fine,f_ghz\n", "band,fine\n1,2\n", "band,fine,f_ghz\n1,2\n",
    "band,fine,f_ghz\n1,2,x\n", "band,fine,f_ghz\n1,2,nan\n", "band,fine,f_ghz\n1.5,2,4.0\n",
    "band,fine,f_ghz\n64,0,4.0\n", "band,fine,f_ghz\n1,0,-4.0\n",
])
def test_plots_bad_csv_raises(tmp_path, text):
    p = write(tmp_path / "bad.csv", text)
    with pytest.raises(ValueError):
        plots.plot_tuning(p, tmp_path / "x.png", "t")
    assert plots.main(["tuning", str(p), str(tmp_path / "y.png"), "--title", "t"]) == 1


def test_plots_need_title_and_file(tmp_path):
    p = write(tmp_path / "l.csv", "cycle,e_ps,early,code\n0,1,0,32\n1,2,1,32\n")
    with pytest.raises(ValueError):
        plots.plot_lock(p, tmp_path / "x.png", "  ")
    with pytest.raises(ValueError):
        plots.plot_lock(tmp_path / "missing.csv", tmp_path / "x.png", "t")
    p2 = write(tmp_path / "l2.csv", "cycle,e_ps,early,code\n1,1,0,32\n0,2,1,32\n")
    with pytest.raises(ValueError):
        plots.plot_lock(p2, tmp_path / "x.png", "t")
