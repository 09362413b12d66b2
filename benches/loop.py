#!/usr/bin/env python3
"""Roatix `loop` bench: the whole loop on transistors with its logic, at one corner.

1. The DCO's lock point at this corner and at the loop's own time step
   (roatix_bench.lock_code: seven runs of benches/dco.sp, prop at lock among them).
2. The loop deck (benches/loop_ctrl.sp) with roatix_ctrl in d_cosim. Register
   writes put the sequencer in preset mode with the lock band and the preset
   code PRESET_OFF LSB above lock (the DCO slow), and ACQ starts at the first
   loop edge, where the deck places fb E0_FROM_BALANCE later than the
   detector's balance point (bbpd_char.balance_corner): a frequency and a
   phase step at once, pushing the same way. The sequencer shifts the gear
   once its decisions toggle (ACQ_MIN is small, so its calm rule decides),
   and the run ends N_AFTER cycles after the edge the gear shifted at.
3. Figures from the saved waveforms (model/measure.py): gear_cycle, settle_ns;
   over the hold window, the last 32 cycles, which starts three cycles after
   the gear shift (lockdet's lock flag needs 256 clean cycles, far beyond the
   run, so the window is not placed at the flag): hold_pp_ps, the longest run
   of equal decisions, the DCO's TIE peak-to-peak and the code held
   (fractional units included); over the last 16 cycles, where the gear
   shift's recovery is over: the tracking limit cycle's period (from the
   decisions), its peak-to-peak phase error and the TIE of the DCO and of fb;
   the analog power over the hold window, the whole logic's power from OpenSTA
   on the synthesised netlist with this run's activity over the same window,
   power_mw.
Writes lock.csv (cycle, phase error, decision, DCO code), the whole response
to the start for the model comparison, in SIGNOFF_DIR.
"""
import concurrent.futures as cf
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import bbpd_char  # noqa: E402
import measure  # noqa: E402
import loop_model  # noqa: E402

# the start; LOOP_PRESET_OFF and LOOP_E0_PS move it (make loop_start, outside CI)
PRESET_OFF = int(os.environ.get("LOOP_PRESET_OFF", "6"))
                      # LSB above the DCO bench's lock code: the DCO starts slow.
                      # With trtol 7 in the loop deck, as in the DCO bench, the
                      # loop holds within 0.8 LSB of that code, so the start is
                      # 5.6 to 7.2 LSB from the loop's own (start_offset_lsb)
E0_FROM_BALANCE = float(os.environ.get("LOOP_E0_PS", "80")) * 1e-12
                      # fb late by this much beyond the detector bench's balance
                      # point at the first loop edge: in the loop the detector
                      # balances 10 to 25 ps later (fb's edges come from the
                      # divider), so the start is 55 to 70 ps from lock
                      # (e0_from_lock_ps, at least 50)
ACQ_MIN = 8           # least ACQ cycles: below the calm rule's 32, so that rule shifts
GEAR_LIMIT = 100      # the gear must shift after one of the first loop edges
N_AFTER = 34          # cycles run after the gear's edge: the hold window starts 3 after it
CTRL_GATE = 1         # the synthesised netlist in the loop: it steps as fast as the RTL
                      # (30.9 and 31.2 ms a step) and dumps its own activity
N_HOLD = 32
N_TRACK = 16          # the last cycles, for the tracking limit cycle
SETTLE_BAND_PS = 5.0  # settled: within +-5 ps of the final mean (hold row: 10 ps p-p)
TMAX = 1.0 / (rb.F_OUT * int(os.environ.get("LOOP_STEPS", "32")))
                      # largest time step: 32 steps a 4 GHz cycle, 7.8125 ps (the DCO's
                      # lock point is measured at the same step; doc/loop-design.md);
                      # LOOP_STEPS sets another for runs outside CI
T_DECISION = 1.0e-9   # prop, the decision itself, read this long after the reference
                      # edge (the SR latch resolves in about 0.2 ns)
T_CODE = 2.0e-9       # the logic's outputs, read this long after the reference edge
                      # (at slow its ramps end 1.08 ns after it)

# The transistor loop runs at every corner.
LONG_RUN_CORNERS = ("tt", "slow", "fast")


