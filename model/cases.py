#!/usr/bin/env python3
"""Parameter sets of the real-number model for the logic testbench."""
import argparse
import math
import os
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rnm import BBPD_WINDOW_PS, NAMES, SCALARS, TABLE, Params, read_params  # noqa: E402, F401
from rnm import ModelError as ParamError  # noqa: E402

NBANDS = 64

# Schematic figures of the README's results tables (blocks bench, runs S and D):
# band extremes (the highest with prop on), and at band 0 the fine LSB, the prop
# step and the fine range in band steps; detector balance offset and tau.
README = {
    "tt":   dict(f_low_ghz=3.675, f_high_ghz=4.390, lsb_mhz=0.387, prop_mhz=0.376,
                 range_bands=1.74, offset_ps=34.0, tau_ps=47.0),
    "slow": dict(f_low_ghz=3.543, f_high_ghz=4.269, lsb_mhz=0.302, prop_mhz=0.301,
                 range_bands=1.32, offset_ps=47.4, tau_ps=60.0),
    "fast": dict(f_low_ghz=3.814, f_high_ghz=4.514, lsb_mhz=0.505, prop_mhz=0.469,
                 range_bands=2.37, offset_ps=25.5, tau_ps=34.0),
}

# Not in the README's tables: the detector's latch time and delays of the first
# loop's order, the same at every corner until a blocks run writes them.
ASSUMED = dict(div_delay_ps=150.0, refbuf_delay_ps=100.0, bbpd_latch_ps=200.0,
               logic_rise_ps=500.0, logic_fall_ps=500.0)


def read(path):
    """Parameters of a file in the model's format, as a dict; the bands in order."""
    p = dict(read_params(path).values)
    check(p, path)
    return p


def check(p, where):
    """The model's own checks, and every band below the one before it."""
    try:
        Params(p)
    except ParamError as exc:
        raise ParamError("%s: %s" % (where, exc)) from None
    for b in range(1, NBANDS):
        if not p["dco_b%02d_f00_hz" % b] < p["dco_b%02d_f00_hz" % (b - 1)]:
            raise ParamError("%s: band %d is not below band %d" % (where, b, b - 1))


def write(path, p, first_line, notes=()):
    """The set in the model's own format (name = value, # comments), its first
    line saying it is generated, by this script, from which run."""
    with open(path, "w") as f:
        f.write("# %s\n" % first_line)
        for line in notes:
            f.write("# %s\n" % line)
        for k in SCALARS:
            f.write("%s = %.6g\n" % (k, p[k]))
        for k in TABLE:
            f.write("%s = %.1f\n" % (k, p[k]))


def from_readme(corner):
    """The DCO as 1/f^2 linear in capacitance: x(b, c) = x0 + b wb + c wf. The
    band extremes and the fine range in band steps (so the overlap) are kept
    exactly; the LSB then follows and lands within a few per cent of its figure."""
    r = README[corner]
    f_high = r["f_high_ghz"] * 1e9
    f_low = r["f_low_ghz"] * 1e9
    prop = r["prop_mhz"] * 1e6
    f00 = f_high - prop
    x0 = 1.0 / f00 ** 2
    wb = (1.0 / f_low ** 2 - x0) / (NBANDS - 1 + r["range_bands"])
    wf = r["range_bands"] * wb / 64.0
    p = dict(ASSUMED)
    p.update(dco_prop_step_hz=prop, dco_half_unit_lsb=0.5, dco_quarter_unit_lsb=0.25,
             dco_frac_units_measured=0.0, bbpd_offset_ps=r["offset_ps"],
             bbpd_tau_ps=r["tau_ps"], bbpd_window_ps=BBPD_WINDOW_PS)
    for b in range(NBANDS):
        p["dco_b%02d_f00_hz" % b] = 1.0 / math.sqrt(x0 + b * wb)
        p["dco_b%02d_f64_hz" % b] = 1.0 / math.sqrt(x0 + b * wb + 64 * wf)
    check(p, "README set " + corner)
    lsb = (p["dco_b00_f00_hz"] - p["dco_b00_f64_hz"]) / 64
    step = p["dco_b00_f00_hz"] - p["dco_b01_f00_hz"]
    text = ("Until a blocks run exists at this corner, the set is made from the README's "
            "schematic figures at %s: band extremes %.3f and %.3f GHz, fine range %.2f "
            "bands, prop %.3f MHz, detector offset %.1f ps and tau %.0f ps. The bank is "
            "taken as 1/f^2 linear in its capacitance, so at band 0 the LSB reads %.3f MHz "
            "(README %.3f) and the band step %.2f MHz. Delays and the logic's clock-to-output "
            "are assumed (%s). The metastability window is the blocks bench's, %g ps, "
            "the span of its latch-delay runs."
            % (corner, r["f_low_ghz"], r["f_high_ghz"], r["range_bands"], r["prop_mhz"],
               r["offset_ps"], r["tau_ps"], lsb / 1e6, r["lsb_mhz"], step / 1e6,
               ", ".join("%s %g" % (k, v) for k, v in ASSUMED.items()), BBPD_WINDOW_PS))
    return p, textwrap.wrap(text, 84)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write a parameter set of the model")
    ap.add_argument("--readme", metavar="CORNER", choices=sorted(README),
                    help="from the README's figures at CORNER instead of a blocks run")
    ap.add_argument("source", nargs="?", help="blocks run folder (holds model_params.txt)")
    ap.add_argument("out")
    a = ap.parse_args(argv)
    try:
        if a.readme:
            if a.source:
                raise ParamError("give either --readme CORNER or a run folder")
            p, notes = from_readme(a.readme)
            first = "generated by model/cases.py from the README figures at %s" % a.readme
        else:
            if not a.source:
                raise ParamError("no blocks run folder given")
            src = os.path.join(a.source, "model_params.txt")
            p = read(src)
            notes = []
            first = "generated by model/cases.py from %s" % os.path.normpath(src)
        write(a.out, p, first, notes)
    except ParamError as exc:
        print("cases.py: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
