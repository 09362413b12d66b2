"""The crossings summary's reading of signoff's lines and the benches' logs."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

ROWS_BLOCKS = (
    "blocks slow_cold: dco_f_low_ghz=3.5\n"
    "row dco_band_low, met on the schematic: 3.5 GHz (at most 3.9) at slow_cold\n"
    "row jitter_random, not measured: no figure rj_ps\n"
    "Not a sign-off.\n")
ROWS_DCC = ("row duty_after_trim, missed on the schematic: 2.6 % (at most 1.5) at slow_cold"
            " sample 2; 2 values from 2.1 to 2.6, 1 outside\n")


ROWS_EDGE = "row edge_divider_chain, met on the schematic: 0 (at most 0) at slow_cold\n"


def crossing(folder, name, blocks=None, dcc=None, rows=ROWS_BLOCKS, edge=None):
    run = folder / name / "blocks" / "spec" / "blocks" / name
    run.mkdir(parents=True)
    figures = {n: "1" for n, *_ in crossings.BLOCKS} | (blocks or {})
    (run / "command.log").write_text(
        "# comment\nnote: a line of no figure\n"
        + "".join("%s = %s\n" % item for item in figures.items() if item[1] is not None))
    (run / "tuning.csv").write_text("# blocks bench at slow (schematic, dco_bank extracted): DCO\n")
    for n, sample in enumerate(dcc or [{}, {}], 1):
        sample_run = folder / name / "dcc" / "spec" / "dcc" / ("%s_sample_%d" % (name, n))
        sample_run.mkdir(parents=True)
        figures = {f: "0" for f, *_ in crossings.DCC} | sample
        (sample_run / "command.log").write_text("".join("%s = %s\n" % item for item in figures.items()))
    (folder / name / "blocks.txt").write_text(rows)
    (folder / name / "dcc.txt").write_text(ROWS_DCC)
    # the edge bench's three points; `edge` goes to the -40 C one
    for temp in (-40, 27, 125):
        edge_run = folder / name / "edge" / "spec" / "edge" / ("%s_temp_%d_vdd_1.14" % (name, temp))
        edge_run.mkdir(parents=True)
        figures = {"dco_start_margin": "2", "dco_amp_v": "2", "chain_errors": "0"}
        if temp == -40:
            figures |= edge or {}
        (edge_run / "command.log").write_text(
            "".join("%s = %s\n" % item for item in figures.items() if item[1] is not None))
    (folder / name / "edge.txt").write_text(ROWS_EDGE)


def test_known_answer(tmp_path):
    crossing(tmp_path, "slow_cold", blocks={"dco_f_low_ghz": "3.55755", "div1_fmax_ghz": "5"},
             edge={"dco_start_margin": "0.758", "chain_errors": "1"},
             dcc=[{"duty_error_pct": "2.1", "duty_42_pct": "47.9", "miss_42": "1"},
                  {"duty_error_pct": "2.6", "duty_42_pct": "47.4", "miss_42": "1"}])
    text, problems = crossings.summary(str(tmp_path), ["slow_cold"])
    assert problems == []
    assert "| DCO lowest frequency (GHz) | schematic | 3.55755 |" in text
    assert "| first divider's highest frequency (GHz) | schematic | 5 |" in text
    assert "| duty error after trim (%) | schematic | 2.6 |" in text
    assert "| duty after trim, 42 % in (%) | schematic | 47.4 to 47.9 |" in text
    assert "| searches out of reach, 42 % in | schematic | 2 |" in text
    assert "| slow_cold | schematic, dco_bank extracted |" in text
    assert "| dco_band_low | met: 3.5 GHz (at most 3.9) at slow_cold |" in text
    assert "| duty_after_trim | missed: 2.6 % (at most 1.5)" in text
    assert "| jitter_random | not measured: no figure rj_ps |" in text
    assert "| edge: DCO start-up margin at rest | schematic | 0.758 |" in text
    assert "| edge: divider chain errors at 3.45, 4.0, 4.6 GHz | schematic | 1 |" in text
    assert "| edge_divider_chain | met: 0 (at most 0) at slow_cold |" in text


def test_missing_edge_figure_is_listed(tmp_path):
    crossing(tmp_path, "slow_cold", edge={"dco_amp_v": None})
    text, problems = crossings.summary(str(tmp_path), ["slow_cold"])
    assert "| edge: DCO settled amplitude, smallest (V) | schematic | none |" in text
    assert problems == ["slow_cold_temp_-40_vdd_1.14, edge: 1 figures missing; "
                        "no bench error line"]


def test_edge_takes_the_worst_point(tmp_path):
    crossing(tmp_path, "slow_cold", edge={"dco_start_margin": "2.5", "dco_amp_v": "0.7"})
    text, problems = crossings.summary(str(tmp_path), ["slow_cold"])
    assert problems == []
    assert "| edge: DCO start-up margin at rest | schematic | 2 |" in text
    assert "| edge: DCO settled amplitude, smallest (V) | schematic | 0.7 |" in text


def test_edge_without_points_fails(tmp_path):
    crossing(tmp_path, "slow_cold")
    import shutil
    shutil.rmtree(tmp_path / "slow_cold" / "edge" / "spec" / "edge")
    (tmp_path / "slow_cold" / "edge" / "spec" / "edge").mkdir()
    with pytest.raises(crossings.SummaryError, match="no edge point folders"):
        crossings.summary(str(tmp_path), ["slow_cold"])


def test_garbled_figure_fails(tmp_path):
    crossing(tmp_path, "slow_cold", blocks={"dco_f_low_ghz": "3.55x"})
    with pytest.raises(crossings.SummaryError, match="unreadable figure line"):
        crossings.summary(str(tmp_path), ["slow_cold"])
    assert crossings.main([str(tmp_path), "slow_cold"]) == 1


def test_missing_figure_is_listed(tmp_path):
    crossing(tmp_path, "slow_cold", blocks={"cold_lock_us": None})
    log = tmp_path / "slow_cold" / "blocks" / "spec" / "blocks" / "slow_cold" / "command.log"
    log.write_text(log.read_text() + "bench error: dco_b31_f00_p0: no oscillation\n")
    text, problems = crossings.summary(str(tmp_path), ["slow_cold"])
    assert "| cold lock (us) | model | none |" in text
    assert problems == ["slow_cold, blocks: 1 figures missing; "
                        "bench error: dco_b31_f00_p0: no oscillation"]
    assert crossings.main([str(tmp_path), "slow_cold"]) == 1


def test_garbled_row_fails(tmp_path):
    crossing(tmp_path, "slow_cold", rows="row dco_band_low, passed: 3.5 GHz\n")
    with pytest.raises(crossings.SummaryError, match="unreadable row line"):
        crossings.summary(str(tmp_path), ["slow_cold"])
    (tmp_path / "slow_cold" / "blocks.txt").write_text("blocks slow_cold: 1 of 1 runs failed\n")
    with pytest.raises(crossings.SummaryError, match="printed no row"):
        crossings.summary(str(tmp_path), ["slow_cold"])
