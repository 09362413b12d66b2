#!/usr/bin/env python3
"""Roatix `track` bench: the transistor loop started in lock in the tracking gear.

Outside CI (make track; benches/track.toml). The loop deck with roatix_ctrl
(benches/loop_ctrl.sp) starts warm: preset mode with preset_warm, so the
sequencer goes from its realign straight into TRACK at the first loop edge
with the integral loaded at the start code and its fractional quarters, and
fb at the loop bench's lock point. The start comes from a loop bench run at
this corner (TRACK_LOOP_RUN/<corner>/command.log): its held code's distance
from the DCO bench's lock code, added to this bench's own lock code at its own
time step, and its lock point.

1. The DCO's lock point at this bench's step (roatix_bench.lock_code), and at
   half that step for the step check.
2. The run, at the register values after reset (tracking: prop alone and the
   integral 1/32 LSB a cycle): TRACK_CYCLES loop cycles, or with
   TRACK_UNTIL_LOCK=1 until lockdet's flag rises and N_AFTER_LOCK cycles more.
3. Over the last N_FIG cycles: the limit cycle's period (decisions), its phase
   error p-p, the mean per-cycle phase step |e[k+1] - e[k]|, the DCO's TIE p-p (tank zero crossings, the least-squares grid),
   fb's TIE p-p, and the spur from the DCO's own edges, every second rising
   edge (16 samples a reference cycle) over whole limit-cycle periods.
4. Step check (TRACK_CHECK=1): the same start at half the step for N_CHECK
   cycles, locked at its own DCO bench's band and code; the move of the
   divider's edge against the DCO's and of the reference buffer's delay.
5. The model at the same target: model/rnm.py with roatix_ctrl on the same
   writes, its DCO scaled so that its lock code is the code this run held,
   started at the same distance from it; the same figures over the same
   cycles and their differences.
"""
import concurrent.futures as cf
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402
import measure  # noqa: E402
import loop_model  # noqa: E402

T_DCO = 1.0 / rb.F_OUT
STEPS = int(os.environ.get("TRACK_STEPS", "80"))    # time steps a DCO cycle: at 32 and
                      # 64 the divider's edge moved 0.43 ps at tt, so at 80 and 160
                      # about 0.07 (trap's error goes with the step squared)
CYCLES = int(os.environ.get("TRACK_CYCLES", "104"))  # loop cycles of a fixed-length run:
                      # the start settles within about 30 and the last 64 are read
UNTIL_LOCK = os.environ.get("TRACK_UNTIL_LOCK", "0") == "1"
CHECK = os.environ.get("TRACK_CHECK", "1") == "1"
LOCK_LIMIT = 700      # cycles at most before lockdet's flag
N_AFTER_LOCK = 8
N_FIG = 64            # the last cycles, for the figures
N_CHECK = 12          # cycles of the half-step run
# the register values after reset, at which the blocks bench's model gives the
# jitter and spur rows (the loop bench tracks at ki_trk 3)
RESET_GAINS = {"kp_acq": 4, "kp_trk": 0, "ki_acq": 1, "ki_trk": 5}
EDGE_MOVE_PS = 0.1    # the step rule
SPUR_SAMPLES = 16     # DCO edges a reference cycle for the spur
ACQ_MIN = 8
T_DECISION = 1.0e-9   # as benches/loop.py
T_CODE = 2.0e-9
COLUMNS = ["v(refin)", "v(ref)", "v(fb)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.prop)", "v(code)",
           "v(cband)", "v(fh)", "v(fq)", "v(gear)", "v(lock)"]


def loop_start(c):
    """The loop bench's lock code, held code and lock point at this corner."""
    run = os.environ.get("TRACK_LOOP_RUN")
    if not run:
        raise ngrun.BenchError("TRACK_LOOP_RUN (a loop bench run folder) is not set")
    path = os.path.join(run, c.name, "command.log")
    try:
        with open(path) as f:
            figs = ngrun.parse(f.read())
    except OSError as exc:
        raise ngrun.BenchError("loop run: %s" % exc)
    need = ("lock_band", "lock_code", "hold_code_mean", "lock_point_ps")
    missing = [k for k in need if k not in figs]
    if missing:
        raise ngrun.BenchError("loop run %s: no %s" % (path, ", ".join(missing)))
    return figs


