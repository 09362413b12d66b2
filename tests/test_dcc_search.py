"""The RTL duty-trim search (tb/dcc_search.py: dcc_trim in Icarus) on decision tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import dcc_search  # noqa: E402


def flip_table(l0, l1):
    """Settled decisions with the flip codes l0 (chop 0) and l1 (chop 1): the highest
    code that reads below 50 % (chop 0: dec 0; chop 1: dec 1)."""
    tab = {}
    for s in dcc_search.CODES:
        tab[(0, s)] = int(s > l0)
        tab[(1, s)] = int(s <= l1)
    return tab


@pytest.mark.parametrize("l0, l1, trim", [
    (20, 22, 21),     # switch points 20.5 and 22.5: a tie at 21.5, the lower code
    (-5, 2, -1),      # doc/registers.md's example, sent as 1000001
    (-40, -46, -43),
])
def test_known_flips(tmp_path, l0, l1, trim):
    got = dcc_search.search(flip_table(l0, l1), tmp_path)
    assert got["flip0"] == l0
    assert got["flip1"] == l1
    assert got["trim_signed"] == trim
    assert got["trim"] == ((64 | -trim) if trim < 0 else trim)
    assert got["miss"] == 0
    # seven binary trials, then chop 1 from l0 to the first code past l1
    assert got["trials"] == 7 + (l1 - l0 + 2 if l1 >= l0 else l0 - l1 + 1)
    assert got["calib_ns"] == 8.0 * got["calib_cycles"]


def test_sign_magnitude_of_minus_one(tmp_path):
    got = dcc_search.search(flip_table(-5, 2), tmp_path)
    assert format(got["trim"], "07b") == "1000001"


def test_step_search_reaches_32_codes(tmp_path):
    got = dcc_search.search(flip_table(0, 30), tmp_path)
    assert got["miss"] == 0
    assert got["flip1"] == 30


def test_step_search_out_of_reach_flags_miss(tmp_path):
    got = dcc_search.search(flip_table(0, 40), tmp_path)
    assert got["miss"] == 1
    assert got["flip1"] == 32


def test_bad_tables_raise(tmp_path):
    tab = flip_table(20, 22)
    short = dict(tab)
    del short[(1, 5)]
    with pytest.raises(dcc_search.DccSearchError):
        dcc_search.search(short, tmp_path)
    bad = dict(tab)
    bad[(0, 3)] = 2
    with pytest.raises(dcc_search.DccSearchError):
        dcc_search.search(bad, tmp_path)


@pytest.mark.parametrize("text", [
    "",                                   # empty
    "0 1 1\n",                            # short
    "0 x 1\n",                            # garbled
])
def test_bad_files_fail_in_the_bench(tmp_path, text):
    whole = "".join("%d %d %d\n" % (c, s, int(s > 20) if c == 0 else int(s <= 22))
                    for c in (0, 1) for s in dcc_search.CODES)
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(dcc_search.DccSearchError):
        dcc_search.run_file(path, tmp_path)
    # the same whole table with one line garbled, or one repeated
    lines = whole.splitlines(keepends=True)
    for broken in (lines[:40] + ["0 -23 1 7\n"] + lines[41:], lines + lines[:1],
                   lines[:100] + ["1 5 1.0\n"] + lines[101:]):
        path.write_text("".join(broken))
        with pytest.raises(dcc_search.DccSearchError):
            dcc_search.run_file(path, tmp_path)
    path.write_text(whole)
    assert dcc_search.run_file(path, tmp_path)["trim_signed"] == 21


def test_time_out_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("".join("%d %d %d\n" % (c, s, 1) for c in (0, 1) for s in dcc_search.CODES))
    with pytest.raises(dcc_search.DccSearchError):
        dcc_search.run_file(path, tmp_path, timeout_cycles=20)


def test_parse_is_strict():
    good = ("trim = 0010101\ntrim_signed = 21\nflip0 = 20\nflip1 = 22\nmiss = 0\n"
            "trials = 10\ncalib_cycles = 44\ncalib_ns = 352.0\ndcc_search: done\n")
    assert dcc_search.parse(good)["trim_signed"] == 21
    for bad in (good.replace("trials = 10\n", ""), good.replace("flip1 = 22", "flip1 = x"),
                good.replace("dcc_search: done\n", ""), good + "trials = 11\n",
                good.replace("trim_signed = 21", "trim_signed = -21")):
        with pytest.raises(dcc_search.DccSearchError):
            dcc_search.parse(bad)
