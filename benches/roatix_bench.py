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
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
BENCHES = os.path.join(ROOT, "benches")
F_REF = 125e6
N_DIV = 32
F_OUT = F_REF * N_DIV


LIBERTY_OF_PROCESS = {"tt": "tt", "ss": "slow", "ff": "fast"}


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
        self.kind = netlist_kind(self.netlist)
        self.process = env.get("SIGNOFF_PROCESS", "")

    @property
    def liberty(self):
        """The logic's Liberty corner for this corner's transistors: the kit
        has tt, slow and fast only, so a crossing takes its process's."""
        if self.process not in LIBERTY_OF_PROCESS:
            raise ngrun.BenchError("no Liberty corner for process %r (SIGNOFF_PROCESS)"
                                   % self.process)
        return LIBERTY_OF_PROCESS[self.process]

    def rundir(self, name):
        return os.path.join(self.dir, name)


def netlist_kind(path):
    """'schematic', or 'schematic, <cells> extracted' for the cells whose
    subcircuit signoff took from an extraction (its '* CELL, extracted' line)."""
    with open(path) as f:
        cells = sorted(set(re.findall(r"^\* (\w+), extracted", f.read(), re.M)))
    return "schematic, %s extracted" % " ".join(cells) if cells else "schematic"


def jobs(default=2):
    """How many ngspice runs a bench starts at once: default (two) unless
    ROATIX_JOBS says otherwise. signoff runs every bench at every corner side
    by side, but shares the cores among the planted faults (two each for the
    three of signoff/roatix.toml on eight cores), and a blocks bench rerun for
    a fault one run at a time left half of them idle. The loop bench, the
    longest, takes five for its own DCO characterisation (benches/loop.py),
    and the blocks bench four for the DCO's points (benches/blocks.py)."""
    return max(1, int(os.environ.get("ROATIX_JOBS", str(default))))


# niceness of every bench but the loop's (benches/loop.py)
NICE_BEHIND_LOOP = 5


def behind_loop():
    """Lower this bench's priority, and its ngspice runs', below the loop bench's.
    The three loops are sign-off's longest path, and every other bench has time
    to spare beside them; sharing the cores equally stretched the loops by a
    third (23 to 25 ms a step beside the others, 17.5 to 18.7 alone)."""
    os.nice(NICE_BEHIND_LOOP)


def run_deck(corner, name, deck, params=None, expect=(), files=None):
    """One deck in its own run folder; returns (figures, stats)."""
    return ngrun.run(os.path.join(BENCHES, deck), corner.rundir(name), expect,
                     header=corner.header, cells=[corner.netlist],
                     params=params, files=files)


def run_many(corner, tasks, workers=None):
    """Run tasks {name: (deck, params, expect[, files])} in parallel; all must pass.
    Threads, not processes: each task waits on its own ngspice, and a bench
    may call this from several threads at once (benches/blocks.py)."""
    out, errors = {}, []
    with cf.ThreadPoolExecutor(max_workers=workers or jobs()) as ex:
        futs = {ex.submit(run_deck, corner, n, *t): n for n, t in tasks.items()}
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


def _dco_run_name(prefix, point):
    b, f, p = point[:3]
    name = "%s_b%02d_f%02d_p%d" % (prefix, b, f, p)
    if len(point) == 5:
        name += "_h%d_q%d" % point[3:]
    return name


