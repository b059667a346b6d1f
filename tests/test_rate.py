"""Bit rate tests"""

import re
from pathlib import Path

import pytest

from benches import make_tap_headroom
from leodub import ami, block_runs, clocks, lane, logic, model, plots, rank, rate

ROOT = Path(__file__).resolve().parent.parent


def test_unit_interval_is_the_bit_period():
    print("checking that the unit interval is one bit at 10 Gb/s and the Nyquist frequency half the rate")
    assert rate.UNIT == pytest.approx(100e-12, rel=1e-12)
    assert rate.NYQUIST_HZ == pytest.approx(5e9, rel=1e-12)
    assert rate.UNIT * rate.BIT_RATE == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("module", [ami, block_runs, clocks, lane, logic, model, plots, rank])
def test_every_module_takes_the_one_unit_interval(module):
    print(f"checking that {module.__name__} takes its unit interval from the rate module")
    assert module.UNIT is rate.UNIT
    assert clocks.SLOT == 8 * rate.UNIT
    assert make_tap_headroom.UNIT_PS == pytest.approx(1e12 * rate.UNIT, rel=1e-12)


def test_no_module_writes_its_own_unit_interval():
    print("checking that no Python file sets a unit interval of its own")
    pattern = re.compile(r"^\s*UNIT(_PS)?\s*=\s*[\d.]+(e-?\d+)?\s*$", re.M)
    found = [str(path.relative_to(ROOT)) for folder in ("leodub", "benches")
             for path in sorted((ROOT / folder).glob("*.py")) if pattern.search(path.read_text())]
    assert found == []
