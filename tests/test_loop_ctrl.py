"""Known-answer tests of the loop bench's logic start in benches/roatix_bench.py:
the register writes and their port waveforms, the gear edge, the ACQ start
check and the VCD window for the logic's power."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402


# ---- register writes

def test_writes_known_words():
    w = rb.ctrl_writes(30, 21, 8)
    assert w[0] == (2, 2, 30 | 21 << 6)            # PRESET first
    assert (3, 0, 0x0001) in w                     # preset mode, duty trim off
    assert (4, 6, 0x0000) in w                     # WAIT
    assert (5, 1, 0x0C44) in w                     # kp 4/0, ki 1/3
    assert (6, 4, 8) in w
    assert (7, 7, 0x8000) in w                     # watchdog 0, lock_window 4


def test_writes_fit_before_the_loop():
    edges = [k for k, _, _ in rb.ctrl_writes(0, 64, 1)]
    assert edges == sorted(set(edges))
    assert edges[0] >= 2 and edges[-1] < rb.K_ALIGN_CTRL
    # WAIT four edges before ACQ: BIAS, DCO, two REALIGN cycles
    assert [k for k, a, _ in rb.ctrl_writes(0, 64, 1) if a == 6] == [rb.K_ALIGN_CTRL - 4]


@pytest.mark.parametrize("band, code", [(64, 20), (-1, 20), (30, 65), (30, -1)])
def test_writes_out_of_range_fail(band, code):
    with pytest.raises(ValueError):
        rb.ctrl_writes(band, code, 8)


def _levels(text, vdd):
    """Each source's value at each reference edge k (rising 4.14 ns after
    its source edge), read back from the PWL text."""
    import numpy as np
    src, cur = {}, None
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] == "*":
            continue
        if parts[0].startswith("V"):
            cur = parts[1]
            if "pwl(" not in line:
                src[cur] = [(0.0, float(parts[3]))]
                cur = None
            else:
                src[cur] = []
            continue
        if cur and parts[0] == "+" and parts[1] != ")":
            vals = [float(x) for x in parts[1:]]
            src[cur] += list(zip(vals[0::2], vals[1::2]))
    out = {}
    for node, pts in src.items():
        t = [p[0] for p in pts] + [1.0]
        v = [p[1] for p in pts] + [pts[-1][1]]
        out[node] = [float(np.interp(rb.T_REF0 + k * rb.T_REF + 4.14e-9, t, v)) > vdd / 2
                     for k in range(10)]
    return out


def test_port_gives_each_write_at_its_edge():
    writes = rb.ctrl_writes(37, 19, 8)
    lv = _levels(rb.ctrl_port(1.2, writes), 1.2)
    seen = []
    for k in range(10):
        if lv["we"][k]:
            addr = sum(lv["a%d" % i][k] << i for i in range(4))
            data = sum(lv["w%d" % i][k] << i for i in range(16))
            seen.append((k, addr, data))
    assert seen == writes
    assert not any(lv["re"])


def test_port_one_write_an_edge():
    with pytest.raises(ValueError):
        rb.ctrl_port(1.2, [(2, 1, 5), (2, 2, 6)])
    with pytest.raises(ValueError):
        rb.ctrl_port(1.2, [(1, 1, 5)])


# ---- gear edge and ACQ start

def test_first_high_known_answer():
    t = [0.0, 10e-9, 10.5e-9, 100e-9]
    gear = [0.0, 0.0, 1.2, 1.2]
    edges = [2e-9, 6e-9, 9.8e-9, 14e-9]
    assert rb.first_high(t, gear, edges, 0.6) == 2    # high 1 ns after the edge at 9.8 ns
    assert rb.first_high(t, gear, edges, 0.6, after=0.1e-9) == 3
    assert rb.first_high(t, [0.0] * 4, edges, 0.6) is None


def test_acq_start_passes_when_the_code_moves_after_the_second_edge():
    rb.check_acq_start(21.0, 21.0, 16.5, 21)
    rb.check_acq_start(21.0, 21.0, 25.5, 21)


@pytest.mark.parametrize("codes", [(21.0, 25.5, 26.0),   # moved at the first loop edge
                                   (32.0, 21.0, 25.5),   # preset loaded only then
                                   (21.0, 21.0, 21.0),   # still held: ACQ late
                                   (21.0, 21.25, 25.5)])  # a fractional unit set
def test_acq_start_fails(codes):
    with pytest.raises(ngrun.BenchError):
        rb.check_acq_start(*codes, 21)


# ---- VCD window

VCD = """$timescale 1ps $end
$scope module top $end
$var wire 1 ! a $end
$var wire 2 " b [1:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b00 "
$end
#100
1!
#200
0!
b01 "
#300
1!
#400
0!
#500
b10 "
"""


def _parse(path):
    times, changes, cur = [], [], None
    with open(path) as f:
        body = f.read().split("$enddefinitions $end", 1)[1]
    for line in body.split("\n"):
        s = line.strip()
        if s.startswith("#"):
            cur = int(s[1:])
            times.append(cur)
        elif s and not s.startswith("$"):
            changes.append((cur, s))
    return times, changes


def test_vcd_window_known_answer(tmp_path):
    src = tmp_path / "a.vcd"
    src.write_text(VCD)
    dst = tmp_path / "b.vcd"
    rb.vcd_window(str(src), str(dst), 150, 400)
    times, changes = _parse(str(dst))
    assert times[0] == 0 and times[-1] == 250
    # the values at 150 first, then the changes at 200, 300 and 400 counted from 150
    assert changes == [(0, "1!"), (0, 'b00 "'), (50, "0!"), (50, 'b01 "'),
                       (150, "1!"), (250, "0!")]


def test_vcd_window_keeps_changes_at_its_start(tmp_path):
    src = tmp_path / "a.vcd"
    src.write_text(VCD)
    dst = tmp_path / "b.vcd"
    rb.vcd_window(str(src), str(dst), 200, 350)
    times, changes = _parse(str(dst))
    assert times[-1] == 150
    assert (0, "0!") in changes and (0, 'b01 "') in changes and (100, "1!") in changes
    assert all(t <= 150 for t, _ in changes)


def test_vcd_window_short_or_garbled_fails(tmp_path):
    src = tmp_path / "a.vcd"
    src.write_text(VCD)
    with pytest.raises(ValueError):
        rb.vcd_window(str(src), str(tmp_path / "b.vcd"), 150, 900)
    with pytest.raises(ValueError):
        rb.vcd_window(str(src), str(tmp_path / "b.vcd"), 300, 200)
    bad = tmp_path / "c.vcd"
    bad.write_text("#0\n1!\n")
    with pytest.raises(ValueError):
        rb.vcd_window(str(bad), str(tmp_path / "d.vcd"), 0, 10)
    bad.write_text(VCD.replace("1!\n#200", "?!\n#200"))
    with pytest.raises(ValueError):
        rb.vcd_window(str(bad), str(tmp_path / "d.vcd"), 0, 450)
