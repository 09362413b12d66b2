#!/usr/bin/env python3
"""Roatix `edge` bench: the DCO's start-up and the divider chain at one edge point."""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402

# Windows of 2 ns (8 to 9 DCO cycles), up to 40. Five in a row within 2 %, not
# two: the bank's inner nodes follow the tank's common mode through 10 kohm with
# tau up to 27 ns, and a tank that still drifts 1 % a window passes a two-window
# test well away from where it settles.
AMP_WINDOW = 2e-9
AMP_WINDOWS = 40
AMP_RUN = 5
AMP_TOL = 0.02
AMP_OSC = 0.1
AMP_DEAD = 0.01
AMP_FLOOR = 0.6

CHAIN_GHZ = (3.45, 4.0, 4.6)
CHAIN_AMP = 0.3
CHAIN_RSRC = 10
# The last six fb periods of twelve after reset are judged: at fast, 27 C and
# 3.45 GHz fb's first edge came 21 ns after the release, against 6 ns elsewhere.
CHAIN_TRST = 3e-9
CHAIN_FB_PERIODS = 12
CHAIN_SKIP = 2
CHAIN_COUNT = 6


def ghz_tag(f):
    """3.45 -> 3g45, 4.0 -> 4g0, as the blocks bench names its divider runs."""
    text = "%.2f" % f
    return (text[:-1] if text.endswith("0") else text).replace(".", "g")


def chain_result(path, f_ghz, vdd):
    """Division ratios of fb and of each stage on its way, from chain.txt."""
    import numpy as np
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as exc:
        raise ngrun.BenchError("chain deck at %g GHz wrote no waves: %s" % (f_ghz, exc))
    t, fb, d1, d2, ck, vin = data.T[:6]
    f_in = f_ghz * 1e9
    args = (CHAIN_TRST, f_in, CHAIN_SKIP, CHAIN_COUNT)
    fb_ratios = rb.division_ratios(t, fb, vdd / 2, *args)
    steady = t > t[-1] / 2
    return {"fb": fb_ratios,
            "ok": rb.divides_by(fb_ratios, rb.N_DIV, CHAIN_COUNT),
            "stage1": rb.division_ratios(t, d1, 0.0, *args),
            "stage2": rb.division_ratios(t, d2, 0.0, *args),
            "c2c": rb.division_ratios(t, ck, vdd / 2, *args),
            "vin_pk": (vin[steady].max() - vin[steady].min()) / 2}


def mean_or_none(values):
    return sum(values) / len(values) if values else None


def main():
    t_start = time.time()
    rb.behind_loop()
    c = rb.Corner()
    print("# edge bench at %s: %s, %.3g V, %g C" % (c.name, c.kind, c.vdd, c.temp), flush=True)

    # ---- start-up margin at rest
    margin = rb.dco_start_margin(c)
    rb.say_start_margin(margin)
    rb.say("dco_margin_wall_s", margin["seconds"], "%.1f")
    bands = rb.MARGIN_BANDS
    rest = margin["rest"]

    # ---- settled amplitude and divider chain, the long runs first
    tasks = {}
    for b in bands:
        tasks["amp_b%02d" % b] = ("dco.sp", {
            "band": b, "fine": rb.MARGIN_FINE, "nwin": AMP_WINDOWS, "twin": AMP_WINDOW,
            "nrun": AMP_RUN, "wtol": AMP_TOL, "wfloor": AMP_OSC, "wdead": AMP_DEAD,
            "tstop": (AMP_WINDOWS + 0.5) * AMP_WINDOW}, ("win_settled", "win_n", "amp_w1"))
    for f in CHAIN_GHZ:
        tasks["chain_%s" % ghz_tag(f)] = ("edge_chain.sp", {
            "fin": f, "amp": CHAIN_AMP, "vcm": "%.4f" % rest["vcm_v"], "rsrc": CHAIN_RSRC,
            "trst": CHAIN_TRST, "nfb": CHAIN_FB_PERIODS}, ())
    res = rb.run_many(c, tasks)

    unsure = []
    amps = {}
    for b in bands:
        figs, st = res["amp_b%02d" % b]
        n = int(figs["win_n"])
        windows = [figs["amp_w%d" % k] for k in range(1, n + 1)]
        amp, settled = rb.settled_amplitude(windows, AMP_TOL, AMP_RUN, AMP_OSC)
        if settled != bool(figs["win_settled"]):
            print("# band %d: the deck read settled = %d from unrounded amplitudes; the "
                  "printed ones read %d" % (b, figs["win_settled"], settled), flush=True)
        amps[b] = amp
        rb.say("dco_amp_b%02d_v" % b, amp, "%.4g")
        rb.say("dco_amp_b%02d_windows" % b, n, "%d")
        if not settled:
            how = ("it decayed under %g V" % AMP_DEAD if amp < AMP_DEAD else
                   "it did not settle within %d windows" % AMP_WINDOWS)
            print("# band %d: %s (windows of %g ns, last %.4g V, the one before %.4g V)"
                  % (b, how, AMP_WINDOW * 1e9, amp, windows[-2] if n > 1 else float("nan")),
                  flush=True)
            if amp >= AMP_FLOOR:
                unsure.append(b)
        if st:
            rb.say("edge_amp_b%02d_ms_per_step" % b, st["ms_per_step"], "%.3f")
    rb.say("dco_amp_v", min(amps.values()), "%.4g")

    errors = 0
    for f in CHAIN_GHZ:
        tag = ghz_tag(f)
        _, st = res["chain_%s" % tag]
        r = chain_result(os.path.join(c.rundir("chain_%s" % tag), "chain.txt"), f, c.vdd)
        errors += 0 if r["ok"] else 1
        rb.say("chain_%s_ok" % tag, 1 if r["ok"] else 0, "%d")
        rb.say("chain_%s_vin_v" % tag, r["vin_pk"], "%.4f")
        for key, name in (("fb", "ratio"), ("stage1", "stage1_ratio"),
                          ("stage2", "stage2_ratio"), ("c2c", "c2c_ratio")):
            value = mean_or_none(r[key])
            if len(r[key]) < CHAIN_COUNT:
                print("# %g GHz: %s gave %d of %d periods after reset"
                      % (f, key, len(r[key]), CHAIN_COUNT), flush=True)
            if value is not None:
                rb.say("chain_%s_%s" % (tag, name), value, "%.4f")
        if not r["ok"]:
            print("# %g GHz: fb periods in input periods: %s" % (
                f, " ".join("%.3f" % x for x in r["fb"]) or "none"), flush=True)
        if st:
            rb.say("edge_chain_%s_ms_per_step" % tag, st["ms_per_step"], "%.3f")
    rb.say("chain_errors", errors, "%d")
    rb.say("edge_wall_s", time.time() - t_start, "%.1f")

    # An amplitude that never settled and still reads above the floor is no pass.
    if unsure:
        raise ngrun.BenchError("bands %s: unsettled amplitude above %.2f V"
                               % (", ".join(str(b) for b in unsure), AMP_FLOOR))


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError, KeyError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
