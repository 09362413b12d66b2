#!/usr/bin/env python3
"""The loop bench's model: the model's parameters from the loop bench's own
measurements at the corner, and the model (model/rnm.py loop_start, with
roatix_ctrl itself) on the transistor loop's own start, compared with the
transistor response."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402
import prop_dyn  # noqa: E402
import measure  # noqa: E402

MODEL_LIMIT_PCT = 20.0  # the model_agreement row
# The margin a wrong model should keep: the row's limit plus this many points,
# and this many times the nominal figure, so that a change of the loop deck
# cannot take the comparison's discrimination away unnoticed. Printed, and
# listed as pending where it is short; the figure itself needs each wrong model
# over the row's limit.
WRONG_MARGIN_PCT = 5.0
WRONG_RATIO = 1.5
N_HOLD = 32
N_TRACK_RUN = 128    # tracking from lock: the integral settles, the last 32 held

# Models the comparison must fail: name, parameter factors, rnm.loop_start knobs.
# The proportional step is the whole step of the gear in use (the filter's kp
# LSB plus the DCO's prop unit), because the prop unit alone is only a fifth
# of it in acquisition. The latency is the delay from a decision to the DCO
# code, one reference cycle plus the latch and logic delays, so the doubled
# latency brings each decision to the filter a cycle later and doubles those
# delays.
WRONG_MODELS = (
    ("prop_x2", {"dco_prop_step_hz": 2.0}, {"kp_scale": 2.0}),
    ("prop_x0.5", {"dco_prop_step_hz": 0.5}, {"kp_scale": 0.5}),
    ("latency_x2", {"bbpd_latch_ps": 2.0, "logic_rise_ps": 2.0, "logic_fall_ps": 2.0},
     {"latency": 2}),
)


def model_blocks(c, lk, tmax):
    """The detector, divider and reference buffer figures the model needs
    at this corner: the divider's delay (benches/divchain.sp at 4 GHz), the
    buffer's (benches/refbuf.sp), the detector's metastability time constant
    and latch delay (a lighter bbpd_char run: 100 fs resolution, deltas of 4,
    1 and 0.25 ps), and its balance with fb and fbb from the divider itself
    (bbpd_char.balance_divider_corner, clocked with the chain's own edges),
    the model's offset (R20); the balance with ideal fb and fbb stays in
    offset_ideal_ps; and prop toggled by the detector at the lock search's
    lower code (benches/prop_dyn.py at the bench's own step tmax), the model's
    prop step (R24), in prop_dyn_hz."""
    res = rb.run_many(c, {"model_chain": ("divchain.sp", {"fin": 4.0},
                                          ("t_div_ps", "ck_rise_ps", "ck_fall_ps")),
                          "model_refbuf": ("refbuf.sp", {}, ("tpd_ps",))}, workers=1)
    bp = bbpd_char.characterise_corner(c, res_fs=100.0, deltas=(4.0, 1.0, 0.25))
    bp["offset_ideal_ps"] = bp["offset_ps"]
    dyn = prop_dyn.prop_dynamic(c, lk["band"], lk["lo"], bp["offset_ps"], tmax, "model_prop_dyn")
    bp["prop_dyn_hz"] = dyn["prop_dyn_hz"]
    bp["prop_dyn_scatter_hz"] = dyn["prop_dyn_scatter_hz"]
    bp["offset_ps"] = bbpd_char.balance_divider_corner(
        c, params=bbpd_char.divider_clock_edges(res["model_chain"][0]))["offset_ps"]
    return res["model_chain"][0]["t_div_ps"], res["model_refbuf"][0]["tpd_ps"], bp


def model_params(c, lk, t_div_ps, refbuf_ps, bp):
    """The model's parameters from this bench's own measurements: the lock
    band's fine code from the two codes around lock, the other bands moved by
    the band parabola of the lock search (the model stays in one band), the
    prop step from band 32, the fractional units measured at lock."""
    import rnm
    band, lo, fr = lk["band"], lk["lo"], lk["freq"]
    xa = fr[(band, lo, 0)] ** -2
    wf = fr[(band, lo + 1, 0)] ** -2 - xa
    poly = lk["band_poly"]
    v = {}
    for b in range(64):
        x0 = xa - lo * wf + np.polyval(poly, b) - np.polyval(poly, band)
        v["dco_b%02d_f00_hz" % b] = x0 ** -0.5
        v["dco_b%02d_f64_hz" % b] = (x0 + 64 * wf) ** -0.5
    wp = xa - (fr[(band, lo, 0)] + bp["prop_dyn_hz"]) ** -2
    f00 = v["dco_b00_f00_hz"]
    v["dco_prop_step_hz"] = (f00 ** -2 - wp) ** -0.5 - f00
    v["dco_half_unit_lsb"] = (fr[(band, lo, 0, 1, 0)] ** -2 - xa) / wf
    v["dco_quarter_unit_lsb"] = (fr[(band, lo, 0, 0, 1)] ** -2 - xa) / wf
    v["dco_frac_units_measured"] = 1
    v["div_delay_ps"] = t_div_ps
    v["refbuf_delay_ps"] = refbuf_ps
    v["bbpd_offset_ps"] = bp["offset_ps"]
    v["bbpd_tau_ps"] = bp["tau_ps"]
    v["bbpd_latch_ps"] = bp["t_prop_ps"]
    v["bbpd_window_ps"] = bbpd_char.law_window_ps(bp, rnm.BBPD_WINDOW_PS)
    v["logic_rise_ps"], v["logic_fall_ps"] = ctrl_output_ps(c.liberty)
    return rnm.Params(v)


ctrl_output_ps = rb.ctrl_output_ps


def wrong_models_untold(nominal_pct, wrong):
    """Names of the wrong models {name: error %} that the comparison does not
    tell apart with margin: each should read over the row's limit by
    WRONG_MARGIN_PCT and at least WRONG_RATIO times the nominal figure."""
    if not wrong:
        raise ValueError("wrong_models_untold: no wrong model")
    return [n for n, x in wrong.items()
            if not (x > MODEL_LIMIT_PCT + WRONG_MARGIN_PCT and x >= WRONG_RATIO * nominal_pct)]


def compare_model(c, lk, t_div_ps, refbuf_ps, bp, writes, c_hold, e, e_lock, k_end):
    """The model (model/rnm.py loop_start) from the same start as the
    transistor loop: roatix_ctrl with the same register writes, the same
    distance from lock, and its own sequencer shifting the gear and loading
    the integral's mean. Its DCO is scaled so that its lock code is the code
    the transistor loop held (within 0.8 LSB of the DCO bench's, whose time
    step the loop deck shares). At the same code the
    transistor DCO runs a few tenths of an LSB slower in acquisition than in
    the hold, which can move a turn of the model's decisions by a cycle and
    is most of the nominal error. The error is the largest difference of the
    two responses about their final means over cycles 0..k_end-1, the whole
    acquisition up to the transistor loop's gear shift, as a share of the
    step (up to settle_ns alone, the slow corner's comparison could not tell
    a model with one more cycle of latency, whose larger acquisition limit
    cycle comes after the settle rule is met); the same for the models of
    WRONG_MODELS (proportional step or latency off by a factor of 2), and
    model_error_pct only when each of those exceeds the row's limit; how far
    each clears it (wrong_models_untold) is printed beside."""
    import rnm
    band = lk["band"]
    measured = model_params(c, lk, t_div_ps, refbuf_ps, bp)

    def locked_at_hold(factors):
        v = dict(measured.values)
        for n, x in factors.items():
            v[n] *= x
        q = rnm.Params(v)
        f_hold = 0.5 * (q.f(band, c_hold, 0) + q.f(band, c_hold, 1))
        return q.scaled(rb.F_OUT / f_hold)

    p = locked_at_hold({})
    e0 = bp["offset_ps"] * 1e-12 + (e[0] - e_lock)
    run = c.rundir("model")
    os.makedirs(run, exist_ok=True)
    rnm.write_params(os.path.join(run, "model_params.txt"), p.values,
                     ("model parameters from the loop bench at %s (%s)" % (c.name, c.kind),))

    def response(params, name, knobs=None):
        wd = os.path.join(run, name)
        os.makedirs(wd, exist_ok=True)
        try:
            e_m, gear = rnm.loop_start(params, writes, e0, e.size, workdir=wd, **(knobs or {}))
        except rnm.ModelError as exc:
            raise ngrun.BenchError("model (%s): %s" % (name, exc))
        if gear is None:
            print("note: the model (%s) did not shift gear in %d cycles" % (name, e.size))
        return e_m, gear

    e_m, gear = response(p, "nominal")
    if gear is not None:
        rb.say("model_gear_cycle", gear, "%d")
    err = rb.model_error_pct(e, e_m, k_end)
    rb.say("model_start_error_pct", err, "%.2f")
    rb.say("model_e0_from_lock_ps", (e_m[0] - e_m[-N_HOLD:].mean()) * 1e12, "%.2f")
    # lock points, each the mean of its own hold window (R20)
    rb.say("model_lock_point_ps", e_m[-N_HOLD:].mean() * 1e12, "%.2f")
    rb.say("lock_point_diff_ps", (e_lock - e_m[-N_HOLD:].mean()) * 1e12, "%.2f")
    rb.say("model_hold_pp_ps", measure.hold_pp(e_m, N_HOLD) * 1e12, "%.3f")
    # the comparison must fail a model whose prop step or latency is off by a
    # factor of 2, with margin; the row's figure is given only when it does
    wrong = {}
    for name, factor, knobs in WRONG_MODELS:
        e_w, gear_w = response(locked_at_hold(factor), name, knobs)
        wrong[name] = rb.model_error_pct(e, e_w, k_end)
        rb.say("model_%s_error_pct" % name.replace(".", ""), wrong[name], "%.2f")
        if gear_w is not None:
            print("note: the model (%s) shifted gear after edge %d" % (name, gear_w))
    rb.say("model_wrong_least_pct", min(wrong.values()), "%.2f")
    rb.say("model_wrong_over_nominal", min(wrong.values()) / max(err, 1e-9), "%.3f")
    if min(wrong.values()) > MODEL_LIMIT_PCT:
        rb.say("model_error_pct", err, "%.2f")
    else:
        print("note: this start does not tell the model from one whose prop step or "
              "latency is off by a factor of 2 (%s under %g %%): model_error_pct not given"
              % (", ".join(n for n, x in wrong.items() if x <= MODEL_LIMIT_PCT),
                 MODEL_LIMIT_PCT))
    short = wrong_models_untold(err, wrong)
    rb.say("model_wrong_short", len(short), "%d")
    if short:
        print("note: %s under %g %% or under %g times the nominal %.2f %%: the "
              "comparison's margin is short" % (", ".join(short), MODEL_LIMIT_PCT
                                                + WRONG_MARGIN_PCT, WRONG_RATIO, err))
    # the model's tracking limit cycle at the code the transistor loop held (R12)
    wd = os.path.join(run, "tracking")
    os.makedirs(wd, exist_ok=True)
    try:
        e_t = rnm.step(p, band, int(c_hold), bp["offset_ps"] * 1e-12, N_TRACK_RUN,
                       gains=rb.GAINS, acq_cycles=None, workdir=wd)
    except rnm.ModelError as exc:
        raise ngrun.BenchError("model (tracking): %s" % exc)
    period = measure.limit_cycle_period(e_t, N_HOLD, max_period=N_HOLD // 2)
    if period is None:
        print("note: the model holds no limit cycle of 1..%d cycles at code %.2f"
              % (N_HOLD // 2, c_hold))
    else:
        rb.say("model_limit_cycle_period", period, "%d")
    rb.say("model_limit_cycle_pp_ps", measure.hold_pp(e_t, N_HOLD) * 1e12, "%.3f")

    with open(os.path.join(c.dir, "model.csv"), "w") as f:
        f.write("# loop bench at %s: phase error of the transistor loop and of the model "
                "(model/rnm.py) from the same start\ncycle,e_ps,model_e_ps\n" % c.name)
        for k in range(e.size):
            f.write("%d,%.4f,%.4f\n" % (k, e[k] * 1e12, e_m[k] * 1e12))
