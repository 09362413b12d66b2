#!/usr/bin/env python3
"""Phase-domain picture of the Roatix bang-bang loop, for choosing gains and the loop bench's run."""
import argparse

import numpy as np

T_REF = 8e-9
F0 = 4e9


def simulate(e0, off, target=0.0, kp_acq=4, ki_acq=1, ki_trk=3, kp_trk=0, n_acq=46,
             n=80, lsb=0.3e6, pstep=0.3e6, half=0.5, quarter=0.25, latency=0.03):
    """Phase errors e_k (s) and decisions D_k for a start e0 (s) with the
    integral off LSB above the lock value (off > 0: the DCO slow). target
    (0..1) puts the lock value that far above a whole code. ki are right
    shifts (2^-ki LSB a cycle).

    One step per reference cycle k (T = 8 ns, f0 = 4 GHz), e_k the fb edge
    minus the reference edge about the detector's balance point (positive:
    fb late, DCO slow):

        D_k      = +1 if e_k < 0 (fb early: the detector says early) else -1
        prop_k   = 1 if D_k = -1 else 0     (SR latch, acts latency L after the edge)
        I_k      = I_{k-1} + 2^-ki(gear) * D_{k-1}   (decision retimed, one cycle late)
        q_k      = I_k rounded half up to a quarter LSB
        u_k      = floor(q_k) + kp(gear) * D_{k-1} + h * fh_k + q * fq_k
        df_k     = (u_lock - u_k) * lsb + (prop - 1/2) * pstep       [Hz, + = fast]
        e_{k+1}  = e_k - T * df_k / f0

    with fh, fq the half and quarter bits of q_k and h, q the half and quarter
    units' steps in LSB (0.5 and 0.25 when exact); prop acts for (1 - L) of the
    cycle after its edge and the previous prop for the first L. There is no
    noise and no metastability: the picture only sizes gains and the run, and
    the transistor loop judges (doc/loop-design.md)."""
    e = float(e0)
    integ = float(target + off)
    d_prev = None
    prop_prev = 0
    out = np.empty(n)
    dec = np.empty(n, dtype=int)
    for k in range(n):
        d = 1 if e < 0 else -1
        prop = 1 if d == -1 else 0
        acq = k < n_acq
        if d_prev is not None:
            integ += d_prev * 2.0 ** -(ki_acq if acq else ki_trk)
            p = (kp_acq if acq else kp_trk) * d_prev
        else:
            p = 0
        q4 = int(np.floor(integ * 4 + 0.5))
        value = q4 // 4 + p + half * ((q4 >> 1) & 1) + quarter * (q4 & 1)
        f_code = -(value - target) * lsb
        f_prop = ((1 - latency) * (prop - 0.5) + latency * (prop_prev - 0.5)) * pstep
        e = e - T_REF * (f_code + f_prop) / F0
        out[k] = e
        dec[k] = d
        d_prev, prop_prev = d, prop
    return out, dec


def longest_run(d):
    best = run = 1
    for a, b in zip(d, d[1:]):
        run = run + 1 if a == b else 1
        best = max(best, run)
    return best


def settle_cycles(e, band=5e-12, final_n=32):
    final = e[-final_n:].mean()
    out = np.nonzero(np.abs(e - final) > band)[0]
    return int(out[-1]) + 1 if out.size else 0


# measured gains at the lock band (dco bench, schematic): LSB, prop step
# (MHz) and the loop bench's start from lock at each corner (ps)
CORNERS = {"slow": (0.24, 0.24, (50, 56, 62)),
           "tt": (0.316, 0.300, (58, 64, 70)),
           "fast": (0.40, 0.37, (66, 72, 78))}


def main():
    ap = argparse.ArgumentParser(description="bang-bang loop picture: the loop bench's "
                                 "start over target positions at each corner")
    ap.add_argument("--kp-acq", type=int, default=4)
    ap.add_argument("--ki-acq", type=int, default=1)
    ap.add_argument("--ki-trk", type=int, default=3)
    ap.add_argument("--n-acq", type=int, default=46)
    ap.add_argument("--cycles", type=int, default=80)
    ap.add_argument("--off", type=float, default=4.0, help="start, LSB above lock")
    a = ap.parse_args()
    bad = 0
    for name, (lsb, pstep, starts) in CORNERS.items():
        worst_settle = worst_run = 0
        worst_pp = 0.0
        for e0 in starts:
            for target in np.linspace(0, 0.95, 16):
                e, d = simulate(e0 * 1e-12, a.off, target, a.kp_acq, a.ki_acq, a.ki_trk, 0,
                                a.n_acq, a.cycles, lsb * 1e6, pstep * 1e6)
                run = longest_run(d[-32:])
                pp = float(np.ptp(e[-32:]))
                worst_settle = max(worst_settle, settle_cycles(e))
                worst_run = max(worst_run, run)
                worst_pp = max(worst_pp, pp)
                bad += int(run >= 16 or pp > 8e-12)
        print("%-4s LSB %.3f MHz, prop %.3f MHz: settled after %d cycles at worst; "
              "hold window: longest run %d, %.2f ps p-p at worst"
              % (name, lsb, pstep, worst_settle, worst_run, worst_pp * 1e12))
    print("starts_failing = %d" % bad)


if __name__ == "__main__":
    main()
