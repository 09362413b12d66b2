#!/usr/bin/env python3
"""Roatix `dcc` bench: the duty trim split at the sensor's decision.

One ngspice run a sample (benches/dcc.sp, its mismatch kept across reset) walks
the trim through a window of codes at each input duty, both chop states at every
code, and reads the chain's crossing duty and the whole-cycle mean of sp - sn,
which the sensor's filter settles to. At 50 % input it then steps the trim two
codes a reference cycle through the sensor's flip and reads the comparator's input
and decision at every edge, which brackets its threshold. The chop swaps the
comparator's inputs, so its input settles to the mean in chop 0 and to minus the
mean in chop 1. The RTL search (dcc_trim
in Icarus) runs against the decisions those figures give, and the residual is
read on transistors at the code where it ends.
"""
import math
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import measure  # noqa: E402
import dcc_search  # noqa: E402

DUTIES = (50, 42, 58)
# code windows of the walk at each input duty, wide enough for the corners'
# 50 % codes and their mismatch spread (benches/dcc.py runs of the corners)
WINDOW = {50: (-16, 16), 42: (-10, 32), 58: (-32, 10)}
# sweep codes, two a reference cycle: the threshold is bracketed to about two codes
# of the comparator's input, over the spread that mismatch gives the chain and the comparator
SWEEP = tuple(range(-18, 19, 2))
SWEEP_SKIP = 2           # edges while the filter leaves the walk's chop-averaged level

SETTLE_NS = 9.5          # input coupling, 7 time constants
HALF_NS = 0.75           # one chop state at one code: 1 cycle to settle, 2 to read
READ_FROM_NS = 0.2
EDGE_PS = 60.0           # the logic's output edges
REF_T0_NS, REF_NS = 2.0, 8.0
STEP_NS = 0.005
VECTORS = ("v(cp)", "v(cn)", "v(xsen.inp)", "v(xsen.inn)", "v(dec)", "i(vddd)", "i(vddb)",
           "i(vdds)")


def bits(code):
    """{tsgn, t5..t0} levels of a signed trim code."""
    mag = abs(code)
    return [(mag >> i) & 1 for i in range(6)] + [1 if code < 0 else 0]


def walk_end(duty):
    lo, hi = WINDOW[duty]
    return SETTLE_NS + 2 * HALF_NS * (hi - lo + 1)


def sweep_start():
    """First sweep code, mid-way between two ref edges after the 50 % walk."""
    k = math.ceil((walk_end(50) - REF_T0_NS - REF_NS / 2) / REF_NS)
    return REF_T0_NS + REF_NS / 2 + REF_NS * k


def schedule(duty):
    """(time ns, code, chop) events of one transient, and its stop time."""
    lo, hi = WINDOW[duty]
    events = [(0.0, lo, 0)]
    t = SETTLE_NS
    for code in range(lo, hi + 1):
        events += [(t, code, 0), (t + HALF_NS, code, 1)]
        t += 2 * HALF_NS
    stop = t
    if duty == 50:
        events.append((t, SWEEP[0], 0))
        codes = [SWEEP[0]] * SWEEP_SKIP + list(SWEEP)
        for j, code in enumerate(codes):
            events.append((sweep_start() + REF_NS * j, code, 0))
        stop = sweep_start() + REF_NS * len(codes) + 4.0
    return events, stop


def sweep_edges():
    """Ref rising edges (ns) whose decisions belong to the sweep's codes."""
    return [sweep_start() + REF_NS / 2 + REF_NS * (SWEEP_SKIP + j) for j in range(len(SWEEP))]


def pwl(events, level_of, vdd):
    pts, last = ["0", "%g" % (level_of(events[0]) * vdd)], level_of(events[0])
    for ev in events[1:]:
        lvl = level_of(ev)
        if lvl != last:
            t = ev[0] * 1e-9
            pts += ["%.6e" % t, "%g" % (last * vdd), "%.6e" % (t + EDGE_PS * 1e-12), "%g" % (lvl * vdd)]
            last = lvl
    return "[ " + " ".join(pts) + " ]"