def dco_measure(corner, points, prefix="dco", tmax=None, workers=None):
    """Frequency (Hz) at each point (band, fine, prop), or (band, fine, prop,
    fh, fq) with the half and quarter units, from benches/dco.sp. tmax sets
    the deck's largest time step: trap shifts a tank's frequency by about
    (2 pi f h)^2 / 12, so a bench that uses DCO frequencies must measure them
    at its own step."""
    tasks = {}
    for pt in points:
        params = {"band": pt[0], "fine": pt[1], "prop": pt[2]}
        if len(pt) == 5:
            params.update({"fh": pt[3], "fq": pt[4]})
        if tmax:
            params["tmax"] = tmax
        tasks[_dco_run_name(prefix, pt)] = ("dco.sp", params, ("f_ghz",))
    res = run_many(corner, tasks, workers)
    freq, extra = {}, {}
    for pt in points:
        figs, st = res[_dco_run_name(prefix, pt)]
        freq[pt] = figs["f_ghz"] * 1e9
        extra[pt] = (figs, st)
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
# Times of the loop runs. The reference's first K_ALIGN edges come from a PWL
# source from T_REF0 with its 8 ns period; a pulse source continues it from
# edge K_ALIGN on, one period plus delta later. The loop deck (benches/loop.sp)
# stops just before that edge, predicts fb's next edge from its last two and
# sets delta so that this first loop edge lands e0 ahead of fb, then resumes:
# nothing before the stop depends on delta. The divider leaves reset at T_RSTB
# (its first fb edge follows about 7 ns later, so two fb edges come before the
# stop); the loop filter holds its preset until just after the first loop edge.
T_REF = 8e-9
T_REF0 = 2e-9
K_ALIGN = 3
T_RSTB = 5e-9
T_EDGE = 100e-12      # reference source edges, 0 to 100 %
R_SRC = 50.0
T_LOOP0 = T_REF0 + K_ALIGN * T_REF     # first loop edge's source time with delta = 0
T_STOP_ALIGN = T_LOOP0 - 0.5e-9
T_NEVER = 1.0         # pulse delay of a source the deck has not set yet (s)


def pwl(name, node, points, ref="0"):
    """A PWL voltage source on several lines."""
    lines = ["%s %s %s pwl(" % (name, node, ref)]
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


def ref_source(vdd, k_align=K_ALIGN):
    """Reference: a 125 MHz square wave 0..vdd with real edges through 50 ohm.
    The first k_align edges come from a PWL source, which holds the mean,
    vdd/2, until the first edge and starts half way up it, so the reference
    buffer's coupling capacitor (100 kohm x 1.5 pF) starts at its steady
    state instead of wandering for a microsecond. In series with it, the
    pulse source Vrefp takes over from edge k_align; the deck sets its delay."""
    edges = [T_REF0 + k * T_REF for k in range(k_align)]
    t0 = edges[0]
    pts = [(0.0, vdd / 2), (t0 + T_EDGE / 2, vdd / 2), (t0 + T_EDGE, vdd),
           (t0 + T_REF / 2, vdd), (t0 + T_REF / 2 + T_EDGE, 0.0)]
    for t in edges[1:]:
        pts += [(t, 0.0), (t + T_EDGE, vdd), (t + T_REF / 2, vdd),
                (t + T_REF / 2 + T_EDGE, 0.0)]
    return "\n".join([
        "* reference source: 125 MHz, %d ps edges, through %g ohm" % (T_EDGE * 1e12, R_SRC),
        pwl("Vrefsrc", "refsrc", pts, "refcont"),
        "Vrefp refcont 0 pulse(0 %g %g %g %g %g %g)" % (
            vdd, T_NEVER, T_EDGE, T_EDGE, T_REF / 2 - T_EDGE, T_REF),
        "Rsrc refsrc refin %g" % R_SRC])


def align_params(e0, n_cycles, t_gear=None, t_jump=None, jump=0.0, t_pow=(0.0, 8e-9)):
    """The deck's parameters for a loop of n_cycles reference cycles: fb late
    by e0 at the first loop edge; gear shift t_gear after that edge (None:
    the gear stays as it starts); a reference phase jump (later by jump)
    t_jump after it (None: none); the supply current averaged over t_pow
    after it. The run ends 1 ns after the last cycle's reference edge."""
    return {"tstop": T_LOOP0 + (n_cycles + 2) * T_REF, "tpre": T_STOP_ALIGN,
            "tloop0": T_LOOP0, "tsrc_last": T_REF0 + (K_ALIGN - 1) * T_REF, "e0": e0,
            "tgear_off": -1 if t_gear is None else t_gear,
            "tjump_off": -1 if t_jump is None else t_jump, "jump": jump,
            "tend_off": (n_cycles - 1) * T_REF + 1e-9,
            "tpow0_off": t_pow[0], "tpow1_off": t_pow[1]}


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


