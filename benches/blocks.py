#!/usr/bin/env python3
"""Roatix `blocks` bench: every leaf block at one corner.

DCO (benches/dco.sp, the tank with its loads): the band extremes, each bit's
weight, every carry transition, the fine LSB, the prop step and the half and
quarter units' steps (their ratio to prop, R12), the prop step again at the
lock point, held and toggled by the detector (benches/prop_dyn.py), the
latter the model's (R24), and from them
the overlap of every adjacent band pair (R3):
    overlap(b) = (f(b+1, fine 0) - f(b, fine 64)) / (f(b, 0) - f(b+1, 0))
read from measured frequencies where both ends were run (the carry pairs)
and from the 1/f^2-linear fit elsewhere (benches/roatix_bench.py). The
start-up margin at rest at bands 0, 31 and 63 (benches/dco_margin.sp, R21).
CML swings of both dividers and the buffer, and the first
divider's highest dividing frequency (R7); divider chain delay; detector
offset, metastability time constant and latch delay (benches/bbpd_char.py),
and its balance with fb and fbb from the divider itself (bbpd_div.sp), which
the model takes as its offset (R20);
reference buffer, bias. Writes tuning.csv (band, fine, f_ghz) in SIGNOFF_DIR.
Every figure is schematic (transistor) at the corner.
"""
import concurrent.futures as cf
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402
import prop_dyn  # noqa: E402

# ngspice runs at once for the DCO's points, unless ROATIX_JOBS says otherwise
PLAN_WORKERS = rb.jobs(4)

# block decks: name -> (deck, params, expected figures, printed prefix)
DECKS = {
    "bias": ("bias.sp", {}, ("ibias_ua", "vbn_v", "swing_mv", "power_mw"), "bias"),
    "div_4g0": ("cmldiv2.sp", {"fin": 4.0, "dosens": 1},
                ("dcswing1_mv", "dcswing2_mv", "swing1_mv", "swing2_mv", "divides", "cin_ff",
                 "power1_mw", "power2_mw", "hold_gmr2", "hold_gmr2_gds", "div2_min_mvpp"), "div"),
    "div_fmax": ("cmldiv2.sp", {"fin": 4.6, "dofmax": 1}, ("fmax_ghz",), "div1"),
    "div_3g45": ("cmldiv2.sp", {"fin": 3.45}, ("divides",), "div_3g45"),
    "div_4g6": ("cmldiv2.sp", {"fin": 4.6}, ("divides", "swing1_mv", "swing2_mv"), "div_4g6"),
    "c2c": ("cml2cmos.sp", {}, ("duty_pct", "duty_hi_pct", "tpd_ps", "gain1", "gain1_lo",
                                "power_mw"), "c2c"),
    "tspc": ("tspcdiv8.sp", {"fin": 1.15}, ("reset_ok", "fb_ratio", "fb_duty_pct", "cnt_ratio",
                                           "t_first_periods"), "tspc"),
    "refbuf": ("refbuf.sp", {}, ("tpd_ps", "trise_ps", "duty_pct", "power_mw",
                                 "jitter_fs_est"), "refbuf"),
    "cmlbuf": ("cmlbuf.sp", {}, ("swing_mvpp",), "cmlbuf"),
}

# the divider chain, whose cml2cmos edges the detector's balance with the
# divider then takes (R24)
CHAIN = ("divchain.sp", {"fin": 4.0}, ("t_div_ps", "fb_period_ns", "power_mw",
                                       "ck_rise_ps", "ck_fall_ps"), "chain")


def rnm_window_ps():
    sys.path.insert(0, os.path.join(rb.ROOT, "model"))
    import rnm
    return rnm.BBPD_WINDOW_PS


def chain_and_balance(c):
    """The chain deck, then the detector's balance with fb and fbb from the
    divider clocked with the chain's own edges."""
    deck, params, expect, _ = CHAIN
    chain = rb.run_deck(c, "chain", deck, params, expect)
    bal = bbpd_char.balance_divider_corner(c, params=bbpd_char.divider_clock_edges(chain[0]))
    return chain, bal


