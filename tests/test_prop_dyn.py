"""benches/prop_dyn.py: the prop step from a toggled run's waves."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402
import prop_dyn  # noqa: E402

VDD = 1.2


def waves(step_hz, drift_hz_per_s=0.0, toggle=True, t_res=250e-12):
    """A sine whose frequency steps by step_hz while prop is high; prop
    switches t_res after each ref edge, high after the even ones."""
    t = np.arange(0.0, prop_dyn.T0 + (prop_dyn.N_CYCLES - 1) * prop_dyn.T_REF + 1e-9, 2e-12)
    k = np.floor((t - prop_dyn.T0 - t_res) / prop_dyn.T_REF)
    high = (k >= 0) & ((k % 2 == 0) | (not toggle))
    f = 4.0e9 + drift_hz_per_s * t + np.where(high, step_hz / 2, -step_hz / 2)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return t, np.sin(2 * np.pi * phase), np.where(high, VDD, 0.0)


def test_the_step_comes_back():
    t, vd, prop = waves(0.31e6)
    step, scatter, n, sw = prop_dyn.step_from_waves(t, vd, prop, VDD)
    assert step == pytest.approx(0.31e6, rel=0.02)
    assert n == 6 and scatter < 0.01e6


def test_a_linear_drift_does_not_enter():
    t, vd, prop = waves(0.31e6, drift_hz_per_s=2e6 / 50e-9)
    step, _, _, _ = prop_dyn.step_from_waves(t, vd, prop, VDD)
    assert step == pytest.approx(0.31e6, rel=0.02)


def test_a_prop_that_does_not_toggle_fails():
    t, vd, prop = waves(0.31e6, toggle=False)
    with pytest.raises(ngrun.BenchError):
        prop_dyn.step_from_waves(t, vd, prop, VDD)


def test_stim_alternates_fb_about_the_balance_point():
    text = prop_dyn.stim(VDD, 34.0)
    fb = [float(x) for x in text.split("Vfb fb 0 pwl(")[1].split(")")[0].split()]
    rises = [fb[i] + prop_dyn.T_EDGE / 2 for i in range(2, len(fb), 8)]
    late = [(r - prop_dyn.T0 - k * prop_dyn.T_REF) * 1e12 for k, r in enumerate(rises)]
    assert late[0] == pytest.approx(134.0) and late[1] == pytest.approx(-66.0)
    assert len(rises) == prop_dyn.N_CYCLES
