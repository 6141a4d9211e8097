# Setup D index tests against the D-pin slews of inv_1 at its bound

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import d_slew  # noqa: E402
from bench import BenchError  # noqa: E402

SLOW_LIBERTY = ROOT / "lib" / f"urlac_{bench.SLOW}.lib"
MEASURED = {"rise": [0.49, 0.50, 0.87], "fall": [0.19, 0.23, 0.61]}


def edited(tmp_path, old, new, count=1):
    text = SLOW_LIBERTY.read_text()
    start = text.index("setup_falling")
    assert old in text[start:]
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, count))
    return path


# Every index value against the extracted cells

def test_each_index_value_is_the_slew_at_d(tmp_path):
    measured, faults = d_slew.check(tmp_path)
    assert not faults, faults
    assert set(measured) == set(bench.CORNERS)


# Comparison, just inside and just past 5 % each way

@pytest.mark.parametrize("scale, faulty", [(1.049, False), (0.951, False), (1.051, True), (0.949, True)])
@pytest.mark.parametrize("edge", d_slew.EDGES)
def test_tolerance(edge, scale, faulty):
    liberty = {key: list(values) for key, values in MEASURED.items()}
    liberty[edge][1] *= scale
    faults = d_slew.compare(liberty, MEASURED)
    assert len(faults) == faulty
    assert all(f"D {edge} at 0.4 ns" in fault for fault in faults)


def test_swapped_edges_fail():
    faults = d_slew.compare({"rise": MEASURED["fall"], "fall": MEASURED["rise"]}, MEASURED)
    assert len(faults) == 6


# Liberty input

def test_index_is_read():
    found = d_slew.stated(SLOW_LIBERTY)
    print(found)
    assert set(found) == {"rise", "fall"} and all(len(values) == 3 for values in found.values())


def test_a_table_without_its_own_index_fails(tmp_path):
    path = tmp_path / "case.lib"
    text = SLOW_LIBERTY.read_text()
    start = text.index("setup_falling")
    path.write_text(text[:start] + re.sub(r'\n\s*index_2 \("[^"]*"\);', "", text[start:], count=1))
    with pytest.raises(BenchError, match="rise_constraint has no index_2 of its own"):
        d_slew.stated(path)


def test_a_short_index_fails(tmp_path):
    found = re.search(r'index_2 \("([^"]*)"\);', SLOW_LIBERTY.read_text()[SLOW_LIBERTY.read_text().index("setup_falling"):])
    shorter = ", ".join(found[1].split(", ")[:2])
    with pytest.raises(BenchError, match="holds 2 slews, not 3"):
        d_slew.stated(edited(tmp_path, found[0], f'index_2 ("{shorter}");'))


def test_a_garbled_index_fails(tmp_path):
    found = re.search(r'index_2 \("([^"]*)"\);', SLOW_LIBERTY.read_text()[SLOW_LIBERTY.read_text().index("setup_falling"):])
    with pytest.raises(BenchError, match="garbled"):
        d_slew.stated(edited(tmp_path, found[0], f'index_2 ("{found[1].replace(",", ";", 1)}");'))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        d_slew.measure(bench.corner(bench.SLOW), tmp_path / "runs", tmp_path)
