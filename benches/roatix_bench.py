"""Shared parts of the Roatix command benches (blocks, loop, behav, ten).

Each bench runs under `signoff`, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and the corner variables, once per corner. A bench lays its
decks out in run folders below SIGNOFF_DIR (one folder a deck run), runs at
most ROATIX_JOBS ngspice processes at once (one thread each), prints its
figures as 'name = number' and exits non-zero when any simulation fails.
Benches share no results and write no cache: each measures what it needs.
"""
import concurrent.futures as cf
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
BENCHES = os.path.join(ROOT, "benches")
F_REF = 125e6
N_DIV = 32
F_OUT = F_REF * N_DIV


class Corner:
    """The corner a bench runs at, from signoff's environment."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise ngrun.BenchError("not run by signoff: missing " + ", ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.dir = env["SIGNOFF_DIR"]
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]

    def rundir(self, name):
        return os.path.join(self.dir, name)


def jobs():
    """How many ngspice runs a bench starts at once by default: signoff runs
    every bench at every corner side by side, so each takes one core unless
    ROATIX_JOBS says otherwise; the loop bench, the longest, takes more for
    its own DCO characterisation (benches/loop.py)."""
    return max(1, int(os.environ.get("ROATIX_JOBS", "1")))


def run_deck(corner, name, deck, params=None, expect=(), files=None):
    """One deck in its own run folder; returns (figures, stats)."""
    return ngrun.run(os.path.join(BENCHES, deck), corner.rundir(name), expect,
                     header=corner.header, cells=[corner.netlist],
                     params=params, files=files)


def run_many(corner, tasks, workers=None):
    """Run tasks {name: (deck, params, expect)} in parallel; all must pass."""
    out, errors = {}, []
    with cf.ProcessPoolExecutor(max_workers=workers or jobs()) as ex:
        futs = {ex.submit(run_deck, corner, n, d, p, e): n
                for n, (d, p, e) in tasks.items()}
        for fut in cf.as_completed(futs):
            n = futs[fut]
            try:
                out[n] = fut.result()
            except Exception as exc:  # every failure is reported, none hidden
                errors.append("%s: %s" % (n, exc))
    if errors:
        raise ngrun.BenchError("; ".join(sorted(errors)))
    return out


def say(name, value, fmt="%.6g"):
    """Print one figure for signoff."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise ngrun.BenchError("figure %s has no value" % name)
    print(("%s = " + fmt) % (name, value), flush=True)


# ---------------------------------------------------------------- DCO tuning
# The tank's frequency follows 1/f^2 = 4 pi^2 L C, so 1/f^2 is linear in the
# switched capacitance: x(band, fine, prop) = x0 + sum_i b_i w_i + fine w_f
# - prop w_p. The bit weights come from one run per bit, the fine and prop
# weights from one run each; the carry transitions are run as they are, so
# the overlap below is read from measured frequencies where they exist.

def bits(band):
    return [(band >> i) & 1 for i in range(6)]


def dco_plan():
    """Code points (band, fine, prop) that the characterisation runs."""
    pts = {(0, 0, 0), (0, 0, 1), (0, 64, 0), (63, 0, 0), (63, 64, 0)}
    for i in range(6):
        pts.add((1 << i, 0, 0))
    for k in range(1, 6):  # every carry transition 0..01..1 -> 0..10..0
        pts.add(((1 << k) - 1, 0, 0))
        pts.add(((1 << k) - 1, 64, 0))
    return sorted(pts)


def dco_measure(corner, points, prefix="dco", tmax=None, workers=None):
    """Frequency (Hz) at each (band, fine, prop), from benches/dco.sp. tmax
    sets the deck's largest time step: trap shifts a tank's frequency by
    about (2 pi f h)^2 / 12, so a bench that uses DCO frequencies must
    measure them at its own step."""
    tasks = {}
    for (b, f, p) in points:
        params = {"band": b, "fine": f, "prop": p}
        if tmax:
            params["tmax"] = tmax
        tasks["%s_b%02d_f%02d_p%d" % (prefix, b, f, p)] = ("dco.sp", params, ("f_ghz",))
    res = run_many(corner, tasks, workers)
    freq, extra = {}, {}
    for (b, f, p) in points:
        figs, st = res["%s_b%02d_f%02d_p%d" % (prefix, b, f, p)]
        freq[(b, f, p)] = figs["f_ghz"] * 1e9
        extra[(b, f, p)] = (figs, st)
    return freq, extra


