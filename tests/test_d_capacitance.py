# wplatch D capacitance tests

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import d_capacitance  # noqa: E402
from bench import BenchError  # noqa: E402

PLANTED = Path(__file__).parent / "cases" / "characterise" / "wplatch_d_closed.lib"
CLOSED = ("closed_q0", "closed_q1")


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """(measured, faults) against the committed Liberty at every corner."""
    runs = tmp_path_factory.mktemp("d_capacitance")
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = pool.map(lambda name: d_capacitance.check(name, runs), bench.CORNERS)
        return dict(zip(bench.CORNERS, outcomes))


def liberty(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def measured(open_rise, open_fall, closed_rise, closed_fall):
    return {("open", "rise"): open_rise, ("open", "fall"): open_fall,
            ("closed_q0", "rise"): closed_rise, ("closed_q0", "fall"): closed_fall}


# Committed Liberty against the extracted cell

@pytest.mark.parametrize("name", bench.CORNERS)
def test_committed_liberty_matches(checked, name):
    _, faults = checked[name]
    assert not faults, faults


def test_open_latch_is_the_worst_state(checked):
    # Check that the open latch dominates, as the characteriser's note on D expects
    found, _ = checked[bench.TYP]
    for edge in d_capacitance.EDGES:
        closed = max(found[state, edge] for state in CLOSED)
        print(f"{edge}: open {found['open', edge]:.5f} pF, closed {closed:.5f} pF")
        assert found["open", edge] > 3 * closed


# Planted Liberty holding the closed-latch values

def test_planted_closed_values_fail(checked):
    found, _ = checked[bench.TYP]
    planted = d_capacitance.stated(PLANTED)
    faults = d_capacitance.compare(planted, found)
    print(faults)
    assert len(faults) == 2
    assert "rise_capacitance" in faults[0] and "fall_capacitance" in faults[1]


def test_planted_values_are_still_the_closed_values(checked):
    found, _ = checked[bench.TYP]
    planted = d_capacitance.stated(PLANTED)
    for edge in d_capacitance.EDGES:
        closed = max(found[state, edge] for state in CLOSED)
        print(f"{edge}: planted {planted[edge]:.5f} pF, closed now {closed:.5f} pF")
        assert bench.within(closed, planted[edge], 0.05)


# Comparison, just inside and just past 5 % each way

@pytest.mark.parametrize("scale, edge", [(1.049, None), (0.951, None), (1.051, "rise"), (0.949, "rise")])
def test_rise_tolerance(scale, edge):
    found = measured(0.018, 0.020, 0.0055, 0.0055)
    faults = d_capacitance.compare({"rise": 0.018 * scale, "fall": 0.020}, found)
    assert len(faults) == (1 if edge else 0)
    assert all("rise_capacitance" in fault for fault in faults)


@pytest.mark.parametrize("scale, edge", [(1.049, None), (0.951, None), (1.051, "fall"), (0.949, "fall")])
def test_fall_tolerance(scale, edge):
    found = measured(0.018, 0.020, 0.0055, 0.0055)
    faults = d_capacitance.compare({"rise": 0.018, "fall": 0.020 * scale}, found)
    assert len(faults) == (1 if edge else 0)
    assert all("fall_capacitance" in fault for fault in faults)


# Worst state, with the larger value in either state

@pytest.mark.parametrize("open_value, closed_value", [(0.02, 0.01), (0.01, 0.02)])
def test_worst_state_is_taken(open_value, closed_value):
    found = measured(open_value, open_value, closed_value, closed_value)
    assert d_capacitance.worst(found) == {"rise": 0.02, "fall": 0.02}
    assert d_capacitance.compare({"rise": 0.02, "fall": 0.02}, found) == []
    assert len(d_capacitance.compare({"rise": 0.01, "fall": 0.01}, found)) == 2


def test_worst_ignores_the_order_of_states():
    found = dict(reversed(list(measured(0.018, 0.020, 0.0055, 0.0056).items())))
    assert d_capacitance.worst(found) == {"rise": 0.018, "fall": 0.020}


# Missing and garbled inputs

def test_missing_liberty_edge_fails():
    faults = d_capacitance.compare({"rise": 0.018}, measured(0.018, 0.020, 0.0055, 0.0055))
    assert faults == ["Liberty states no D fall_capacitance"]


def test_missing_measured_edge_fails():
    found = {("open", "rise"): 0.018, ("closed_q0", "rise"): 0.0055}
    assert d_capacitance.compare({"rise": 0.018, "fall": 0.020}, found) == ["no D fall was measured"]


def test_missing_pin_fails(tmp_path):
    path = liberty(tmp_path, "library (x) {\n  cell (wplatch) {\n    pin (CLK) {\n      capacitance : 0.007;\n    }\n  }\n}\n")
    with pytest.raises(BenchError, match="0 pin D groups"):
        d_capacitance.stated(path)


def test_missing_attribute_fails(tmp_path):
    path = liberty(tmp_path, PLANTED.read_text().replace("      fall_capacitance : 0.00551288;\n", ""))
    with pytest.raises(BenchError, match="states no fall_capacitance"):
        d_capacitance.stated(path)


def test_garbled_value_fails(tmp_path):
    path = liberty(tmp_path, PLANTED.read_text().replace("0.00551288", "0.0055x"))
    with pytest.raises(BenchError, match="not a number"):
        d_capacitance.stated(path)


def test_garbled_file_fails(tmp_path):
    path = liberty(tmp_path, PLANTED.read_text().replace("pin (D) {", "pin (D) {{"))
    with pytest.raises(BenchError, match="unexpected"):
        d_capacitance.stated(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        d_capacitance.stated(tmp_path / "absent.lib")


def test_unsettled_charge_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError, match="has not settled"):
        d_capacitance.charge(time, np.full_like(time, 1e-6), (0.0, 10.0))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        d_capacitance.measure(bench.corner(bench.TYP), tmp_path / "runs", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice can't be run"):
        d_capacitance.measure(bench.corner(bench.TYP), tmp_path / "runs")


def test_bench_reports_a_pass(tmp_path, capsys):
    assert d_capacitance.main(["--corners", bench.TYP, "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "d_capacitance: PASS" in out
