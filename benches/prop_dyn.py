#!/usr/bin/env python3
"""The prop step in use: benches/dco_prop.sp, prop toggled by the detector.

The model moves the DCO by its prop step from the detector's decision on, one
reference cycle at a time. This run gives that step as the loop has it: the
DCO at a code, its prop units driven by the detector's latch, which fb
alternately late and early of the balance point toggles at f_ref / 2, each time
at its own resolve time. Between consecutive prop switches the DCO's mean
frequency is read from its zero crossings; the step is the second difference
of those means, signed by prop's state, so a slow drift of the tank (its bank's
inner nodes settle with tau up to 27 ns) does not enter it.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import measure  # noqa: E402

T_REF = 8e-9
T0 = 2e-9            # first ref rising edge
T_EDGE = 40e-12      # ref's and fb's 0-100 % edges
T_SETTLE = 34e-9     # windows start at the first switch after this: the DCO's
                     # frequency rings after its start, by about 0.3 MHz over the
                     # first 20 ns at tt and up to 0.9 MHz for 30 ns at fast
N_CYCLES = 11        # ref edges at 2, 10, ..., 82 ns: six windows from about 34 ns
TMAX = 6.25e-12      # 40 steps a 4 GHz cycle: trap's frequency shift, about 0.2 %
                     # of the step here, is the same in both states
DFB_PS = 100.0       # fb this far from the balance point: the latch resolves in its
                     # plain delay, the model's bbpd_latch_ps, measured at the same span


def stim(vdd, offset_ps, dfb_ps=DFB_PS, n=N_CYCLES):
    """ref, fb and fbb sources: fb rises offset_ps + dfb_ps after ref, then
    offset_ps - dfb_ps, and so on (late first: prop goes to 1)."""
    ref, fb = ["0 0"], ["0 0"]
    for k in range(n):
        t = T0 + k * T_REF
        ref += ["%.6e 0" % (t - T_EDGE / 2), "%.6e %g" % (t + T_EDGE / 2, vdd),
                "%.6e %g" % (t + T_REF / 2 - T_EDGE / 2, vdd), "%.6e 0" % (t + T_REF / 2 + T_EDGE / 2)]
        tf = t + (offset_ps + (dfb_ps if k % 2 == 0 else -dfb_ps)) * 1e-12
        fb += ["%.6e 0" % (tf - T_EDGE / 2), "%.6e %g" % (tf + T_EDGE / 2, vdd),
               "%.6e %g" % (tf + T_REF / 2 - T_EDGE / 2, vdd), "%.6e 0" % (tf + T_REF / 2 + T_EDGE / 2)]
    fbb = ["0 %g" % vdd] + ["%s %g" % (p.split()[0], vdd - float(p.split()[1])) for p in fb[1:]]
    return ("Vref ref 0 pwl(%s)\nVfb fb 0 pwl(%s)\nVfbb fbb 0 pwl(%s)\n"
            % (" ".join(ref), " ".join(fb), " ".join(fbb)))


def step_from_waves(t, vd, prop, vdd, t_settle=T_SETTLE):
    """(step Hz, scatter Hz, windows, {switch times}) from the waves: the DCO's
    mean frequency between consecutive prop switches after t_settle, and the
    step as the mean of its second differences, signed by prop's state."""
    edges = measure.crossings(t, vd, 0.0, "rise")
    sw = np.sort(np.concatenate([measure.crossings(t, prop, vdd / 2, "rise"),
                                 measure.crossings(t, prop, vdd / 2, "fall")]))
    sw = sw[(sw > t_settle) & (sw < edges[-1])]
    if sw.size < 6 or edges.size < 2 or sw[0] <= edges[0]:
        raise ngrun.BenchError("dco_prop: %d prop switches in the measured span, 6 needed"
                               % sw.size)
    phase = np.interp(sw, edges, np.arange(edges.size, dtype=float))
    freq = np.diff(phase) / np.diff(sw)
    state = np.interp(0.5 * (sw[1:] + sw[:-1]), t, prop) > vdd / 2
    if np.any(state[1:] == state[:-1]):
        raise ngrun.BenchError("dco_prop: prop did not toggle at every reference edge")
    d = freq[1:-1] - 0.5 * (freq[:-2] + freq[2:])
    steps = np.where(state[1:-1], d, -d)
    return float(steps.mean()), float(steps.std()), int(freq.size), sw


def prop_dynamic(corner, band, fine, offset_ps, tmax=None, name="dco_prop"):
    """The prop step in use at (band, fine) at this corner: {prop_dyn_hz,
    prop_dyn_scatter_hz, windows, t_res_ps (mean delay from ref's edge to prop's
    switch), f_mean_hz}. offset_ps: fb's balance point after ref (the detector
    bench's, with ideal fb)."""
    params = {"band": band, "fine": fine, "tmax": tmax or TMAX,
              "tstop": "%.6g" % (T0 + (N_CYCLES - 1) * T_REF + 1e-9)}
    rundir = corner.rundir(name)
    ngrun.run(os.path.join(os.path.dirname(os.path.abspath(__file__)), "dco_prop.sp"), rundir,
              ["ran_dco_prop"], header=corner.header, cells=[corner.netlist], params=params,
              files={"stim.spice": stim(corner.vdd, offset_ps)})
    w = measure.read_wrdata(os.path.join(rundir, "wave.txt"), ["vd", "v(prop)"])
    step, scatter, n, sw = step_from_waves(w["time"], w["vd"], w["v(prop)"], corner.vdd)
    k = np.round((sw - T0) / T_REF)
    edges = measure.crossings(w["time"], w["vd"], 0.0, "rise")
    sel = (edges > sw[0]) & (edges < sw[-1])
    return {"prop_dyn_hz": step, "prop_dyn_scatter_hz": scatter, "windows": n,
            "t_res_ps": float(np.mean(sw - (T0 + k * T_REF))) * 1e12,
            "f_mean_hz": float((np.count_nonzero(sel) - 1) / (edges[sel][-1] - edges[sel][0]))}