class DcoFit:
    """The 1/f^2 picture fitted to measured points.

    x_lin(band) = x0 + sum_i b_i w_i from the single-bit runs. The bank is not
    exactly linear (the tank's amplitude and the switches' bias move with the
    code), so the residual r(band) = x_meas(band, 0) - x_lin(band) at every
    measured band, and the fine weight wf(band) at every band with a fine-64
    run, are interpolated linearly in the band code between measured bands:
        x(band, fine, prop) = x_lin(band) + r(band) + fine wf(band) - prop wp.
    Measured points are returned as measured."""

    def __init__(self, freq):
        x = {k: 1.0 / v ** 2 for k, v in freq.items()}
        self.x0 = x[(0, 0, 0)]
        self.w = [x[(1 << i, 0, 0)] - self.x0 for i in range(6)]
        self.wp = self.x0 - x[(0, 0, 1)]
        self.meas = freq
        rb = sorted(b for (b, f, p) in x if f == 0 and p == 0)
        self._rb = rb
        self._r = [x[(b, 0, 0)] - self._lin(b) for b in rb]
        fb = sorted(b for (b, f, p) in x if f == 64 and p == 0 and (b, 0, 0) in x)
        self._fb = fb
        self._wf = [(x[(b, 64, 0)] - x[(b, 0, 0)]) / 64.0 for b in fb]
        self.wf = self._wf[0]          # at band 0

    def _lin(self, band):
        return self.x0 + sum(b * w for b, w in zip(bits(band), self.w))

    @staticmethod
    def _interp(b, xs, ys):
        import numpy as np
        return float(np.interp(b, xs, ys))

    def wf_at(self, band):
        return self._interp(band, self._fb, self._wf)

    def x(self, band, fine, prop=0):
        return self._lin(band) + self._interp(band, self._rb, self._r) \
            + fine * self.wf_at(band) - prop * self.wp

    def f(self, band, fine, prop=0):
        """Measured where that point was run, else the fitted picture."""
        if fine == round(fine) and (band, int(fine), prop) in self.meas:
            return self.meas[(band, int(fine), prop)]
        return 1.0 / math.sqrt(self.x(band, fine, prop))

    def fine_for(self, band, f_target):
        """Fractional fine code that gives f_target in a band."""
        return (1.0 / f_target ** 2 - self.x(band, 0)) / self.wf_at(band)

    def overlaps(self):
        """Overlap of each adjacent band pair (b, b+1) as a share of its step:
        (f(b+1, fine 0) - f(b, fine 64)) / (f(b, 0) - f(b+1, 0))."""
        out = {}
        for b in range(63):
            top_next = self.f(b + 1, 0)
            bottom = self.f(b, 64)
            step = self.f(b, 0) - top_next
            out[b] = (top_next - bottom) / step
        return out

    def lock_point(self, f_target=F_OUT):
        """The band whose fine code for f_target lies nearest mid-range."""
        best = None
        for b in range(64):
            c = self.fine_for(b, f_target)
            if 0 <= c <= 64 and (best is None or abs(c - 32) < abs(best[1] - 32)):
                best = (b, c)
        if best is None:
            raise ngrun.BenchError("no band reaches %.4f GHz" % (f_target / 1e9))
        return best


# ------------------------------------------------------- loop stimulus parts
# Times of the loop runs. The reference runs from T_REF0 with its 8 ns
# period; edge K_ALIGN comes one period plus delta later, delta chosen from a
# short pre-run so that this first edge of the loop lands e0 ahead of fb
# (a reference phase jump). Until then the run does not depend on delta, so
# the pre-run predicts fb exactly. The divider leaves reset at T_RSTB; the
# loop filter holds its preset until just after edge K_ALIGN.
T_REF = 8e-9
T_REF0 = 2e-9
K_ALIGN = 4
T_RSTB = 5e-9
T_EDGE = 100e-12      # reference source edges, 0 to 100 %
R_SRC = 50.0


def ref_edges(n, delta, step_at=None, step=0.0):
    """Rising-edge start times of the reference: edges 0..n-1."""
    out = []
    for k in range(n):
        t = T_REF0 + k * T_REF + (delta if k >= K_ALIGN else 0.0)
        if step_at is not None and k >= step_at:
            t += step
        out.append(t)
    return out


def pwl(name, node, points):
    """A PWL voltage source on several lines."""
    lines = ["%s %s 0 pwl(" % (name, node)]
    row = []
    for t, v in points:
        row.append("%.6e %.6g" % (t, v))
        if len(row) == 4:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines.append("+ )")
    return "\n".join(lines)


