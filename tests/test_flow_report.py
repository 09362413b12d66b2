"""Known-answer tests for flow/report.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


def timing_log(corner, library, setup, hold):
    return f"""\
OpenROAD 26Q2
[INFO RCX-0443] 5401 nets finished
corner {corner}
library {library}
rc_factor 1.11
worst slack max {setup}
worst slack min {hold}
tns max -0.1234
tns min 0.0000
"""


ROUTED_LOG = """\
[INFO DRT-0150] Reading design.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
unrouted_nets 1
Found 71 unannotated drivers.
 clkload0/Y
Found 4 partially unannotated drivers.
 _6561_/Y
  u_dlf.fine\\[0\\]$_DFF_P_/D
"""

DRC = """\
violation type: Short
	srcs: net:fb net:_101_
	bbox = (1.0600, 189.1000) - (1.3600, 189.3200) on Layer Metal3
violation type: Metal Spacing
	srcs: net:VDD net:fb
	bbox = (1.0600, 189.1000) - (1.3600, 189.3200) on Layer Metal3
"""

SDC = """\
create_clock -name clk_ref -period 8.0000 [get_ports {clk_ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def write_checks(folder, slow=("-0.2500", "0.0300"), fast=("0.4000", "-0.0100"), sdc=SDC):
    (folder / "timing_slow.log").write_text(timing_log("slow", report.LIBRARY["slow"], *slow))
    (folder / "timing_fast.log").write_text(timing_log("fast", report.LIBRARY["fast"], *fast))
    (folder / "constraints_slow.sdc").write_text(sdc)
    (folder / "constraints_fast.sdc").write_text(sdc)
    (folder / "routed.log").write_text(ROUTED_LOG)
    (folder / "drc.rpt").write_text(DRC)


def test_figures_of_a_known_run(tmp_path):
    write_checks(tmp_path)
    values, parts = report.figures(tmp_path)
    assert values == {
        "setup_slack_slow_ns": -0.25,
        "hold_slack_slow_ns": 0.03,
        "setup_slack_fast_ns": 0.4,
        "hold_slack_fast_ns": -0.01,
        "derate_pct": pytest.approx(5.0),
        "route_violations": 2 + 2 + 1 + 4,
    }
    assert parts == (2, 2, 5)


def test_swapped_corner_fails(tmp_path):
    write_checks(tmp_path)
    (tmp_path / "timing_slow.log").write_text(timing_log("slow", report.LIBRARY["fast"], "0.1", "0.1"))
    with pytest.raises(report.ReportError, match="loaded"):
        report.figures(tmp_path)
    (tmp_path / "timing_slow.log").write_text(timing_log("fast", report.LIBRARY["fast"], "0.1", "0.1"))
    with pytest.raises(report.ReportError, match="another corner"):
        report.figures(tmp_path)


def test_two_libraries_in_one_session_fail():
    text = timing_log("slow", report.LIBRARY["slow"], "0.1", "0.1")
    text = text.replace("rc_factor", f"library {report.LIBRARY['fast']}\nrc_factor")
    with pytest.raises(report.ReportError):
        report.corner_slacks(text, "slow")


def test_derate_is_the_smallest_side_and_kind():
    sdc = """\
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early -clock 0.9600
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -net_delay -clock -rise -late 1.0500
set_timing_derate -net_delay -clock -fall -late 1.0300
set_timing_derate -net_delay -data -late 1.0500
set_timing_derate -cell_check -late 1.0100
"""
    assert report.derate_pct(sdc) == pytest.approx(3.0)


def test_missing_or_specific_derates_lower_the_figure():
    assert report.derate_pct("set_timing_derate -late 1.0500\n") == pytest.approx(0.0)
    sdc = SDC + "set_timing_derate -cell_delay -late 1.0200 [get_lib_cells {lib/sg13g2_buf_1}]\n"
    assert report.derate_pct(sdc) == pytest.approx(2.0)


def test_garbled_derate_fails():
    with pytest.raises(report.ReportError):
        report.derate_pct("set_timing_derate -early -late 0.95\n")
    with pytest.raises(report.ReportError):
        report.derate_pct("set_timing_derate -early ninety\n")


def test_missing_report_fails(tmp_path):
    write_checks(tmp_path)
    (tmp_path / "routed.log").unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.figures(tmp_path)


def test_garbled_or_failed_logs_fail(tmp_path):
    write_checks(tmp_path, slow=("n/a", "0.03"))
    with pytest.raises(report.ReportError, match="setup slack"):
        report.figures(tmp_path)
    write_checks(tmp_path)
    log = tmp_path / "timing_fast.log"
    log.write_text(log.read_text() + "Error: timing.tcl, 12 RCX-0004\n")
    with pytest.raises(report.ReportError, match="RCX-0004"):
        report.figures(tmp_path)
    write_checks(tmp_path)
    log = tmp_path / "routed.log"
    log.write_text(log.read_text() + "[WARNING STA-1652] routed.spef line 9, pin clknet_a:7 not found.\n")
    with pytest.raises(report.ReportError, match="STA-1652"):
        report.figures(tmp_path)
    write_checks(tmp_path)
    (tmp_path / "drc.rpt").write_text("garbage\n")
    with pytest.raises(report.ReportError, match="drc.rpt"):
        report.figures(tmp_path)


def test_main_prints_the_figures_or_exits_nonzero(tmp_path, capsys):
    write_checks(tmp_path)
    assert report.main(["report.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = -0.2500" in out
    assert "route_violations = 9" in out
    (tmp_path / "timing_slow.log").write_text("")
    assert report.main(["report.py", str(tmp_path)]) == 1
