"""Known-answer tests of the real-number model (model/rnm.py, model/rnm/).

The model runs need build/model/rnm_dlf, rnm_ctrl and rnm_loop (bash
model/build_rnm.sh); a missing binary fails the tests. Expected values are
derived in the comments from closed forms, none from running the code under
test.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import rnm  # noqa: E402

F0 = 4e9
T_REF = 8e-9
PS = 1e-12


def dco_table(f_top=4.39e9, band_step=14.2e6, lsb=0.387e6):
    """A bank that is exactly linear in 1/f^2 (band 0 at f_top)."""
    x0 = f_top ** -2
    wb = (f_top - band_step) ** -2 - x0
    wf = (f_top - lsb) ** -2 - x0
    v = {}
    for b in range(64):
        v["dco_b%02d_f00_hz" % b] = (x0 + b * wb) ** -0.5
        v["dco_b%02d_f64_hz" % b] = (x0 + b * wb + 64 * wf) ** -0.5
    return v


def base_values(**over):
    v = dco_table()
    v.update(dco_prop_step_hz=0.376e6, dco_half_unit_lsb=0.5, dco_quarter_unit_lsb=0.25,
             dco_frac_units_measured=0, div_delay_ps=300.0, refbuf_delay_ps=150.0,
             bbpd_offset_ps=34.0, bbpd_tau_ps=47.0, bbpd_latch_ps=200.0,
             bbpd_window_ps=100.0, logic_rise_ps=500.3, logic_fall_ps=480.0)
    v.update(over)
    return v


def prop_set(tmp_path, step_hz):
    """Band 0 at fine 0 sits step/2 below 4 GHz and prop adds exactly step, so
    a prop pattern with equal on and off times averages exactly 4 GHz."""
    v = base_values(dco_prop_step_hz=step_hz)
    v["dco_b00_f00_hz"] = F0 - step_hz / 2
    v["dco_b00_f64_hz"] = 3.9e9
    path = tmp_path / "params.txt"
    rnm.write_params(path, v)
    return path


def forced(tmp_path, pattern, length, step_hz=0.56e6, cycles=300):
    path = prop_set(tmp_path, step_hz)
    return rnm.run("rnm_dlf", path, tmp_path / "forced.log",
                   {"band": 0, "code": 0, "hold": 1, "det_mode": 2, "det_pattern": pattern,
                    "det_len": length, "cycles": cycles, "fref": F0 / 32})


# ---------------------------------------------------------------- forced prop patterns

@pytest.mark.parametrize("pattern, length, pp_ps, f_hz, dbc", [
    # prop on for two reference cycles, off for two (++--, design review R1): the
    # DCO runs P/2 fast then P/2 slow, so the TIE ramps by T P / (2 f0) a cycle
    # for two cycles: p-p = T P / f0 = 8 ns x 0.56 MHz / 4 GHz = 1.12 ps. The
    # triangle's fundamental, at f_ref/4 = 31.25 MHz, has amplitude
    # (8/pi^2)(0.56 ps) = 0.4539 ps, phase 2 pi f0 x 0.4539 ps = 0.011408 rad,
    # sideband 20 log10(0.011408 / 2) = -44.88 dBc.
    (0b0011, 4, 1.12, 31.25e6, -44.88),
    # prop toggling every cycle: p-p = T P / (2 f0) = 0.56 ps, fundamental at
    # 62.5 MHz: (8/pi^2)(0.28 ps) = 0.22695 ps, 0.0057042 rad, -50.90 dBc.
    (0b01, 2, 0.56, 62.5e6, -50.90),
])
def test_forced_triangle(tmp_path, pattern, length, pp_ps, f_hz, dbc):
    log = forced(tmp_path, pattern, length)
    k0 = 20
    assert rnm.tie_pp(log, log.ref[k0], log.ref[k0 + 256]) == pytest.approx(pp_ps * PS, rel=1e-3)
    got_dbc, got_f, p = rnm.spur(log, k0, 256)
    assert p == length
    assert got_f == pytest.approx(f_hz)
    assert got_dbc == pytest.approx(dbc, abs=0.05)


def test_prop_acts_at_the_latch_time(tmp_path):
    # the prop breakpoint of every cycle lies bbpd_latch_ps (200 ps) after the
    # reference edge at the detector, never at the edge or half a cycle later
    log = forced(tmp_path, 0b01, 2, cycles=40)
    changes = log.f_t[1:][np.diff(log.f_prop) != 0]
    lag = changes - log.ref[np.searchsorted(log.ref, changes) - 1]
    assert lag.size > 30
    assert np.allclose(lag, 200 * PS, atol=2e-15)


def test_constant_prop_moves_fb_by_the_prop_step(tmp_path):
    # prop held on (every decision late) and the reference at f_lo/32, f_lo =
    # f0 - P/2: fb's period is 32/f_hi against 32/f_lo, so fb gains
    # 32 (1/f_lo - 1/f_hi) = 32 P / (f_lo f_hi) = 1.12 ps a cycle for P = 0.56 MHz
    path = prop_set(tmp_path, 0.56e6)
    f_lo = F0 - 0.28e6
    f_hi = F0 + 0.28e6
    log = rnm.run("rnm_dlf", path, tmp_path / "ramp.log",
                  {"band": 0, "code": 0, "hold": 1, "det_mode": 2, "det_pattern": 1,
                   "det_len": 1, "cycles": 60, "fref": f_lo / 32, "e0_ps": 200.0})
    k0 = log.ref_index(log.mark("loop0"))
    e = log.phase_error(k0 + 2, 40, 0.0)
    slope = np.polyfit(np.arange(e.size), e, 1)[0]
    assert slope == pytest.approx(-32 * (1 / f_lo - 1 / f_hi), rel=1e-4)
    assert slope == pytest.approx(-1.12 * PS, rel=2e-3)


def test_fine_code_acts_after_the_clock_to_output(tmp_path):
    # the filter loads its preset at the first reference edge: the code's
    # breakpoint lies logic_rise_ps (500.3 ps) after that edge
    path = tmp_path / "p.txt"
    rnm.write_params(path, base_values())
    log = rnm.run("rnm_dlf", path, tmp_path / "code.log",
                  {"band": 31, "code": 20, "hold": 1, "det_mode": 2, "det_pattern": 0,
                   "det_len": 1, "cycles": 4})
    first = log.f_t[np.nonzero(log.f_units == 20)[0][0]]
    assert first - log.ref[0] == pytest.approx(500.3 * PS, abs=2e-15)


@pytest.mark.parametrize("run, period, head", [
    # runs alone: twenty late, twenty early, twenty late
    (20, 20, "1" * 20 + "0" * 20 + "1" * 20),
    # a run of 3 every 9: the six decisions between two runs toggle, starting
    # opposite to the run before and ending opposite to the run after
    (3, 9, "111" "010101" "000" "101010" "111" "010101"),
    # the logic bench's long_runs: 17 late, 240 toggling, 17 early
    (17, 257, "1" * 17 + "01" * 120 + "0" * 17 + "10" * 120 + "1" * 17),
])
def test_runs_mode(tmp_path, run, period, head):
    log = rnm.run("rnm_dlf", prop_set(tmp_path, 0.56e6), tmp_path / "runs.log",
                  {"band": 0, "code": 0, "hold": 1, "det_mode": 4, "det_run": run,
                   "det_period": period, "cycles": len(head)})
    assert "".join(str(x) for x in log.late[:len(head)]) == head


@pytest.mark.parametrize("run, period", [(4, 9), (10, 9), (0, 8)])
def test_runs_mode_refuses_a_period_that_does_not_fit(tmp_path, run, period):
    # an odd gap would lengthen every other run by one, and a run must fit its period
    with pytest.raises(rnm.ModelError, match="assertion"):
        rnm.run("rnm_dlf", prop_set(tmp_path, 0.56e6), tmp_path / "runs.log",
                {"band": 0, "code": 0, "hold": 1, "det_mode": 4, "det_run": run,
                 "det_period": period, "cycles": 20})


# ---------------------------------------------------------------- the loop filter's start

def test_step_starts_at_e0_and_settles_to_the_offset():
    # fb 150 ps late at the first loop edge; the loop pulls it to the detector's
    # balance, bbpd_offset_ps = 34 ps after ref, within the limit cycle
    p = rnm.Params(base_values())
    band, c = p.lock_point()
    e = rnm.step(p, band, int(round(c)) + 4, 150 * PS, 200)
    assert e.size == 200
    assert e[0] == pytest.approx(150 * PS, abs=0.01 * PS)
    assert abs(np.mean(e[-32:]) - 34 * PS) < 2 * PS
    assert np.ptp(e[-32:]) < 3 * PS


def test_an_assertion_fails_the_run(tmp_path):
    # a balance point 5 ns after ref lies more than half a period away
    path = tmp_path / "p.txt"
    rnm.write_params(path, base_values())
    with pytest.raises(rnm.ModelError, match="assertion"):
        rnm.run("rnm_dlf", path, tmp_path / "a.log", {"cycles": 8, "fb_shift_ps": 5000.0})


# ---------------------------------------------------------------- the loop bench's start with roatix_ctrl

def loop_writes(band, code, kp_acq=4, ki_acq=1, ki_trk=3, acq_min=8):
    """The loop deck's writes: PRESET, CTRL (preset mode), WAIT = 0, GAIN,
    ACQ_MIN, LOCK (watchdog off, lock_window 4)."""
    gain = kp_acq | ki_acq << 6 | ki_trk << 10
    return [(2, band | code << 6), (0, 0x0001), (6, 0x0000), (1, gain), (4, acq_min),
            (7, 4 << 13)]


def loop_args(writes, **over):
    args = {"nwrites": len(writes), "cycles": 12}
    for i, (a, d) in enumerate(writes):
        args["w%d_addr" % i], args["w%d_data" % i] = a, d
    args.update(over)
    return args


def forced_codes(tmp_path, pattern, length, cycles=10, **knobs):
    """Fine units at loop edges 0..cycles-1 (read 1.5 ns after each edge, past
    the logic's 500 ps) and the forced decisions at those edges (1 = late),
    with the integral frozen (ki 11) and kp_acq 4 from preset 32."""
    path = prop_set(tmp_path, 0.56e6)
    args = loop_args(loop_writes(0, 32, ki_acq=11, ki_trk=11), det_mode=2, det_pattern=pattern,
                     det_len=length, cycles=cycles + 2)
    args.update(knobs)
    log = rnm.run("rnm_loop", path, tmp_path / "forced_codes.log", args)
    k0 = log.ref_index(log.mark("loop0") - 1e-15)
    t = log.ref[k0:k0 + cycles] + 1.5e-9
    units = log.f_units[np.searchsorted(log.f_t, t, side="right") - 1].tolist()
    return units, log.late[k0:k0 + cycles].tolist()


@pytest.mark.parametrize("pattern, scale, want", [
    # every decision late: the code sits kp_scale x 4 LSB below the integral
    # from loop edge 1 on, edge 0 still holds the preset
    (1, 1.0, 28), (1, 2.0, 24), (1, 0.5, 30),
    # every decision early: above it
    (0, 2.0, 40), (0, 0.5, 34),
])
def test_kp_scale_scales_the_proportional_term(tmp_path, pattern, scale, want):
    units, _ = forced_codes(tmp_path, pattern, 1, kp_scale=scale)
    assert units == [32] + [want] * 9


def test_kp_scale_matches_the_logic_own_kp(tmp_path):
    # kp 2 doubled outside the logic is the logic's own kp 4, edge for edge
    own, _ = forced_codes(tmp_path, 0b0011, 4)
    path = prop_set(tmp_path, 0.56e6)
    args = loop_args(loop_writes(0, 32, kp_acq=2, ki_acq=11, ki_trk=11), det_mode=2,
                     det_pattern=0b0011, det_len=4, kp_scale=2.0)
    log = rnm.run("rnm_loop", path, tmp_path / "doubled.log", args)
    k0 = log.ref_index(log.mark("loop0") - 1e-15)
    t = log.ref[k0:k0 + 10] + 1.5e-9
    assert log.f_units[np.searchsorted(log.f_t, t, side="right") - 1].tolist() == own


@pytest.mark.parametrize("latency", [1, 2])
def test_latency_delays_each_decision_by_whole_cycles(tmp_path, latency):
    # runs of two: the code at loop edge j carries the decision of edge
    # j - latency (late: 28, early: 36), and the logic holds the preset until
    # edge latency - 1
    units, late = forced_codes(tmp_path, 0b0011, 4, latency=latency)
    want = [32] * latency + [28 if late[j - latency] else 36 for j in range(latency, 10)]
    assert units == want
    assert 28 in want and 36 in want


@pytest.mark.parametrize("knobs", [{"kp_scale": 0.3}, {"kp_scale": -1.0}, {"latency": 0},
                                   {"latency": 3}, {"nwrites": 0}, {"w3_data": -1}])
def test_loop_start_arguments_out_of_range_fail(tmp_path, knobs):
    # 0.3 x 4 LSB is no whole code; latency runs 1..2 cycles; the writes must
    # be given
    with pytest.raises(rnm.ModelError, match="exited"):
        forced_codes(tmp_path, 1, 1, **knobs)


def test_loop_start_shifts_on_the_calm_rule_and_starts_tracking_settled(tmp_path):
    # fb 150 ps late and the code 4 LSB slow at loop edge 0: the preset holds
    # after edge 0 and moves after edge 1; the sequencer shifts once 32
    # decisions in a row come in runs of at most 4 (and acq_min 8 has
    # passed), and tracking starts from the calm window's mean, so the phase
    # holds the detector's balance, bbpd_offset_ps = 34 ps, within 3 ps
    p = rnm.Params(base_values())
    band, c = p.lock_point()
    preset = int(round(c)) + 4
    e, gear = rnm.loop_start(p, loop_writes(band, preset), 150 * PS, 200, workdir=str(tmp_path))
    assert e.size == 200
    assert e[0] == pytest.approx(150 * PS, abs=0.01 * PS)
    log = rnm.Log(str(tmp_path / "loop.log"))
    k0 = log.ref_index(log.mark("loop0") - 1e-15)
    t = log.ref[k0:k0 + 2] + 1.5e-9
    units = log.f_units[np.searchsorted(log.f_t, t, side="right") - 1]
    assert units[0] == preset and units[1] != preset
    assert gear is not None and 40 <= gear < 150
    assert log.flag_times(3)[0] == pytest.approx(log.ref[k0 + gear], abs=1e-15)
    runs = np.diff(np.flatnonzero(np.diff(log.late[k0 + gear - 32:k0 + gear]) != 0))
    assert runs.size > 0 and runs.max() <= 4
    held = e[gear + 3:]
    assert np.all(np.abs(held - 34 * PS) < 3 * PS)


def test_loop_start_without_its_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rnm, "BUILD", str(tmp_path))
    with pytest.raises(rnm.ModelError, match="not built"):
        rnm.loop_start(rnm.Params(base_values()), loop_writes(0, 32), 0.0, 10)


# ---------------------------------------------------------------- the whole logic

def test_divider_first_rise_after_release(tmp_path):
    # preset start of roatix_ctrl: div_rst_n reaches the divider logic_rise_ps
    # after its edge, the first 1 GHz edge after it is the next DCO phase that is
    # a multiple of 4, and fb first rises 24 DCO cycles later (two retiming
    # flops), div_delay_ps after the tank (three flops would put it 1 ns later)
    path = tmp_path / "p.txt"
    p = rnm.write_params(path, base_values())
    band, c = p.lock_point()
    log = rnm.run("rnm_ctrl", path, tmp_path / "r.log",
                  {"mode": 1, "band": band, "code": int(c), "max_cycles": 40, "after_lock": 1})
    t_rel = log.mark("div_release")
    assert t_rel - log.ref[log.ref_index(t_rel) - 1] == pytest.approx(500.3 * PS, abs=2e-15)
    origin = 4 * math.ceil(log.phase(t_rel) / 4)
    first = log.fb[log.fb > t_rel][0]
    tank = np.interp(origin + 24, log.phase(log.f_t), log.f_t)
    assert log.phase(tank) == pytest.approx(origin + 24, abs=1e-6)
    assert first == pytest.approx(tank + 300 * PS, abs=2e-15)


# ---------------------------------------------------------------- log figures (no simulator)

def write_log(path, freqs, f_ref=125e6, t_step_ps=8000.0):
    """A log whose DCO holds freqs[i] during reference cycle i."""
    lines = ["P f_ref_hz %.6f" % f_ref, "P offset_ps 0"]
    for i, f in enumerate(freqs):
        t = i * t_step_ps
        lines.append("F %.3f %.6f 0 0 0" % (t, f))
        lines.append("D %.3f 0 0 200 1" % t)
    lines.append("E %.3f failures 0" % (len(freqs) * t_step_ps))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tie_pp_and_spur_from_breakpoints(tmp_path):
    # the DCO 0.28 MHz fast and slow on alternate cycles: TIE p-p is
    # 0.28 MHz x 8 ns / 4 GHz = 0.56 ps, sideband -50.90 dBc at 62.5 MHz
    # (as test_period_2_triangle), period 2
    freqs = [F0 + (0.28e6 if i % 2 == 0 else -0.28e6) for i in range(130)]
    log = rnm.Log(write_log(tmp_path / "a.log", freqs))
    assert rnm.tie_pp(log, log.ref[2], log.ref[66]) == pytest.approx(0.56 * PS, rel=1e-6)
    dbc, f, p = rnm.spur(log, 2, 64)
    assert (p, f) == (2, pytest.approx(62.5e6))
    assert dbc == pytest.approx(-50.90, abs=0.02)


def test_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(rnm.ModelError):
        rnm.Log(tmp_path / "none.log")
    good = write_log(tmp_path / "g.log", [F0] * 8).read_text()
    for bad in (good.replace("E ", "X "),                  # unknown event
                good.replace("F 8000.000", "F 8000.000 abc"),
                good.rsplit("E ", 1)[0],                   # run did not end
                good.replace("failures 0", "failures 2"),
                good + "A 10.000 dco fine code changed away from a clk_ref rising edge\n"):
        p = tmp_path / "b.log"
        p.write_text(bad)
        with pytest.raises(rnm.ModelError):
            rnm.Log(p)


def test_phase_error_check_after_the_flag(tmp_path):
    # the DCO 1 MHz fast: fb gains 1e6/4e9 x 8 ns = 2 ps a cycle, so the phase
    # error leaves the 10 ps band within a few cycles and the C1 check fails
    lines = ["P f_ref_hz 125000000", "P offset_ps 0", "F 0 4001000000 0 0 0"]
    f = 4.001e9
    for k in range(300):
        lines.append("D %.3f 0 0 200 1" % (k * 8000.0))
        lines.append("B %.3f" % (k * 32 / f * 1e12))
    lines.append("F %.3f 4001000000 0 0 0" % (300 * 8000.0))
    lines.append("E %.3f failures 0" % (300 * 8000.0))
    path = tmp_path / "c.log"
    path.write_text("\n".join(lines) + "\n")
    log = rnm.Log(path)
    with pytest.raises(rnm.ModelError, match="phase error"):
        rnm.check_after_flag(log, 1, 0.0)


# ---------------------------------------------------------------- worst of a sweep

@pytest.mark.parametrize("values, index, value", [
    ([-52.0, -47.5], 1, -47.5),
    ([-47.5, -52.0], 0, -47.5),
    ([0.4e-12, 1.3e-12, 0.9e-12], 1, 1.3e-12),
    ([0.9e-12, 1.3e-12, 0.4e-12], 1, 1.3e-12),
])
def test_worst_picks_the_largest_in_either_order(values, index, value):
    assert rnm.worst(values) == (index, value)


def test_worst_refuses_empty_and_nan():
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(rnm.ModelError):
            rnm.worst(bad)


# ---------------------------------------------------------------- parameter files

def test_parameter_file_round_trip(tmp_path):
    v = base_values()
    path = tmp_path / "p.txt"
    rnm.write_params(path, v, ["a comment"])
    p = rnm.read_params(path)
    for n in rnm.NAMES:
        assert p[n] == pytest.approx(v[n], rel=1e-9)
    # 1/f^2 linear in the fine value: the middle code sits between its ends
    f0, f64 = p["dco_b31_f00_hz"], p["dco_b31_f64_hz"]
    assert p.f(31, 32) == pytest.approx(((f0 ** -2 + f64 ** -2) / 2) ** -0.5, rel=1e-12)


def test_band_step_in_codes():
    # a bank linear in 1/f^2: one band adds wb, one fine code wf, so a band step
    # is wb / wf codes: ((4.39 GHz - 14.2 MHz)^-2 - 4.39 GHz^-2) over the same
    # with 0.387 MHz, 36.8 codes (the 1/f^2 curvature moves it under 0.5 %)
    f = 4.39e9
    ratio = ((f - 14.2e6) ** -2 - f ** -2) / ((f - 0.387e6) ** -2 - f ** -2)
    p = rnm.Params(base_values())
    assert ratio == pytest.approx(36.8, abs=0.1)
    for band in (0, 31, 63):
        assert p.band_step_codes(band) == pytest.approx(ratio, rel=5e-3)


@pytest.mark.parametrize("edit, what", [
    (lambda t: t.replace("bbpd_tau_ps = 47\n", ""), "missing scalar"),
    (lambda t: t.replace("dco_b17_f64_hz", "# dco_b17_f64_hz"), "missing table entry"),
    (lambda t: t.replace("bbpd_tau_ps = 47", "bbpd_tau_ps = 4 7"), "two values"),
    (lambda t: t.replace("bbpd_tau_ps = 47", "bbpd_tau_ps = forty"), "not a number"),
    (lambda t: t.replace("bbpd_tau_ps = 47", "bbpd_tau_ps 47"), "no equals sign"),
    (lambda t: t.replace("bbpd_tau_ps = 47", "bbpd_tau_ps = 47\nbbpd_tau_ps = 47"), "repeated"),
    (lambda t: t + "bbpd_gain = 3\n", "unknown name"),
    (lambda t: t.replace("bbpd_tau_ps = 47", "bbpd_tau_ps = nan"), "not finite"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, what):
    path = tmp_path / "p.txt"
    rnm.write_params(path, base_values())
    text = path.read_text()
    assert "bbpd_tau_ps = 47\n" in text
    path.write_text(edit(text))
    with pytest.raises(rnm.ModelError):
        rnm.read_params(path)
    # the model's own reader refuses it too
    with pytest.raises(rnm.ModelError):
        rnm.run("rnm_dlf", path, tmp_path / "x.log", {"cycles": 2})


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(rnm.ModelError):
        rnm.read_params(tmp_path / "none.txt")
    with pytest.raises(rnm.ModelError):
        rnm.run("rnm_dlf", tmp_path / "none.txt", tmp_path / "x.log", {"cycles": 2})


def test_params_from_blocks_takes_the_logic_delays_given():
    class Fit:
        def f(self, band, fine):
            return dco_table()["dco_b%02d_f%02d_hz" % (band, fine)]
    freq = {(0, 0, 0): 4.39e9, (0, 0, 1): 4.39e9 + 0.376e6}
    bbpd = {"offset_ps": 34.0, "tau_ps": 47.0, "t_prop_ps": 210.0}
    v, notes = rnm.params_from_blocks("slow", Fit(), freq, 310.0, 160.0, bbpd, (945.35, 920.6))
    p = rnm.Params(v)
    assert p["logic_rise_ps"] == pytest.approx(945.35)
    assert p["logic_fall_ps"] == pytest.approx(920.6)
    assert p["dco_prop_step_hz"] == pytest.approx(0.376e6)
    assert any("band 0" in n for n in notes)
    assert p["dco_frac_units_measured"] == 0
    assert any("assumed" in n for n in notes)
    v, notes = rnm.params_from_blocks("tt", Fit(), freq, 310.0, 160.0, bbpd, (600.0, 580.0),
                                      frac=(0.513, 0.256))
    p = rnm.Params(v)
    assert (p["dco_half_unit_lsb"], p["dco_quarter_unit_lsb"]) == (0.513, 0.256)
    assert p["dco_frac_units_measured"] == 1
    assert not any("assumed" in n for n in notes)
    for bad in ((0.0, 580.0), (600.0, -1.0)):
        with pytest.raises(rnm.ModelError):
            rnm.params_from_blocks("tt", Fit(), freq, 310.0, 160.0, bbpd, bad)


def test_prop_at_the_lock_point_keeps_its_weight():
    # a step run at the lock point is written as the same 1/f^2 weight at band 0
    class Fit:
        def f(self, band, fine):
            return dco_table()["dco_b%02d_f%02d_hz" % (band, fine)]
    freq = {(0, 0, 0): 4.39e9, (0, 0, 1): 4.39e9 + 0.376e6}
    bbpd = {"offset_ps": 34.0, "tau_ps": 47.0, "t_prop_ps": 210.0}
    f_off, f_on = 4.0e9, 4.0e9 + 0.31e6
    v, notes = rnm.params_from_blocks("tt", Fit(), freq, 310.0, 160.0, bbpd, (600.0, 580.0),
                                      prop_lock=(30, 33, f_off, f_on))
    p = rnm.Params(v)
    f00 = p["dco_b00_f00_hz"]
    assert f00 ** -2 - (f00 + p["dco_prop_step_hz"]) ** -2 == pytest.approx(f_off ** -2 - f_on ** -2,
                                                                          rel=1e-9)
    assert any("lock point, band 30, fine 33" in n for n in notes)
    with pytest.raises(rnm.ModelError):
        rnm.params_from_blocks("tt", Fit(), freq, 310.0, 160.0, bbpd, (600.0, 580.0),
                               prop_lock=(30, 33, f_on, f_off))


def test_no_fit_file_feeds_the_model():
    # model parameters come from CI's block runs only (R24)
    assert not hasattr(rnm, "read_prop_fit")
    assert not os.path.exists(os.path.join(rnm.ROOT, "model", "prop_fit.txt"))