def ref_source(vdd, edges):
    """Reference: a 125 MHz square wave 0..vdd with real edges through 50 ohm.
    It holds its mean, vdd/2, until the first edge and starts half way up it,
    so the reference buffer's coupling capacitor (100 kohm x 1.5 pF) starts
    at its steady state instead of wandering for a microsecond."""
    t0 = edges[0]
    pts = [(0.0, vdd / 2), (t0 + T_EDGE / 2, vdd / 2), (t0 + T_EDGE, vdd),
           (t0 + T_REF / 2, vdd), (t0 + T_REF / 2 + T_EDGE, 0.0)]
    for t in edges[1:]:
        pts += [(t, 0.0), (t + T_EDGE, vdd), (t + T_REF / 2, vdd),
                (t + T_REF / 2 + T_EDGE, 0.0)]
    return "\n".join([
        "* reference source: 125 MHz, %d ps edges, through %g ohm" % (T_EDGE * 1e12, R_SRC),
        pwl("Vrefsrc", "refsrc", pts),
        "Rsrc refsrc refin %g" % R_SRC])


def level(name, node, value, vdd):
    return "%s %s 0 %g" % (name, node, vdd if value else 0.0)


def logic_stub(vdd, band, t_rstb=T_RSTB):
    """The logic's outputs that are not built yet, as bench sources: the band
    register, the divider reset, the bias enable, the DCC trim at mid code
    (zero) and chop low."""
    lines = ["* logic outputs not built yet: band register, divider reset, "
             "enables, DCC trim (mid code) and chop"]
    for i, b in enumerate(bits(band)):
        lines.append(level("Vb%d" % i, "b%d" % i, b, vdd))
    lines.append(pwl("Vrstb", "rstb", [(0, 0), (t_rstb, 0), (t_rstb + T_EDGE, vdd)]))
    lines.append(level("Ven", "en", 1, vdd))
    for i in range(6):
        lines.append(level("Vt%d" % i, "t%d" % i, 0, vdd))
    lines.append(level("Vtsgn", "tsgn", 0, vdd))
    lines.append(level("Vchop", "chop", 0, vdd))
    return "\n".join(lines)


# Loop filter gains (LSB and shifts), from the measured DCO gain: one fine LSB
# moves the fb phase by LSB/f0 * 8 ns each reference cycle (about 0.6 ps at
# 0.3 MHz); with 60 cycles of acquisition these settle a 4-LSB, 55-70 ps
# start within about 61 cycles for an LSB of 0.25 to 0.35 MHz in the
# bang-bang picture of doc/loop-design.md.
GAINS = {"kp_acq": 4, "kp_trk": 0, "ki_acq": 1, "ki_trk": 5}


def dlf_instance(vdd, preset, t_rst_n, t_gear, gains=GAINS):
    """The loop filter (rtl/dlf.sv through d_cosim) and its control inputs:
    reset with the preset code, gear, gains as constant levels."""
    lines = ["* loop filter in d_cosim; its control inputs from the bench "
             "(the sequencer is not built yet)"]
    lines.append(pwl("Vrstn", "rst_n", [(0, 0), (t_rst_n, 0), (t_rst_n + T_EDGE, vdd)]))
    if t_gear is None:
        lines.append(level("Vgear", "gear", 1, vdd))
    else:
        lines.append(pwl("Vgear", "gear", [(0, 0), (t_gear, 0), (t_gear + T_EDGE, vdd)]))
    for i in range(7):
        lines.append(level("Vp%d" % i, "p%d" % i, (preset >> i) & 1, vdd))
    for key, node, nb in (("kp_acq", "kpa", 3), ("kp_trk", "kpt", 3),
                          ("ki_acq", "kia", 4), ("ki_trk", "kit", 4)):
        for i in range(nb):
            lines.append(level("V%s%d" % (node, i), "%s%d" % (node, i),
                               (gains[key] >> i) & 1, vdd))
    ports = ("ref rst_n early gear " + " ".join("p%d" % i for i in range(7)) + " "
             + " ".join("kpa%d" % i for i in range(3)) + " "
             + " ".join("kpt%d" % i for i in range(3)) + " "
             + " ".join("kia%d" % i for i in range(4)) + " "
             + " ".join("kit%d" % i for i in range(4)) + " "
             + " ".join("f%d" % i for i in range(64)) + " "
             + " ".join("c%d" % i for i in range(7)) + " sat vdd 0").split()
    lines.append("Xdlf")
    for i in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[i:i + 16]))
    lines.append("+ dlf_a")
    return "\n".join(lines)


