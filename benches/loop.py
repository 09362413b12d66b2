#!/usr/bin/env python3
"""Roatix `loop` bench: the whole loop on transistors, at one corner.

1. The DCO's lock point at this corner and at the loop's own time step
   (roatix_bench.lock_code: six runs of benches/dco.sp).
2. The loop deck (benches/loop.sp) from the preset code PRESET_OFF LSB above
   lock (the DCO slow) with fb E0_FROM_BALANCE later than the detector's
   balance point (bbpd_char.balance_corner) at the first loop edge, which the
   deck aligns itself: a frequency and a phase step at once, pushing the
   same way. Acquisition gains for N_ACQ cycles, tracking
   after, K_END cycles in all.
3. Figures from the saved waveforms (model/measure.py): settle_ns; over the
   hold window, the last 32 cycles: hold_pp_ps, the longest run of equal
   decisions, the DCO's TIE peak-to-peak and the code held (fractional units
   included); over the last 16 cycles, where the gear shift's recovery is
   over: the tracking limit cycle's period (from the decisions), its
   peak-to-peak phase error and the TIE of the DCO and of fb; the analog power
   over the hold window, the logic's power from OpenSTA on the synthesised
   filter with this run's activity, power_mw.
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

PRESET_OFF = 6        # LSB above the DCO bench's lock code: the DCO starts slow.
                      # In the loop the DCO holds about 2 LSB above that code
                      # (trap's frequency shift is smaller with the loop's shorter
                      # steps near the logic's events), so the start is about
                      # 4 LSB from the loop's own lock code (start_offset_lsb)
E0_FROM_BALANCE = 80e-12
                      # fb late by this much beyond the detector bench's balance
                      # point at the first loop edge: in the loop the detector
                      # balances 10 to 25 ps later (fb's edges come from the
                      # divider), so the start is 55 to 70 ps from lock
                      # (e0_from_lock_ps, at least 50)
N_ACQ = 48            # reference cycles in acquisition, from the loop start
K_END = 80            # loop cycles run; the hold window is the last 32
N_HOLD = 32
N_TRACK = 16          # the last cycles, for the tracking limit cycle
SETTLE_BAND_PS = 5.0  # settled: within +-5 ps of the final mean (hold row: 10 ps p-p)
TMAX = 7.8125e-12     # largest time step: 32 steps a 4 GHz cycle (the DCO's lock
                      # point is measured at the same step; doc/loop-design.md)
MODEL_LIMIT_PCT = 20.0  # the model_agreement row
T_DECISION = 1.0e-9   # prop, the decision itself, read this long after the reference
                      # edge (the SR latch resolves in about 0.2 ns)

# The transistor loop runs at every corner.
LONG_RUN_CORNERS = ("tt", "slow", "fast")


def main():
    c = rb.Corner()
    if c.name not in LONG_RUN_CORNERS:
        print("note: the transistor loop is not run at corner %s" % c.name)
        return
    # the longest bench: its DCO runs take four cores while the others start,
    # unless ROATIX_JOBS says otherwise, and the detector's balance one more
    with cf.ThreadPoolExecutor(1) as ex:
        bal = ex.submit(bbpd_char.balance_corner, c)
        lk = rb.lock_code(c, "lock", TMAX, extra=((0, 0, 1, 0), (0, 0, 0, 1)),
                          workers=rb.jobs() if "ROATIX_JOBS" in os.environ else 4)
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
    hold0 = (K_END - N_HOLD) * rb.T_REF
    params = {"tmax": TMAX}
    params.update(rb.align_params(e_bal + E0_FROM_BALANCE, K_END, t_gear=N_ACQ * rb.T_REF + 1e-9,
                                  t_pow=(hold0, (K_END - 1) * rb.T_REF)))
    stim = "\n".join([rb.ref_source(vdd), rb.logic_stub(vdd, lk["band"]),
                      rb.dlf_instance(vdd, preset)])
    # the model's other figures at this corner come in while the loop runs
    with cf.ThreadPoolExecutor(1) as ex:
        blocks = ex.submit(model_blocks, c)
        figs, st = rb.run_deck(c, "loop_run", "loop.sp", params, ("idd_ma",),
                               files={"stim.spice": stim})
        t_div_ps, refbuf_ps, bp = blocks.result()
    t_start, t_buf = rb.alignment(figs)
    if st:
        rb.say("loop_steps", st["points"], "%d")
        rb.say("loop_ms_per_step", st["ms_per_step"], "%.3f")
        rb.say("loop_sim_s", st["seconds"], "%.1f")

    # ---- figures
    w = measure.read_wrdata(os.path.join(c.rundir("loop_run"), "wave.txt"),
                            ["v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)", "v(early)",
                             "v(xcore.prop)", "v(fh)", "v(fq)"] + ["v(c%d)" % i for i in range(7)])
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    if tr.size < K_END - 1:
        raise ngrun.BenchError("loop: only %d reference cycles with an fb edge" % tr.size)
    tr, e = tr[:K_END], e[:K_END]
    # the detector's decision at each edge (1 = early, prop low), which the
    # logic sees half a cycle later, and the DCO's code after each edge
    # (integer part and fractional units)
    early = np.interp(tr + T_DECISION, t, w["v(xcore.prop)"]) < vdd / 2
    code = np.zeros_like(tr)
    for i in range(7):
        code += (2 ** i) * (np.interp(tr + 1e-9, t, w["v(c%d)" % i]) > vdd / 2)
    code += 0.5 * (np.interp(tr + 1e-9, t, w["v(fh)"]) > vdd / 2)
    code += 0.25 * (np.interp(tr + 1e-9, t, w["v(fq)"]) > vdd / 2)

    e_lock = float(e[-N_HOLD:].mean())
    rb.say("e0_ps", e[0] * 1e12, "%.2f")
    rb.say("lock_point_ps", e_lock * 1e12, "%.2f")
    rb.say("e0_from_lock_ps", (e[0] - e_lock) * 1e12, "%.2f")
    if abs(e[0] - e_lock) < 50e-12:
        raise ngrun.BenchError("loop: start %.1f ps from lock, under 50 ps"
                               % ((e[0] - e_lock) * 1e12))
    t_set = None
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
    # starts two cycles after the gear shift and still holds its recovery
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
        f.write("# loop bench at %s (schematic): phase error, decision (1 = early) and "
                "DCO code at each reference edge\n# start %d LSB above the lock code, "
                "gear shift at cycle %d\ncycle,e_ps,early,code\n" % (c.name, PRESET_OFF, N_ACQ))
        for k in range(e.size):
            f.write("%d,%.4f,%d,%.2f\n" % (k, e[k] * 1e12, early[k], code[k]))

    # ---- the model on the same start (model/rnm.py)
    k_set = K_END if t_set is None else int(round((t_set - tr[0]) / rb.T_REF))
    compare_model(c, lk, t_div_ps, refbuf_ps, bp, preset, code[-N_HOLD:].mean(),
                  e, e_lock, max(k_set, 1))

    p_analog = figs["idd_ma"] * vdd
    rb.say("power_analog_mw", p_analog, "%.3f")
    p_logic = logic_power(c, preset, w, ref, t_start + t_buf + 1e-9,
                          t_start + N_ACQ * rb.T_REF + 1e-9)
    rb.say("power_logic_mw", p_logic, "%.4f")
    rb.say("power_mw", p_analog + p_logic, "%.3f")


def model_blocks(c):
    """The detector, divider and reference buffer figures the model needs
    at this corner: the divider's delay (benches/divchain.sp at 4 GHz), the
    buffer's (benches/refbuf.sp), and the detector's balance, metastability
    time constant and latch delay (a lighter bbpd_char run: 100 fs
    resolution, deltas of 4, 1 and 0.25 ps)."""
    res = rb.run_many(c, {"model_chain": ("divchain.sp", {"fin": 4.0}, ("t_div_ps",)),
                          "model_refbuf": ("refbuf.sp", {}, ("tpd_ps",))}, workers=1)
    bp = bbpd_char.characterise_corner(c, res_fs=100.0, deltas=(4.0, 1.0, 0.25))
    return res["model_chain"][0]["t_div_ps"], res["model_refbuf"][0]["tpd_ps"], bp


def model_params(c, lk, t_div_ps, refbuf_ps, bp):
    """The model's parameters from this bench's own measurements: the lock
    band's fine code from the two codes around lock, the other bands moved by
    the band parabola of the lock search (the model stays in one band), the
    prop step from band 32, the fractional units measured at lock."""
    import rnm
    band, lo, fr = lk["band"], lk["lo"], lk["freq"]
    xa = fr[(band, lo, 0)] ** -2
    wf = fr[(band, lo + 1, 0)] ** -2 - xa
    poly = lk["band_poly"]
    v = {}
    for b in range(64):
        x0 = xa - lo * wf + np.polyval(poly, b) - np.polyval(poly, band)
        v["dco_b%02d_f00_hz" % b] = x0 ** -0.5
        v["dco_b%02d_f64_hz" % b] = (x0 + 64 * wf) ** -0.5
    r1 = lk["round1"]
    wp = r1[(32, 32, 0)] ** -2 - r1[(32, 32, 1)] ** -2
    f00 = v["dco_b00_f00_hz"]
    v["dco_prop_step_hz"] = (f00 ** -2 - wp) ** -0.5 - f00
    v["dco_half_unit_lsb"] = (fr[(band, lo, 0, 1, 0)] ** -2 - xa) / wf
    v["dco_quarter_unit_lsb"] = (fr[(band, lo, 0, 0, 1)] ** -2 - xa) / wf
    v["dco_frac_units_measured"] = 1
    v["div_delay_ps"] = t_div_ps
    v["refbuf_delay_ps"] = refbuf_ps
    v["bbpd_offset_ps"] = bp["offset_ps"]
    v["bbpd_tau_ps"] = bp["tau_ps"]
    v["bbpd_latch_ps"] = bp["t_prop_ps"]
    v["bbpd_window_ps"] = rnm.BBPD_WINDOW_PS
    v["logic_rise_ps"], v["logic_fall_ps"] = rnm.LIBERTY_PS[c.name]
    return rnm.Params(v)


def compare_model(c, lk, t_div_ps, refbuf_ps, bp, preset, c_hold, e, e_lock, k_set):
    """The model (model/rnm.py step) from the same start as the transistor
    loop: the same preset, the same distance from lock, the same gains and
    gear shift. Its DCO is scaled so that its lock code is the code the
    transistor loop held (the loop's DCO runs about 2 LSB above the DCO
    bench's, trap's shift at the logic's events). The error is the largest
    difference of the two responses about their final means over the
    transistor loop's recovery (to settle_ns), as a share of its step; the
    same for models with prop or latency off by a factor of 2, and
    model_error_pct only when each of those exceeds the row's limit."""
    import rnm
    band = lk["band"]
    measured = model_params(c, lk, t_div_ps, refbuf_ps, bp)

    def locked_at_hold(factors):
        v = dict(measured.values)
        for n, x in factors.items():
            v[n] *= x
        q = rnm.Params(v)
        f_hold = 0.5 * (q.f(band, c_hold, 0) + q.f(band, c_hold, 1))
        return q.scaled(rb.F_OUT / f_hold)

    p = locked_at_hold({})
    e0 = bp["offset_ps"] * 1e-12 + (e[0] - e_lock)
    run = c.rundir("model")
    os.makedirs(run, exist_ok=True)
    rnm.write_params(os.path.join(run, "model_params.txt"), p.values,
                     ("model parameters from the loop bench at %s (schematic)" % c.name,))
    def response(params, name):
        wd = os.path.join(run, name)
        os.makedirs(wd, exist_ok=True)
        try:
            return rnm.step(params, band, preset, e0, e.size, gains=rb.GAINS,
                            acq_cycles=N_ACQ, workdir=wd)
        except rnm.ModelError as exc:
            raise ngrun.BenchError("model (%s): %s" % (name, exc))

    e_m = response(p, "nominal")
    err = rb.model_error_pct(e, e_m, k_set)
    rb.say("model_start_error_pct", err, "%.2f")
    rb.say("model_e0_from_lock_ps", (e_m[0] - e_m[-N_HOLD:].mean()) * 1e12, "%.2f")
    rb.say("model_hold_pp_ps", measure.hold_pp(e_m, N_HOLD) * 1e12, "%.3f")
    # the comparison must fail a model whose prop step or latency is off by a
    # factor of 2; the row's figure is given only when it does
    wrong = {}
    for name, factor in (("prop_x2", {"dco_prop_step_hz": 2.0}),
                         ("prop_x0.5", {"dco_prop_step_hz": 0.5}),
                         ("latency_x2", {"bbpd_latch_ps": 2.0, "logic_rise_ps": 2.0,
                                         "logic_fall_ps": 2.0})):
        wrong[name] = rb.model_error_pct(e, response(locked_at_hold(factor), name), k_set)
        rb.say("model_%s_error_pct" % name.replace(".", ""), wrong[name], "%.2f")
    if min(wrong.values()) > MODEL_LIMIT_PCT:
        rb.say("model_error_pct", err, "%.2f")
    else:
        print("note: this start does not tell the model from one whose prop step or "
              "latency is off by a factor of 2 (%s under %g %%): model_error_pct not given"
              % (", ".join(n for n, x in wrong.items() if x <= MODEL_LIMIT_PCT),
                 MODEL_LIMIT_PCT))
    with open(os.path.join(c.dir, "model.csv"), "w") as f:
        f.write("# loop bench at %s: phase error of the transistor loop and of the model "
                "(model/rnm.py) from the same start\ncycle,e_ps,model_e_ps\n" % c.name)
        for k in range(e.size):
            f.write("%d,%.4f,%.4f\n" % (k, e[k] * 1e12, e_m[k] * 1e12))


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
