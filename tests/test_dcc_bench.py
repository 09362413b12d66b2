"""The dcc bench's own reading of its runs (benches/dcc.py): trim encoding,
the drive waveforms, the sensor's threshold, crossings and the decision table."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcc  # noqa: E402
import ngrun  # noqa: E402

VDD = 1.2


def test_bits_sign_magnitude():
    # {t0..t5, tsgn}: -5 is magnitude 5 with tsgn 1, never two's complement
    assert dcc.bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert dcc.bits(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert dcc.bits(-63) == [1, 1, 1, 1, 1, 1, 1]
    assert dcc.bits(0) == [0] * 7


def test_pwl_edges_follow_the_schedule():
    events = [(0.0, 0, 0), (9.5, 1, 0), (10.25, 1, 1), (11.0, 2, 0)]
    text = dcc.pwl(events, lambda ev: dcc.bits(ev[1])[0], VDD)
    nums = [float(x) for x in text.strip("[] ").split()]
    t, v = nums[0::2], nums[1::2]
    # t0 rises at 9.5 ns and falls at 11 ns, each over the logic's 60 ps edge
    assert t == pytest.approx([0, 9.5e-9, 9.56e-9, 11e-9, 11.06e-9])
    assert v == pytest.approx([0, 0, VDD, VDD, 0])
    chop = dcc.pwl(events, lambda ev: ev[2], VDD)
    assert [float(x) for x in chop.strip("[] ").split()][1::2] == pytest.approx([0, 0, VDD, VDD, 0])


def sweep_data(vf_at_edges, dec_at_edges):
    """A record with inp - inn held at each sweep edge's value and dec after it."""
    edges = dcc.sweep_edges()
    t = np.arange(0.0, (edges[-1] + 9.0) * 1e-9, 0.05e-9)
    vf = np.interp(t, [e * 1e-9 for e in edges], vf_at_edges)
    dec = np.interp(t, [(e + 7.5) * 1e-9 for e in edges], [VDD * d for d in dec_at_edges])
    return {"time": t, "v(xsen.inp)": 1.0 + vf / 2, "v(xsen.inn)": 1.0 - vf / 2, "v(dec)": dec}


def test_threshold_bracket():
    n = len(dcc.sweep_edges())
    vf = list(np.linspace(-0.014, 0.014, n))
    dec = [1 if v > 0.003 else 0 for v in vf]
    vth, width = dcc.threshold(sweep_data(vf, dec), VDD)
    lo = max(v for v in vf if v <= 0.003)
    hi = min(v for v in vf if v > 0.003)
    assert vth == pytest.approx(0.5 * (lo + hi), abs=1e-6)
    assert width == pytest.approx(hi - lo, abs=1e-6)
    # the same sweep run downwards gives the same threshold
    vth_down, _ = dcc.threshold(sweep_data(vf[::-1], dec[::-1]), VDD)
    assert vth_down == pytest.approx(vth, abs=1e-6)


def test_threshold_fails_without_a_flip_or_with_the_wrong_sign():
    n = len(dcc.sweep_edges())
    vf = list(np.linspace(-0.014, 0.014, n))
    with pytest.raises(ngrun.BenchError):
        dcc.threshold(sweep_data(vf, [1] * n), VDD)
    with pytest.raises(ngrun.BenchError):
        dcc.threshold(sweep_data(vf, [1 if v < 0 else 0 for v in vf]), VDD)
    with pytest.raises(ngrun.BenchError):
        dcc.threshold(sweep_data(vf, [0.5] * n), VDD)


def test_crossing_fractional_and_missing():
    codes = [18, 19, 20, 21, 22]
    duty = [49.4, 49.6, 49.8, 50.0 + 0.05, 50.25]
    assert dcc.crossing(codes, duty, 50.0) == pytest.approx(20 + 0.2 / 0.25)
    # falling values cross too
    assert dcc.crossing(codes, duty[::-1], 50.0) == pytest.approx(19 + 0.05 / 0.25)
    with pytest.raises(ngrun.BenchError):
        dcc.crossing(codes, duty, 51.0)


def test_table_inside_and_outside_the_window():
    # comparator input 2 mV a code, zero at +20.5; chop 1 the mirror image
    meas = {k: {"mean0": 0.002 * (k - 20.5), "mean1": -0.002 * (k - 20.5)} for k in range(10, 31)}
    tab = dcc.table(meas, 0.0)
    assert tab[(0, 20)] == 0 and tab[(0, 21)] == 1
    assert tab[(1, 20)] == 1 and tab[(1, 21)] == 0
    # extrapolated codes far outside the walk keep the line's sign
    assert tab[(0, -63)] == 0 and tab[(0, 63)] == 1
    assert tab[(1, -63)] == 1 and tab[(1, 63)] == 0
    # a threshold one code up moves chop 0's flip up and chop 1's down
    tab = dcc.table(meas, 0.002)
    assert tab[(0, 21)] == 0 and tab[(0, 22)] == 1
    assert tab[(1, 19)] == 1 and tab[(1, 20)] == 0
    assert len(tab) == 2 * 127
