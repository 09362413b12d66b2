#!/usr/bin/env python3
"""Phase-domain picture of the Roatix bang-bang loop, used to choose the
loop filter's gains from the measured DCO gain (doc/loop-design.md).

One step per reference cycle k (T = 8 ns, f0 = 4 GHz). e_k is the fb edge
time minus the reference edge time (positive: fb late, DCO slow).

    D_k      = +1 if e_k < 0 (fb early: the detector says early) else -1
    prop_k   = 1 if D_k = -1 else 0     (SR latch, acts latency L after the edge)
    I_k      = I_{k-1} + 2^-ki(gear) * D_{k-1}   (decision retimed, one cycle late)
    c_k      = clamp(round(I_k) + kp(gear) * D_{k-1}, 0, 64)
    df_k     = (c_lock - c_k) * lsb + (prop - 1/2) * pstep       [Hz, + = fast]
    e_{k+1}  = e_k - T * df_k / f0

with prop acting for (1 - L) of the cycle after its edge and the previous
prop for the first L. The picture has no noise and no metastability: it
only sizes the gains and the settling time; the transistor loop judges.
"""
import argparse

import numpy as np

T_REF = 8e-9
F0 = 4e9


def simulate(e0, off, kp_acq=4, ki_acq=1, ki_trk=5, kp_trk=0, n_acq=60,
             n=300, lsb=0.3e6, pstep=0.3e6, latency=0.03):
    """Phase error e_k (s) for a start e0 (s) with the code off LSB above
    lock (off > 0: the DCO slow). ki are right shifts (2^-ki LSB a cycle)."""
    e = float(e0)
    integ = float(off)          # integral relative to the lock code, in LSB
    d_prev = None
    prop_prev = 0
    out = np.empty(n)
    for k in range(n):
        d = 1 if e < 0 else -1
        prop = 1 if d == -1 else 0
        acq = k < n_acq
        if d_prev is not None:
            integ += d_prev * 2.0 ** -(ki_acq if acq else ki_trk)
            p = (kp_acq if acq else kp_trk) * d_prev
        else:
            p = 0
        code = np.floor(integ + 0.5) + p          # relative to the lock code
        f_code = -code * lsb                       # code above lock: DCO slow
        f_prop = ((1 - latency) * (prop - 0.5) + latency * (prop_prev - 0.5)) * pstep
        e = e - T_REF * (f_code + f_prop) / F0
        out[k] = e
        d_prev, prop_prev = d, prop
    return out


def settle_cycles(e, band=5e-12, final_n=32):
    final = e[-final_n:].mean()
    out = np.nonzero(np.abs(e - final) > band)[0]
    return int(out[-1]) + 1 if out.size else 0


def main():
    ap = argparse.ArgumentParser(description="bang-bang loop picture: settling over starts")
    ap.add_argument("--lsb-mhz", type=float, default=0.3)
    ap.add_argument("--prop-mhz", type=float, default=0.3)
    ap.add_argument("--kp-acq", type=int, default=4)
    ap.add_argument("--ki-acq", type=int, default=1)
    ap.add_argument("--ki-trk", type=int, default=5)
    ap.add_argument("--n-acq", type=int, default=60)
    a = ap.parse_args()
    worst = 0
    for e0 in (55e-12, 60e-12, 70e-12, -55e-12, -60e-12, -70e-12):
        for off in (4, -4):
            e = simulate(e0, off, a.kp_acq, a.ki_acq, a.ki_trk, 0, a.n_acq, 300,
                         a.lsb_mhz * 1e6, a.prop_mhz * 1e6)
            s = settle_cycles(e)
            worst = max(worst, s)
            print("e0 %+6.1f ps  off %+d LSB: settled after %3d cycles, last 32 p-p %.3f ps"
                  % (e0 * 1e12, off, s, (e[-32:].max() - e[-32:].min()) * 1e12))
    print("worst_settle_cycles = %d" % worst)


if __name__ == "__main__":
    main()
