#!/usr/bin/env python3
"""Real-number model of Roatix: parameters, runs of the Verilator model, figures."""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BUILD = os.path.join(ROOT, "build", "model")
sys.path.insert(0, HERE)
import measure  # noqa: E402

F_REF = 125e6
N_DIV = 32
SAMPLES_PER_REF = 32
SWEEP_POINTS = 40
AFTER_LOCK = 1024          # reference cycles measured after the lock flag
MAX_PERIOD = 512           # longest limit cycle searched, reference cycles
C1_CYCLES = 256            # cycles checked after the flag in the cold-lock run
C1_PHASE_PS = 10.0
COLD_MAX_CYCLES = 7500     # 60 us: past the 40 us cold-lock limit and the logic's own watchdog
PRESET_MAX_CYCLES = 4000


class ModelError(ValueError):
    """A model run or its input failed; no figure is given."""


# ---------------------------------------------------------------- parameters

TABLE = tuple("dco_b%02d_f%02d_hz" % (b, c) for b in range(64) for c in (0, 64))
SCALARS = ("dco_prop_step_hz", "dco_half_unit_lsb", "dco_quarter_unit_lsb",
           "dco_frac_units_measured", "div_delay_ps", "refbuf_delay_ps",
           "bbpd_offset_ps", "bbpd_tau_ps", "bbpd_latch_ps", "bbpd_window_ps",
           "logic_rise_ps", "logic_fall_ps")
NAMES = TABLE + SCALARS

# bbpd_char's span: the latch delay is measured with fb this far from the
# balance point, so the metastability law of the model starts there.
BBPD_WINDOW_PS = 100.0


class Params:
    """Validated model parameters and the DCO picture the model uses."""

    def __init__(self, values):
        missing = [n for n in NAMES if n not in values]
        unknown = [n for n in values if n not in NAMES]
        if missing:
            raise ModelError("parameters missing: " + ", ".join(missing[:8])
                             + (" and %d more" % (len(missing) - 8) if len(missing) > 8 else ""))
        if unknown:
            raise ModelError("unknown parameters: " + ", ".join(unknown))
        v = {}
        for n in NAMES:
            try:
                x = float(values[n])
            except (TypeError, ValueError):
                raise ModelError("parameter %s: not a number: %r" % (n, values[n])) from None
            if not math.isfinite(x):
                raise ModelError("parameter %s is not finite" % n)
            v[n] = x
        for b in range(64):
            f0, f64 = v["dco_b%02d_f00_hz" % b], v["dco_b%02d_f64_hz" % b]
            if not f0 > f64 > 0:
                raise ModelError("band %d: fine 64 (%g Hz) must lie below fine 0 (%g Hz)"
                                 % (b, f64, f0))
        for n in ("dco_prop_step_hz", "dco_half_unit_lsb", "dco_quarter_unit_lsb",
                  "bbpd_tau_ps", "bbpd_latch_ps", "bbpd_window_ps", "div_delay_ps",
                  "logic_rise_ps", "logic_fall_ps"):
            if not v[n] > 0:
                raise ModelError("parameter %s must be above 0, got %g" % (n, v[n]))
        if v["dco_frac_units_measured"] not in (0.0, 1.0):
            raise ModelError("dco_frac_units_measured must be 0 or 1")
        if v["refbuf_delay_ps"] < 0:
            raise ModelError("refbuf_delay_ps must not be negative")
        self.values = v

    def __getitem__(self, name):
        return self.values[name]

    def f(self, band, units, prop=0):
        """DCO frequency (Hz) at a band, a fine value in units of the LSB
        (thermometer count plus the fractional units) and prop (0/1)."""
        v = self.values
        x0 = v["dco_b%02d_f00_hz" % band] ** -2
        x64 = v["dco_b%02d_f64_hz" % band] ** -2
        f00 = v["dco_b00_f00_hz"]
        wp = f00 ** -2 - (f00 + v["dco_prop_step_hz"]) ** -2
        return (x0 + units * (x64 - x0) / 64.0 - prop * wp) ** -0.5

    def units_for(self, band, f_target):
        """Fine value (LSB units) that gives f_target in a band with prop off."""
        x0 = self["dco_b%02d_f00_hz" % band] ** -2
        x64 = self["dco_b%02d_f64_hz" % band] ** -2
        return (f_target ** -2 - x0) / ((x64 - x0) / 64.0)

    def lock_point(self, f_target=F_REF * N_DIV):
        """(band, fine value) whose fine value for f_target lies nearest mid-range."""
        best = None
        for b in range(64):
            c = self.units_for(b, f_target)
            if 0 <= c <= 64 and (best is None or abs(c - 32) < abs(best[1] - 32)):
                best = (b, c)
        if best is None:
            raise ModelError("no band reaches %.4f GHz" % (f_target / 1e9))
        return best

    def band_step_codes(self, band):
        """Band step at a band in fine codes (mid code), as BAND_STEP means it."""
        lo = min(band, 62)
        step = self.f(lo, 32) - self.f(lo + 1, 32)
        lsb = (self.f(band, 0) - self.f(band, 64)) / 64.0
        return step / lsb

    def scaled(self, factor):
        """The same DCO with every frequency times factor (a simulator's or
        bench's time-step shift is a near-constant factor)."""
        v = dict(self.values)
        for n in TABLE:
            v[n] *= factor
        v["dco_prop_step_hz"] *= factor
        return Params(v)