# Loop filter gains (LSB and shifts) from the bang-bang picture
# (model/bbloop.py, doc/loop-design.md) on the measured DCO gains: one fine
# LSB moves the fb phase by LSB/f0 * 8 ns each reference cycle (about 0.6 ps
# at 0.3 MHz). The tracking integral of 1/8 LSB a cycle holds the same
# period-2 cycle as 1/32 once settled and works off the phase left at the
# gear shift four times faster.
GAINS = {"kp_acq": 4, "kp_trk": 0, "ki_acq": 1, "ki_trk": 3}


def dlf_instance(vdd, preset, tracking_only=False, gains=GAINS):
    """The loop filter (rtl/dlf.sv through d_cosim) and its control inputs:
    reset with the preset code, gear, gains as constant levels. The deck sets
    the delays of the reset release (Vrstn) and of the gear shift (Vgear)
    once it has aligned the reference; tracking_only holds the gear at 1."""
    lines = ["* loop filter in d_cosim; its control inputs from the bench "
             "(the sequencer is not built yet)"]
    lines.append("Vrstn rst_n 0 pulse(0 %g %g %g %g 1 2)" % (vdd, T_NEVER, T_EDGE, T_EDGE))
    if tracking_only:
        lines.append(level("Vgear", "gear", 1, vdd))
    else:
        lines.append("Vgear gear 0 pulse(0 %g %g %g %g 1 2)" % (vdd, T_NEVER, T_EDGE, T_EDGE))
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
             + " ".join("c%d" % i for i in range(7)) + " sat fh fq vdd 0").split()
    lines.append("Xdlf")
    for i in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[i:i + 16]))
    lines.append("+ dlf_a")
    return "\n".join(lines)


def alignment(figs, t_loop0=T_LOOP0):
    """The deck's alignment figures: (t_start, t_buf), the source time of the
    first loop edge (t_loop0 before the deck's delay: T_LOOP0_CTRL for
    benches/loop_ctrl.sp) and the reference buffer's delay from a source edge to
    ref's rising edge (the buffer inverts: about half a period)."""
    for k in ("align_delta_ns", "align_tbuf_ns"):
        if k not in figs:
            raise ngrun.BenchError("loop deck printed no %s" % k)
    delta = figs["align_delta_ns"] * 1e-9
    if not 0 <= delta < T_REF:
        raise ngrun.BenchError("reference delay %.4g ns out of range" % (delta * 1e9))
    return t_loop0 + delta, figs["align_tbuf_ns"] * 1e-9


def longest_run(decisions):
    """Length of the longest run of equal values in a sequence of decisions."""
    d = [bool(x) for x in decisions]
    if not d:
        raise ValueError("no decisions")
    best = run = 1
    for a, b in zip(d, d[1:]):
        run = run + 1 if a == b else 1
        best = max(best, run)
    return best


