#!/usr/bin/env python3
"""Cases of the logic testbench: each is one run of build/logic/logic_sim.

    python3 tb/logic.py [--list] [--only TEXT] [--jobs N] [--verbose]

Prints one line a case, then the figures failures and unreachable_flagged.
Exits non-zero when a run cannot be made or read.
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import cases as paramsets  # noqa: E402

SIM = os.path.join(ROOT, "build", "logic", "logic_sim")
OUT = os.path.join(ROOT, "build", "logic")
CORNERS = ("tt", "slow", "fast")
F_TARGET = 4.0e9
N_DIV = 32

# reference cycles of the waits before the search, a search window and the realign
BIAS_DCO_WAIT = 96 + 32
SEARCH_WINDOW = 8 + 512
REALIGN = 4
SLACK = 16
RUN_WALL_S = 120
DRIFT_HZ_PER_US = 0.05e6


def gain(kp_acq=4, kp_trk=0, ki_acq=1, ki_trk=5):
    """GAIN register: kp_acq [2:0], kp_trk [5:3], ki_acq [9:6], ki_trk [13:10]."""
    return kp_acq | kp_trk << 3 | ki_acq << 6 | ki_trk << 10


class Dco:
    """The model's DCO table: 1/f^2 straight from fine 0 to fine 64 in each band."""

    def __init__(self, p, gap_band=-1, gap_hz=0.0):
        self.p = p
        self.f00 = [p["dco_b%02d_f00_hz" % b] for b in range(64)]
        self.f64 = [p["dco_b%02d_f64_hz" % b] for b in range(64)]
        self.prop = p["dco_prop_step_hz"]
        self.wp = 1 / self.f00[0] ** 2 - 1 / (self.f00[0] + self.prop) ** 2
        self.gap_band, self.gap_hz = gap_band, gap_hz

    def gap(self, b):
        return self.gap_hz if 0 <= self.gap_band < b else 0.0

    def f_off(self, b, c):
        x0, x64 = 1 / self.f00[b] ** 2, 1 / self.f64[b] ** 2
        return 1 / math.sqrt(x0 + c * (x64 - x0) / 64) - self.gap(b)

    def f_mean(self, b, c):
        """Mean frequency at code c with prop on half the time."""
        f = self.f_off(b, c) + self.gap(b)
        f_on = 1 / math.sqrt(1 / f ** 2 - self.wp)
        return (f + f_on) / 2 - self.gap(b)

    def code(self, b, f):
        f_on = 1 / math.sqrt(1 / f ** 2 - self.wp)
        x = 1 / (f - (f_on - f) / 2 + self.gap(b)) ** 2
        x0, x64 = 1 / self.f00[b] ** 2, 1 / self.f64[b] ** 2
        return 64 * (x - x0) / (x64 - x0)

    def lock_band(self, f):
        return min(range(63), key=lambda b: abs(self.code(b, f) - 32))

    def band_step_codes(self, b):
        """Codes of band b that one band step covers (the BAND_STEP register)."""
        x = lambda bb: 1 / self.f00[bb] ** 2
        return 64 * (x(b + 1) - x(b)) / (1 / self.f64[b] ** 2 - x(b))

    def band_step_hz(self, b):
        return self.f00[b] - self.f00[b + 1]

    def top(self):
        return 1 / math.sqrt(1 / self.f00[0] ** 2 - self.wp)

    def bottom(self):
        return self.f64[63]


def variant(p, name, first_line, change):
    """A copy of a committed set with one change, written into build/logic/."""
    q = dict(p)
    change(q)
    paramsets.check(q, name)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name)
    paramsets.write(path, q, first_line)
    return path


def narrow_overlap(p, overlap=0.25):
    """Each band's fine range set to 1 + overlap band steps (R4)."""
    def change(q):
        for b in range(64):
            bb = min(b, 62)
            x0 = 1 / p["dco_b%02d_f00_hz" % b] ** 2
            step = 1 / p["dco_b%02d_f00_hz" % (bb + 1)] ** 2 - 1 / p["dco_b%02d_f00_hz" % bb] ** 2
            q["dco_b%02d_f64_hz" % b] = 1 / math.sqrt(x0 + (1 + overlap) * step)
    return change


