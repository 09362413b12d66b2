"""Known-answer tests for the carry DNL of benches/bank.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank  # noqa: E402
import ngrun  # noqa: E402

STEP = 8.0      # fF a band
C0 = 1000.0     # fF at band 0


def linear_bank(extra=None):
    """C(code) of an ideal bank plus a fixed offset (fF) on chosen bits."""
    extra = extra or {}
    return {c: C0 + STEP * c + sum(v for b, v in extra.items() if (c >> b) & 1)
            for c in bank.CODES}


def test_ideal_bank_has_no_dnl():
    dnl, mean = bank.carry_dnl(linear_bank())
    assert mean == pytest.approx(STEP)
    assert bank.worst(dnl) == pytest.approx(0.0, abs=1e-12)


def test_heavy_msb_raises_the_last_carry():
    # bit 5 weighs 32 steps + 1.6 fF: step 31 -> 32 is 9.6 fF, mean (504 + 1.6) / 63
    dnl, mean = bank.carry_dnl(linear_bank({5: 1.6}))
    assert mean == pytest.approx(505.6 / 63)
    assert dnl[5] == pytest.approx(9.6 / (505.6 / 63) - 1)
    assert dnl[5] > 0.19
    assert dnl[4] == pytest.approx(STEP / (505.6 / 63) - 1)


def test_light_bit_lowers_its_carry_and_raises_the_next():
    # bit 3 weighs 0.8 fF less: step 7 -> 8 is 7.2 fF, step 15 -> 16 is 8.8 fF
    dnl, mean = bank.carry_dnl(linear_bank({3: -0.8}))
    assert mean == pytest.approx((504 - 0.8) / 63)
    assert dnl[3] < 0 < dnl[4]
    assert dnl[3] == pytest.approx(7.2 / mean - 1)


@pytest.mark.parametrize("light, heavy, step4", [(2, 4, 9.6), (4, 2, 6.4)])
def test_worst_is_the_largest_magnitude_in_either_order(light, heavy, step4):
    # -1.2 fF on one bit and +0.4 fF on the other, mean (504 - 0.8) / 63.
    # Step 15 -> 16 is 8 + 0.4 + 1.2 = 9.6 fF with the light bit 2, and
    # 8 - 1.2 - 0.4 = 6.4 fF with the light bit 4; both are the worst carry.
    dnl, mean = bank.carry_dnl(linear_bank({light: -1.2, heavy: 0.4}))
    assert mean == pytest.approx(503.2 / 63)
    assert dnl[4] == pytest.approx(step4 / mean - 1)
    assert bank.worst(dnl) == pytest.approx(abs(step4 / mean - 1))
    assert sorted(abs(v) for v in dnl.values())[-2] < 0.16


def test_falling_capacitance_is_refused():
    cap = {c: C0 - STEP * c for c in bank.CODES}
    with pytest.raises(ngrun.BenchError):
        bank.carry_dnl(cap)


def test_missing_code_is_refused():
    cap = linear_bank()
    del cap[31]
    with pytest.raises(ngrun.BenchError):
        bank.carry_dnl(cap)


def test_garbled_figure_is_refused():
    with pytest.raises(ngrun.BenchError):
        ngrun.parse("c_b31 = 1.2.3e")
