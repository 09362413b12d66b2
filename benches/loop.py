#!/usr/bin/env python3
"""Roatix `loop` bench: the whole loop on transistors, at one corner.

1. The DCO at this corner (benches/dco.sp, the tank with its loads):
   the band whose fine code for 4.000 GHz lies nearest mid-range, and the
   fractional lock code there. The loop's gains stay the designed ones.
2. A pre-run of the loop deck up to the reference edge that starts the loop,
   from which fb's next edge is predicted; the reference is then delayed so
   that this edge lands E0 before fb (fb late by E0).
3. The loop deck (benches/loop.sp): the preset code PRESET_OFF LSB above
   lock (the DCO slow), the same start, acquisition gains for N_ACQ cycles,
   tracking after, a reference phase step of STEP at cycle K_STEP, to cycle
   K_END.
4. Figures from the saved waveforms (model/measure.py): settle_ns, hold_pp_ps
   (the last 32 reference cycles of the hold, before the step), the tracking
   limit cycle's period and TIE peak-to-peak in the same 32 cycles, the analog
   power over the same window, the logic's power from OpenSTA on the
   synthesised filter with this run's activity (rtl/power.tcl), power_mw.
Writes lock.csv (cycle, phase error) and step.csv (the phase-step response
kept for the comparison with the model) in SIGNOFF_DIR.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import measure  # noqa: E402

PRESET_OFF = 6        # LSB above the DCO bench's lock code: the DCO starts slow.
                      # In the loop the DCO holds about 2 LSB above that code
                      # (trap's frequency shift is smaller with the loop's shorter
                      # steps: 6.1 against 6.25 ps on average), so the start is
                      # about 4 LSB from the loop's own lock code, which the bench
                      # prints as start_offset_lsb
E0 = 110e-12          # fb late by this much against the reference (both at vdd/2)
                      # at the first loop edge: the detector balances with fb about
                      # 25 to 50 ps late, so the start is 60 to 85 ps from lock
N_ACQ = 60            # reference cycles in acquisition, from the loop start
K_STEP = 100          # loop cycle of the reference phase step
STEP = 5e-12          # reference phase step (reference later by 5 ps)
K_END = 124           # loop cycles run
SETTLE_BAND_PS = 5.0  # settled: within +-5 ps of the final mean (hold row: 10 ps p-p)
TMAX = 6.25e-12       # largest time step: 40 steps a 4 GHz cycle (the DCO's lock
                      # point is measured at the same step; doc/loop-design.md)


# The transistor loop runs at these corners in this stage: about 600 PSP
# devices make it close to an hour of ngspice a corner; the corners close with
# the logic and the model (architecture.md, Order of work 2).
LONG_RUN_CORNERS = ("tt",)


def main():
    c = rb.Corner()
    if c.name not in LONG_RUN_CORNERS:
        print("note: the transistor loop is not run at corner %s in this stage "
              "(signoff/pending: lock_settle, lock_hold)" % c.name)
        return
    # the longest bench: its DCO runs take three cores while the others start
    lk = rb.lock_code(c, "lock", TMAX, workers=3)
    lock = lk["code"]
    preset = int(round(lock)) + PRESET_OFF
    if not 0 <= preset <= 64:
        raise ngrun.BenchError("preset code %d outside 0..64" % preset)
    rb.say("lock_band", lk["band"], "%d")
    rb.say("lock_code", lock, "%.3f")
    rb.say("preset_code", preset, "%d")
    rb.say("dco_lsb_mhz", lk["lsb_hz"] / 1e6, "%.4f")
    rb.say("dco_prop_mhz", lk["prop_hz"] / 1e6, "%.4f")

    vdd = c.vdd
    t_loop0 = rb.T_REF0 + rb.K_ALIGN * rb.T_REF          # edge K_ALIGN with delta = 0
    stub = rb.logic_stub(vdd, lk["band"])

    # ---- pre-run: the reference delay that starts the loop E0 off
    delta, t_buf = rb.align(c, "loop_pre", "loop.sp", E0, TMAX, lambda edges: "\n".join(
        [rb.ref_source(vdd, edges), stub,
         rb.dlf_instance(vdd, preset, t_loop0 + rb.T_REF, None)]))

    # ---- the loop
    n_edges = rb.K_ALIGN + K_END + 1
    edges = rb.ref_edges(n_edges, delta, rb.K_ALIGN + K_STEP, STEP)
    t_start = edges[rb.K_ALIGN]
    t_rst_n = t_start + t_buf + 1e-9  # the filter leaves its preset after the first loop edge
    t_gear = t_start + N_ACQ * rb.T_REF + 1e-9
    t_hold0 = t_start + (K_STEP - 32) * rb.T_REF
    t_hold1 = t_start + K_STEP * rb.T_REF
    tstop = edges[-1] + 1e-9
    stim = "\n".join([rb.ref_source(vdd, edges), stub,
                      rb.dlf_instance(vdd, preset, t_rst_n, t_gear)])
    figs, st = rb.run_deck(c, "loop_run", "loop.sp",
                           {"tstop": tstop, "tmax": TMAX, "tpow0": t_hold0, "tpow1": t_hold1},
                           ("idd_ma",), files={"stim.spice": stim})
    if st:
        rb.say("loop_ms_per_step", st["ms_per_step"], "%.3f")
        rb.say("loop_sim_s", st["seconds"], "%.1f")

    # ---- figures
    w = measure.read_wrdata(os.path.join(c.rundir("loop_run"), "wave.txt"),
                            ["v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)", "v(early)"]
                            + ["v(c%d)" % i for i in range(7)])
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    if tr.size < K_END - 2:
        raise ngrun.BenchError("loop: only %d reference cycles with an fb edge" % tr.size)
    k_step = int((t_start + K_STEP * rb.T_REF - tr[0]) / rb.T_REF + 0.5)
    pre_t, pre_e = tr[:k_step], e[:k_step]
    e_lock = float(pre_e[-32:].mean())
    rb.say("e0_ps", e[0] * 1e12, "%.2f")
    rb.say("lock_point_ps", e_lock * 1e12, "%.2f")
    rb.say("e0_from_lock_ps", (e[0] - e_lock) * 1e12, "%.2f")
    if abs(e[0] - e_lock) < 50e-12:
        raise ngrun.BenchError("loop: start %.1f ps from lock, under 50 ps"
                               % ((e[0] - e_lock) * 1e12))
    try:
        t_set = measure.settle_time(pre_t, pre_e, SETTLE_BAND_PS)
        rb.say("settle_ns", (t_set - tr[0]) * 1e9, "%.1f")
    except ValueError as exc:
        print("note: loop did not settle before the step: %s" % exc)
    # hold: the last 32 reference cycles of the hold, just before the step;
    # the last 32 of the run (the step's recovery in them) are printed too
    rb.say("hold_pp_ps", measure.hold_pp(pre_e, 32) * 1e12, "%.3f")
    rb.say("hold_end_pp_ps", measure.hold_pp(e, 32) * 1e12, "%.3f")
    p = measure.limit_cycle_period(pre_e, 32)
    if p is None:
        print("note: no limit-cycle period of 1..16 cycles in the 32 cycles before the step")
    else:
        rb.say("limit_cycle_period", p, "%d")
    # the code the loop holds (the filter's code outputs at each reference
    # edge of the hold window) shows how far the preset started from lock
    code = np.zeros_like(pre_t[-32:])
    for i in range(7):
        code += (2 ** i) * (np.interp(pre_t[-32:] + 1e-9, t, w["v(c%d)" % i]) > vdd / 2)
    rb.say("hold_code_mean", float(code.mean()), "%.3f")
    rb.say("start_offset_lsb", preset - float(code.mean()), "%.3f")
    vd = w["v(xcore.tp)"] - w["v(xcore.tn)"]
    dco = measure.crossings(t, vd, 0.0, "rise")
    dco = dco[(dco >= pre_t[-32]) & (dco <= pre_t[-1])]
    rb.say("tie_pp_ps", measure.tie_pp(dco) * 1e12, "%.3f")
    rb.say("fb_tie_pp_ps", measure.tie_pp(fb[(fb >= pre_t[-32]) & (fb <= pre_t[-1])]) * 1e12, "%.3f")

    with open(os.path.join(c.dir, "lock.csv"), "w") as f:
        f.write("# loop bench at %s (schematic): phase error per reference cycle\n"
                "# gear shift at cycle %d, phase step at cycle %d\ncycle,e_ps\n"
                % (c.name, N_ACQ, k_step))
        for k, ek in enumerate(e):
            f.write("%d,%.4f\n" % (k, ek * 1e12))
    with open(os.path.join(c.dir, "step.csv"), "w") as f:
        f.write("# loop bench at %s (schematic): response to a %.1f ps reference phase "
                "step at cycle 0, tracking gear\ncycle,e_ps\n" % (c.name, STEP * 1e12))
        for k in range(k_step - 8, e.size):
            f.write("%d,%.4f\n" % (k - k_step, e[k] * 1e12))

    p_analog = figs["idd_ma"] * vdd
    rb.say("power_analog_mw", p_analog, "%.3f")
    p_logic = logic_power(c, preset, w, ref, t_rst_n, t_gear)
    rb.say("power_logic_mw", p_logic, "%.4f")
    rb.say("power_mw", p_analog + p_logic, "%.3f")


def logic_power(c, preset, w, ref, t_rst_n, t_gear):
    """The filter's power from OpenSTA on its synthesised netlist with this
    run's own activity: the inputs that the filter sampled at each reference
    edge of the loop run (rst_n, early, gear) drive the netlist in Icarus
    (tb/dlf_replay.sv), and OpenSTA reads its cell-pin activity (rtl/power.sh)."""
    run = c.rundir("logic_power")
    os.makedirs(run, exist_ok=True)
    t = w["time"]
    vdd = c.vdd
    rows = []
    for tr in ref:
        ts = tr + 0.2e-9       # the filter's clock buffer delay (benches/dlf_cosim.sp)
        early = float(np.interp(ts, t, w["v(early)"])) > vdd / 2
        rows.append("%d %d %d" % (ts > t_rst_n, early, ts > t_gear))
    replay = os.path.join(run, "replay.txt")
    with open(replay, "w") as f:
        f.write("\n".join(rows) + "\n")
    g = rb.GAINS
    cmd = ["bash", os.path.join(rb.ROOT, "rtl", "power.sh"), replay, run, str(preset),
           str(g["kp_acq"]), str(g["kp_trk"]), str(g["ki_acq"]), str(g["ki_trk"])]
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run, "power.log"), "w") as f:
        f.write(out.stdout)
    figs = ngrun.parse(out.stdout)
    if out.returncode != 0 or "power_logic_mw" not in figs:
        raise ngrun.BenchError("logic power: rtl/power.sh failed (log %s)"
                               % os.path.join(run, "power.log"))
    return figs["power_logic_mw"]


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
