"""benches/bbpd_char.py: the model's resolve-time law against measured points."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bbpd_char  # noqa: E402
import ngrun  # noqa: E402


def bp_on_law(window, latch=250.0, tau=47.0, deltas=(1.0, 0.1, 0.01, 0.001)):
    return {"t_prop_ps": latch, "tau_ps": tau,
            "law_points": [(s, d, latch + tau * math.log(window / d))
                           for s in ("late", "early") for d in deltas]}


def test_the_window_of_points_on_the_law_comes_back():
    bp = bp_on_law(4.0)
    assert bbpd_char.law_window_ps(bp) == pytest.approx(4.0)
    assert bbpd_char.law_error_ps(bp, 4.0) == pytest.approx(0.0, abs=1e-9)
    # the span's window reads the whole offset of the law
    assert bbpd_char.law_error_ps(bp, 100.0) == pytest.approx(47.0 * math.log(25.0))


def test_the_window_stops_at_the_span():
    assert bbpd_char.law_window_ps(bp_on_law(400.0)) == 100.0


def test_no_points_is_no_law():
    with pytest.raises(ngrun.BenchError):
        bbpd_char.law_window_ps({"t_prop_ps": 250.0, "tau_ps": 47.0})
    with pytest.raises(ngrun.BenchError):
        bbpd_char.law_error_ps({"t_prop_ps": 250.0, "tau_ps": 47.0, "law_points": []}, 4.0)