def run_track(c, name, tmax, band, code, frac, e0, cycles, until_lock):
    """One warm-start run of benches/loop_ctrl.sp; returns (figs, stats)."""
    vdd = c.vdd
    params = {"tmax": tmax, "ctrl_gate": 0}
    params.update(rb.CTRL_TIMING[c.liberty])
    n = LOCK_LIMIT if until_lock else cycles
    params.update(rb.ctrl_align_params(e0, 2, n, 3))
    params.update({"untillock": int(until_lock), "nlock": N_AFTER_LOCK})
    writes = rb.ctrl_writes(band, code, ACQ_MIN, gains=RESET_GAINS, frac=frac, warm=True)
    stim = "\n".join([rb.ref_source(vdd, rb.K_ALIGN_CTRL), rb.ctrl_bench_sources(vdd, band),
                      rb.ctrl_port(vdd, writes)])
    log = os.path.join(c.rundir(name), "deck.log")
    if os.environ.get("TRACK_REUSE") == "1" and os.path.isfile(log):
        # a run already made: read again, not run again
        with open(log) as f:
            text = f.read()
        figs, st = ngrun.parse(text), ngrun.stats(text)
    else:
        figs, st = rb.run_deck(c, name, "loop_ctrl.sp", params, ("gear_edge",),
                               files={"stim.spice": stim})
    if int(round(figs["gear_edge"])) != 0:
        raise ngrun.BenchError("%s: the gear rose after loop edge %d, not 0 (no warm start)"
                               % (name, figs["gear_edge"]))
    return figs, st, writes


def waves(c, name, figs, vdd):
    """Reference edges from the first loop edge, phase error, decisions,
    codes and the DCO's rising edges of a run."""
    t_start, _ = rb.alignment(figs, rb.T_LOOP0_CTRL)
    w = measure.read_wrdata(os.path.join(c.rundir(name), "wave.txt"), COLUMNS)
    t = w["time"]
    ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tr, e = measure.phase_error(ref, fb)
    keep = tr >= t_start - 1e-9
    tr, e = tr[keep], e[keep]
    tr, e = tr[tr + T_CODE < t[-1]], e[tr + T_CODE < t[-1]]
    code = (np.interp(tr + T_CODE, t, w["v(code)"])
            + 0.5 * (np.interp(tr + T_CODE, t, w["v(fh)"]) > vdd / 2)
            + 0.25 * (np.interp(tr + T_CODE, t, w["v(fq)"]) > vdd / 2))
    early = np.interp(tr + T_DECISION, t, w["v(xcore.prop)"]) < vdd / 2
    dco = measure.crossings(t, w["v(xcore.tp)"] - w["v(xcore.tn)"], 0.0, "rise")
    refin = np.sort(np.concatenate([measure.crossings(t, w["v(refin)"], vdd / 2, "rise"),
                                    measure.crossings(t, w["v(refin)"], vdd / 2, "fall")]))
    return {"t": t, "tr": tr, "e": e, "code": code, "early": early, "dco": dco, "fb": fb,
            "lock": w["v(lock)"], "refin": refin}


def edge_delays(r, n):
    """Over the first n loop cycles: fb's edge after the DCO's last rising edge
    (the divider's delay less whole DCO cycles) and the reference buffer's
    delay (ref's rising edge after refin's last crossing), means in s."""
    div, buf = [], []
    for k in range(n):
        t_fb = r["tr"][k] + r["e"][k]
        div.append(t_fb - r["dco"][r["dco"] < t_fb][-1])
        buf.append(r["tr"][k] - r["refin"][r["refin"] < r["tr"][k]][-1])
    return float(np.mean(div)), float(np.mean(buf))