def control(vdd):
    lines = [".control", "option sparse", "set wr_singlescale", "set wr_vecnames"]
    for duty in DUTIES:
        events, stop = schedule(duty)
        lines += ["alterparam duty_in_pct = %d" % duty, "reset"]
        for i in range(7):
            src = "vts" if i == 6 else "vt%d" % i
            lines.append("alter @%s[pwl] = %s" % (src, pwl(events, lambda ev, i=i: bits(ev[1])[i], vdd)))
        lines.append("alter @vchop[pwl] = %s" % pwl(events, lambda ev: ev[2], vdd))
        lines += ["tran %gp %gn 0 %gp" % (STEP_NS * 1e3, stop, STEP_NS * 1e3), "rusage all",
                  "wrdata dcc_%d.dat %s" % (duty, " ".join(VECTORS)),
                  'echo "ran_duty = %d"' % duty]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def walk(data, duty):
    """Per code of the walk: crossing duty (%) and the comparator's settled input (V)
    in each chop state."""
    t = data["time"]
    vd = data["v(cp)"] - data["v(cn)"]
    lo, hi = WINDOW[duty]
    out = {}
    start = SETTLE_NS
    for code in range(lo, hi + 1):
        row = {}
        for chop in (0, 1):
            t0 = (start + chop * HALF_NS + READ_FROM_NS) * 1e-9
            t1 = (start + (chop + 1) * HALF_NS) * 1e-9
            sel = (t >= t0) & (t <= t1)
            row["duty%d" % chop] = measure.duty(t[sel], vd[sel], 0.0)
            row["mean%d" % chop] = (1 - 2 * chop) * measure.cycle_mean(t[sel], vd[sel], 0.0)
        out[code] = row
        start += 2 * HALF_NS
    return out


def threshold(data, vdd):
    """The comparator's threshold on inp - inn (V), bracketed by the sweep's edges."""
    t = data["time"]
    vf = data["v(xsen.inp)"] - data["v(xsen.inn)"]
    low, high = [], []
    for e in sweep_edges():
        v = float(np.interp(e * 1e-9, t, vf))
        d = float(np.interp((e + 7.5) * 1e-9, t, data["v(dec)"]))
        if abs(d - vdd / 2) < 0.3 * vdd:
            raise ngrun.BenchError("dec at %.1f ns is %.3f V, neither level" % (e + 7.5, d))
        (high if d > vdd / 2 else low).append(v)
    if not low or not high:
        raise ngrun.BenchError("the sweep over codes %d..%d did not cross the sensor's flip (decisions %s)"
                               % (SWEEP[0], SWEEP[-1], "all high" if high else "all low"))
    if np.mean(high) <= np.mean(low):
        raise ngrun.BenchError("the sensor decides high on the lower input: polarity reversed")
    a, b = max(low), min(high)
    return 0.5 * (a + b), b - a


