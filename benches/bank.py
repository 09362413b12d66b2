#!/usr/bin/env python3
"""Bank bench: carry steps of dco_bank from its differential capacitance."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402

CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)
CARRIES = range(1, 6)


def carry_dnl(cap):
    """Signed DNL of each carry k (codes 2^k - 1 -> 2^k) in mean steps, from
    the capacitance at each code. The capacitance must rise with the code."""
    missing = [c for c in CODES if c not in cap]
    if missing:
        raise ngrun.BenchError("bank capacitance missing at codes %s" % missing)
    mean = (cap[63] - cap[0]) / 63.0
    if not mean > 0:
        raise ngrun.BenchError("bank capacitance does not rise with the band code")
    return {k: (cap[2 ** k] - cap[2 ** k - 1]) / mean - 1.0 for k in CARRIES}, mean


def worst(dnl):
    return max(abs(v) for v in dnl.values())


def main():
    corner = rb.Corner()
    figs, _ = rb.run_deck(corner, "bank", "bank.sp",
                          expect=["c_b%d" % c for c in CODES])
    cap = {c: figs["c_b%d" % c] for c in CODES}
    dnl, mean = carry_dnl(cap)
    for k in CARRIES:
        rb.say("carry%d_dnl_lsb" % k, dnl[k], "%.4f")
    rb.say("step_ff", mean, "%.4f")
    rb.say("c_band0_ff", cap[0], "%.2f")
    rb.say("carry_dnl_lsb", worst(dnl), "%.4f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngrun.BenchError as e:
        print("bench error:", e, file=sys.stderr)
        sys.exit(1)