def name_value_lines(path, what):
    """(line number, line, name, text, has '=') of each line of a 'name =
    value' file that is not blank or a '#' comment."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ModelError("cannot read %s %s: %s" % (what, path, exc)) from None
    for no, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        name, eq, text = s.partition("=")
        yield no, line, name.strip(), text.strip(), bool(eq)


def read_params(path):
    """Read a parameter file: 'name = value' lines, '#' comments, blank lines.
    Fails on a missing file, a garbled, unknown or repeated line, or a
    missing name."""
    values = {}
    for no, line, name, text, eq in name_value_lines(path, "parameter file"):
        if not eq or not name or not text or " " in name or len(text.split()) != 1:
            raise ModelError("%s:%d: not a 'name = value' line: %r" % (path, no, line))
        if name not in NAMES:
            raise ModelError("%s:%d: unknown name %s" % (path, no, name))
        if name in values:
            raise ModelError("%s:%d: %s given twice" % (path, no, name))
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError("%s:%d: value of %s is not a number: %r" % (path, no, name, text)) from None
    return Params(values)


def write_params(path, params, comments=()):
    """Write a parameter file that read_params and the model read back."""
    if not isinstance(params, Params):
        params = Params(params)
    lines = ["# " + c for c in comments]
    for n in NAMES:
        lines.append("%s = %.10g" % (n, params[n]))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return params


def params_from_blocks(corner, fit, freq, t_div_ps, refbuf_ps, bbpd, logic_ps, frac=None,
                       window_ps=BBPD_WINDOW_PS, kind="schematic", prop_lock=None):
    """Model parameters from the blocks bench's measurements at a corner.

    fit: the DcoFit of benches/roatix_bench.py; freq: its measured points
    {(band, fine, prop): Hz}; bbpd: the dict of bbpd_char.characterise_corner;
    logic_ps: roatix_ctrl's clock-to-output at the DCO, (rising, falling) ps,
    from its own timing (benches/roatix_bench.py, ctrl_output_ps); prop_lock:
    (band, fine, f with prop 0, f with prop 1) at the lock point, the step as
    the detector toggles it (benches/prop_dyn.py), or None to take band 0,
    fine 0 (said so in the file); frac: (half, quarter) unit steps
    in fine LSB as measured, or None to take LSB/2 and LSB/4 (said so). The
    resolve time is measured as t_prop_ps at +-window_ps from the balance point
    (the bench's span), so the metastability law starts there.
    Returns (values, comments)."""
    rise, fall = (float(x) for x in logic_ps)
    if not (rise > 0 and fall > 0):
        raise ModelError("logic delays must be above 0, got %r" % (logic_ps,))
    v = {}
    for b in range(64):
        v["dco_b%02d_f00_hz" % b] = fit.f(b, 0)
        v["dco_b%02d_f64_hz" % b] = fit.f(b, 64)
    # The model takes prop as a capacitance, one weight in 1/f^2 at every band,
    # written as its step at band 0, fine 0.
    f00 = v["dco_b00_f00_hz"]
    if prop_lock is None:
        v["dco_prop_step_hz"] = freq[(0, 0, 1)] - freq[(0, 0, 0)]
        prop_note = "prop step at band 0, fine 0 (no run at the lock point)"
    else:
        band, fine, f_off, f_on = prop_lock
        wp = f_off ** -2 - f_on ** -2
        if not wp > 0:
            raise ModelError("prop at band %d, fine %d: no step (%g to %g Hz)"
                             % (band, fine, f_off, f_on))
        v["dco_prop_step_hz"] = (f00 ** -2 - wp) ** -0.5 - f00
        prop_note = ("prop step at the lock point, band %d, fine %d, toggled by the detector "
                     "(%.4f MHz there, benches/prop_dyn.py), written as its weight at band 0, "
                     "fine 0" % (band, fine, (f_on - f_off) / 1e6))
    if frac is None:
        v["dco_half_unit_lsb"], v["dco_quarter_unit_lsb"] = 0.5, 0.25
        v["dco_frac_units_measured"] = 0
        frac_note = ("assumed: half and quarter units are LSB/2 and LSB/4 (not measured "
                     "in this run)")
    else:
        v["dco_half_unit_lsb"], v["dco_quarter_unit_lsb"] = frac
        v["dco_frac_units_measured"] = 1
        frac_note = ("half and quarter units measured at band 0, fine 0, as shares of "
                     "band 0's mean LSB")
    v["div_delay_ps"] = t_div_ps
    v["refbuf_delay_ps"] = refbuf_ps
    v["bbpd_offset_ps"] = bbpd["offset_ps"]
    v["bbpd_tau_ps"] = bbpd["tau_ps"]
    v["bbpd_latch_ps"] = bbpd["t_prop_ps"]
    v["bbpd_window_ps"] = window_ps
    v["logic_rise_ps"], v["logic_fall_ps"] = rise, fall
    comments = (
        "Roatix model parameters, blocks bench at corner %s (%s)" % (corner, kind),
        "DCO: DcoFit at fine 0 and 64 of every band; " + prop_note,
        frac_note,
        "divider delay from divchain.sp, reference buffer from refbuf.sp, detector "
        "from bbpd_char (latch delay at +-%g ps; offset with the divider's fb and fbb, "
        "bbpd_div.sp)" % window_ps,
        "logic clock-to-output from roatix_ctrl's timing in the loop deck "
        "(benches/roatix_bench.py, CTRL_TIMING)",
    )
    return v, comments


# ---------------------------------------------------------------- runs

def binary(name):
    path = os.path.join(BUILD, name)
    if not os.access(path, os.X_OK):
        raise ModelError("%s is not built (bash model/build_rnm.sh)" % path)
    return path


class Log:
    """The event log of one run, one event a line, times in ps:
        F t f band units prop     DCO breakpoint (the frequency from t on)
        B t                       fb rising edge
        D t late delta tres ok    detector at a reference edge
        S t name                  marker of the testbench
        L t lock fail gear state  the logic's flags (roatix_ctrl runs)
        P name value              run setting (f_ref_hz, offset_ps)
        A t who message           assertion failure
        E t failures n            end of a finished run
    A garbled line, an assertion or a missing end fails."""

    def __init__(self, path):
        self.path = path
        f_t, f_f, f_units, f_prop = [], [], [], []
        b_t, d = [], []
        self.marks, self.flags, self.asserts, self.info = {}, [], [], {}
        self.end = None
        try:
            with open(path, encoding="ascii") as fh:
                lines = fh.read().splitlines()
        except (OSError, UnicodeDecodeError) as exc:
            raise ModelError("cannot read model log %s: %s" % (path, exc)) from None
        for no, line in enumerate(lines, 1):
            w = line.split()
            try:
                kind = w[0]
                if kind == "F":
                    f_t.append(float(w[1]))
                    f_f.append(float(w[2]))
                    f_units.append(float(w[4]))
                    f_prop.append(int(w[5]))
                elif kind == "B":
                    b_t.append(float(w[1]))
                elif kind == "D":
                    d.append((float(w[1]), int(w[2]), float(w[3]), float(w[4]), int(w[5])))
                elif kind == "S":
                    self.marks.setdefault(w[2], []).append(float(w[1]) * 1e-12)
                elif kind == "L":
                    self.flags.append((float(w[1]) * 1e-12, int(w[2]), int(w[3]), int(w[4]), int(w[5])))
                elif kind == "A":
                    self.asserts.append(line)
                elif kind == "P":
                    self.info[w[1]] = float(w[2])
                elif kind == "E":
                    self.end = (float(w[1]), int(w[3]))
                else:
                    raise ValueError(kind)
            except (IndexError, ValueError):
                raise ModelError("%s:%d: garbled log line %r" % (path, no, line)) from None
        if self.end is None:
            raise ModelError("%s: the run did not end (no E line)" % path)
        if self.asserts or self.end[1]:
            raise ModelError("%s: %d assertion failures, first: %s"
                             % (path, max(len(self.asserts), self.end[1]),
                                self.asserts[0] if self.asserts else "?"))
        if len(f_t) < 2 or not d:
            raise ModelError("%s: no DCO breakpoints or detector edges" % path)
        self.f_t = np.array(f_t) * 1e-12
        self.f_f = np.array(f_f)
        self.f_units = np.array(f_units)
        self.f_prop = np.array(f_prop)
        self.fb = np.array(b_t) * 1e-12
        dd = np.array(d)
        self.ref = dd[:, 0] * 1e-12
        self.late = dd[:, 1].astype(int)
        self.delta = dd[:, 2] * 1e-12
        self.t_res = dd[:, 3] * 1e-12
        self.resolved = dd[:, 4].astype(int)
        if "f_ref_hz" not in self.info:
            raise ModelError("%s: no reference frequency line" % path)
        self.f_ref = self.info["f_ref_hz"]
        self.f_out = self.f_ref * N_DIV
        # DCO phase (cycles) at each breakpoint
        dt = np.diff(self.f_t)
        if np.any(dt < 0):
            raise ModelError("%s: DCO breakpoints out of order" % path)
        self.phi = np.concatenate([[0.0], np.cumsum(self.f_f[:-1] * dt)])

    def mark(self, name):
        if name not in self.marks:
            raise ModelError("%s: no %s mark" % (self.path, name))
        return self.marks[name][0]

    def phase(self, t):
        """DCO phase (cycles) at times t (s), exact on the piecewise-linear record."""
        t = np.asarray(t, dtype=float)
        if np.any(t < self.f_t[0]) or np.any(t > self.end[0] * 1e-12):
            raise ModelError("phase asked outside the run")
        i = np.clip(np.searchsorted(self.f_t, t, side="right") - 1, 0, self.f_t.size - 1)
        return self.phi[i] + self.f_f[i] * (t - self.f_t[i])

    def tie(self, t):
        """Time-interval error (s) of the DCO against an ideal clock at N f_ref,
        positive when late, up to a constant."""
        t = np.asarray(t, dtype=float)
        t0 = self.f_t[0]
        return (t - t0) - self.phase(t) / self.f_out

    def breakpoints(self, t_a, t_b):
        inner = self.f_t[(self.f_t > t_a) & (self.f_t < t_b)]
        return np.concatenate([[t_a], inner, [t_b]])

    def ref_index(self, t):
        """Index of the first reference edge at or after t."""
        k = int(np.searchsorted(self.ref, t - 1e-15))
        if k >= self.ref.size:
            raise ModelError("no reference edge after %.4g us" % (t * 1e6))
        return k

    def phase_error(self, k0, n, offset):
        """Phase error (s) at reference edges k0..k0+n-1: the nearest fb rise
        minus the edge minus the detector's balance offset."""
        if k0 + n > self.ref.size:
            raise ModelError("the run holds %d reference edges after edge %d, %d needed"
                             % (self.ref.size - k0, k0, n))
        r, e = measure.phase_error(self.ref[k0:k0 + n], self.fb)
        if r.size != n:
            raise ModelError("fb edges do not cover the reference edges asked for")
        return e - offset

    def flag_times(self, column, value=1):
        """Times at which a flag (1 lock, 2 fail, 3 gear) changed to value."""
        return [f[0] for f in self.flags if f[column] == value]


def run(name, params_path, log_path, args):
    """Run a model binary with plusargs; returns its Log. Fails on a non-zero
    exit, an assertion or an unfinished log."""
    cmd = [binary(name), "+params=" + os.path.abspath(params_path),
           "+log=" + os.path.abspath(log_path)]
    for k, v in args.items():
        cmd.append("+%s=%s" % (k, ("%.12g" % v) if isinstance(v, float) else v))
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        tail = (p.stdout + p.stderr).strip().splitlines()[-5:]
        raise ModelError("%s exited with %d: %s" % (name, p.returncode, " | ".join(tail)))
    if "rnm: failures = 0" not in p.stdout:
        raise ModelError("%s: assertion failures: %s" % (name, p.stdout.strip().splitlines()[-1:]))
    return Log(log_path)


# ---------------------------------------------------------------- figures

def tie_pp(log, t_a, t_b):
    """Peak-to-peak TIE (s) over [t_a, t_b], exact: the extremes of a
    piecewise-linear TIE lie at its breakpoints."""
    x = log.tie(log.breakpoints(t_a, t_b))
    return float(x.max() - x.min())


def limit_cycle(log, k0, n, max_period=MAX_PERIOD, tol=1e-14):
    """Smallest period p (reference cycles) with which the decisions and the
    TIE at the reference edges repeat over edges k0..k0+n-1, or None."""
    if k0 + n > log.ref.size:
        raise ModelError("limit_cycle: %d edges after %d, %d needed" % (log.ref.size - k0, k0, n))
    late = log.late[k0:k0 + n]
    x = log.tie(log.ref[k0:k0 + n])
    for p in range(1, min(max_period, n // 2) + 1):
        if np.array_equal(late[p:], late[:-p]) and np.max(np.abs(x[p:] - x[:-p])) < tol:
            return p
    return None


def spur(log, k0, n):
    """Largest sideband (dBc, Hz) of the DCO in (0, f_ref] over the whole
    limit-cycle periods that fit in edges k0..k0+n-1, and the period (None
    when the pattern does not repeat: then all n cycles are used). The phase
    is exact on the piecewise-linear record, sampled SAMPLES_PER_REF times a
    reference cycle."""
    p = limit_cycle(log, k0, n)
    cycles = n if p is None else (n // p) * p
    fs = SAMPLES_PER_REF * log.f_ref
    t = log.ref[k0] + np.arange(cycles * SAMPLES_PER_REF) / fs
    x = log.tie(t)
    if np.ptp(x) < 1e-18:
        raise ModelError("spur: the DCO's phase does not move; no sideband to read")
    dbc, f = measure.spur_dbc(x, fs, log.f_out, log.f_ref)
    return dbc, f, p


def worst(values):
    """Index and value of the largest entry (the first one on a tie)."""
    a = [float(x) for x in values]
    if not a or not all(math.isfinite(x) for x in a):
        raise ModelError("worst: empty or non-finite values")
    i = int(np.argmax(a))
    return i, a[i]


# ---------------------------------------------------------------- the loop bench's start

def step(params, band, code, e0, cycles, gains=None, acq_cycles=60,
         f_ref=F_REF, ref_step=None, workdir=None, seed=1):
    """The model on the transistor loop bench's own start, through the loop
    filter alone (rtl/dlf.sv) driven as benches/loop.py drives it.

    params: a Params or a parameter file path. band, code: the preset band and
    fine code (the filter loads code; fine_frac starts at 0). e0 (s): fb's
    first rise after the first loop edge minus that edge, both at the
    detector's inputs (fb late positive), as the bench's E0. cycles: loop
    cycles run. gains: dict kp_acq, kp_trk, ki_acq, ki_trk (the bench's GAINS).
    acq_cycles: the gear shifts 1 ns after that loop edge (None: tracking
    from the start). ref_step: (cycle, seconds) a reference phase step, the
    reference later by that much from that loop edge on. workdir keeps the
    parameter file and the log (default: a temporary folder).

    The DCO table comes from the blocks bench at dco.sp's time step; a bench
    whose own DCO runs at another step can pass params.scaled(f_own / f_table)
    so that the model's lock code is the bench's.

    Returns e, an array of length cycles: e[k] is the nearest fb rise minus
    loop edge k (s), the bench's own phase-error definition (the detector
    balances near e = bbpd_offset_ps, not at 0). Raises ModelError when the
    run fails or its start misses e0 by more than 0.1 ps."""
    gains = dict(gains or {"kp_acq": 4, "kp_trk": 0, "ki_acq": 1, "ki_trk": 5})
    own = tempfile.TemporaryDirectory() if workdir is None else None
    wd = own.name if own else workdir
    try:
        if isinstance(params, Params):
            ppath = os.path.join(wd, "step_params.txt")
            write_params(ppath, params)
        else:
            ppath = params
        args = {"fref": float(f_ref), "band": int(band), "code": int(code),
                "e0_ps": float(e0 * 1e12), "cycles": int(cycles) + 2,
                "acq": -1 if acq_cycles is None else int(acq_cycles), "seed": int(seed)}
        args.update({k: int(v) for k, v in gains.items()})
        if ref_step is not None:
            args["step_cycle"] = int(ref_step[0])
            args["step_ps"] = float(ref_step[1] * 1e12)
        log = run("rnm_dlf", ppath, os.path.join(wd, "step.log"), args)
        k0 = log.ref_index(log.mark("loop0") - 1e-15)
        r, e = measure.phase_error(log.ref[k0:k0 + cycles], log.fb)
        if r.size != cycles:
            raise ModelError("step: %d of %d loop edges have an fb edge" % (r.size, cycles))
        if abs(e[0] - e0) > 0.1e-12:
            raise ModelError("step: start %.3f ps, asked %.3f ps" % (e[0] * 1e12, e0 * 1e12))
        return e
    finally:
        if own:
            own.cleanup()


def loop_start(params, writes, e0, cycles, f_ref=F_REF, workdir=None, seed=1,
               kp_scale=1.0, latency=1):
    """The model on the transistor loop bench's own start with roatix_ctrl
    itself: its sequencer decides the gear shift and loads the integral's mean.

    writes: the register writes of the loop deck, (address, data) or (edge,
    address, data) in order, one a reference edge; they must put the
    sequencer in preset mode (PRESET, CTRL, WAIT = 0, GAIN, ACQ_MIN, LOCK). The
    sequencer enters ACQ at loop edge 0. e0 (s): fb's first rise after loop
    edge 0 minus that edge, as in step. kp_scale and latency make a
    deliberately wrong model for the loop bench's comparison: the
    proportional step of the gear in use times kp_scale (whole LSB; the
    logic's kp fields are written as 0 and the term is added outside it), and
    each decision reaching the logic latency reference cycles after its edge
    instead of one (1 or 2; the sequencer then enters ACQ latency - 1 edges
    after loop edge 0, so that its first step still takes edge 0's decision).

    Returns (e, gear): e[k] is the nearest fb rise minus loop edge k (s) for
    k < cycles; gear is the loop edge after which the gear is high (the
    transistor bench's gear_cycle), None when it does not shift. Raises
    ModelError when the run fails or its start misses e0 by more than 0.1 ps."""
    own = tempfile.TemporaryDirectory() if workdir is None else None
    wd = own.name if own else workdir
    try:
        if isinstance(params, Params):
            ppath = os.path.join(wd, "loop_params.txt")
            write_params(ppath, params)
        else:
            ppath = params
        args = {"fref": float(f_ref), "e0_ps": float(e0 * 1e12), "cycles": int(cycles) + 2,
                "seed": int(seed), "kp_scale": float(kp_scale), "latency": int(latency),
                "nwrites": len(writes)}
        for i, w in enumerate(writes):
            args["w%d_addr" % i], args["w%d_data" % i] = int(w[-2]), int(w[-1])
        log = run("rnm_loop", ppath, os.path.join(wd, "loop.log"), args)
        if log.flag_times(2):
            raise ModelError("loop start: the logic raised FAIL")
        k0 = log.ref_index(log.mark("loop0") - 1e-15)
        r, e = measure.phase_error(log.ref[k0:k0 + cycles], log.fb)
        if r.size != cycles:
            raise ModelError("loop start: %d of %d loop edges have an fb edge" % (r.size, cycles))
        if abs(e[0] - e0) > 0.1e-12:
            raise ModelError("loop start: start %.3f ps, asked %.3f ps"
                             % (e[0] * 1e12, e0 * 1e12))
        shifts = log.flag_times(3)
        gear = None
        if shifts:
            gear = int(np.searchsorted(log.ref, shifts[0] + 1e-15, side="right")) - 1 - k0
        return e, gear
    finally:
        if own:
            own.cleanup()


# ---------------------------------------------------------------- the logic's runs

def ctrl_args(params, band_step_band):
    """Register values the model writes at a corner: the bank's band step."""
    step = params.band_step_codes(band_step_band)
    return {"band_step": int(round(step * 16))}


def cold_lock(params_path, workdir, seed=1):
    """Cold start of roatix_ctrl around the model: reset release to the lock
    flag (s). Fails unless, over the C1_CYCLES reference cycles after the flag,
    the phase error stays within C1_PHASE_PS and every reference cycle holds
    exactly N_DIV DCO cycles and one fb edge."""
    params = read_params(params_path)
    band, _ = params.lock_point()
    args = {"mode": 0, "max_cycles": COLD_MAX_CYCLES, "after_lock": C1_CYCLES + 8,
            "fref": F_REF, "seed": seed}
    args.update(ctrl_args(params, band))
    log = run("rnm_ctrl", params_path, os.path.join(workdir, "cold.log"), args)
    locks = log.flag_times(1)
    if log.flag_times(2):
        raise ModelError("cold start: the logic raised FAIL")
    if not locks:
        raise ModelError("cold start: no lock flag in %d reference cycles" % COLD_MAX_CYCLES)
    t_rel = log.mark("rst_release")
    t_lock = locks[0]
    k0 = log.ref_index(t_lock)
    check_after_flag(log, k0, params["bbpd_offset_ps"] * 1e-12)
    return t_lock - t_rel, log


def check_after_flag(log, k0, offset):
    """Phase error and cycle count over the C1_CYCLES cycles after the lock flag."""
    e = log.phase_error(k0, C1_CYCLES, offset)
    worst_e = float(np.max(np.abs(e)))
    if worst_e > C1_PHASE_PS * 1e-12:
        raise ModelError("after the lock flag the phase error reaches %.2f ps (limit %.0f ps)"
                         % (worst_e * 1e12, C1_PHASE_PS))
    t = log.ref[k0:k0 + C1_CYCLES + 1]
    cycles = np.diff(log.phase(t))
    if np.any(np.abs(cycles - N_DIV) >= 0.5):
        raise ModelError("after the lock flag a reference cycle holds %.3f DCO cycles"
                         % cycles[np.argmax(np.abs(cycles - N_DIV))])
    per_cycle = np.histogram(log.fb, bins=t - 0.5 / log.f_ref)[0]
    if np.any(per_cycle != 1):
        raise ModelError("after the lock flag a reference cycle holds %d fb edges"
                         % per_cycle[np.argmax(per_cycle != 1)])
    return worst_e


def sweep_targets(params):
    """Output frequencies across one fine LSB at the lock point, SWEEP_POINTS
    steps, and the preset (band, code) of each: the code just below."""
    band, c = params.lock_point()
    k = int(math.floor(c))
    f_hi, f_lo = params.f(band, k), params.f(band, k + 1)
    return [(f_hi - j / SWEEP_POINTS * (f_hi - f_lo), band, k) for j in range(SWEEP_POINTS)]


def tracking_point(params_path, workdir, f_target, band, code, index, seed=1):
    """One sweep point: preset start, lock, then AFTER_LOCK cycles measured.
    Returns (dj_pp_s, spur_dbc, spur_hz, period)."""
    params = read_params(params_path)
    args = {"mode": 1, "max_cycles": PRESET_MAX_CYCLES, "after_lock": AFTER_LOCK + 4,
            "fref": f_target / N_DIV, "band": band, "code": code, "seed": seed}
    args.update(ctrl_args(params, band))
    log = run("rnm_ctrl", params_path, os.path.join(workdir, "track_%02d.log" % index), args)
    locks = log.flag_times(1)
    if not locks:
        raise ModelError("sweep point %d (%.6f GHz): no lock" % (index, f_target / 1e9))
    if any(t > locks[0] for t in log.flag_times(1, 0)):
        raise ModelError("sweep point %d: lock dropped after the flag" % index)
    k0 = log.ref_index(locks[0])
    t_a, t_b = log.ref[k0], log.ref[k0 + AFTER_LOCK]
    dj = tie_pp(log, t_a, t_b)
    dbc, f_sp, p = spur(log, k0, AFTER_LOCK)
    return dj, dbc, f_sp, p


def corner_figures(params_path, workdir):
    """The blocks bench's model figures at a corner: cold_lock_us, and
    dj_pp_ps and ref_spur_dbc, each the worst over the sweep."""
    os.makedirs(workdir, exist_ok=True)
    params = read_params(params_path)
    t_lock, _ = cold_lock(params_path, workdir)
    points = []
    for j, (f_t, band, code) in enumerate(sweep_targets(params)):
        points.append((f_t,) + tracking_point(params_path, workdir, f_t, band, code, j))
    i_dj, dj = worst([p[1] for p in points])
    i_sp, sp = worst([p[2] for p in points])
    return {
        "cold_lock_us": t_lock * 1e6,
        "dj_pp_ps": dj * 1e12,
        "ref_spur_dbc": sp,
        "dj_worst_target_ghz": points[i_dj][0] / 1e9,
        "spur_worst_target_ghz": points[i_sp][0] / 1e9,
        "spur_worst_mhz": points[i_sp][3] / 1e6,
        "aperiodic_points": sum(1 for p in points if p[4] is None),
        "points": points,
    }


def main():
    ap = argparse.ArgumentParser(description="Roatix real-number model figures from a parameter file")
    ap.add_argument("params", help="parameter file (name = value lines)")
    ap.add_argument("--dir", default=os.path.join(BUILD, "run"), help="run folder")
    a = ap.parse_args()
    try:
        out = corner_figures(a.params, a.dir)
    except ModelError as exc:
        print("model error: %s" % exc, file=sys.stderr)
        return 1
    for k in ("cold_lock_us", "dj_pp_ps", "ref_spur_dbc", "dj_worst_target_ghz",
              "spur_worst_target_ghz", "spur_worst_mhz", "aperiodic_points"):
        print("%s = %.6g" % (k, out[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