def lock_code(corner, prefix="lock", tmax=None, workers=None, extra=()):
    """The DCO's lock point at this corner, at the bench's own time step: the
    band whose fine code for 4.000 GHz lies nearest mid-range, and the
    fractional fine code there. In lock prop toggles, so the mean frequency
    carries half a prop step. Two rounds of benches/dco.sp:
      1. fine 32 at bands 16, 32 and 48 and prop at band 32: 1/f^2 is close to
         linear in the band, so a parabola through the three gives the band,
         and the prop step (about one LSB) estimates the code there;
      2. the two codes around that estimate at that band, whose difference is
         the local LSB, and any extra points (band and prop are filled in:
         (fine offset, prop, fh, fq) from the lower code).
    A code more than three LSB from the lower one repeats round 2 there."""
    import numpy as np
    r1 = [(16, 32, 0), (32, 32, 0), (48, 32, 0), (32, 32, 1)]
    f1, _ = dco_measure(corner, r1, prefix, tmax, workers)
    prop = f1[(32, 32, 1)] - f1[(32, 32, 0)]
    f_lock = F_OUT - prop / 2
    xs = np.array([1.0 / f1[(b, 32, 0)] ** 2 for b in (16, 32, 48)])
    poly = np.polyfit([16.0, 32.0, 48.0], xs, 2)
    x_t = 1.0 / f_lock ** 2
    wf = 2.0 * prop / f_lock ** 3          # one LSB in 1/f^2, taking the LSB as prop
    bands = np.arange(64)
    codes = 32 + (x_t - np.polyval(poly, bands)) / wf
    band = int(bands[np.argmin(np.abs(codes - 32))])
    guess = codes[band]
    out = {}
    for _ in range(2):
        lo = int(min(63, max(0, math.floor(guess))))
        pts = [(band, lo, 0), (band, lo + 1, 0)]
        pts += [(band, lo + e[0]) + tuple(e[1:]) for e in extra]
        fr, ex = dco_measure(corner, pts, prefix, tmax, workers)
        fa, fb = fr[(band, lo, 0)], fr[(band, lo + 1, 0)]
        lsb = fa - fb
        if lsb <= 0:
            raise ngrun.BenchError("fine code not monotonic at band %d code %d" % (band, lo))
        code = lo + (fa - f_lock) / lsb
        out = {"band": band, "code": code, "lsb_hz": lsb, "prop_hz": prop,
               "lo": lo, "freq": fr, "extra": ex, "guess": float(guess),
               "round1": f1, "band_poly": poly}
        if lo - 3 <= code <= lo + 4:
            break
        guess = code
    if not 0 <= out["code"] <= 64:
        raise ngrun.BenchError("lock code %.2f outside the fine range at band %d"
                               % (out["code"], band))
    return out


def model_error_pct(e_bench, e_model, k_end, n_final=32):
    """Largest difference between two phase-error responses to the same
    start over cycles 0..k_end-1, each taken about its own final mean (the
    mean of its last n_final cycles), as a percentage of the bench's step
    (its start about that mean)."""
    import numpy as np
    a = np.asarray(e_bench, dtype=float)
    b = np.asarray(e_model, dtype=float)
    if a.size != b.size or a.size < max(n_final, 2):
        raise ValueError("model_error_pct: responses of %d and %d cycles, %d needed"
                         % (a.size, b.size, n_final))
    if not 1 <= k_end <= a.size:
        raise ValueError("model_error_pct: recovery of %d cycles out of range" % k_end)
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("model_error_pct: non-finite phase error")
    ra = a - a[-n_final:].mean()
    rb = b - b[-n_final:].mean()
    if abs(ra[0]) <= 0:
        raise ValueError("model_error_pct: the bench's response has no step")
    return float(100.0 * np.max(np.abs(ra[:k_end] - rb[:k_end])) / abs(ra[0]))


# --------------------------------------------------- the loop with roatix_ctrl
# The loop deck with the logic (benches/loop_ctrl.sp) needs more reference
# edges before the loop: the logic leaves reset two edges after its rst_n
# rises (edges 0 and 1), takes one register write an edge (edges 2 to 7) and
# enters ACQ at edge K_ALIGN_CTRL, the first loop edge. PRESET goes first, so
# the DCO runs at its start code for five cycles before the deck aligns.
K_ALIGN_CTRL = 8
T_LOOP0_CTRL = T_REF0 + K_ALIGN_CTRL * T_REF
T_CTRL_RST = 3e-9     # the logic's rst_n rises between the first two reference edges
T_BAND_CTRL = T_REF0 + 5 * T_REF   # the logic's band drives the bank from here
T_PORT = 0.5e-9       # port inputs change this long after a source rising edge,
                      # half a cycle before the reference edge that samples them

