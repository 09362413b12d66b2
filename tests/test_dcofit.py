"""Known-answer tests of the DCO fit in benches/roatix_bench.py (band overlap,
fine weight, lock point). Frequencies come from an exact tank,
f = 1 / (2 pi sqrt(L C)), so every answer has a closed form."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import roatix_bench as rb  # noqa: E402

L = 1e-9
C0 = 1.30e-12       # fixed tank capacitance
CB = 9.0e-15        # LSB band capacitance (binary weights)
CF = 0.24e-15       # one fine unit
CP = 0.24e-15       # prop step (removed when prop = 1)


def f_of(band, fine, prop=0, cb=CB, cf=CF, extra=None):
    c = C0 + band * cb + fine * cf - prop * CP
    if extra:
        c += extra(band)
    return 1.0 / (2 * math.pi * math.sqrt(L * c))


def measured(**kw):
    return {p: f_of(*p, **kw) for p in rb.dco_plan()}


def overlap_exact(b, **kw):
    """(f(b+1, 0) - f(b, 64)) / (f(b, 0) - f(b+1, 0)) of the exact tank."""
    return (f_of(b + 1, 0, **kw) - f_of(b, 64, **kw)) / (f_of(b, 0, **kw) - f_of(b + 1, 0, **kw))


def test_overlap_closed_form():
    # in an exact tank 1/f^2 is linear in C, so the fit is exact for every pair;
    # near (64 cf - cb) / cb = 0.707 everywhere (in frequency, within 1 %)
    fit = rb.DcoFit(measured())
    ov = fit.overlaps()
    assert len(ov) == 63
    for b, v in ov.items():
        assert v == pytest.approx(overlap_exact(b), rel=1e-6), b
        assert v == pytest.approx((64 * CF - CB) / CB, rel=0.01), b


def test_overlap_not_a_factor_of_two_off():
    # half the fine capacitance: 64 * 0.12 fF = 7.68 fF < 9 fF, the bands do not meet
    fit = rb.DcoFit(measured(cf=CF / 2))
    ov = fit.overlaps()
    for b in (0, 31, 62):
        assert ov[b] == pytest.approx(overlap_exact(b, cf=CF / 2), rel=1e-6)
    assert max(ov.values()) < 0


def test_worst_pair_found_in_both_orders():
    # an extra 2 fF at one band lowers its frequency: the pair (bad - 1, bad)
    # loses overlap (bad's top comes down, its step from bad - 1 grows); the
    # smallest overlap must be found wherever it is, low or high in the bank
    for bad in (3, 40):
        ext = lambda b, bad=bad: 2e-15 if b == bad else 0.0
        meas = {p: f_of(*p, extra=ext) for p in rb.dco_plan() + [(bad, 0, 0), (bad, 64, 0), (bad - 1, 0, 0),
                                                                     (bad - 1, 64, 0)]}
        fit = rb.DcoFit(meas)
        ov = fit.overlaps()
        worst = min(ov, key=ov.get)
        assert worst == bad - 1, (bad, worst)
        want = (f_of(bad, 0, extra=ext) - f_of(bad - 1, 64, extra=ext)) / \
            (f_of(bad - 1, 0, extra=ext) - f_of(bad, 0, extra=ext))
        assert ov[worst] == pytest.approx(want, rel=1e-6)
        assert ov[worst] < 0.6 * overlap_exact(bad + 1)   # 2 fF of 9: about 0.39 against 0.70


def test_prop_sign_and_fine_weight():
    fit = rb.DcoFit(measured())
    assert fit.wp > 0                              # prop = 1 raises the frequency
    assert fit.f(0, 0, 1) > fit.f(0, 0, 0)
    assert fit.wf_at(20) > 0                       # fine code lowers it
    assert fit.f(20, 40) < fit.f(20, 10)


def test_lock_point_nearest_mid_range():
    fit = rb.DcoFit(measured())
    band, code = fit.lock_point(4.0e9)
    assert 0 <= code <= 64
    assert f_of(band, code) == pytest.approx(4.0e9, rel=1e-9)
    # no other band puts the code nearer 32
    for b in range(64):
        c = fit.fine_for(b, 4.0e9)
        if 0 <= c <= 64:
            assert abs(c - 32) >= abs(code - 32) - 1e-9


def test_unreachable_target_raises():
    fit = rb.DcoFit(measured())
    with pytest.raises(rb.ngrun.BenchError):
        fit.lock_point(6.0e9)


def test_missing_point_raises():
    meas = measured()
    del meas[(4, 0, 0)]
    with pytest.raises(KeyError):
        rb.DcoFit(meas)
