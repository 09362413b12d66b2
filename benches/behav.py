#!/usr/bin/env python3
"""Roatix `behav` bench: the settling run of use case 1 at one corner.

The loop with the Verilog-A DCO (model/va/dco_behav.va) and the XSPICE
divider (model/xspice/divbehav.sp), both fitted at this corner to their
transistor benches, while the reference buffer, the detector and the loop
filter (d_cosim) stay real (benches/behav_loop.sp):
  DCO      1/f^2 = (2 pi)^2 L C is linear in every control bit, so with the
           coil's L the points measured around the lock code in the lock band
           (benches/dco.sp through roatix_bench.lock_code: the two codes
           around lock, prop, the half and the quarter unit) give c0, cf, cp,
           cfh and cfq directly; the band stays fixed in this run, so c0
           holds the band's capacitance and the band bits weigh nothing;
           amplitude from the same runs.
  divider  tdiv, tank crossing to fb at vdd/2, from benches/divchain.sp at
           4 GHz; fb's edges keep the deck's 40 ps ramps (not fitted yet).
  windows  the deck's fine time steps sit at the lock point: the reference
           buffer's delay (benches/refbuf.sp) and the detector's balance point
           (bbpd_char.balance_corner).
It starts as the transistor loop does: the code PRESET_OFF LSB above the
fitted lock code, fb about 60 ps late from lock (TPH; the loop bench's
start), acquisition gains for N_ACQ cycles, then tracking. Prints
settle_ns (from the first loop edge until the phase error stays within 5 ps
of its final mean), hold_pp_ps and hold_run_max (the peak-to-peak phase
error and the longest run of equal decisions over the last 32 reference
cycles).
"""
import numpy as np
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402
import measure  # noqa: E402
import loop as lp  # noqa: E402  (the transistor loop's start and gains)

L_COIL = 1.0e-9        # circuits/coil.sp, differential inductance
N_RUN = 150            # loop cycles run (settle, then the last 32 held)
N_ACQ = 80             # reference cycles in acquisition: a fixed gear shift, since
                       # this loop runs the filter alone, without the sequencer. The
                       # sequencer's calm rule shifts the transistor loop's gear after
                       # 72 to 100 cycles (sign-off run of 7eaa358; 62 to 88 with the
                       # loop deck at ngspice's trtol 1); a
                       # shift at 46 came inside the model's first overshoot at slow
                       # and left it slewing on the tracking gains past 100 cycles
KREL = 48              # the deck's divider release, in DCO cycles
TPH = 80e-12           # the deck's start, fb late after the lock point: the deck
                       # places fb from the fitted delays, which puts it about 60 ps
                       # from the lock it settles to, as the transistor loop starts
                       # 55 to 70 ps from its own (benches/loop.py)