# the logic's timing (benches/ctrl_cosim.sp), the same Liberty table points per corner
CTRL_TIMING = {
    "tt":   {"ctrl_tclk_r": "335.4p", "ctrl_tclk_f": "334.0p", "ctrl_tin_r": "149.2p",
             "ctrl_tin_f": "142.1p", "ctrl_tcq": "177.5p", "ctrl_tr": "171.8p",
             "ctrl_tf": "131.2p"},
    "slow": {"ctrl_tclk_r": "517.3p", "ctrl_tclk_f": "517.1p", "ctrl_tin_r": "217.9p",
             "ctrl_tin_f": "208.1p", "ctrl_tcq": "295.2p", "ctrl_tr": "265.7p",
             "ctrl_tf": "216.2p"},
    "fast": {"ctrl_tclk_r": "238.6p", "ctrl_tclk_f": "238.6p", "ctrl_tin_r": "103.5p",
             "ctrl_tin_f": "99.6p", "ctrl_tcq": "124.6p", "ctrl_tr": "110.7p",
             "ctrl_tf": "89.9p"},
}


def ctrl_output_ps(corner):
    """roatix_ctrl's clock-to-output in the loop deck, rising and falling
    (clock tree, flop, half the output ramp), from CTRL_TIMING."""
    t = {k: float(v.rstrip("p")) for k, v in CTRL_TIMING[corner].items()}
    head = t["ctrl_tclk_r"] + t["ctrl_tcq"]
    return head + t["ctrl_tr"] / 2, head + t["ctrl_tf"] / 2


def ctrl_writes(band, preset, acq_min, gains=GAINS, frac=0, warm=False):
    """The register writes of the loop bench's preset start, as (reference
    edge, address, data): PRESET first, so the DCO reaches its start code
    early, then CTRL (preset mode, duty trim off) and WAIT = 0, which lets the
    sequencer through BIAS and DCO into a two-cycle REALIGN and ACQ at edge
    K_ALIGN_CTRL. GAIN, ACQ_MIN and LOCK (watchdog off, lock_window 4) are
    read only later, so they fill the edges that remain. warm: a warm start,
    TRACK at that edge with the preset code and frac quarters loaded."""
    if not 0 <= band <= 63 or not 0 <= preset <= 64 or not 0 <= frac <= 3:
        raise ValueError("ctrl_writes: band %d, code %d or frac %d out of range"
                         % (band, preset, frac))
    gain = (gains["kp_acq"] | gains["kp_trk"] << 3 | gains["ki_acq"] << 6
            | gains["ki_trk"] << 10)
    return [(2, 2, band | preset << 6 | frac << 13), (3, 0, 0x0011 if warm else 0x0001),
            (4, 6, 0x0000), (5, 1, gain), (6, 4, acq_min), (7, 7, 4 << 13)]


def ctrl_port(vdd, writes):
    """PWL sources on the register port (we, re, a3..a0, w15..w0) for
    writes [(edge, address, data)]: each value is applied from T_PORT after
    the source edge before that reference edge for one cycle."""
    def at(k):
        return T_REF0 + k * T_REF + T_PORT

    bits = {"we": [], "a": [[] for _ in range(4)], "w": [[] for _ in range(16)]}
    edges = sorted(writes)
    if len({k for k, _, _ in edges}) != len(edges) or edges[0][0] < 2:
        raise ValueError("ctrl_port: one write an edge, from edge 2")
    for k, addr, data in edges:
        bits["we"].append((k, 1))
        for i in range(4):
            bits["a"][i].append((k, (addr >> i) & 1))
        for i in range(16):
            bits["w"][i].append((k, (data >> i) & 1))

    def source(name, node, seq):
        per_edge = dict(seq)
        pts, level_now = [(0.0, 0.0)], 0
        for k in range(edges[0][0], edges[-1][0] + 2):
            value = per_edge.get(k, 0)
            if value != level_now:
                pts += [(at(k), level_now * vdd), (at(k) + T_EDGE / 2, value * vdd)]
                level_now = value
        if len(pts) == 1:
            return level(name, node, 0, vdd)
        return pwl(name, node, pts)

    lines = ["* register port: one write an edge before the loop starts"]
    lines.append(source("Vwe", "we", bits["we"]))
    lines.append(level("Vre", "re", 0, vdd))
    for i in range(4):
        lines.append(source("Va%d" % i, "a%d" % i, bits["a"][i]))
    for i in range(16):
        lines.append(source("Vw%d" % i, "w%d" % i, bits["w"][i]))
    return "\n".join(lines)


