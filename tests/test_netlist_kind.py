"""The kind a bench prints: schematic, or which cells came extracted."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import roatix_bench as rb  # noqa: E402


def test_schematic_only(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* bbpd\n.subckt bbpd a b\n.ends bbpd\n")
    assert rb.netlist_kind(str(p)) == "schematic"


def test_extracted_cells_named(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* dco_bank, extracted by the project\n* dco_bank\n"
                 ".subckt dco_bank tp tn\n.ends dco_bank\n* bbpd\n.subckt bbpd a b\n"
                 ".ends bbpd\n")
    assert rb.netlist_kind(str(p)) == "schematic, dco_bank extracted"