def mean_in_time(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def crossing(codes, values, level):
    """Fractional code where values cross level, between adjacent measured codes."""
    for (k0, v0), (k1, v1) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return k0 + (level - v0) * (k1 - k0) / (v1 - v0)
    raise ngrun.BenchError("no crossing of %.4g inside codes %d..%d" % (level, codes[0], codes[-1]))


def table(meas, vth):
    """Settled decision of every (chop, code): the comparator's settled input against its threshold,
    measured inside the window and extrapolated on a straight line outside it."""
    codes = sorted(meas)
    dec = {}
    for chop in (0, 1):
        m = [meas[k]["mean%d" % chop] for k in codes]
        slope, icpt = np.polyfit(codes, m, 1)
        for s in range(-63, 64):
            v = meas[s]["mean%d" % chop] if s in meas else slope * s + icpt
            dec[(chop, s)] = 1 if v > vth else 0
    return dec


def main():
    rb.behind_loop()
    c = rb.Corner()
    wall = time.time()
    rundir = c.rundir("dcc")
    # Some mismatch samples pass a singular matrix on the way to the operating point
    # (gmin stepping) and recover; every figure below is still read from the waveforms.
    figs, _ = ngrun.run(os.path.join(rb.BENCHES, "dcc.sp"), rundir, ["ran_duty"],
                        header=c.header, cells=[c.netlist], files={"control.spice": control(c.vdd)},
                        allow_errors=("Warning: singular matrix",))
    with open(os.path.join(rundir, "deck.log")) as f:
        log = f.read()
    points = [int(x) for x in re.findall(r"Transient timepoints\s*=\s*(\d+)", log)]
    secs = [float(x) for x in re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)]
    if len(points) != len(DUTIES) or len(secs) != len(DUTIES):
        raise ngrun.BenchError("expected %d transients in %s" % (len(DUTIES), rundir))
    data = {d: measure.read_wrdata(os.path.join(rundir, "dcc_%d.dat" % d), VECTORS) for d in DUTIES}

    vth, bracket = threshold(data[50], c.vdd)
    rb.say("vth_mv", 1e3 * vth, "%.3f")
    rb.say("vth_bracket_mv", 1e3 * bracket, "%.3f")

    worst, steps = 0.0, []
    for duty in (42, 50, 58):
        meas = walk(data[duty], duty)
        codes = sorted(meas)
        d0 = [meas[k]["duty0"] for k in codes]
        steps += list(np.diff(d0))
        k50 = crossing(codes, d0, 50.0)
        k0 = crossing(codes, [meas[k]["mean0"] for k in codes], vth)
        k1 = crossing(codes, [meas[k]["mean1"] for k in codes], vth)
        lsb = float(np.polyfit(codes, d0, 1)[0])
        rb.say("code50_%d" % duty, k50, "%.3f")
        rb.say("flip_c0_%d" % duty, k0, "%.3f")
        rb.say("flip_c1_%d" % duty, k1, "%.3f")
        rb.say("sense_err_%d_pct" % duty, (0.5 * (k0 + k1) - k50) * lsb, "%.4f")
        # the limited clock: its duty where its whole-cycle mean is zero (R26)
        kz = crossing(codes, [meas[k]["mean0"] for k in codes], 0.0)
        rb.say("mean_zero_err_%d_pct" % duty, float(np.interp(kz, codes, d0)) - 50.0, "%.4f")

        found = dcc_search.search(table(meas, vth), os.path.join(rundir, "search_%d" % duty))
        code = found["trim_signed"]
        if code not in meas:
            raise ngrun.BenchError("the search ended at %d, outside the walk's codes %d..%d at %d %%"
                                   % (code, codes[0], codes[-1], duty))
        residual = meas[code]["duty0"]
        worst = max(worst, abs(residual - 50.0))
        rb.say("trim_%d" % duty, code, "%d")
        rb.say("trim_word_%d" % duty, found["trim"], "%d")
        rb.say("flip0_%d" % duty, found["flip0"], "%d")
        rb.say("flip1_%d" % duty, found["flip1"], "%d")
        rb.say("flip_distance_%d" % duty, abs(found["flip1"] - found["flip0"]), "%d")
        rb.say("miss_%d" % duty, found["miss"], "%d")
        rb.say("trials_%d" % duty, found["trials"], "%d")
        rb.say("calib_%d_ns" % duty, found["calib_ns"], "%.1f")
        rb.say("duty_%d_pct" % duty, residual, "%.4f")
        if duty == 50:
            sel = (data[50]["time"] > 12e-9) & (data[50]["time"] < 34e-9)
            vd = data[50]["v(cp)"] - data[50]["v(cn)"]
            rb.say("swing_mvpp", 1e3 * float(vd[sel].max() - vd[sel].min()), "%.1f")
            tp = data[50]["time"][sel]
            power = {n: -1e3 * c.vdd * mean_in_time(tp, data[50]["i(%s)" % s][sel])
                     for n, s in (("dcc", "vddd"), ("cmlbuf", "vddb"), ("dccsense", "vdds"))}
            for n, p in power.items():
                rb.say("power_%s_mw" % n, p, "%.4f")
            rb.say("power_mw", sum(power.values()), "%.4f")

    rb.say("dac_step_min_pct", min(steps), "%.4f")
    rb.say("dac_step_max_pct", max(steps), "%.4f")
    rb.say("duty_error_pct", worst, "%.4f")
    rb.say("time_steps", sum(points), "%d")
    rb.say("ms_per_step", 1e3 * sum(secs) / sum(points), "%.3f")
    rb.say("sample_seconds", time.time() - wall, "%.1f")
    print("# netlist: %s" % c.kind)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.BenchError, dcc_search.DccSearchError, ValueError, OSError) as e:
        print("dcc bench error:", e, file=sys.stderr)
        sys.exit(1)