def scaled(p, f_top):
    """The whole table scaled so that band 0, fine 0 with prop on reads f_top (R6)."""
    top = Dco(p).top()
    k = f_top / top

    def change(q):
        for name in paramsets.TABLE + ("dco_prop_step_hz",):
            q[name] = p[name] * k
    return change


def case_list():
    cases = []

    def add(group, name, params, **args):
        cases.append(dict(group=group, id=name, params=params, args=args))

    sets = {}
    for c in CORNERS:
        path = os.path.join(ROOT, "tests", "cases", "params_%s.txt" % c)
        sets[c] = (os.path.relpath(path, ROOT), paramsets.read(path))

    for c in CORNERS:
        path, p = sets[c]
        d = Dco(p)
        b0 = d.lock_band(F_TARGET)
        base = dict(band_step=d.band_step_codes(b0))
        c0 = int(round(d.code(b0, F_TARGET)))
        preset = dict(base, mode="preset", preset_band=b0, preset_code=c0)

        # cold lock
        add("cold", "cold_lock/%s" % c, path, target_hz=F_TARGET, centred=1, **base)

        # warm start at the lock code to a quarter LSB: tracking from the realign
        q = round(d.code(b0, F_TARGET) * 4)
        add("warm", "warm_start/%s" % c, path, target_hz=F_TARGET, mode="warm",
            preset_band=b0, preset_code=q // 4, preset_frac=q % 4, **base)

        # references that no band reaches (R14), and walks past a rail
        fail_cycles = BIAS_DCO_WAIT + 6 * SEARCH_WINDOW + REALIGN + 2 * SEARCH_WINDOW + SLACK
        for mhz in (20, 60, 300):
            add("unreachable", "unreachable_above_%d/%s" % (mhz, c), path,
                target_hz=d.top() + mhz * 1e6, expect="fail", cause=1,
                fail_cycles=fail_cycles, bound_us=60, **base)
            add("unreachable", "unreachable_below_%d/%s" % (mhz, c), path,
                target_hz=d.bottom() - mhz * 1e6, expect="fail", cause=2,
                fail_cycles=fail_cycles, bound_us=60, **base)
        for mhz in (5, 10, 15):
            add("r14", "past_top_rail_%d/%s" % (mhz, c), path,
                target_hz=d.f_mean(b0, 0) + mhz * 1e6, walk_dir=-1,
                **dict(preset, preset_code=32))
            add("r14", "past_bottom_rail_%d/%s" % (mhz, c), path,
                target_hz=d.f_mean(b0, 64) - mhz * 1e6, walk_dir=1,
                **dict(preset, preset_code=32))

        # lock against fb swept about ref, and a cycle slip (R5)
        add("r5", "fb_sweep/%s" % c, path, target_hz=F_TARGET, after="sweep",
            bound_us=220, **base)
        add("r5", "cycle_slip/%s" % c, path, target_hz=F_TARGET, after="slip",
            bound_us=120, **base)

        # tracking entered 500 ps off, and a slipping detector (C1)
        add("c1", "tracking_500ps/%s" % c, path, target_hz=F_TARGET, at_gear="phase",
            gear_phase_ps=500, pre_window=1, **preset)
        add("c1", "slipping_detector/%s" % c, path, target_hz=F_TARGET, at_gear="slip",
            gear_df_hz=0.6e6, gain=gain(ki_trk=15), expect="nolock", bound_us=40,
            **preset)

        # Runs of 17 equal decisions from the gear shift on, one every 257, the
        # decisions between them toggling (C1). lockdet restarts its window on the
        # cycle after a run, so the next run's 17th decision falls on the window's
        # last cycle, where only the run-length rule can refuse the lock. A run
        # moves the integral by 17/32 LSB (ki_trk 5), so the rounded level spans
        # at most 3 of lock_window's 4 quarter LSB and fb still counts 256.
        add("c1", "long_runs/%s" % c, path, target_hz=F_TARGET, at_gear="runs",
            det_run=17, det_period=257, expect="nolock", bound_us=12, **preset)

        # Drift of two band steps up and back (C3). The rate is far above a die's
        # thermal drift but moves the code by under half an LSB in a lockdet window.
        span = 2 * d.band_step_hz(b0)
        add("c3", "drift_two_bands/%s" % c, path, target_hz=F_TARGET, after="drift",
            drift_rate=DRIFT_HZ_PER_US, drift_span_hz=span, judge_walks=0,
            bound_us=40 + 10 + 2 * span / DRIFT_HZ_PER_US + 20 + 40 + 20, **base)

        # searches that land near an edge of the range (C3, R15)
        for code in (2, 8, 56, 62):
            add("c3", "search_at_edge_%d/%s" % (code, c), path,
                target_hz=d.f_mean(b0, code), centred=1, **base)

    # counters at the DCO's top frequency (R6)
    path, p = sets["fast"]
    top = variant(p, "params_fast_top.txt",
                  "the fast set scaled so that the DCO tops out at 4.6399 GHz (cnt 290 MHz, "
                  "fb 145 MHz), from %s" % path, scaled(p, 4.6399e9))
    d = Dco(paramsets.read(top))
    window_s = 512 / 125e6
    # the integral frozen at code 1, off its rail, so that it cannot walk on saturation
    add("r6", "count_at_290MHz/fast_top", os.path.relpath(top, ROOT), mode="preset",
        preset_band=0, preset_code=1, gain=gain(kp_acq=0, ki_acq=15, ki_trk=15),
        target_hz=F_TARGET, band_step=d.band_step_codes(0), after="count",
        count_lo=d.f_off(0, 1) / 16 * window_s,
        count_hi=1 / math.sqrt(1 / d.f_off(0, 1) ** 2 - d.wp) / 16 * window_s,
        expect="nolock", bound_us=12, judge_walks=0)
    add("r6", "lock_at_145MHz/fast_top", os.path.relpath(top, ROOT),
        target_hz=d.f_mean(0, 8), band_step=d.band_step_codes(0))

    # negative duty trims in both chop states (C2)
    path, p = sets["tt"]
    d = Dco(p)
    b0 = d.lock_band(F_TARGET)
    for duty, offset in ((55.0, 0.6), (55.0, -0.6), (58.0, 0.3), (42.0, -0.3),
                         (50.1, 0.15), (50.1, -0.15)):
        add("c2", "duty_trim_%g_offset_%+g/tt" % (duty, offset), path, target_hz=F_TARGET,
            mode="preset", preset_band=b0, preset_code=int(round(d.code(b0, F_TARGET))),
            band_step=d.band_step_codes(b0), after="dcc", duty=duty, offset=offset)

    # a band's edges with the overlap at 0.25, and a gap between two bands (R4)
    path, p = sets["slow"]
    narrow = variant(p, "params_slow_overlap.txt",
                     "the slow set with every band's fine range at 1.25 band steps "
                     "(overlap 0.25), from %s" % path, narrow_overlap(p))
    q = paramsets.read(narrow)
    d = Dco(q)
    b0 = d.lock_band(F_TARGET)
    step = d.band_step_codes(b0)
    rel = os.path.relpath(narrow, ROOT)
    for edge, code in (("top", 0.1 * step), ("bottom", 64 - 0.1 * step)):
        args = dict(target_hz=d.f_mean(b0, code), band_step=step, centred=1,
                    check_loaded=1, max_walks=1)
        add("r4", "edge_%s_preset/slow_overlap" % edge, rel, mode="preset",
            preset_band=b0, preset_code=32, **args)
        add("r4", "edge_%s_cold/slow_overlap" % edge, rel, **args)
    overlap_hz = d.f00[b0 + 1] - d.f64[b0]
    gap_hz = overlap_hz + 0.25 * d.band_step_hz(b0)
    top_next = 1 / math.sqrt(1 / d.f00[b0 + 1] ** 2 - d.wp) - gap_hz
    target = (d.f64[b0] + top_next) / 2
    gap_args = dict(target_hz=target, band_step=step, gap_band=b0, gap_hz=gap_hz,
                    expect="fail", bound_us=60)
    add("r4", "gap_cold/slow_overlap", rel, **gap_args)
    add("r4", "gap_preset_above/slow_overlap", rel, mode="preset", preset_band=b0,
        preset_code=32, **gap_args)
    add("r4", "gap_preset_below/slow_overlap", rel, mode="preset", preset_band=b0 + 1,
        preset_code=32, **gap_args)

    # slow set: the fb phase at the search swept over a period (R13), and
    # settled codes after zero and one walks (R15)
    path, p = sets["slow"]
    d = Dco(p)
    b0 = d.lock_band(F_TARGET)
    base = dict(band_step=d.band_step_codes(b0))
    step_hz = d.band_step_hz(b0)
    targets = [("code%d" % c, d.f_mean(b0, c)) for c in (8, 16, 32, 48, 56)]
    targets += [("above_top_rail", d.f_mean(b0, 0) + 0.1 * step_hz),
                ("below_bottom_rail", d.f_mean(b0, 64) - 0.1 * step_hz)]
    for name, f in targets:
        for k in range(16):
            add("r13", "phase_sweep_%s_%02d/slow" % (name, k), path, target_hz=f,
                search_shift_ps=k * N_DIV / f * 1e12 / 16, **base)
    for code in (8, 12, 15, 49, 56):
        f = d.f_mean(b0, code)
        add("r15", "settled_%d_no_walk/slow" % code, path, target_hz=f, mode="preset",
            preset_band=b0, preset_code=code, **base)
        add("r15", "settled_%d_one_walk/slow" % code, path, target_hz=f, mode="preset",
            preset_band=b0 + 1 if code < 32 else b0 - 1, preset_code=32, **base)
    return cases


def plusargs(case):
    out = ["+id=%s" % case["id"], "+params=%s" % case["params"]]
    for k, v in case["args"].items():
        out.append("+%s=%s" % (k, ("%.9g" % v) if isinstance(v, float) else v))
    return out


MISSES = os.path.join(ROOT, "tests", "cases", "logic_misses.txt")


def listed_misses(path=MISSES):
    """Known misses: one case a line, its name and the reason; # comments."""
    listed = {}
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            name, _, reason = line.partition(" ")
            if not reason.strip():
                raise ValueError("%s:%d: a listed miss needs its reason" % (path, n))
            if name in listed:
                raise ValueError("%s:%d: %s listed twice" % (path, n, name))
            listed[name] = reason.strip()
    return listed


RESULT = re.compile(r"^RESULT (\S+) (pass|MISS) (\d+) ?(.*)$")
VALUE = re.compile(r"^VALUE (\S+) (\S+) (\S+)$")


def run(case):
    """One run; returns (case, passed, misses, summary, checks, values)."""
    cmd = [SIM] + plusargs(case)
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=RUN_WALL_S)
        text = r.stdout
    except subprocess.TimeoutExpired:
        return case, False, 1, "the run hung (no end in %d s of wall time)" % RUN_WALL_S, [], {}
    checks = [l.split(": ", 1)[-1] for l in text.splitlines() if l.startswith("CHECK ")]
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            values[m.group(2)] = float(m.group(3))
    results = [RESULT.match(l) for l in text.splitlines() if l.startswith("RESULT ")]
    if len(results) != 1 or not results[0] or results[0].group(1) != case["id"]:
        tail = (r.stderr.strip().splitlines() or ["no output"])[-1]
        return case, False, 1, "the run gave no result (exit %d: %s)" % (r.returncode, tail), \
            checks, values
    m = results[0]
    passed = m.group(2) == "pass" and r.returncode == 0
    misses = int(m.group(3)) if m.group(2) == "MISS" else (0 if passed else 1)
    return case, passed, misses, m.group(4), checks, values


