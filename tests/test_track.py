"""Known-answer tests of the track bench's own figures (benches/track.py): the
spur read from DCO edges and the whole limit-cycle periods it is read over."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import track  # noqa: E402

T0 = 1.0 / rb.F_OUT


def edges(cycles, tie):
    """Rising DCO edges over whole reference cycles, each moved by tie(t)."""
    t = np.arange(cycles * rb.N_DIV) * T0 + 3e-9
    return t + tie(t)


def test_spur_of_a_sine_modulation():
    # phase modulation of A at f_ref/4: sideband 20 log10(pi f0 A)
    a = 0.2e-12
    d = edges(64, lambda t: a * np.sin(2 * math.pi * rb.F_REF / 4 * t))
    dbc, f = track.dco_spur(d, d[0], 64)
    assert f == pytest.approx(rb.F_REF / 4)
    assert dbc == pytest.approx(20 * math.log10(math.pi * rb.F_OUT * a), abs=0.05)


def test_spur_ignores_a_frequency_offset():
    # a DCO 10 ppm fast carries no sideband: the grid is fitted
    a = 0.1e-12
    d = edges(32, lambda t: a * np.sin(2 * math.pi * rb.F_REF / 2 * t) - 1e-5 * t)
    dbc, f = track.dco_spur(d, d[0], 32)
    assert f == pytest.approx(rb.F_REF / 2)
    assert dbc == pytest.approx(20 * math.log10(math.pi * rb.F_OUT * a), abs=0.1)


def test_spur_needs_every_edge():
    d = edges(16, lambda t: 0.1e-12 * np.sin(2 * math.pi * rb.F_REF / 2 * t))
    with pytest.raises(ngrun.BenchError):
        track.dco_spur(np.delete(d, 40), d[0], 16)


def test_whole_periods():
    assert track.whole_periods(64, None) == 64
    assert track.whole_periods(64, 6) == 60
    assert track.whole_periods(64, 4) == 64
