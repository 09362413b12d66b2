#!/usr/bin/env python3
"""Roatix `ten` bench: ten reference cycles on transistors alone, started in
lock, once with the DCO late and once early (specification, use case 1).

Every analog block is the transistor subcircuit (benches/loop.sp, the loop's
own deck); the loop filter acts through d_cosim in the tracking gear from the
lock code of this corner (roatix_bench.lock_code at this bench's time step).
Lock means fb at the detector's balance point, which lies e_bal after the
reference (both at vdd/2; bbpd_char.balance_corner at this corner). One run:
the deck aligns the reference so that fb is E_START behind that point at the
first loop edge (DCO late), and after N_CYC cycles delays the reference by
2 E_START, so that fb is about E_START ahead of it (DCO early) for N_CYC more.
Over each set of ten cycles:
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
TMAX = 6.25e-12       # 40 steps a 4 GHz cycle, with the lock point measured at the
                      # same step: at the loop bench's 32 steps the divider's delay
                      # reads 0.2 to 0.4 ps longer and the reference buffer's up to
                      # 0.2 ps off, more than the 0.1 ps these cycles are held to
T_PROP = 1.0e-9       # prop read this long after the reference edge (latch ~0.2 ns)
T_EARLY = 4.8e-9      # early read after the falling edge's retime (ref falls at 4 ns)


def check(name, k0, tr, e, fb, dco, t, w, vdd, e_bal):
    """Count and sign errors over cycles k0..k0+N_CYC-1."""
    count_err = sign_err = 0
    for k in range(k0, k0 + N_CYC):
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
              % (name, k - k0, e[k] * 1e12, n, prop, early))
    return count_err, sign_err


def main():
    rb.behind_loop()
    c = rb.Corner()
    lk = rb.lock_code(c, "ten", TMAX)
    rb.say("lock_band", lk["band"], "%d")
    rb.say("lock_code", lk["code"], "%.3f")
    e_bal = bbpd_char.balance_corner(c)["offset_ps"] * 1e-12
    rb.say("e_balance_ps", e_bal * 1e12, "%.2f")

    vdd = c.vdd
    preset = int(round(lk["code"]))
    n_run = 2 * N_CYC + 1
    params = {"tmax": TMAX}
    params.update(rb.align_params(e_bal + E_START, n_run, t_jump=N_CYC * rb.T_REF - 1e-9,
                                  jump=2 * E_START, t_pow=(0.0, N_CYC * rb.T_REF)))
    stim = "\n".join([rb.ref_source(vdd), rb.logic_stub(vdd, lk["band"]),
                      rb.dlf_instance(vdd, preset, tracking_only=True)])
    figs, st = rb.run_deck(c, "ten_run", "loop.sp", params, ("idd_ma",),
                           files={"stim.spice": stim})
    t_start, _ = rb.alignment(figs)
    if st:
        rb.say("ten_steps", st["points"], "%d")
        rb.say("ten_ms_per_step", st["ms_per_step"], "%.3f")

    w = measure.read_wrdata(os.path.join(c.rundir("ten_run"), "wave.txt"),
                            ["v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)",
                             "v(xcore.prop)", "v(early)"])
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    dco = measure.crossings(t, w["v(xcore.tp)"] - w["v(xcore.tn)"], 0.0, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    if tr.size < 2 * N_CYC:
        raise ngrun.BenchError("ten: %d reference cycles with an fb edge, %d needed"
                               % (tr.size, 2 * N_CYC))
    ce_l, se_l = check("ten_late", 0, tr, e, fb, dco, t, w, vdd, e_bal)
    ce_e, se_e = check("ten_early", N_CYC, tr, e, fb, dco, t, w, vdd, e_bal)
    rb.say("e_start_late_ps", (e[0] - e_bal) * 1e12, "%.2f")
    rb.say("e_start_early_ps", (e[N_CYC] - e_bal) * 1e12, "%.2f")
    if e[0] <= e_bal or e[N_CYC] >= e_bal:
        raise ngrun.BenchError("the runs did not start with the intended sign of phase error")
    rb.say("count_errors", ce_l + ce_e, "%d")
    rb.say("sign_errors", se_l + se_e, "%d")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
