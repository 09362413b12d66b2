"""Known-answer tests of the loop benches' own figures in
benches/roatix_bench.py: the longest run of equal decisions, the deck's
alignment figures and the lock point found from six DCO points (on an exact
tank, f = 1 / (2 pi sqrt(L C)), in place of benches/dco.sp)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402


# ---- longest run of equal decisions

def test_longest_run_known_answers():
    assert rb.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert rb.longest_run([0, 1, 0, 1, 0, 1]) == 1
    assert rb.longest_run([1] * 20) == 20
    assert rb.longest_run([True]) == 1


def test_longest_run_counts_either_value_and_the_ends():
    # the longest run at the end, of early decisions and of late ones
    assert rb.longest_run([0, 1, 1, 0, 0, 0, 0]) == 4
    assert rb.longest_run([1, 0, 0, 1, 1, 1, 1]) == 4
    # a period-2 cycle with one slip (runs of 2) against a stuck detector
    assert rb.longest_run([1, 0, 1, 1, 0, 1, 0]) == 2
    assert rb.longest_run([1, 0] + [1] * 16 + [0]) == 16


def test_longest_run_empty_fails():
    with pytest.raises(ValueError):
        rb.longest_run([])


# ---- the deck's alignment figures

def test_alignment_known_answer():
    t_start, t_buf = rb.alignment({"align_delta_ns": 2.5, "align_tbuf_ns": 4.25})
    assert t_start == pytest.approx(rb.T_LOOP0 + 2.5e-9)
    assert t_buf == pytest.approx(4.25e-9)
    t_ctrl, _ = rb.alignment({"align_delta_ns": 2.5, "align_tbuf_ns": 4.25}, rb.T_LOOP0_CTRL)
    assert t_ctrl == pytest.approx(rb.T_LOOP0_CTRL + 2.5e-9)
    assert rb.T_LOOP0_CTRL != rb.T_LOOP0


@pytest.mark.parametrize("figs", [{}, {"align_delta_ns": 1.0},
                                  {"align_tbuf_ns": 4.0},
                                  {"align_delta_ns": -0.1, "align_tbuf_ns": 4.0},
                                  {"align_delta_ns": 8.0, "align_tbuf_ns": 4.0}])
def test_alignment_missing_or_out_of_range_fails(figs):
    with pytest.raises(ngrun.BenchError):
        rb.alignment(figs)


# ---- lock point from six DCO points

L = 1e-9
CB = 9.0e-15        # LSB band capacitance (binary weights)
CF = 0.24e-15       # one fine unit
CP = 0.22e-15       # prop step (removed when prop = 1)


def tank(c0, cf=CF, curve=0.0):
    """An exact tank whose band capacitance bends by curve (F per band^2)."""
    def f(point):
        band, fine, prop = point[:3]
        c = c0 + band * CB + curve * band ** 2 + fine * cf - prop * CP
        return 1.0 / (2 * math.pi * math.sqrt(L * c))
    return f


def exact_lock(c0, cf=CF, curve=0.0):
    """Band nearest mid-range and its fractional code: f(band, code) plus
    half the prop step gives 4 GHz."""
    f = tank(c0, cf, curve)
    prop = f((32, 32, 1)) - f((32, 32, 0))
    c_t = 1.0 / (L * (2 * math.pi * (rb.F_OUT - prop / 2)) ** 2)
    best = None
    for b in range(64):
        code = (c_t - c0 - b * CB - curve * b ** 2) / cf
        if best is None or abs(code - 32) < abs(best[1] - 32):
            best = (b, code)
    return best


@pytest.fixture
def fake_dco(monkeypatch):
    calls = []

    def install(fn):
        def dco_measure(corner, points, prefix="dco", tmax=None, workers=None):
            calls.append(list(points))
            freq = {p: fn(p) for p in points}
            return freq, {p: ({"amp_vpk": 0.8}, None) for p in points}
        monkeypatch.setattr(rb, "dco_measure", dco_measure)
        return calls
    return install


@pytest.mark.parametrize("c0,curve", [(1.30e-12, 0.0), (1.27e-12, 0.0),
                                      (1.33e-12, 0.0), (1.30e-12, 2e-17)])
def test_lock_code_finds_the_exact_lock(fake_dco, c0, curve):
    calls = fake_dco(tank(c0, curve=curve))
    out = rb.lock_code(None, "t")
    band, code = exact_lock(c0, curve=curve)
    assert out["band"] == band
    # the LSB of an exact tank changes a little along the code: within 0.02 LSB
    assert out["code"] == pytest.approx(code, abs=0.02)
    assert out["prop_hz"] > 0
    # six runs in two rounds
    assert [len(c) for c in calls] == [4, 2]


def test_lock_code_fills_in_the_extra_points(fake_dco):
    calls = fake_dco(tank(1.30e-12))
    out = rb.lock_code(None, "t", extra=((0, 1), (0, 0, 1, 0)))
    band, lo = out["band"], out["lo"]
    assert (band, lo, 1) in calls[-1]
    assert (band, lo, 0, 1, 0) in calls[-1]
    assert lo - 3 <= out["code"] <= lo + 4


def test_lock_code_outside_the_range_fails(fake_dco):
    # a bank far too small: 4 GHz lies below every band
    fake_dco(tank(2.6e-12))
    with pytest.raises(ngrun.BenchError):
        rb.lock_code(None, "t")


def test_lock_code_non_monotonic_fine_fails(fake_dco):
    fake_dco(tank(1.30e-12, cf=-CF))
    with pytest.raises(ngrun.BenchError):
        rb.lock_code(None, "t")


# ---- model against transistors on the same start

def response(step, n=64, tau=5.0, final=30e-12):
    import numpy as np
    k = np.arange(n)
    return final + step * np.exp(-k / tau)


def test_model_error_known_answer():
    a = response(60e-12)
    b = a.copy()
    b[3] += 6e-12                      # one cycle 6 ps off: 10 % of a 60 ps step
    assert rb.model_error_pct(a, b, 40) == pytest.approx(10.0, abs=0.01)


def test_model_error_ignores_each_final_mean():
    # the model balances elsewhere (its detector's offset): only the shape counts
    a = response(60e-12, final=45e-12)
    b = response(60e-12, final=34e-12)
    assert rb.model_error_pct(a, b, 40) == pytest.approx(0.0, abs=1e-9)


def test_model_error_factor_two_in_the_response():
    # a recovery twice as fast differs by a quarter of the step at its worst
    a = response(60e-12, tau=8.0)
    b = response(60e-12, tau=4.0)
    err = rb.model_error_pct(a, b, 40)
    assert 20.0 < err < 30.0


def test_model_error_is_a_share_of_the_bench_step():
    # the same difference over a bench step half as large reads twice as much,
    # whichever response is taken as the bench's
    a = response(60e-12)
    b = response(60e-12)
    b[5] += 3e-12
    small = response(30e-12)
    small_b = small.copy()
    small_b[5] += 3e-12
    assert rb.model_error_pct(a, b, 40) == pytest.approx(5.0, abs=0.01)
    assert rb.model_error_pct(small, small_b, 40) == pytest.approx(10.0, abs=0.01)
    # a difference at the start itself: the bench's own step is the divisor
    c = a.copy()
    c[0] += 3e-12
    assert rb.model_error_pct(a, c, 40) == pytest.approx(5.0, abs=0.01)
    assert rb.model_error_pct(c, a, 40) == pytest.approx(100 * 3 / 63, abs=0.01)


def test_model_error_only_over_the_recovery():
    a = response(60e-12, n=100)
    b = a.copy()
    b[50] += 30e-12
    assert rb.model_error_pct(a, b, 40) == pytest.approx(0.0, abs=1e-9)
    assert rb.model_error_pct(a, b, 51) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("b,k_end", [(response(60e-12, n=63), 40), (response(60e-12), 0),
                                     (response(60e-12), 65)])
def test_model_error_bad_input_fails(b, k_end):
    with pytest.raises(ValueError):
        rb.model_error_pct(response(60e-12), b, k_end)


def test_model_error_non_finite_fails():
    b = response(60e-12)
    b[7] = float("nan")
    with pytest.raises(ValueError):
        rb.model_error_pct(response(60e-12), b, 40)
