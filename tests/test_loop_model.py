"""The loop bench's model comparison (benches/loop_model.py) on a bench
response that the model itself made: the model agrees with it, each wrong
model does not. Needs build/model/rnm_loop and rnm_dlf (bash model/build_rnm.sh)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import roatix_bench as rb  # noqa: E402
import loop_model  # noqa: E402
import rnm  # noqa: E402

L = 1e-9
CB = 9.0e-15        # one band
CF = 0.24e-15       # one fine unit
CP = 0.22e-15       # prop unit
PS = 1e-12
BP = {"offset_ps": 34.0, "tau_ps": 47.0, "t_prop_ps": 200.0,
      # small-offset resolve times on the model's law with a 100 ps window
      "law_points": [(s, d, 200.0 + 47.0 * math.log(100.0 / d))
                     for s in ("late", "early") for d in (4.0, 1.0, 0.25)]}
T_DIV_PS, REFBUF_PS = 300.0, 150.0
N_CYCLES = 160


def tank(point):
    """An exact tank with half and quarter units of half and a quarter LSB."""
    band, fine, prop = point[:3]
    fh, fq = point[3:] if len(point) == 5 else (0, 0)
    c = 1.30e-12 + band * CB + (fine + fh / 2 + fq / 4) * CF - prop * CP
    return 1.0 / (2 * math.pi * math.sqrt(L * c))


class Corner:
    name = "tt"
    liberty = "tt"
    kind = "schematic"

    def __init__(self, path):
        self.dir = str(path)

    def rundir(self, name):
        return os.path.join(self.dir, name)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """A lock search on the exact tank, the loop deck's writes, and a bench
    response made by the nominal model from 70 ps late and 4 LSB slow, with
    the edge its gear shifted at."""
    def dco_measure(corner, points, prefix="dco", tmax=None, workers=None):
        return {p: tank(p) for p in points}, {}
    monkeypatch.setattr(rb, "dco_measure", dco_measure)
    lk = rb.lock_code(None, "t", extra=((0, 0, 1, 0), (0, 0, 0, 1), (0, 1)))
    # the exact tank's prop toggled at lock is its held step there
    BP["prop_dyn_hz"] = tank((lk["band"], lk["lo"], 1)) - tank((lk["band"], lk["lo"], 0))
    c = Corner(tmp_path)
    c_hold = lk["code"]
    preset = int(round(c_hold)) + 4
    q = loop_model.model_params(c, lk, T_DIV_PS, REFBUF_PS, BP)
    f_hold = 0.5 * (q.f(lk["band"], c_hold, 0) + q.f(lk["band"], c_hold, 1))
    writes = rb.ctrl_writes(lk["band"], preset, 8)
    e, gear = rnm.loop_start(q.scaled(rb.F_OUT / f_hold), writes, (BP["offset_ps"] + 70) * PS,
                             N_CYCLES)
    assert gear is not None and gear + 1 < N_CYCLES - 32
    return c, lk, writes, c_hold, e, gear


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            out[name] = float(value)
    return out


def run_compare(bench, capsys):
    c, lk, writes, c_hold, e, gear = bench
    loop_model.compare_model(c, lk, T_DIV_PS, REFBUF_PS, BP, writes, c_hold, e,
                             float(np.mean(e[-32:])), gear + 1)
    return capsys.readouterr().out


def test_the_model_agrees_with_itself_and_every_wrong_model_fails(bench, capsys):
    out = run_compare(bench, capsys)
    got = figures(out)
    # the same model from the same start, so the same response and gear shift
    assert got["model_start_error_pct"] < 1.0
    assert got["model_gear_cycle"] == bench[5]
    # here 61, 56 and 21 %: latency x2 is short of the margin
    for name in ("prop_x2", "prop_x05", "latency_x2"):
        assert got["model_%s_error_pct" % name] > loop_model.MODEL_LIMIT_PCT
    assert got["model_wrong_short"] == 1
    assert abs(got["model_wrong_least_pct"] - got["model_latency_x2_error_pct"]) < 0.01
    assert got["model_error_pct"] == got["model_start_error_pct"]
    assert os.path.exists(os.path.join(bench[0].dir, "model.csv"))


def test_no_figure_when_a_wrong_model_passes(bench, capsys, monkeypatch):
    # a "wrong" model that is the nominal one cannot be told apart
    monkeypatch.setattr(loop_model, "WRONG_MODELS",
                        loop_model.WRONG_MODELS + (("same", {}, {}),))
    out = run_compare(bench, capsys)
    assert "model_error_pct" not in figures(out)
    note = [line for line in out.splitlines() if "model_error_pct not given" in line]
    assert len(note) == 1 and "same" in note[0]


@pytest.mark.parametrize("nominal, wrong, untold", [
    (10.0, {"a": 30.0, "b": 26.0}, []),
    (10.0, {"a": 30.0, "b": 24.0}, ["b"]),
    (10.0, {"b": 24.0, "a": 30.0}, ["b"]),
    (20.0, {"a": 29.0, "b": 31.0}, ["a"]),
    (20.0, {"b": 31.0, "a": 29.0}, ["a"]),
    (18.0, {"a": 27.0}, []),
    (5.0, {"a": 25.0}, ["a"]),
])
def test_wrong_models_need_margin_and_ratio(nominal, wrong, untold):
    # over 25 % and at least 1.5 times the nominal figure, each
    assert loop_model.wrong_models_untold(nominal, wrong) == untold


def test_no_wrong_model_fails():
    with pytest.raises(ValueError):
        loop_model.wrong_models_untold(10.0, {})


def test_logic_delay_is_roatix_ctrl_s():
    # clock tree 335.4 + flop 177.5 + half of 171.8 / 131.2 at tt
    rise, fall = loop_model.ctrl_output_ps("tt")
    assert abs(rise - 598.8) < 0.05 and abs(fall - 578.5) < 0.05
    slow, fast = loop_model.ctrl_output_ps("slow"), loop_model.ctrl_output_ps("fast")
    assert fast[0] < rise < slow[0]
    with pytest.raises(KeyError):
        loop_model.ctrl_output_ps("nokit")