def main():
    rb.behind_loop()
    c = rb.Corner()
    # the lock band and code, with prop and the fractional units at the code
    # below lock (roatix_bench.lock_code, the DCO bench's own time step)
    lk = rb.lock_code(c, "behav_dco", extra=((0, 1), (0, 0, 1, 0), (0, 0, 0, 1)))
    band, lo, fr = lk["band"], lk["lo"], lk["freq"]
    x = {k: 1.0 / v ** 2 for k, v in fr.items()}
    k = 1.0 / (4 * math.pi ** 2 * L_COIL)        # C = k * (1/f^2)
    xa = x[(band, lo, 0)]
    wf = x[(band, lo + 1, 0)] - xa
    # the run stays in the lock band, so the model holds that band's
    # capacitance in c0 and its band bits weigh nothing
    dco = {"dL": L_COIL, "dc0": k * (xa - lo * wf), "dcf": k * wf,
           "dcp": k * (xa - x[(band, lo, 1)]),
           "dcfh": k * (x[(band, lo, 0, 1, 0)] - xa),
           "dcfq": k * (x[(band, lo, 0, 0, 1)] - xa),
           "damp": lk["extra"][(band, lo, 0)][0]["amp_vpk"]}
    for i in range(6):
        dco["dcb%d" % i] = 0.0
    # lock with prop toggling: the mean carries half a prop step
    lock = lo + (1.0 / rb.F_OUT ** 2 + (xa - x[(band, lo, 1)]) / 2 - xa) / wf
    preset = int(round(lock)) + lp.PRESET_OFF
    rb.say("lock_band", band, "%d")
    rb.say("lock_code", lock, "%.3f")
    rb.say("preset_code", preset, "%d")
    rb.say("fit_half_lsb", dco["dcfh"] / dco["dcf"], "%.4f")
    rb.say("fit_quarter_lsb", dco["dcfq"] / dco["dcf"], "%.4f")
    rb.say("fit_prop_lsb", dco["dcp"] / dco["dcf"], "%.4f")

    res = rb.run_many(c, {
        "behav_chain": ("divchain.sp", {"fin": 4.0}, ("t_div_ps",)),
        "behav_refbuf": ("refbuf.sp", {}, ("tpd_ps",))})
    tdiv = res["behav_chain"][0]["t_div_ps"] * 1e-12
    tpdref = res["behav_refbuf"][0]["tpd_ps"] * 1e-12
    tlock = bbpd_char.balance_corner(c)["offset_ps"] * 1e-12
    rb.say("fit_tdiv_ps", tdiv * 1e12, "%.2f")
    rb.say("fit_tpdref_ps", tpdref * 1e12, "%.2f")
    rb.say("fit_tlock_ps", tlock * 1e12, "%.2f")
    rb.say("fit_amp_vpk", dco["damp"], "%.4f")

    # the deck's own start: fb first rises tph after the lock point of the
    # second reference edge, about as far as the transistor loop starts from its own
    tper = rb.T_REF
    ctot0 = dco["dc0"] + sum(((band >> i) & 1) * dco["dcb%d" % i] for i in range(6)) \
        + preset * dco["dcf"]
    f0 = 1.0 / (2 * math.pi * math.sqrt(L_COIL * ctot0))
    tph = TPH
    tref = (KREL + 1) / f0 + tdiv - 1.5 * tper - tpdref - tlock - tph
    if tref < 0:
        tref += tper * math.ceil(-tref / tper)
    t_start = tref + 1.5 * tper + tpdref
    g = rb.GAINS
    params = dict(dco)
    params.update({"tdiv": tdiv, "band": band, "fine0": preset, "tref": tref,
                   "krel": KREL, "tpdref": tpdref, "tlock": tlock,
                   "tgear": t_start + N_ACQ * tper + 1e-9,
                   "tstop": t_start + (N_RUN + 0.5) * tper,
                   "kpa": g["kp_acq"], "kia": g["ki_acq"], "kpt": g["kp_trk"],
                   "kit": g["ki_trk"]})
    figs, st = rb.run_deck(c, "behav_loop", "behav_loop.sp", params, ("f0_ghz",))
    if st:
        rb.say("behav_ms_per_step", st["ms_per_step"], "%.3f")
        rb.say("behav_sim_s", st["seconds"], "%.1f")
    w = measure.read_wrdata(os.path.join(c.rundir("behav_loop"), "behav_loop.txt"),
                            ["v(ref)", "v(fb)", "v(prop)"])
    ref = measure.crossings(w["time"], w["v(ref)"], c.vdd / 2, "rise")
    fb = measure.crossings(w["time"], w["v(fb)"], c.vdd / 2, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    if tr.size < N_RUN - 2:
        raise ngrun.BenchError("behav: only %d reference cycles with an fb edge" % tr.size)
    final = float(e[-32:].mean())
    rb.say("e0_ps", e[0] * 1e12, "%.2f")
    rb.say("e0_from_lock_ps", (e[0] - final) * 1e12, "%.2f")
    try:
        t_set = measure.settle_time(tr, e, lp.SETTLE_BAND_PS)
        rb.say("settle_ns", (t_set - tr[0]) * 1e9, "%.1f")
    except ValueError as exc:
        print("note: behavioural loop did not settle: %s" % exc)
    rb.say("hold_pp_ps", measure.hold_pp(e, 32) * 1e12, "%.3f")
    early = np.interp(tr + lp.T_DECISION, w["time"], w["v(prop)"]) < c.vdd / 2
    rb.say("hold_run_max", rb.longest_run(early[-32:]), "%d")
    p = measure.limit_cycle_period(early.astype(float), 32)
    if p is not None:
        rb.say("limit_cycle_period", p, "%d")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError, KeyError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
