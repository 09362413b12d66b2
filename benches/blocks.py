#!/usr/bin/env python3
"""Roatix `blocks` bench: every leaf block at one corner.

DCO (benches/dco.sp, the tank with its loads): the band extremes, each bit's
weight, every carry transition, the fine LSB and the prop step, and from them
the overlap of every adjacent band pair (R3):
    overlap(b) = (f(b+1, fine 0) - f(b, fine 64)) / (f(b, 0) - f(b+1, 0))
read from measured frequencies where both ends were run (the carry pairs)
and from the 1/f^2-linear fit elsewhere (benches/roatix_bench.py).
CML swings of both dividers, the DCC stage and the buffer, and the first
divider's highest dividing frequency (R7); divider chain delay; detector
offset, metastability time constant and latch delay (benches/bbpd_char.py);
reference buffer, bias. Writes tuning.csv (band, fine, f_ghz) in SIGNOFF_DIR.
Every figure is schematic (transistor) at the corner.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402

# block decks: name -> (deck, params, expected figures, printed prefix)
DECKS = {
    "bias": ("bias.sp", {}, ("ibias_ua", "vbn_v", "swing_mv", "power_mw"), "bias"),
    "div_4g0": ("cmldiv2.sp", {"fin": 4.0}, ("dcswing1_mv", "dcswing2_mv", "swing1_mv",
                                            "swing2_mv", "divides", "cin_ff"), "div"),
    "div_fmax": ("cmldiv2.sp", {"fin": 4.6, "dofmax": 1}, ("fmax_ghz",), "div1"),
    "div_3g45": ("cmldiv2.sp", {"fin": 3.45}, ("divides",), "div_3g45"),
    "div_4g6": ("cmldiv2.sp", {"fin": 4.6}, ("divides", "swing1_mv", "swing2_mv"), "div_4g6"),
    "c2c": ("cml2cmos.sp", {}, ("duty_pct", "tpd_ps"), "c2c"),
    "tspc": ("tspcdiv8.sp", {"fin": 1.15}, ("reset_ok", "fb_ratio", "fb_duty_pct"), "tspc"),
    "chain": ("divchain.sp", {"fin": 4.0}, ("t_div_ps", "fb_period_ns", "power_mw"), "chain"),
    "refbuf": ("refbuf.sp", {}, ("tpd_ps", "trise_ps", "duty_pct", "power_mw",
                                 "jitter_fs_est"), "refbuf"),
    "dcc": ("dcc.sp", {"checks": 0}, ("out_duty_pct", "swing_mvpp", "power_mw"), "dcc"),
    "cmlbuf": ("cmlbuf.sp", {}, ("swing_mvpp",), "cmlbuf"),
}


def main():
    c = rb.Corner()
    # ---- DCO: one run per point of the plan, in parallel with the blocks
    plan = rb.dco_plan()
    freq, extra = rb.dco_measure(c, plan, "dco")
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
    rb.say("dco_prop_step_mhz", (freq[(0, 0, 1)] - freq[(0, 0, 0)]) / 1e6, "%.4f")
    band, code = fit.lock_point()
    rb.say("dco_lock_band", band, "%d")
    rb.say("dco_lock_fine", code, "%.2f")
    figs0 = extra[(0, 0, 0)][0]
    for k in ("amp_vpk", "vcm_v", "idd_ma", "p_mw"):
        if k in figs0:
            rb.say("dco_%s" % k, figs0[k], "%.4f")
    st = extra[(0, 0, 0)][1]
    if st:
        rb.say("dco_ms_per_step", st["ms_per_step"], "%.3f")
    with open(os.path.join(c.dir, "tuning.csv"), "w") as f:
        f.write("# blocks bench at %s (schematic): DCO at fine 0 and 64 of every band,\n"
                "# measured where the point was run (%d points), else the fit of\n"
                "# benches/roatix_bench.py (DcoFit)\nband,fine,f_ghz\n" % (c.name, len(freq)))
        for b in range(64):
            for fi in (0, 64):
                f.write("%d,%d,%.6f\n" % (b, fi, fit.f(b, fi) / 1e9))

    # ---- the other blocks
    res = rb.run_many(c, {n: (d, p, e) for n, (d, p, e, _) in DECKS.items()})
    for n, (_, _, expect, prefix) in DECKS.items():
        figs, _ = res[n]
        for k in expect:
            rb.say("%s_%s" % (prefix, k), figs[k], "%.5g")

    # ---- detector: offset, metastability time constant, latch delay
    bp = bbpd_char.characterise_corner(c)
    for k in ("offset_ps", "tau_ps", "t_prop_ps"):
        rb.say("bbpd_%s" % k, bp[k], "%.4g")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError, KeyError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
