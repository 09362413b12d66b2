"""Known-answer tests for layout/merge_extracted.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_extracted as me  # noqa: E402

NETLIST = """\
* tiny, extracted by Magic
.subckt tiny a b g vss
X0 a g b vss sg13_lv_nmos w=5u l=0.13u ad=0.95p
X1 b g a vss sg13_lv_nmos w=5u l=0.13u ad=0.95p
X2 a g b vss sg13_lv_nmos w=5u l=0.13u ad=0.95p
X3 a g b vss sg13_lv_nmos w=2u l=0.13u ad=0.95p
X4 a b cap_cmim l=5.35u w=5.35u m=2
X5 a b cap_cmim l=5.35u w=5.35u
Cw0 a b 1e-15
Cw1 a g 3e-16
Cw2 b a 2.5f
Rfloat0 g 0 1e15
.ends tiny
"""


def lines(text):
    return text.splitlines()


def test_parallel_devices_merge_and_caps_sum():
    merged, (before, after) = me.merge(NETLIST)
    out = lines(merged)
    assert (before, after) == (6, 4)
    assert out[0] == "* tiny, extracted by Magic"
    assert out[1] == ".subckt tiny a b g vss"
    assert out[-1] == ".ends tiny"
    assert "X0 a g b vss sg13_lv_nmos w=5u l=0.13u ad=0.95p m=2" in out
    # drain and source swapped is a different instance
    assert "X1 b g a vss sg13_lv_nmos w=5u l=0.13u ad=0.95p m=1" in out
    assert "X3 a g b vss sg13_lv_nmos w=2u l=0.13u ad=0.95p m=1" in out
    assert "X4 a b cap_cmim l=5.35u w=5.35u m=3" in out
    caps = {l.split()[0]: float(l.split()[3]) for l in out if l.startswith("C")}
    assert caps == {"Cw0": pytest.approx(3.5e-15, rel=1e-9), "Cw1": pytest.approx(3e-16, rel=1e-9)}
    assert "Rfloat0 g 0 1e15" in out


def test_merge_keeps_the_order_of_first_appearance():
    merged, _ = me.merge(NETLIST)
    names = [l.split()[0] for l in lines(merged)[2:-1]]
    assert names == ["X0", "X1", "X3", "X4", "Cw0", "Cw1", "Rfloat0"]


def test_spice_numbers():
    assert me.number("2.5f") == pytest.approx(2.5e-15)
    assert me.number("3meg") == pytest.approx(3e6)
    assert me.number("1m") == pytest.approx(1e-3)
    assert me.number("4.5e-16") == pytest.approx(4.5e-16)
    with pytest.raises(me.NetlistError):
        me.number("4.5x")


@pytest.mark.parametrize("bad", [
    "Cw3 a b",                                  # no value
    "Cw3 a b 1e-15 extra",
    "Cw3 a b lots",
    "L0 a b 1n",                                # element it does not know
    "X9 a g b vss sg13_lv_nmos w=5u m=1.5",
    "X9 a g b vss sg13_lv_nmos w=5u 2u",        # net after parameters
    ".include other.spice",
])
def test_garbled_line_fails(bad):
    text = NETLIST.replace("Rfloat0 g 0 1e15", bad)
    with pytest.raises(me.NetlistError):
        me.merge(text)


def test_unclosed_or_second_subckt_fails():
    with pytest.raises(me.NetlistError):
        me.merge(NETLIST.replace(".ends tiny\n", ""))
    with pytest.raises(me.NetlistError):
        me.merge(NETLIST + ".subckt other a\n.ends other\n")


def test_missing_file_fails(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert me.main(["merge_extracted.py", str(tmp_path / "none.spice"), str(out)]) == 1
    assert not out.exists()
    assert "none.spice" in capsys.readouterr().err


def test_main_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "tiny.spice"
    source.write_text(NETLIST)
    out = tmp_path / "merged.spice"
    assert me.main(["merge_extracted.py", str(source), str(out)]) == 0
    assert out.read_text() == me.merge(NETLIST)[0]