def dco_spur(dco, t0, cycles):
    """Spur (dBc, Hz) from the DCO's rising edges over cycles reference
    cycles from t0: every second edge, SPUR_SAMPLES a reference cycle, TIE
    about the least-squares grid."""
    d = dco[(dco >= t0) & (dco < t0 + cycles / rb.F_REF)]
    if d.size != cycles * rb.N_DIV:
        raise ngrun.BenchError("spur: %d DCO edges in %d reference cycles" % (d.size, cycles))
    x = measure.tie(d[::rb.N_DIV // SPUR_SAMPLES])
    return measure.spur_dbc(x, SPUR_SAMPLES * rb.F_REF, rb.F_OUT, rb.F_REF)


def whole_periods(n, period):
    """The most cycles up to n that hold whole limit-cycle periods."""
    return n if not period else (n // period) * period


def figures(prefix, r, k_end):
    """The limit cycle's figures over the N_FIG cycles before k_end."""
    tr, e, early, dco, fb = r["tr"], r["e"], r["early"], r["dco"], r["fb"]
    k0 = k_end - N_FIG
    if k0 < 0:
        raise ngrun.BenchError("%s: %d cycles, %d needed" % (prefix, k_end, N_FIG))
    p = measure.limit_cycle_period(early[k0:k_end].astype(float), N_FIG, max_period=N_FIG // 2)
    t0, t1 = tr[k0], tr[k_end - 1]
    out = {"limit_cycle_period": p,
           "limit_cycle_pp_ps": float(np.ptp(e[k0:k_end])) * 1e12,
           "lock_point_ps": float(e[k0:k_end].mean()) * 1e12,
           "phase_step_ps": float(np.abs(np.diff(e[k0:k_end])).mean()) * 1e12,
           "tie_pp_ps": measure.tie_pp(dco[(dco >= t0) & (dco <= t1)]) * 1e12,
           "fb_tie_pp_ps": measure.tie_pp(fb[(fb >= t0) & (fb <= t1)]) * 1e12,
           "code_mean": float(r["code"][k0:k_end].mean()),
           "code_pp": float(np.ptp(r["code"][k0:k_end]))}
    dbc, f_sp = dco_spur(dco, t0, whole_periods(N_FIG, p))
    out["spur_dbc"], out["spur_mhz"] = dbc, f_sp / 1e6
    return out


def main():
    c = rb.Corner()
    ls = loop_start(c)
    tmax = T_DCO / STEPS
    rb.say("track_steps_per_dco_cycle", STEPS, "%d")
    workers = rb.jobs()
    extra = ((0, 0, 1, 0), (0, 0, 0, 1), (0, 1))
    with cf.ThreadPoolExecutor(2) as ex:
        lk_f = ex.submit(rb.lock_code, c, "lock", tmax, workers, extra)
        lk2_f = ex.submit(rb.lock_code, c, "lock_half", tmax / 2, workers) if CHECK else None
        lk = lk_f.result()
        lk2 = lk2_f.result() if lk2_f else None
    # a finer step than the loop's runs the DCO faster (trap's shift is
    # smaller), so its lock may lie a band higher than the loop run's
    band = lk["band"]
    rb.say("lock_band", band, "%d")
    rb.say("loop_lock_band", ls["lock_band"], "%d")
    offset = ls["hold_code_mean"] - ls["lock_code"]
    e0 = ls["lock_point_ps"] * 1e-12

    def start_of(l):
        q = round((l["code"] + offset) * 4) / 4.0
        return int(q // 1), int(round((q % 1) * 4)), q

    code, frac, q = start_of(lk)
    rb.say("loop_hold_offset_lsb", offset, "%.3f")
    rb.say("lock_code", lk["code"], "%.3f")
    rb.say("start_code", q, "%.2f")
    rb.say("start_e_ps", e0 * 1e12, "%.2f")

    with cf.ThreadPoolExecutor(3) as ex:
        main_f = ex.submit(run_track, c, "track_run", tmax, band, code, frac, e0, CYCLES,
                           UNTIL_LOCK)
        half_f = None
        if CHECK:
            code2, frac2, q2 = start_of(lk2)
            half_f = ex.submit(run_track, c, "track_half", tmax / 2, lk2["band"], code2, frac2,
                               e0, N_CHECK, False)
        blocks_f = ex.submit(loop_model.model_blocks, c, lk, tmax)
        figs, st, writes = main_f.result()
        half = half_f.result() if half_f else None
        t_div_ps, refbuf_ps, bp = blocks_f.result()
    if st:
        rb.say("track_steps", st["points"], "%d")
        rb.say("track_ms_per_step", st["ms_per_step"], "%.3f")
        rb.say("track_sim_s", st["seconds"], "%.1f")

    vdd = c.vdd
    r = waves(c, "track_run", figs, vdd)
    if abs(r["code"][0] - q) > 0.125:
        raise ngrun.BenchError("warm start: code %.2f after the first loop edge, start %.2f"
                               % (r["code"][0], q))
    rb.say("e0_ps", r["e"][0] * 1e12, "%.2f")
    if UNTIL_LOCK:
        if "lock_edge" not in figs:
            raise ngrun.BenchError("lockdet's flag did not rise in %d cycles" % LOCK_LIMIT)
        k_end = int(round(figs["lock_edge"])) + 1
        rb.say("lock_edge", k_end - 1, "%d")
        rb.say("lock_flag_ns", (r["tr"][k_end - 1] - r["tr"][0]) * 1e9, "%.1f")
        if not np.max(r["lock"]) > vdd / 2:
            raise ngrun.BenchError("lock_edge printed but the lock flag is low in the waves")
        n_fig = min(256, k_end)
    else:
        k_end = CYCLES
        n_fig = N_FIG
    if r["tr"].size < k_end:
        raise ngrun.BenchError("track run: %d cycles with an fb edge, %d needed"
                               % (r["tr"].size, k_end))
    fig = figures("track", r, k_end)
    for k in ("limit_cycle_pp_ps", "lock_point_ps", "phase_step_ps", "tie_pp_ps",
              "fb_tie_pp_ps", "code_mean", "code_pp", "spur_dbc", "spur_mhz"):
        rb.say(k, fig[k], "%.3f")
    if fig["limit_cycle_period"] is None:
        print("note: no limit-cycle period of 1..%d cycles in the last %d decisions"
              % (N_FIG // 2, N_FIG))
    else:
        rb.say("limit_cycle_period", fig["limit_cycle_period"], "%d")
    rb.say("run_max", rb.longest_run(r["early"][k_end - N_FIG:k_end]), "%d")
    if UNTIL_LOCK and n_fig > N_FIG:
        # the spur over the whole record up to the flag, whole periods
        k0 = k_end - n_fig
        dbc, f_sp = dco_spur(r["dco"], r["tr"][k0], whole_periods(n_fig, fig["limit_cycle_period"]))
        rb.say("spur_long_dbc", dbc, "%.3f")
        rb.say("spur_long_mhz", f_sp / 1e6, "%.3f")
        rb.say("spur_long_cycles", n_fig, "%d")

    if half is not None:
        # the edges at this step against half of it: the divider's and the
        # reference buffer's delays (the DCO's own frequency is set at each
        # step by its lock code, so the loop's phase is not compared)
        h = waves(c, "track_half", half[0], vdd)
        n = min(N_CHECK, h["tr"].size, r["tr"].size)
        div1, buf1 = edge_delays(r, n)
        div2, buf2 = edge_delays(h, n)
        t = 1.0 / rb.F_OUT
        d_div = abs((div1 - div2 + t / 2) % t - t / 2)
        move = max(d_div, abs(buf1 - buf2)) * 1e12
        rb.say("step_check_cycles", n, "%d")
        rb.say("step_div_move_ps", d_div * 1e12, "%.3f")
        rb.say("step_refbuf_move_ps", abs(buf1 - buf2) * 1e12, "%.3f")
        rb.say("step_edge_move_ps", move, "%.3f")
        if move >= EDGE_MOVE_PS:
            print("note: the edges move %.3f ps against the run at half the step (rule %.1f)"
                  % (move, EDGE_MOVE_PS))

    # ---- the model at the same target
    import rnm
    measured = loop_model.model_params(c, lk, t_div_ps, refbuf_ps, bp)
    f_hold = 0.5 * (measured.f(band, fig["code_mean"], 0) + measured.f(band, fig["code_mean"], 1))
    p = measured.scaled(rb.F_OUT / f_hold)
    run = c.rundir("model")
    os.makedirs(run, exist_ok=True)
    e0_m = bp["offset_ps"] * 1e-12 + (r["e"][0] - fig["lock_point_ps"] * 1e-12)
    try:
        e_m, gear = rnm.loop_start(p, [w[1:] for w in writes], e0_m, k_end, workdir=run)
    except rnm.ModelError as exc:
        raise ngrun.BenchError("model: %s" % exc)
    if gear != 0:
        raise ngrun.BenchError("model: the gear rose after loop edge %s, not 0" % gear)
    log = rnm.Log(os.path.join(run, "loop.log"))
    k_l0 = log.ref_index(log.mark("loop0") - 1e-15)
    k0 = k_end - N_FIG
    mp = measure.limit_cycle_period(np.array(log.late[k_l0 + k0:k_l0 + k_end], dtype=float),
                                    N_FIG, max_period=N_FIG // 2)
    m = {"limit_cycle_pp_ps": float(np.ptp(e_m[k0:k_end])) * 1e12,
         "lock_point_ps": float(e_m[k0:k_end].mean()) * 1e12,
         "phase_step_ps": float(np.abs(np.diff(e_m[k0:k_end])).mean()) * 1e12,
         "tie_pp_ps": rnm.tie_pp(log, log.ref[k_l0 + k0], log.ref[k_l0 + k_end - 1]) * 1e12}
    dbc, f_sp, _ = rnm.spur(log, k_l0 + k0, N_FIG)
    m["spur_dbc"], m["spur_mhz"] = dbc, f_sp / 1e6
    if mp is None:
        print("note: the model holds no limit-cycle period of 1..%d cycles" % (N_FIG // 2))
    else:
        rb.say("model_limit_cycle_period", mp, "%d")
    for k in ("limit_cycle_pp_ps", "lock_point_ps", "phase_step_ps", "tie_pp_ps", "spur_dbc",
              "spur_mhz"):
        rb.say("model_" + k, m[k], "%.3f")
    for k in ("limit_cycle_pp_ps", "tie_pp_ps", "spur_dbc", "lock_point_ps", "phase_step_ps"):
        rb.say("diff_" + k, fig[k] - m[k], "%.3f")
    # the per-cycle phase step, transistors over model: the fit of R19
    rb.say("phase_step_ratio", fig["phase_step_ps"] / m["phase_step_ps"], "%.4f")
    rb.say("model_bbpd_offset_ps", bp["offset_ps"], "%.2f")

    with open(os.path.join(c.dir, "track.csv"), "w") as f:
        f.write("# track bench at %s (%s, roatix_ctrl, warm start at code %.2f): phase "
                "error, decision (1 = early) and code at each reference edge, and the "
                "model's phase error\ncycle,e_ps,early,code,model_e_ps\n" % (c.name, c.kind, q))
        for k in range(k_end):
            f.write("%d,%.4f,%d,%.2f,%.4f\n" % (k, r["e"][k] * 1e12, r["early"][k], r["code"][k],
                                                 e_m[k] * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (ngrun.BenchError, ValueError) as exc:
        print("bench error: %s" % exc, file=sys.stderr)
        sys.exit(1)