def main():
    c = rb.Corner()
    if c.name not in LONG_RUN_CORNERS:
        print("note: the transistor loop is not run at corner %s" % c.name)
        return
    # the longest bench: its DCO runs take five cores while the others start,
    # unless ROATIX_JOBS says otherwise, and the detector's balance one more
    with cf.ThreadPoolExecutor(1) as ex:
        bal = ex.submit(bbpd_char.balance_corner, c)
        lk = rb.lock_code(c, "lock", TMAX, extra=((0, 0, 1, 0), (0, 0, 0, 1), (0, 1)),
                          workers=rb.jobs(5))
        e_bal = bal.result()["offset_ps"] * 1e-12
    lock = lk["code"]
    preset = int(round(lock)) + PRESET_OFF
    if not 0 <= preset <= 64:
        raise ngrun.BenchError("preset code %d outside 0..64" % preset)
    rb.say("lock_band", lk["band"], "%d")
    rb.say("lock_code", lock, "%.3f")
    rb.say("preset_code", preset, "%d")
    rb.say("dco_lsb_mhz", lk["lsb_hz"] / 1e6, "%.4f")
    rb.say("dco_prop_mhz", lk["prop_hz"] / 1e6, "%.4f")
    rb.say("e_balance_ps", e_bal * 1e12, "%.2f")

    # ---- the loop
    vdd = c.vdd
    params = {"tmax": TMAX, "ctrl_gate": CTRL_GATE}
    params.update(rb.CTRL_TIMING[c.liberty])
    params.update(rb.ctrl_align_params(e_bal + E0_FROM_BALANCE, GEAR_LIMIT, N_AFTER,
                                       N_AFTER + 1 - N_HOLD))
    writes = rb.ctrl_writes(lk["band"], preset, ACQ_MIN)
    stim = "\n".join([rb.ref_source(vdd, rb.K_ALIGN_CTRL), rb.ctrl_bench_sources(vdd, lk["band"]),
                      rb.ctrl_port(vdd, writes)])
    # the model's other figures at this corner come in while the loop runs
    with cf.ThreadPoolExecutor(1) as ex:
        blocks = ex.submit(loop_model.model_blocks, c, lk, TMAX)
        figs, st = rb.run_deck(c, "loop_run", "loop_ctrl.sp", params, ("idd_ma", "gear_edge"),
                               files={"stim.spice": stim})
        t_div_ps, refbuf_ps, bp = blocks.result()
    rb.say("bbpd_div_offset_ps", bp["offset_ps"], "%.2f")
    t_start, t_buf = rb.alignment(figs, rb.T_LOOP0_CTRL)
    if st:
        rb.say("loop_steps", st["points"], "%d")
        rb.say("loop_ms_per_step", st["ms_per_step"], "%.3f")
        rb.say("loop_sim_s", st["seconds"], "%.1f")
        if st["points"] > 90000:
            print("note: the loop ran %d time steps, above 90,000" % st["points"])

    # ---- figures
    w = measure.read_wrdata(os.path.join(c.rundir("loop_run"), "wave.txt"),
                            ["v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)", "v(early)",
                             "v(xcore.prop)", "v(code)", "v(cband)", "v(fh)", "v(fq)", "v(gear)",
                             "v(lock)"])
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    before = ref[ref < t_start - 1e-9]
    if before.size == 0:
        raise ngrun.BenchError("loop: no reference edge before the loop")

    # the DCO's code after each edge (integer part and fractional units)
    def code_at(times):
        return (np.interp(times, t, w["v(code)"])
                + 0.5 * (np.interp(times, t, w["v(fh)"]) > vdd / 2)
                + 0.25 * (np.interp(times, t, w["v(fq)"]) > vdd / 2))

    held = t >= rb.T_BAND_CTRL
    if np.max(np.abs(w["v(cband)"][held] - lk["band"])) > 0.01:
        raise ngrun.BenchError("loop: the logic's band is not the preset band %d once it "
                               "drives the bank" % lk["band"])
    rb.check_acq_start(*code_at(np.array([before[-1], tr[0], tr[1]]) + T_CODE), preset)
    gear_cycle = rb.first_high(t, w["v(gear)"], tr, vdd / 2, after=T_CODE)
    if gear_cycle is None or gear_cycle != int(round(figs["gear_edge"])):
        raise ngrun.BenchError("loop: gear shift at loop edge %s in the waves, %d in the deck"
                               % (gear_cycle, figs["gear_edge"]))
    rb.say("gear_cycle", gear_cycle, "%d")
    k_end = gear_cycle + N_AFTER + 1
    if tr.size < k_end:
        raise ngrun.BenchError("loop: only %d reference cycles with an fb edge, %d needed"
                               % (tr.size, k_end))
    tr, e = tr[:k_end], e[:k_end]
    # the detector's decision at each edge (1 = early, prop low), which the
    # logic sees half a cycle later
    early = np.interp(tr + T_DECISION, t, w["v(xcore.prop)"]) < vdd / 2
    code = code_at(tr + T_CODE)
    lock_rose = bool(np.max(w["v(lock)"][t >= tr[0]]) > vdd / 2)
    rb.say("lock_flag", int(lock_rose), "%d")
    if not lock_rose:
        print("note: lockdet's lock flag did not rise: it needs a 256-cycle clean window")

    e_lock = float(e[-N_HOLD:].mean())
    rb.say("e0_ps", e[0] * 1e12, "%.2f")
    rb.say("lock_point_ps", e_lock * 1e12, "%.2f")
    rb.say("e0_from_lock_ps", (e[0] - e_lock) * 1e12, "%.2f")
    if abs(e[0] - e_lock) < 50e-12:
        raise ngrun.BenchError("loop: start %.1f ps from lock, under 50 ps"
                               % ((e[0] - e_lock) * 1e12))
    try:
        t_set = measure.settle_time(tr, e, SETTLE_BAND_PS)
        rb.say("settle_ns", (t_set - tr[0]) * 1e9, "%.1f")
    except ValueError as exc:
        print("note: loop did not settle: %s" % exc)
    rb.say("hold_pp_ps", measure.hold_pp(e, N_HOLD) * 1e12, "%.3f")
    run = rb.longest_run(early[-N_HOLD:])
    rb.say("hold_run_max", run, "%d")
    if run >= 16:
        print("note: the detector said the same for %d cycles in the hold window: "
              "no bang-bang tracking" % run)
    rb.say("hold_code_mean", float(code[-N_HOLD:].mean()), "%.3f")
    rb.say("hold_code_pp", float(np.ptp(code[-N_HOLD:])), "%.3f")
    rb.say("start_offset_lsb", preset - float(code[-N_HOLD:].mean()), "%.3f")
    vd = w["v(xcore.tp)"] - w["v(xcore.tn)"]
    dco = measure.crossings(t, vd, 0.0, "rise")
    h0, h1 = tr[-N_HOLD], tr[-1]
    rb.say("hold_tie_pp_ps", measure.tie_pp(dco[(dco >= h0) & (dco <= h1)]) * 1e12, "%.3f")
    # the tracking limit cycle over the last N_TRACK cycles: the hold window
    # starts three cycles after the gear shift and still holds its recovery
    p = measure.limit_cycle_period(early[-N_TRACK:].astype(float), N_TRACK, max_period=N_TRACK // 2)
    if p is None:
        print("note: no limit-cycle period of 1..%d cycles in the last %d decisions"
              % (N_TRACK // 2, N_TRACK))
    else:
        rb.say("limit_cycle_period", p, "%d")
    rb.say("limit_cycle_pp_ps", measure.hold_pp(e, N_TRACK) * 1e12, "%.3f")
    t0 = tr[-N_TRACK]
    rb.say("tie_pp_ps", measure.tie_pp(dco[(dco >= t0) & (dco <= h1)]) * 1e12, "%.3f")
    rb.say("fb_tie_pp_ps", measure.tie_pp(fb[(fb >= t0) & (fb <= h1)]) * 1e12, "%.3f")

    with open(os.path.join(c.dir, "lock.csv"), "w") as f:
        f.write("# loop bench at %s (%s, roatix_ctrl in the loop): phase error, "
                "decision (1 = early) and DCO code at each reference edge\n# start %d LSB "
                "above the lock code, the gear shifted after edge %d\ncycle,e_ps,early,code\n"
                % (c.name, c.kind, PRESET_OFF, gear_cycle))
        for k in range(e.size):
            f.write("%d,%.4f,%d,%.2f\n" % (k, e[k] * 1e12, early[k], code[k]))

    # ---- the model on the same start (model/rnm.py), compared up to the gear shift
    loop_model.compare_model(c, lk, t_div_ps, refbuf_ps, bp, writes, code[-N_HOLD:].mean(),
                             e, e_lock, gear_cycle + 1)

    p_analog = figs["idd_ma"] * vdd
    rb.say("power_analog_mw", p_analog, "%.3f")
    p_logic = logic_power(c, h0, h1)
    rb.say("power_logic_mw", p_logic, "%.4f")
    rb.say("power_mw", p_analog + p_logic, "%.3f")


def logic_power(c, t0, t1):
    """The whole logic's power from OpenSTA on its synthesised netlist
    (rtl/power_ctrl.tcl, typical Liberty) with the activity that the loop
    run's own netlist dumped, over the hold window t0..t1 (s)."""
    run = c.rundir("logic_power")
    os.makedirs(run, exist_ok=True)
    src = os.path.join(c.rundir("loop_run"), "ctrl_act.vcd")
    if not os.path.isfile(src):
        raise ngrun.BenchError("logic power: no activity dump %s" % src)
    vcd = os.path.join(run, "ctrl_hold.vcd")
    try:
        rb.vcd_window(src, vcd, t0 * 1e12, t1 * 1e12)
    except ValueError as exc:
        raise ngrun.BenchError("logic power: %s" % exc)
    env = dict(os.environ, CTRL_VCD=vcd)
    out = subprocess.run(["sta", "-no_init", "-exit", os.path.join(rb.ROOT, "rtl", "power_ctrl.tcl")],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         env=env, cwd=run)
    with open(os.path.join(run, "power.log"), "w") as f:
        f.write(out.stdout)
    figs = ngrun.parse(out.stdout)
    if out.returncode != 0 or "power_logic_mw" not in figs:
        raise ngrun.BenchError("logic power: rtl/power_ctrl.tcl failed (log %s)"
                               % os.path.join(run, "power.log"))
    return figs["power_logic_mw"]


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
