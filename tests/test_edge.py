"""Known-answer tests of the edge bench's own figures in benches/roatix_bench.py
and benches/edge.py: resonance and start-up margin from an admittance sweep, the
settled-amplitude judge, division ratios from edges, and the split tank."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import edge  # noqa: E402


# ---- resonance and margin

def rlc_sweep(l=1e-9, c=1.5e-12, r_series=2.5, g_core=-9e-3, f0=3e9, f1=6e9, n=601):
    """A coil with series loss across c, and a core of constant conductance."""
    f = np.linspace(f0, f1, n)
    w = 2 * math.pi * f
    y_coil = 1 / (r_series + 1j * w * l)
    y_tank = y_coil + 1j * w * c
    return f, np.full(n, g_core), y_tank.real, y_tank.imag


def test_resonance_of_an_exact_tank():
    l, c, r = 1e-9, 1.5e-12, 2.5
    f, gc, gt, b = rlc_sweep(l, c, r)
    f_res, g_neg, g_tank = rb.resonance(f, gc, gt, b)
    # B = 0 where w^2 L C = 1 - R^2 C / L
    w = math.sqrt((1 - r * r * c / l) / (l * c))
    assert f_res == pytest.approx(w / (2 * math.pi), rel=1e-4)
    assert g_neg == pytest.approx(9e-3)
    assert g_tank == pytest.approx(r / (r * r + (w * l) ** 2), rel=1e-3)
    assert g_neg / g_tank == pytest.approx(9e-3 * (r * r + (w * l) ** 2) / r, rel=1e-3)


def test_resonance_interpolates_between_points():
    f = [1.0, 2.0, 3.0]
    b = [-2.0, -1.0, 3.0]
    f_res, g_neg, g_tank = rb.resonance(f, [-1.0, -2.0, -6.0], [1.0, 1.0, 5.0], b)
    assert f_res == pytest.approx(2.25)
    assert g_neg == pytest.approx(3.0)
    assert g_tank == pytest.approx(2.0)


def test_resonance_needs_exactly_one_upward_crossing():
    f, gc, gt, b = rlc_sweep(f0=5e9, f1=6e9)
    with pytest.raises(ngrun.BenchError):
        rb.resonance(f, gc, gt, b)
    with pytest.raises(ngrun.BenchError):
        rb.resonance([1, 2, 3, 4], [0] * 4, [1] * 4, [-1, 1, -1, 1])
    with pytest.raises(ngrun.BenchError):
        rb.resonance([1, 2], [0, 0], [1, 1], [-1, float("nan")])


# ---- settled amplitude

def test_settled_when_five_windows_agree():
    amps = [0.2, 0.9, 0.89, 0.885, 0.88, 0.879, 0.8785]
    assert rb.settled_amplitude(amps) == (0.8785, True)
    amp, ok = rb.settled_amplitude([1.0, 1.01, 0.995, 1.0, 1.005])
    assert ok and amp == 1.005


def test_a_slow_drift_is_not_settled():
    # 1 % a window passes a two-window test but not five
    amps = [0.83 * 0.99 ** k for k in range(12)]
    assert rb.settled_amplitude(amps, run=2)[1]
    assert rb.settled_amplitude(amps) == (amps[-1], False)


def test_growth_decay_and_short_runs_are_not_settled():
    assert not rb.settled_amplitude([0.19, 0.1928, 0.1982, 0.2054, 0.2148])[1]
    assert not rb.settled_amplitude([0.9, 0.9, 0.9, 0.9])[1]
    # a dead tank's residue is flat, but no oscillation
    assert not rb.settled_amplitude([2.72e-5, 2.68e-5, 2.67e-5, 2.67e-5, 2.67e-5])[1]
    assert not rb.settled_amplitude([0.0] * 5)[1]
    with pytest.raises(ValueError):
        rb.settled_amplitude([])


# ---- edges and division

def wave(f, t_end, n_per=50, delay=0.0):
    """A 0 to 1 sine at f, so the interpolated crossings are exact."""
    t = np.arange(0, t_end, 1 / (f * n_per))
    return t, 0.5 + 0.5 * np.sin(2 * math.pi * f * (t - delay))


def test_division_ratio_of_a_divide_by_32():
    f_in = 4e9
    t, v = wave(f_in / 32, 100e-9, n_per=400, delay=1e-9)
    r = rb.division_ratios(t, v, 0.5, 3e-9, f_in, skip=2, count=6)
    assert len(r) == 6
    assert r == pytest.approx([32.0] * 6, abs=1e-3)
    assert rb.divides_by(r, 32)


def test_wrong_or_missing_division_fails():
    f_in = 4e9
    t, v = wave(f_in / 30, 100e-9, n_per=400)
    assert not rb.divides_by(rb.division_ratios(t, v, 0.5, 3e-9, f_in), 32)
    # too few fb edges in the run
    t, v = wave(f_in / 32, 40e-9, n_per=400)
    r = rb.division_ratios(t, v, 0.5, 3e-9, f_in)
    assert len(r) < 6 and not rb.divides_by(r, 32)
    # one slipped period among good ones
    assert not rb.divides_by([32.0, 32.0, 33.0, 32.0, 32.0, 32.0], 32)
    assert rb.divides_by([32.0, 32.2, 31.8, 32.0, 32.0, 32.0], 32)


def test_only_the_last_periods_are_judged():
    # a late first edge and one long period after reset, then exact division
    f_in = 4e9
    period = 32 / f_in
    edges = [20e-9, 20e-9 + 1.1 * period] + [20e-9 + (2.1 + k) * period for k in range(9)]
    t = np.linspace(0, edges[-1] + 1e-9, 200001)
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + period / 2)] = 1.0
    r = rb.division_ratios(t, v, 0.5, 3e-9, f_in)
    assert r == pytest.approx([32.0] * 6, abs=0.01)
    # with too few edges the periods after reset are kept, and fail
    short = rb.division_ratios(t, v, 0.5, 3e-9, f_in, skip=0, count=20)
    assert short[0] == pytest.approx(35.2, abs=0.01) and not rb.divides_by(short, 32, 20)


def test_frequency_tags():
    assert [edge.ghz_tag(f) for f in edge.CHAIN_GHZ] == ["3g45", "4g0", "4g6"]


# ---- the split tank

def test_tank_split_moves_only_the_core():
    with open(os.path.join(ROOT, "circuits", "roatix_core.sp")) as f:
        text = f.read()
    split = rb.tank_split(text)
    assert split.startswith(".subckt tank_split tp tn cp cn cvdd ibias en b0")
    assert "Xcore cp cn ct ibias en cvdd vss dco_core" in split
    assert split.rstrip().endswith(".ends tank_split")
    tank = text[text.index(".subckt roatix_tank"):text.index(".ends roatix_tank")]
    others = [l for l in tank.splitlines()[1:] if not l.startswith("Xcore")]
    for line in others:
        assert line in split


def test_tank_split_refuses_a_changed_core_line():
    text = (".subckt roatix_tank tp tn ibias en vdd vss\n"
            "Xcore tp tn ibias en vdd vss dco_core2\n.ends roatix_tank\n")
    with pytest.raises(ngrun.BenchError):
        rb.tank_split(text)