def main():
    rb.behind_loop()
    c = rb.Corner()
    # The detector's two bisections run one ngspice at a time, and the other
    # blocks and the start-up margin need no DCO figure: all four start beside
    # the DCO's points, so that a fault's rerun at three corners on two cores
    # waits less. Every figure is printed once all have ended. The DCO's points
    # take PLAN_WORKERS: a fault's third corner runs once the other two have
    # ended, with the cores to spare.
    side = cf.ThreadPoolExecutor(4)
    f_char = side.submit(bbpd_char.characterise_corner, c)
    f_bal = side.submit(chain_and_balance, c)
    f_res = side.submit(rb.run_many, c, {n: (d, p, e) for n, (d, p, e, _) in DECKS.items()}, 1)
    f_margin = side.submit(rb.dco_start_margin, c, workers=1)

    # ---- DCO: one run per point of the plan
    plan = rb.dco_plan()
    frac_points = [(0, 0, 0, 1, 0), (0, 0, 0, 0, 1)]
    try:
        freq, extra = rb.dco_measure(c, plan + frac_points, "dco", workers=PLAN_WORKERS)
    finally:
        side.shutdown(wait=True)
    res, bp, margin = f_res.result(), f_char.result(), f_margin.result()
    res["chain"], bal_div = f_bal.result()
    offset_ideal_ps = bp["offset_ps"]      # with ideal fb and fbb, as prop_dyn's fb
    f_half = freq.pop((0, 0, 0, 1, 0))
    f_quarter = freq.pop((0, 0, 0, 0, 1))
    fit = rb.DcoFit(freq)
    f_low = freq[(63, 64, 0)]
    f_high = freq[(0, 0, 1)]
    rb.say("dco_f_low_ghz", f_low / 1e9, "%.5f")
    rb.say("dco_f_high_ghz", f_high / 1e9, "%.5f")
    ov = fit.overlaps()
    worst = min(ov, key=ov.get)
    rb.say("dco_overlap_band", ov[worst], "%.4f")
    rb.say("dco_overlap_worst_pair", worst, "%d")
    for k in range(1, 6):
        b = (1 << k) - 1
        rb.say("dco_overlap_carry%d_band" % k, ov[b], "%.4f")
    # each bit's step as a share of the LSB band step times its weight (1.0 = exact)
    step0 = freq[(0, 0, 0)] - freq[(1, 0, 0)]
    for i in range(6):
        rb.say("dco_bit%d_mhz" % i, (freq[(0, 0, 0)] - freq[(1 << i, 0, 0)]) / 1e6, "%.4f")
    rb.say("dco_band_step_mhz", step0 / 1e6, "%.4f")
    for k in range(1, 6):
        lo, hi = (1 << k) - 1, 1 << k
        rb.say("dco_carry%d_step_mhz" % k, (freq[(lo, 0, 0)] - freq[(hi, 0, 0)]) / 1e6, "%.4f")
    lsb = (freq[(0, 0, 0)] - freq[(0, 64, 0)]) / 64
    rb.say("dco_fine_lsb_mhz", lsb / 1e6, "%.4f")
    rb.say("dco_fine_range_bands", 64 * lsb / step0, "%.3f")
    prop_step = freq[(0, 0, 1)] - freq[(0, 0, 0)]
    rb.say("dco_prop_step_mhz", prop_step / 1e6, "%.4f")
    # the integral's half and quarter units (R12: the quarter at most a third of prop)
    half_step = freq[(0, 0, 0)] - f_half
    quarter_step = freq[(0, 0, 0)] - f_quarter
    rb.say("dco_half_step_mhz", half_step / 1e6, "%.4f")
    rb.say("dco_quarter_step_mhz", quarter_step / 1e6, "%.4f")
    rb.say("dco_half_lsb", half_step / lsb, "%.4f")
    rb.say("dco_quarter_lsb", quarter_step / lsb, "%.4f")
    rb.say("dco_prop_over_quarter", prop_step / quarter_step, "%.3f")
    band, code = fit.lock_point()
    rb.say("dco_lock_band", band, "%d")
    rb.say("dco_lock_fine", code, "%.2f")
    # prop at the lock point, where the loop uses it (R24): held at either state,
    # and toggled by the detector once a reference cycle (benches/prop_dyn.py),
    # which the model takes
    fine = int(round(code))
    with cf.ThreadPoolExecutor(1) as ex:
        f_dyn = ex.submit(prop_dyn.prop_dynamic, c, band, fine, offset_ideal_ps)
        fl, _ = rb.dco_measure(c, [(band, fine, 0), (band, fine, 1)], "dco_lock")
        dyn = f_dyn.result()
    prop_static_hz = fl[(band, fine, 1)] - fl[(band, fine, 0)]
    prop_lock_hz = dyn["prop_dyn_hz"]
    prop_lock = (band, fine, fl[(band, fine, 0)], fl[(band, fine, 0)] + prop_lock_hz)
    wp_b0 = freq[(0, 0, 0)] ** -2 - freq[(0, 0, 1)] ** -2
    rb.say("dco_prop_lock_mhz", prop_static_hz / 1e6, "%.4f")
    rb.say("dco_prop_lock_weight_ratio",
           (fl[(band, fine, 0)] ** -2 - fl[(band, fine, 1)] ** -2) / wp_b0, "%.4f")
    rb.say("dco_prop_dyn_mhz", prop_lock_hz / 1e6, "%.4f")
    rb.say("dco_prop_dyn_scatter_mhz", dyn["prop_dyn_scatter_hz"] / 1e6, "%.4f")
    rb.say("dco_prop_dyn_over_static", prop_lock_hz / prop_static_hz, "%.4f")
    rb.say("dco_prop_dyn_t_res_ps", dyn["t_res_ps"], "%.1f")
    figs0 = extra[(0, 0, 0)][0]
    for k in ("amp_vpk", "vcm_v", "idd_ma", "p_mw"):
        if k in figs0:
            rb.say("dco_%s" % k, figs0[k], "%.4f")
    st = extra[(0, 0, 0)][1]
    if st:
        rb.say("dco_ms_per_step", st["ms_per_step"], "%.3f")
    # start-up margin at rest at bands 0, 31 and 63 (R21), as the edge bench reads it
    rb.say_start_margin(margin)
    with open(os.path.join(c.dir, "tuning.csv"), "w") as f:
        f.write("# blocks bench at %s (%s): DCO at fine 0 and 64 of every band,\n"
                "# measured where the point was run (%d points), else the fit of\n"
                "# benches/roatix_bench.py (DcoFit)\nband,fine,f_ghz\n" % (c.name, c.kind, len(freq)))
        for b in range(64):
            for fi in (0, 64):
                f.write("%d,%d,%.6f\n" % (b, fi, fit.f(b, fi) / 1e9))

    # ---- the other blocks
    for n, (_, _, expect, prefix) in list(DECKS.items()) + [("chain", CHAIN)]:
        figs, _ = res[n]
        for k in expect:
            rb.say("%s_%s" % (prefix, k), figs[k], "%.5g")

    # ---- detector: offset, metastability time constant, latch delay, and its
    # balance with fb from the divider, which the model takes as its offset
    for k in ("offset_ps", "tau_ps", "t_prop_ps"):
        rb.say("bbpd_%s" % k, bp[k], "%.4g")
    # the model's resolve-time law against the measured small-offset points: with
    # the window of the latch delay's span, and with the window they fit
    window_ps = bbpd_char.law_window_ps(bp)
    rb.say("bbpd_law_err_span_ps", bbpd_char.law_error_ps(bp, rnm_window_ps()), "%.2f")
    rb.say("bbpd_law_window_ps", window_ps, "%.4g")
    rb.say("bbpd_law_err_ps", bbpd_char.law_error_ps(bp, window_ps), "%.2f")
    bp["offset_ps"] = bal_div["offset_ps"]
    rb.say("bbpd_div_offset_ps", bp["offset_ps"], "%.4g")

    # ---- model
    # The real-number model around roatix_ctrl on this corner's figures: cold
    # lock, and tracking TIE and spur as the worst over one fine LSB of targets.
    import time
    sys.path.insert(0, os.path.join(rb.ROOT, "model"))
    import rnm
    values, notes = rnm.params_from_blocks(c.name, fit, freq, res["chain"][0]["t_div_ps"],
                                           res["refbuf"][0]["tpd_ps"], bp,
                                           rb.ctrl_output_ps(c.liberty),
                                           frac=(half_step / lsb, quarter_step / lsb),
                                           window_ps=window_ps, kind=c.kind,
                                           prop_lock=prop_lock)
    model_params = os.path.join(c.dir, "model_params.txt")
    rnm.write_params(model_params, values, notes)
    print("# model parameters in %s; %s" % (model_params, notes[2]), flush=True)
    t_model = time.time()
    mf = rnm.corner_figures(model_params, c.rundir("model"))
    rb.say("cold_lock_us", mf["cold_lock_us"], "%.3f")
    rb.say("dj_pp_ps", mf["dj_pp_ps"], "%.4f")
    rb.say("ref_spur_dbc", mf["ref_spur_dbc"], "%.2f")
    rb.say("model_spur_mhz", mf["spur_worst_mhz"], "%.3f")
    rb.say("model_aperiodic_points", mf["aperiodic_points"], "%d")
    rb.say("model_wall_s", time.time() - t_model, "%.1f")

    # ---- noise budget
    # Random jitter with typical transistors only, an estimate: the DCO's ISF from
    # charge kicks at the lock point, .noise of the tank and the detector, the
    # refbuf deck's added jitter, and the loop linearised (model/noise_budget.py).
    if c.process == "tt":
        sys.path.insert(0, os.path.join(rb.ROOT, "model"))
        import noise_budget

        def noise_deck(name, deck, params, expect, files):
            figs, st = rb.run_deck(c, name, deck, params, expect, files)
            return figs, st, c.rundir(name)

        fine = int(round(code))
        # the DCO was measured at dco.sp's own 4.5 ps step
        f_isf = noise_budget.step_corrected(fit.f(band, fine), 4.5e-12, noise_budget.ISF_TMAX)
        with open(c.netlist) as fh:
            netlist = fh.read()
        noise = noise_budget.estimate(
            noise_deck, netlist, c.temp, c.vdd, band, fine, f_isf,
            prop_lock_hz * (rb.F_OUT / prop_lock[2]) ** 3,
            fit.f(band, fine) - fit.f(band, fine + 1),
            res["refbuf"][0]["jitter_fs_est"] * 1e-15, bp["tau_ps"] * 1e-12, c.dir,
            workers=rb.jobs())
        for k, v in noise.items():
            rb.say(k, v, "%.4g")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError, KeyError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
