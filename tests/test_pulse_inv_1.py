# wplatch minimum pulse tests with inv_1 on D

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import pulse_inv_1  # noqa: E402

TYP_LIBERTY = ROOT / "lib" / f"urlac_{bench.TYP}.lib"


# The extracted cells against the committed typical Liberty

def test_typical_pulse_matches_liberty(tmp_path):
    measured, faults = pulse_inv_1.check(tmp_path)
    assert not faults, faults
    assert measured[0] != measured[1]


# Comparison, taking the longer of the two writes

@pytest.mark.parametrize("stated, faulty", [(1.0499, False), (0.9501, False), (1.0501, True), (0.9499, True)])
def test_liberty_within_five_percent_of_the_longer_write(stated, faulty):
    for measured in ({1: 1.0, 0: 0.6}, {1: 0.6, 0: 1.0}):
        assert bool(pulse_inv_1.compare(stated, measured)) == faulty


def test_the_shorter_write_alone_fails():
    assert pulse_inv_1.compare(0.6, {1: 1.0, 0: 0.6})


def test_missing_values_fail():
    assert pulse_inv_1.compare(None, {1: 1.0, 0: 0.6})
    assert pulse_inv_1.compare(1.0, {1: 1.0})


def test_a_library_without_a_pulse_table_fails(tmp_path):
    text = TYP_LIBERTY.read_text().replace("timing_type : min_pulse_width;", "timing_type : min_pulse_width_low;")
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="0 min_pulse_width timing groups"):
        pulse_inv_1.stated(path)
