#!/usr/bin/env python3
"""Roatix `ten` bench: ten reference cycles on transistors alone, started in
lock, once with the DCO early and once late (specification, use case 1).

Every analog block is the transistor subcircuit (benches/loop.sp, the loop's
own deck); the loop filter acts through d_cosim in the tracking gear from the
lock code of this corner (benches/dco.sp, as the loop bench finds it). Lock
means fb at the detector's balance point, which lies e_bal after the
reference (both at vdd/2; benches/bbpd_char.py at this corner). The
reference's first loop edge is put so that fb is E_START ahead of that point
(DCO early) or behind it (DCO late), from a pre-run as in the loop bench.
Over the ten cycles that follow:
  count_errors  cycles whose count of DCO periods between fb rising edges is
                not 32 (tank zero crossings, rising, between fb edges);
  sign_errors   cycles whose corrections have the wrong sign: at each
                reference edge with fb late (e > e_bal) prop must be 1 and
                early 0 after the edge, with fb early the other way round; a
                cycle counts once however many of its corrections are wrong.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402
import measure  # noqa: E402

E_START = 50e-12      # |phase error| from the balance point at the first of the ten edges:
                      # the loop balances up to ~12 ps away from the detector bench's
                      # point (fb's edges come from the divider), and ten cycles drift
                      # by at most ~15 ps, so the sign of the error stays known
N_CYC = 10
TMAX = 6.25e-12       # the loop bench's step (benches/loop.py)
T_PROP = 1.0e-9       # prop read this long after the reference edge (latch ~0.2 ns)
T_EARLY = 4.8e-9      # early read after the falling edge's retime (ref falls at 4 ns)


def one(c, name, lk, e_start, e_bal):
    vdd = c.vdd
    preset = int(round(lk["code"]))
    stub = rb.logic_stub(vdd, lk["band"])
    t_loop0 = rb.T_REF0 + rb.K_ALIGN * rb.T_REF
    delta, t_buf = rb.align(c, name + "_pre", "loop.sp", e_bal + e_start, TMAX, lambda edges: "\n".join(
        [rb.ref_source(vdd, edges), stub, rb.dlf_instance(vdd, preset, t_loop0 + rb.T_REF, None)]))
    edges = rb.ref_edges(rb.K_ALIGN + N_CYC + 2, delta)
    t_start = edges[rb.K_ALIGN]
    stim = "\n".join([rb.ref_source(vdd, edges), stub,
                      rb.dlf_instance(vdd, preset, t_start + t_buf + 1e-9, None)])
    # the reference rises on the source's falling edge (refbuf inverts): run
    # one period past the last source edge so cycle N_CYC - 1 has its next fb edge
    tstop = edges[rb.K_ALIGN + N_CYC] + rb.T_REF + 1e-9
    rb.run_deck(c, name, "loop.sp", {"tstop": tstop, "tmax": TMAX,
                                     "tpow0": t_start, "tpow1": tstop},
                ("idd_ma",), files={"stim.spice": stim})
    w = measure.read_wrdata(os.path.join(c.rundir(name), "wave.txt"),
                            ["v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)",
                             "v(xcore.prop)", "v(early)"])
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    dco = measure.crossings(t, w["v(xcore.tp)"] - w["v(xcore.tn)"], 0.0, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = (tr >= t_start - 1e-9) & (tr <= tstop - T_REF_MARGIN)
    tr, e = tr[keep][:N_CYC], e[keep][:N_CYC]
    if tr.size < N_CYC:
        raise ngrun.BenchError("%s: %d reference cycles with an fb edge, %d needed"
                               % (name, tr.size, N_CYC))
    count_err = sign_err = 0
    for k in range(N_CYC):
        # DCO periods between this cycle's fb edge and the next
        t_fb = tr[k] + e[k]
        nxt = fb[fb > t_fb + 1e-9]
        if nxt.size == 0:
            raise ngrun.BenchError("%s: no fb edge after cycle %d" % (name, k))
        n = np.count_nonzero((dco > t_fb) & (dco <= nxt[0]))
        count_err += int(n != rb.N_DIV)
        late = e[k] > e_bal
        prop = np.interp(tr[k] + T_PROP, t, w["v(xcore.prop)"]) > vdd / 2
        early = np.interp(tr[k] + T_EARLY, t, w["v(early)"]) > vdd / 2
        sign_err += int(prop != late or early == late)
        print("note: %s cycle %d: e %.2f ps, %d DCO periods, prop %d, early %d"
              % (name, k, e[k] * 1e12, n, prop, early))
    return count_err, sign_err, e[0]


T_REF_MARGIN = 0.5e-9


def main():
    c = rb.Corner()
    lk = rb.lock_code(c, "ten", TMAX)
    rb.say("lock_band", lk["band"], "%d")
    rb.say("lock_code", lk["code"], "%.3f")
    e_bal = bbpd_char.characterise_corner(c)["offset_ps"] * 1e-12
    rb.say("e_balance_ps", e_bal * 1e12, "%.2f")
    ce_l, se_l, e_l = one(c, "ten_late", lk, +E_START, e_bal)
    ce_e, se_e, e_e = one(c, "ten_early", lk, -E_START, e_bal)
    rb.say("e_start_late_ps", (e_l - e_bal) * 1e12, "%.2f")
    rb.say("e_start_early_ps", (e_e - e_bal) * 1e12, "%.2f")
    if e_l <= e_bal or e_e >= e_bal:
        raise ngrun.BenchError("the runs did not start with the intended sign of phase error")
    rb.say("count_errors", ce_l + ce_e, "%d")
    rb.say("sign_errors", se_l + se_e, "%d")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
