#!/usr/bin/env python3
"""Characterise the bbpd on transistors: sign, offset, metastability, resolve time.

Runs benches/bbpd.sp (through benches/ngrun.py's run()) a counted number of
times, one ngspice at a time, in one run folder:

1. Sign check: fb early by SPAN (expect prop = 0, early = 1) and fb late by
   SPAN (expect prop = 1, early = 0). The latch is preset the other way, so
   prop toggles and both resolve times (prop rising, prop falling) are read.
2. Offset: bisection on the test offset dt (fb 50 % minus ref 50 %) between
   -SPAN and +SPAN, the latch preset early (prop = 0), until the bracket is
   RES_FS wide; then again with the latch preset late (prop = 1) within
   +-HSPAN of the first. The flip point is where the decision turns from early
   to late; offset_ps is the mean of the two in measured ref/fb crossing times,
   hysteresis_fs their difference (preset late minus preset early).
3. Metastability: resolve time (ref 50 % to prop 50 %) at the offsets DELTAS
   from the flip point, on the late side (latch preset early) and on the early
   side (latch preset late), each from its own flip point. tau is the slope
   of the resolve time against -ln|delta|, fitted by least squares on each
   side; tau_ps is the larger.
   A point whose decision lands on the wrong side (the flip point moves by more
   than that delta with the latch's history or the simulator's numerical
   noise) is left out and counted in wrong_side; fewer than three points on a
   side fails, and so does a resolve time past the deck's fine time-step grid.

benches/blocks.py calls characterise_corner(corner) at a signoff corner. Run
as a script it prints 'name = number' lines: offset_ps, offset_res_fs,
hysteresis_fs, tau_ps, tau_late_ps, tau_early_ps, t_prop_ps (the slower of the
two resolve times at +-SPAN, i.e. far from the flip point), t_prop_rise_ps,
t_prop_fall_ps, power_mw, wrong_side, runs, ms_per_step, wall_s. Exits
non-zero on any failure; never prints a partial result as a pass.
"""
import argparse
import math
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ngrun  # noqa: E402

DECK = os.path.join(HERE, "bbpd.sp")
PRESET_EARLY = -200.0   # cycle-1 offset (ps) that leaves prop = 0
PRESET_LATE = 200.0     # cycle-1 offset (ps) that leaves prop = 1
# benches/bbpd.sp integrates the test cycle on a fine grid up to 14.32 ns,
# ~2.1 ns after ref rises; resolve times past this are not trusted
GRID_PS = 2100.0


class Char:
    def __init__(self, rundir, header, cells, max_runs, params):
        self.rundir = rundir
        self.header = header
        self.cells = cells
        self.max_runs = max_runs
        self.params = params
        self.runs = 0
        self.msps = []
        self.log = []

    def run(self, dt_ps, dt0_ps, require_toggle):
        """One deck run; returns its figures."""
        if self.runs >= self.max_runs:
            raise ngrun.BenchError("run budget of %d spent" % self.max_runs)
        self.runs += 1
        p = dict(self.params)
        p.update({"dt_ps": "%.12g" % dt_ps, "dt0_ps": "%.12g" % dt0_ps,
                  "tprop_req": 1 if require_toggle else 0})
        expect = ["prop", "early", "prop_toggled", "dt_meas_ps", "power_mw"]
        if require_toggle:
            expect.append("t_prop_ps")
        figs, st = ngrun.run(DECK, self.rundir, expect, header=self.header,
                             cells=self.cells, params=p)
        if st:
            self.msps.append(st["ms_per_step"])
        self.log.append((dt_ps, dt0_ps, figs.get("prop"), figs.get("t_prop_ps")))
        print("# run %d: dt_ps=%.9f dt0_ps=%g prop=%d early=%d t_prop_ps=%s" % (
            self.runs, dt_ps, dt0_ps, figs["prop"], figs["early"],
            "%.2f" % figs["t_prop_ps"] if "t_prop_ps" in figs else "-"),
            flush=True)
        return figs