def ctrl_bench_sources(vdd, band, t_rstb=T_RSTB):
    """What the loop bench keeps for itself beside roatix_ctrl: the analog
    enable, the divider reset (released at t_rstb), the logic's rst_n, and
    the band until T_BAND_CTRL. The logic's outputs are 0 at the operating
    point and its band follows PRESET only from edge 3, while a band bit that
    switches settles for tens of ns through the bank's bias resistors (a cold
    start spends the microsecond of BIAS and DCO there). So the bank starts
    at the preset band from the bench, and the logic's band (cb0..cb5), by
    then the same, takes over between two edges."""
    lines = ["* bench: analog enable and divider reset as in the filter-only loop, "
             "the logic's reset, the band until the logic drives it",
             level("Ven", "en", 1, vdd),
             pwl("Vrstb", "rstb", [(0, 0), (t_rstb, 0), (t_rstb + T_EDGE, vdd)]),
             pwl("Vcrst", "crst_n", [(0, 0), (T_CTRL_RST, 0), (T_CTRL_RST + T_EDGE, vdd)])]
    for i, b in enumerate(bits(band)):
        lines.append("Bb%d b%d 0 V = time < %.6e ? %g : v(cb%d)"
                     % (i, i, T_BAND_CTRL, vdd if b else 0.0, i))
    return "\n".join(lines)


def ctrl_align_params(e0, gear_limit, after_gear, t_hold_from_gear):
    """The parameters of benches/loop_ctrl.sp: fb late by e0 at the first
    loop edge; the gear must shift after one of the first gear_limit loop
    edges; the run ends after_gear cycles after the edge the gear shifted
    at (1 ns after that reference edge); the supply current is averaged from
    t_hold_from_gear cycles after that edge to the end's last edge."""
    return {"tstop": T_LOOP0_CTRL + (gear_limit + after_gear + 3) * T_REF,
            "tpre": T_LOOP0_CTRL - 0.5e-9, "tloop0": T_LOOP0_CTRL,
            "tsrc_last": T_REF0 + (K_ALIGN_CTRL - 1) * T_REF, "e0": e0,
            "glimit": gear_limit, "nafter": after_gear, "nhold": t_hold_from_gear}


def first_high(t, wave, edges, threshold, after=1e-9):
    """Index of the first edge after which (after seconds later) wave is
    above threshold; None when it never is."""
    import numpy as np
    v = np.interp(np.asarray(edges, dtype=float) + after, t, wave)
    hit = np.nonzero(v > threshold)[0]
    return int(hit[0]) if hit.size else None


def check_acq_start(code_before, code_first, code_second, preset):
    """The logic must hold the preset code after the edge before the loop
    and after the first loop edge (its last load), and move after the
    second: ACQ's first active edge is the first loop edge. Raises
    BenchError otherwise."""
    held = [abs(x - preset) < 0.125 for x in (code_before, code_first)]
    if not all(held):
        raise ngrun.BenchError(
            "loop start: code %.2f and %.2f after the edge before the loop and the first "
            "loop edge, the preset is %d (ACQ started early or the preset did not load)"
            % (code_before, code_first, preset))
    if abs(code_second - preset) < 0.5:
        raise ngrun.BenchError(
            "loop start: code %.2f after the second loop edge, still the preset %d "
            "(ACQ started late)" % (code_second, preset))


