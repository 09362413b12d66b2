#!/usr/bin/env python3
"""Roatix `dcc_joint` bench: the trim search in d_cosim against the whole chain.

benches/dcc_joint.sp runs dcc_trim (rtl/dcc_cosim.sv) on the sensor's own
decisions and settling at 42 % in. Beside it, the split bench (benches/dcc.py)
runs at the same corner, and the two final codes at 42 % are printed with their
difference, which must stay within one code.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402

JOINT = ("final_code", "flip0", "flip1", "trials", "miss", "calib_ns", "duty_pct", "joint_done")


def main():
    rb.behind_loop()
    c = rb.Corner()
    wall = time.time()
    split_dir = c.rundir("split")
    os.makedirs(split_dir, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=split_dir)
    with open(os.path.join(split_dir, "split.log"), "w") as log:
        split = subprocess.Popen([sys.executable, os.path.join(rb.BENCHES, "dcc.py")], env=env,
                                 stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        figs, st = ngrun.run(os.path.join(rb.BENCHES, "dcc_joint.sp"), c.rundir("joint"), JOINT,
                             header=c.header, cells=[c.netlist])
        joint_s = time.time() - wall
        if split.wait() != 0:
            raise ngrun.BenchError("the split bench failed (%s)" % os.path.join(split_dir, "split.log"))
    with open(os.path.join(split_dir, "split.log")) as f:
        found = re.findall(r"^trim_42 = (-?\d+)$", f.read(), re.M)
    if len(found) != 1:
        raise ngrun.BenchError("the split bench printed no single trim_42")
    if figs["joint_done"] != 1:
        raise ngrun.BenchError("the joint search did not finish")
    for name in JOINT:
        rb.say("joint_" + name if not name.startswith("joint") else name, figs[name], "%.6g")
    rb.say("split_code_42", int(found[0]), "%d")
    rb.say("code_difference", abs(int(figs["final_code"]) - int(found[0])), "%d")
    rb.say("joint_ms_per_step", st["ms_per_step"], "%.3f")
    rb.say("joint_seconds", joint_s, "%.1f")
    print("# netlist: %s" % c.kind)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.BenchError, OSError) as e:
        print("dcc_joint bench error:", e, file=sys.stderr)
        sys.exit(1)