def fit_tau(points):
    """Least-squares slope of t_prop against -ln(delta): (tau_ps, intercept)."""
    xs = [-math.log(d) for d, _ in points]
    ys = [t for _, t in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise ngrun.BenchError("tau fit: deltas do not spread")
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    return sxy / sxx, my - sxy / sxx * mx


def bisect(c, lo, hi, res_fs, preset):
    """Bracket of the flip point: decision early at lo, late at hi."""
    while (hi - lo) * 1e3 > res_fs:
        mid = 0.5 * (lo + hi)
        f = c.run(mid, preset, False)
        if f["prop"] == 1:
            hi = mid
        else:
            lo = mid
    return lo, hi


def characterise(c, span, res_fs, deltas, hspan):
    out = {}
    # 1. sign check (latch preset the other way by the deck's default)
    fe = c.run(-span, PRESET_LATE, True)
    if not (fe["prop"] == 0 and fe["early"] == 1):
        raise ngrun.BenchError("fb early by %g ps gave prop=%d early=%d (want 0, 1)"
                               % (span, fe["prop"], fe["early"]))
    fl = c.run(span, PRESET_EARLY, True)
    if not (fl["prop"] == 1 and fl["early"] == 0):
        raise ngrun.BenchError("fb late by %g ps gave prop=%d early=%d (want 1, 0)"
                               % (span, fl["prop"], fl["early"]))
    out["t_prop_fall_ps"] = fe["t_prop_ps"]
    out["t_prop_rise_ps"] = fl["t_prop_ps"]
    out["t_prop_ps"] = max(fe["t_prop_ps"], fl["t_prop_ps"])
    out["power_mw"] = max(fe["power_mw"], fl["power_mw"])
    # measured offset of the deck's fb crossing from the nominal one
    corr = 0.5 * ((fe["dt_meas_ps"] + span) + (fl["dt_meas_ps"] - span))

    # 2. bisection, latch preset early
    lo, hi = bisect(c, -span, span, res_fs, PRESET_EARLY)
    flip_a = 0.5 * (lo + hi)
    res_a = (hi - lo) * 1e3
    # 2b. the same with the latch preset late, in a narrow bracket: the flip
    # point may move with the latch's history (hysteresis)
    lo, hi = bisect(c, flip_a - hspan, flip_a + hspan, res_fs, PRESET_LATE)
    if min(hi - (flip_a - hspan), (flip_a + hspan) - lo) * 1e3 <= res_fs:
        raise ngrun.BenchError("preset-late flip point outside +-%g ps of the "
                               "preset-early one" % hspan)
    flip_b = 0.5 * (lo + hi)
    res_b = (hi - lo) * 1e3
    out["offset_ps"] = 0.5 * (flip_a + flip_b) + corr
    out["offset_res_fs"] = max(res_a, res_b)
    out["hysteresis_fs"] = (flip_b - flip_a) * 1e3

    # 3. resolve time against distance from the flip point, both sides, each
    # from the flip point of its own latch history
    wrong = 0
    sides = {}
    law_points = []
    for side, sign, preset, want, flip in (("late", 1, PRESET_EARLY, 1, flip_a),
                                           ("early", -1, PRESET_LATE, 0, flip_b)):
        pts = []
        for d in deltas:
            f = c.run(flip + sign * d, preset, False)
            if f["prop"] != want or f["prop_toggled"] != 1:
                wrong += 1
                print("# %s side, delta %g ps: decision on the wrong side, left out"
                      % (side, d))
                continue
            if f["t_prop_ps"] > GRID_PS:
                raise ngrun.BenchError(
                    "%s side, delta %g ps: resolve time %.0f ps runs past the "
                    "deck's fine time-step grid (%g ps after ref)"
                    % (side, d, f["t_prop_ps"], GRID_PS))
            pts.append((d, f["t_prop_ps"]))
        if len(pts) < 3:
            raise ngrun.BenchError("%s side: only %d usable points for tau"
                                   % (side, len(pts)))
        tau, _ = fit_tau(pts)
        sides[side] = tau
        law_points += [(side, d, t) for d, t in pts]
        for d, t in pts:
            print("# %s side: delta_ps=%g t_prop_ps=%.2f" % (side, d, t))
    out["tau_late_ps"] = sides["late"]
    out["tau_early_ps"] = sides["early"]
    out["tau_ps"] = max(sides.values())
    out["wrong_side"] = wrong
    out["law_points"] = law_points
    return out


def law_window_ps(bp, span=100.0):
    """The model's law, t_prop_ps + tau_ps ln(window / |d|) for |d| < window
    (model/rnm/rnm_bbpd.sv), with this characterisation's own t_prop_ps and
    tau_ps: the window that fits its small-offset points best (least squares in
    ln window), at most span, the distance t_prop_ps was measured at."""
    pts = bp.get("law_points") or []
    if not pts:
        raise ngrun.BenchError("bbpd_char: no small-offset points for the law")
    lw = sum(math.log(d) + (t - bp["t_prop_ps"]) / bp["tau_ps"] for _, d, t in pts) / len(pts)
    return min(span, math.exp(lw))


def law_error_ps(bp, window_ps):
    """Largest difference (ps) between the measured small-offset resolve times
    and the model's law with this window."""
    pts = bp.get("law_points") or []
    if not pts:
        raise ngrun.BenchError("bbpd_char: no small-offset points for the law check")
    return max(abs(t - (bp["t_prop_ps"] + bp["tau_ps"] * math.log(window_ps / d)))
               for _, d, t in pts)


def characterise_corner(corner, span=100.0, res_fs=2.0, hspan=0.5,
                         deltas=(1.0, 0.1, 0.01, 0.001), max_runs=45, params=None):
    """For benches/blocks.py: the whole characterisation at a signoff corner
    (corner.header, corner.netlist, run folder corner.rundir('bbpd_char')).
    Returns the figures as a dict (offset_ps, tau_ps, t_prop_ps, ...);
    raises ngrun.BenchError on any failure. Defaults: ~36 runs, one at a time
    (about 2.5 minutes at tt on one core)."""
    t0 = time.time()
    c = Char(corner.rundir("bbpd_char"), corner.header, [corner.netlist],
             max_runs, params or {})
    out = characterise(c, span, res_fs, list(deltas), hspan)
    if not c.msps:
        raise ngrun.BenchError("bbpd_char: no ms_per_step from ngspice")
    out["runs"] = c.runs
    out["ms_per_step"] = sum(c.msps) / len(c.msps)
    out["wall_s"] = time.time() - t0
    return out


def balance_corner(corner, span=100.0, res_fs=500.0, max_runs=12):
    """The balance point alone, for benches that only need the sign of the
    phase error (ten, behav): a bisection with the latch preset early to
    res_fs, about nine runs instead of the whole characterisation's 36.
    Returns offset_ps (fb 50 % minus ref 50 %, as measured), its resolution
    and the runs made; raises ngrun.BenchError on any failure."""
    c = Char(corner.rundir("bbpd_balance"), corner.header, [corner.netlist],
             max_runs, {})
    lo, hi = -span, span
    corr = None
    while (hi - lo) * 1e3 > res_fs:
        mid = 0.5 * (lo + hi)
        f = c.run(mid, PRESET_EARLY, False)
        corr = f["dt_meas_ps"] - mid
        if f["prop"] == 1:
            hi = mid
        else:
            lo = mid
    if corr is None or lo == -span or hi == span:
        raise ngrun.BenchError("bbpd balance: no flip within +-%g ps" % span)
    return {"offset_ps": 0.5 * (lo + hi) + corr, "offset_res_fs": (hi - lo) * 1e3,
            "runs": c.runs}


def divider_clock_edges(chain_figs):
    """bbpd_div.sp's clock edges (tckr_ps, tckf_ps: 0-100 %) from cml2cmos's
    10-90 % edges in place (benches/divchain.sp at the same corner), so that the
    detector-with-divider run sees the corner's own edges (R24)."""
    rise, fall = chain_figs["ck_rise_ps"], chain_figs["ck_fall_ps"]
    if not (rise > 0 and fall > 0):
        raise ngrun.BenchError("divchain: cml2cmos's edges %g / %g ps" % (rise, fall))
    return {"tckr_ps": "%.4g" % (rise / 0.8), "tckf_ps": "%.4g" % (fall / 0.8)}


def balance_divider_corner(corner, span=100.0, res_fs=100.0, preset="early",
                           max_runs=16, params=None, name="bbpd_div", centre_ps=0.0):
    """The balance point with fb and fbb from tspcdiv8 (benches/bbpd_div.sp),
    as the loop's detector sees them. One run finds the divider's delay from
    its clock to fb at this corner; a bisection on the clock delay then
    brackets the flip of the decision (latch preset early, or late with
    preset="late") to res_fs, fb between centre_ps - span and centre_ps + span
    ps from ref.
    Returns offset_ps (fb 50 % minus ref 50 %, the mean of the two bracket
    runs' measured values), offset_res_fs (their difference) and the runs
    made, one ngspice at a time; raises ngrun.BenchError on any failure,
    including a preset that did not take and a flip outside the span."""
    import roatix_bench as rb

    if preset not in ("early", "late"):
        raise ngrun.BenchError("bbpd_div: preset must be early or late")
    shift, want_pre = (-250.0, 0) if preset == "early" else (250.0, 1)
    runs = []

    def run(tck_ps):
        if len(runs) >= max_runs:
            raise ngrun.BenchError("bbpd_div: run budget of %d spent" % max_runs)
        p = dict(params or {})
        p.update({"tck_ps": "%.12g" % tck_ps, "pre_ps": "%g" % shift})
        figs, _ = rb.run_deck(corner, name, "bbpd_div.sp", p,
                              ("dt_meas_ps", "prop_pre", "prop", "early", "prop_toggled"))
        runs.append(tck_ps)
        print("# bbpd_div run %d: tck_ps=%.6f dt_meas_ps=%.4f prop=%d" % (
            len(runs), tck_ps, figs["dt_meas_ps"], figs["prop"]), flush=True)
        if figs["prop_pre"] != want_pre:
            raise ngrun.BenchError("bbpd_div: the preset edge left prop = %d, not %d"
                                   % (figs["prop_pre"], want_pre))
        return figs

    # the divider's delay: fb's measured offset against the clock's
    guess = 1500.0
    f = run(guess)
    lag = f["dt_meas_ps"] - guess
    lo, hi = centre_ps - span - lag, centre_ps + span - lag
    dt_lo = dt_hi = None
    while (hi - lo) * 1e3 > res_fs:
        mid = 0.5 * (lo + hi)
        f = run(mid)
        if f["prop"] == 1:
            hi, dt_hi = mid, f["dt_meas_ps"]
        else:
            lo, dt_lo = mid, f["dt_meas_ps"]
    if dt_lo is None or dt_hi is None:
        raise ngrun.BenchError("bbpd_div: no flip within %g +-%g ps of ref"
                               % (centre_ps, span))
    if dt_hi < dt_lo:
        raise ngrun.BenchError("bbpd_div: fb's measured offset fell as the clock "
                               "moved later (%.4f ps early, %.4f ps late)" % (dt_lo, dt_hi))
    return {"offset_ps": 0.5 * (dt_lo + dt_hi), "offset_res_fs": (dt_hi - dt_lo) * 1e3,
            "runs": len(runs)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    ap.add_argument("--dir", default=os.path.join(os.path.dirname(HERE), "build", "run",
                                                  "bbpd_char"), help="run folder")
    ap.add_argument("--cells", nargs="*", help="cell files (default: ngrun's default)")
    ap.add_argument("--span", type=float, default=100.0,
                    help="initial bracket +-SPAN ps around ref (default 100)")
    ap.add_argument("--hspan", type=float, default=1.0,
                    help="bracket +-HSPAN ps for the preset-late flip point (default 1)")
    ap.add_argument("--res-fs", type=float, default=0.5,
                    help="bisection stops at this bracket width in fs (default 0.5)")
    ap.add_argument("--deltas", default="1,0.1,0.01,0.001",
                    help="offsets from the flip point in ps, comma-separated")
    ap.add_argument("--max-runs", type=int, default=45, help="run budget (count)")
    ap.add_argument("-p", action="append", default=[], help="NAME=VALUE deck parameter")
    a = ap.parse_args()
    deltas = [float(x) for x in a.deltas.split(",")]
    t0 = time.time()
    c = Char(a.dir, a.header, a.cells, a.max_runs, dict(p.split("=", 1) for p in a.p))
    try:
        out = characterise(c, a.span, a.res_fs, deltas, a.hspan)
    except ngrun.BenchError as e:
        print("bench error:", e, file=sys.stderr)
        return 1
    out["runs"] = c.runs
    out["ms_per_step"] = sum(c.msps) / len(c.msps) if c.msps else float("nan")
    out["wall_s"] = time.time() - t0
    for k in ("offset_ps", "offset_res_fs", "hysteresis_fs", "tau_ps", "tau_late_ps", "tau_early_ps",
              "t_prop_ps", "t_prop_rise_ps", "t_prop_fall_ps", "power_mw",
              "wrong_side", "runs", "ms_per_step", "wall_s"):
        print("%s = %.6g" % (k, out[k]))
    if not c.msps:
        print("bench error: no ms_per_step from ngspice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