def vcd_window(src, dst, t0, t1):
    """Copy the part of a VCD from time t0 to t1 (its own units) into dst,
    with the values at t0 as the initial dump and times counted from t0, so
    that an activity reader sees exactly that window. Raises ValueError when
    the file ends before t1 or has no definitions."""
    if not t0 < t1:
        raise ValueError("vcd_window: empty window %g..%g" % (t0, t1))
    t0, t1 = int(round(t0)), int(round(t1))
    state, order = {}, []
    out_started = False
    now = last = None
    with open(src) as f, open(dst, "w") as g:
        for line in f:
            g.write(line)
            if line.startswith("$enddefinitions"):
                break
        else:
            raise ValueError("vcd_window: %s has no $enddefinitions" % src)

        def emit_start():
            g.write("#0\n$dumpvars\n")
            for ident in order:
                g.write(state[ident] + "\n")
            g.write("$end\n")

        for line in f:
            s = line.strip()
            if not s or s.startswith("$dumpvars") or s.startswith("$end") \
                    or s.startswith("$dumpall") or s.startswith("$comment"):
                continue
            if s[0] == "#":
                now = int(s[1:])
                if not out_started and now >= t0:
                    emit_start()
                    out_started = True
                if out_started:
                    if now > t1:
                        break
                    if now > t0:
                        g.write("#%d\n" % (now - t0))
                        last = now
                continue
            if s[0] in "01xzXZ":
                ident, text = s[1:], s
            elif s[0] in "bBrR":
                ident, text = s.split()[1], s
            else:
                raise ValueError("vcd_window: unreadable line %r" % s)
            if ident not in state:
                order.append(ident)
            state[ident] = text
            if out_started:
                g.write(text + "\n")
        if now is None or now < t1:
            raise ValueError("vcd_window: %s ends at %s, before %g" % (src, now, t1))
        if last != t1:
            g.write("#%d\n" % (t1 - t0))


# ------------------------------------------------------ range edges (R21 to R23)
def tank_split(core_text):
    """roatix_tank with its core split off, as subcircuit tank_split: the
    core's tank pins on two new ports cp, cn and its supply on cvdd, placed
    after tp tn, so that a deck can put sense sources between them. Taken from
    circuits/roatix_core.sp's own text, so it follows the tank as drawn there."""
    m = re.search(r"^\.subckt roatix_tank (tp tn .*?)^\.ends roatix_tank", core_text,
                  re.M | re.S)
    if not m:
        raise ngrun.BenchError("roatix_tank not found in roatix_core.sp")
    body = m.group(1)
    core = re.compile(r"^Xcore tp tn (\S+) (\S+) (\S+) vdd vss dco_core\s*$", re.M)
    if len(core.findall(body)) != 1:
        raise ngrun.BenchError("roatix_tank's core line is not 'Xcore tp tn CT IBIAS EN vdd vss "
                               "dco_core': the split tank cannot be made")
    body = core.sub(r"Xcore cp cn \1 \2 \3 cvdd vss dco_core", body)
    return (".subckt tank_split tp tn cp cn cvdd " + body.replace("tp tn ", "", 1)
            + ".ends tank_split\n")


# The start-up margin at rest: fine 32, the code the band search presets and
# near which the loop locks; fine 0 and 64 move it by under 1 %.
MARGIN_BANDS = (0, 31, 63)
MARGIN_FINE = 32


def resonance(freq, g_core, g_tank, b_total):
    """(f, G_neg, G_tank) where the total admittance's imaginary part rises
    through zero, each interpolated linearly between the two sweep points
    around it; G_neg = -G_core. Raises BenchError unless there is exactly one
    such crossing."""
    import numpy as np
    f = np.asarray(freq, dtype=float)
    gc = np.asarray(g_core, dtype=float)
    gt = np.asarray(g_tank, dtype=float)
    b = np.asarray(b_total, dtype=float)
    if not (f.size == gc.size == gt.size == b.size) or f.size < 2:
        raise ngrun.BenchError("resonance: sweep vectors of unequal or too short length")
    if not np.all(np.isfinite(np.concatenate([f, gc, gt, b]))):
        raise ngrun.BenchError("resonance: non-finite admittance in the sweep")
    up = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if up.size != 1:
        raise ngrun.BenchError("resonance: %d upward zero crossings of the susceptance "
                               "between %.3g and %.3g Hz, one expected"
                               % (up.size, f[0], f[-1]))
    k = int(up[0])
    x = -b[k] / (b[k + 1] - b[k])

    def at(v):
        return float(v[k] + x * (v[k + 1] - v[k]))

    return at(f), -at(gc), at(gt)