def realign_span(results, corner):
    """Earliest and latest first fb rise after a realign, in ps after the
    reference edge, over the cases of one corner's set whose target a band
    reaches (far from it the DCO runs off frequency from the release on);
    None without any."""
    lows, highs = [], []
    for case, _, _, _, _, values in results:
        if not case["id"].endswith("/" + corner) or case["args"].get("expect") == "fail":
            continue
        got = [k in values for k in ("realign_fb_min_ps", "realign_fb_max_ps")]
        if any(got) and not all(got):
            raise ValueError("%s: a realign figure without its pair" % case["id"])
        if all(got):
            lows.append(values["realign_fb_min_ps"])
            highs.append(values["realign_fb_max_ps"])
    if not lows:
        return None
    return min(lows), max(highs)


def main():
    ap = argparse.ArgumentParser(description="run the logic testbench's cases")
    ap.add_argument("--list", action="store_true", help="list the cases and their arguments")
    ap.add_argument("--only", help="run the cases whose name contains this text")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--verbose", action="store_true", help="print every failed check")
    a = ap.parse_args()

    os.makedirs(OUT, exist_ok=True)
    cases = case_list()
    if a.only:
        cases = [c for c in cases if a.only in c["id"]]
    if a.list:
        for c in cases:
            print(c["id"], " ".join(plusargs(c)[1:]))
        return 0
    if not os.access(SIM, os.X_OK):
        print("logic: %s is not built" % SIM, file=sys.stderr)
        return 1

    t0 = time.time()
    results = {}
    with cf.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        for case, passed, misses, summary, checks, values in ex.map(run, cases):
            results[case["id"]] = (case, passed, misses, summary, checks, values)
    wall = time.time() - t0

    # A listed miss is printed and counted apart; a listed case that passes, or
    # one that is not a case at all, counts as a failure so the list stays true.
    listed = listed_misses()
    ids = {c["id"] for c in case_list()}
    failures = sum(1 for name in listed if name not in ids)
    for name in sorted(n for n in listed if n not in ids):
        print("listed miss %s: no such case" % name)
    missed = 0
    known = 0
    for c in cases:
        case, passed, misses, summary, checks, values = results[c["id"]]
        missed += not passed
        if case["id"] in listed:
            if passed:
                failures += 1
                summary = "listed as a miss but passes: remove it from %s" % os.path.relpath(MISSES, ROOT)
            else:
                known += 1
                summary = "listed: %s; %s" % (listed[case["id"]], summary)
        else:
            failures += misses
        line = "case %s: %s" % (case["id"], "pass" if passed else "MISS")
        if summary:
            line += " (%s)" % summary
        if not passed and checks:
            line += "; " + checks[0] + ("; %d more" % (len(checks) - 1) if len(checks) > 1 else "")
        print(line)
        if a.verbose:
            for chk in checks[1:]:
                print("    " + chk)

    # the corners' sets at which every unreachable reference raised FAIL
    flagged = 0
    for c in CORNERS:
        group = [r for r in results.values()
                 if r[0]["group"] == "unreachable" and r[0]["id"].endswith("/" + c)]
        if group and all(r[1] for r in group):
            flagged += 1

    def worst(group, key):
        vals = [r[5][key] for r in results.values() if r[0]["group"] == group and key in r[5]]
        return max(vals) if vals else None

    print("%d cases, %d missed, in %.1f s of wall time (%d at once)"
          % (len(cases), missed, wall, min(a.jobs, 2)))
    for c in CORNERS:
        r = results.get("cold_lock/%s" % c)
        if r and "lock_us" in r[5]:
            print("cold_lock_us_%s = %.3f" % (c, r[5]["lock_us"]))
    w = worst("r13", "lock_us")
    if w is not None:
        print("r13_worst_cold_lock_us = %.3f" % w)
    for c in CORNERS:
        span = realign_span(results.values(), c)
        if span:
            print("realign_fb_min_ps_%s = %.1f" % (c, span[0]))
            print("realign_fb_max_ps_%s = %.1f" % (c, span[1]))
        elif not a.only:
            # every set's cold lock realigns, so a set without one is a broken run
            print("realign at %s: no fb rise after a release was measured" % c)
            failures += 1
    print("r13_walks_where_band_reaches = %d"
          % sum(r[5].get("walks_bad", 0) for r in results.values() if r[0]["group"] == "r13"))
    print("cases = %d" % len(cases))
    print("cases_missed = %d" % missed)
    print("listed_misses = %d" % known)
    print("failures = %d" % failures)
    print("unreachable_flagged = %d" % flagged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
