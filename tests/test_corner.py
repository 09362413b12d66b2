"""The corner a bench runs at: its Liberty corner comes from the process."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402
import roatix_bench as rb  # noqa: E402


def corner(monkeypatch, tmp_path, name, process):
    cells = tmp_path / "cells.spice"
    cells.write_text("* bbpd\n.subckt bbpd a b\n.ends bbpd\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": "1.14",
           "SIGNOFF_TEMP": "-40", "SIGNOFF_PROCESS": process}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    return rb.Corner()


@pytest.mark.parametrize("name, process, liberty", [
    ("slow_cold", "ss", "slow"), ("fast_hot", "ff", "fast"), ("tt_pas_slow", "tt", "tt"),
    ("slow", "ss", "slow"), ("fast", "ff", "fast")])
def test_liberty_follows_the_process_not_the_name(monkeypatch, tmp_path, name, process, liberty):
    c = corner(monkeypatch, tmp_path, name, process)
    assert c.name == name
    assert c.liberty == liberty


@pytest.mark.parametrize("process", ["sf", "", "nokit"])
def test_a_process_without_liberty_fails(monkeypatch, tmp_path, process):
    c = corner(monkeypatch, tmp_path, "odd", process)
    with pytest.raises(ngrun.BenchError):
        c.liberty