def dco_start_margin(corner, bands=MARGIN_BANDS, fine=MARGIN_FINE, prefix="margin",
                     workers=None):
    """The DCO's start-up margin |G_neg| / G_tank at rest at each band, from
    benches/dco_margin.sp: {band: {"margin", "g_neg", "g_tank", "f_res"}} (S,
    Hz), under "rest" the core's rest point (tap_v, itail_ma, vcm_v) and
    under "seconds" the runs' wall time."""
    import numpy as np
    import time
    with open(os.path.join(ROOT, "circuits", "roatix_core.sp")) as f:
        files = {"tank_split.spice": tank_split(f.read())}
    names = {b: "%s_b%02d" % (prefix, b) for b in bands}
    t0 = time.time()
    res = run_many(corner, {names[b]: ("dco_margin.sp", {"band": b, "fine": fine},
                                       ("tap_v", "itail_ma", "vcm_v"), files)
                            for b in bands}, workers)
    out = {"rest": dict(res[names[bands[len(bands) // 2]]][0]),
           "seconds": time.time() - t0}
    for b in bands:
        path = os.path.join(corner.rundir(names[b]), "margin.txt")
        try:
            data = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as exc:
            raise ngrun.BenchError("margin deck at band %d wrote no sweep: %s" % (b, exc))
        f_res, g_neg, g_tank = resonance(data[:, 0], data[:, 1], data[:, 2], data[:, 3])
        if g_tank <= 0:
            raise ngrun.BenchError("tank loss %.4g S at band %d is not positive" % (g_tank, b))
        out[b] = {"margin": g_neg / g_tank, "g_neg": g_neg, "g_tank": g_tank, "f_res": f_res}
    return out


def settled_amplitude(amps, tol=0.02, run=5, floor=0.1):
    """(last amplitude, settled): settled when the last run windows lie
    within tol of the last one and that is at least floor (an oscillation).
    A decaying or still growing tank gives settled False."""
    a = [float(x) for x in amps]
    if not a:
        raise ValueError("settled_amplitude: no windows")
    last = a[-1]
    tail = a[-run:]
    settled = len(tail) == run and last >= floor and max(tail) - min(tail) <= tol * last
    return last, settled


def division_ratios(t, v, level, t_from, f_in, skip=2, count=6):
    """The last count periods of v (rising through level) after t_from, in
    periods of f_in, when at least skip rising edges come before them, so that
    the first ones after a reset are never judged; else the periods after
    those skip edges, fewer than count."""
    import numpy as np
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import measure
    e = measure.crossings(t, v, level, "rise")
    e = e[e > t_from]
    e = e[-(count + 1):] if len(e) >= skip + count + 1 else e[skip:]
    return list(np.diff(e) * f_in)


def divides_by(ratios, n, count=6, tol=0.25):
    """True when there are count ratios and each is within tol of n."""
    return len(ratios) == count and all(abs(r - n) <= tol for r in ratios)


def say_start_margin(margin):
    """Print dco_start_margin (the smallest) and each band's margin, G_neg,
    G_tank and resonance, then the core's rest point."""
    bands = [b for b in margin if isinstance(b, int)]
    say("dco_start_margin", min(margin[b]["margin"] for b in bands), "%.4f")
    for b in bands:
        m = margin[b]
        say("dco_margin_b%02d" % b, m["margin"], "%.4f")
        say("dco_gneg_b%02d_ms" % b, m["g_neg"] * 1e3, "%.4f")
        say("dco_gtank_b%02d_ms" % b, m["g_tank"] * 1e3, "%.4f")
        say("dco_fres_b%02d_ghz" % b, m["f_res"] / 1e9, "%.4f")
    rest = margin["rest"]
    say("dco_rest_tap_v", rest["tap_v"], "%.4f")
    say("dco_rest_itail_ma", rest["itail_ma"], "%.4f")
    say("dco_rest_vcm_v", rest["vcm_v"], "%.4f")