def predict_fb(wave_path, vdd, t_after):
    """From a pre-run: the fb rising edges and the period, extrapolated to the
    first edges after t_after."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import measure
    w = measure.read_wrdata(wave_path, ["v(fb)"])
    fb = measure.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > T_RSTB]
    if fb.size < 2:
        raise ngrun.BenchError("pre-run: fb did not toggle (%d edges)" % fb.size)
    per = fb[-1] - fb[-2]
    if abs(per - T_REF) > 0.05 * T_REF:
        raise ngrun.BenchError("pre-run: fb period %.4g ns, far from 8 ns" % (per * 1e9))
    k = math.ceil((t_after - fb[-1]) / per)
    return fb[-1] + k * per, per


def lock_code(corner, prefix="lock", tmax=None, workers=None):
    """Characterise the DCO at this corner and find the lock point: the band
    whose fine code for 4.000 GHz lies nearest mid-range, and the fractional
    fine code there, bracketed by two measured codes. The bank's fit (single
    bits) picks the first band; a run at its mid code corrects it when the
    code there falls outside 12..52 (at most three moves)."""
    pts = [(0, 0, 0), (0, 64, 0), (0, 0, 1)] + [(1 << i, 0, 0) for i in range(6)]
    freq, _ = dco_measure(corner, pts, prefix, tmax, workers)
    fit = DcoFit(freq)
    band, c = fit.lock_point()
    # in lock prop toggles, so the mean frequency carries half a prop step;
    # the prop step scales with f^3 like every capacitance step
    prop = (fit.f(0, 0, 1) - fit.f(0, 0, 0)) * (F_OUT / fit.f(0, 0, 0)) ** 3
    lsb = (fit.f(0, 0, 0) - fit.f(0, 64, 0)) / 64 * (F_OUT / fit.f(0, 0, 0)) ** 3
    step = (fit.f(0, 0, 0) - fit.f(1, 0, 0)) * (F_OUT / fit.f(0, 0, 0)) ** 3
    for _ in range(3):
        fm, _ = dco_measure(corner, [(band, 32, 0)], prefix, tmax, workers)
        c = 32 + (fm[(band, 32, 0)] + prop / 2 - F_OUT) / lsb
        if 12 <= c <= 52:
            break
        move = int(round((c - 32) * lsb / step))
        band = min(63, max(0, band + (move if move else (1 if c > 32 else -1))))
    lo = max(0, min(63, int(math.floor(c))))
    fr, _ = dco_measure(corner, [(band, lo, 0), (band, lo + 1, 0)], prefix, tmax, workers)
    fa, fb = fr[(band, lo, 0)], fr[(band, lo + 1, 0)]
    lsb = fa - fb
    if lsb <= 0:
        raise ngrun.BenchError("fine code not monotonic at band %d code %d" % (band, lo))
    code = lo + (fa + prop / 2 - F_OUT) / lsb
    if not 0 <= code <= 64:
        raise ngrun.BenchError("lock code %.2f outside the fine range at band %d" % (code, band))
    return {"band": band, "code": code, "lsb_hz": lsb, "fit": fit,
            "prop_hz": prop}


def align(corner, name, deck, e0, tmax, stim_fn):
    """Pre-run a loop deck up to just before reference edge K_ALIGN and return
    the delay delta of that edge (0..8 ns) that puts it e0 ahead of the next fb
    edge (e0 > 0: fb late), and the reference buffer's delay t_buf from a
    source edge to ref's rising edge (the buffer inverts: about half a period). stim_fn(edges) gives the deck's stim.spice; the
    deck takes tstop, tmax, tpow0, tpow1, writes wave.txt with v(ref) and
    v(fb), and prints idd_ma. Until edge K_ALIGN nothing depends on delta,
    so the pre-run predicts fb exactly."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import measure
    vdd = corner.vdd
    t_loop0 = T_REF0 + K_ALIGN * T_REF
    t_pre = t_loop0 - 0.5e-9
    pre_edges = ref_edges(K_ALIGN, 0.0)
    run_deck(corner, name, deck,
             {"tstop": t_pre, "tmax": tmax, "tpow0": t_pre - 4e-9, "tpow1": t_pre},
             ("idd_ma",), files={"stim.spice": stim_fn(pre_edges)})
    wave = os.path.join(corner.rundir(name), "wave.txt")
    # the reference's 50 % point lags its source edge by the buffer's delay
    w = measure.read_wrdata(wave, ["v(ref)"])
    r = measure.crossings(w["time"], w["v(ref)"], vdd / 2, "rise")
    if r.size < 2:
        raise ngrun.BenchError("pre-run: the reference buffer did not toggle")
    t_buf = r[-1] - pre_edges[r.size - 1]
    t_fb, _ = predict_fb(wave, vdd, t_loop0 + t_buf + e0 + 0.2e-9)
    delta = t_fb - e0 - t_buf - t_loop0
    if not 0 <= delta < T_REF:
        raise ngrun.BenchError("pre-run: reference delay %.4g ns out of range" % (delta * 1e9))
    return delta, t_buf
