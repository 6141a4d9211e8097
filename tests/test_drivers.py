# Driver bench tests

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import drivers  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "drivers"
TYP_LIBERTY = ROOT / "lib" / f"urlac_{bench.TYP}.lib"
HEADER = "Kit cell"

# Our own Liberty comes from the same models and simulator, so it must agree closely
TOLERANCE = 0.05

# The kit's Liberty comes from the kit's own characterisation, whose simulator, netlist, input waveform and
# model release the kit does not state, and its 1 to 23.4 fF load step is coarse. At 0.15 ns and 10 fF it lies 9.2 % (rise)
# and 7.4 % (fall) under this bench. That is the sum of two larger errors of opposite sign. Linear
# interpolation across the load step reads about 14 % low, and at the four table points around 0.15 ns
# and 10 fF the kit's Liberty lies 1 to 14 % over this bench.
KIT_TOLERANCE = 0.12

SITE_WIDTH = 0.48
ROW_HEIGHT = 6.72
KIT_ROW_HEIGHT = 3.78


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    """The bench's record for inv_1 and sg13g2_inv_1, from one run of the command."""
    folder = tmp_path_factory.mktemp("drivers")
    path = folder / "drivers.json"
    print("drivers: running inv_1 and sg13g2_inv_1", flush=True)
    assert drivers.main(["--cells", "inv_1", "--runs", str(folder / "runs")], record=path) == 0
    return json.loads(path.read_text())


def figures(record, cell, kind):
    return record["figures"][cell][kind]


# Second sources at one point

def test_inv_1_delay_matches_liberty(record):
    stated = drivers.stated_delays(TYP_LIBERTY, "inv_1", "Y")
    measured = figures(record, "inv_1", "delay_ns")
    print(f"inv_1 delay: Liberty {stated}, bench {measured}")
    assert not drivers.compare("inv_1 delay", measured, stated, TOLERANCE)


def test_inv_1_capacitance_matches_liberty(record):
    stated = drivers.stated_capacitance(TYP_LIBERTY, "inv_1")
    measured = figures(record, "inv_1", "capacitance_ff")
    print(f"inv_1 A capacitance: Liberty {stated}, bench {measured}")
    assert not drivers.compare("inv_1 A capacitance", measured, stated, TOLERANCE)


def test_kit_inv_1_delay_matches_kit_liberty(record):
    stated = drivers.stated_delays(drivers.kit_path(drivers.KIT_LIBERTY), "sg13g2_inv_1", "Y")
    measured = figures(record, "sg13g2_inv_1", "delay_ns")
    print(f"sg13g2_inv_1 delay: kit Liberty {stated}, bench {measured}")
    assert not drivers.compare("sg13g2_inv_1 delay", measured, stated, KIT_TOLERANCE)


def test_area_matches_sites(record):
    assert figures(record, "inv_1", "area_um2") == pytest.approx(3 * SITE_WIDTH * ROW_HEIGHT, rel=1e-9)
    assert figures(record, "sg13g2_inv_1", "area_um2") == pytest.approx(3 * SITE_WIDTH * KIT_ROW_HEIGHT, rel=1e-9)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_fails(record, factor):
    for kind, stated in (("delay_ns", drivers.stated_delays(TYP_LIBERTY, "inv_1", "Y")),
                         ("capacitance_ff", drivers.stated_capacitance(TYP_LIBERTY, "inv_1"))):
        scaled = {edge: value * factor for edge, value in figures(record, "inv_1", kind).items()}
        assert len(drivers.compare(kind, scaled, stated, TOLERANCE)) == 2
    kit = drivers.stated_delays(drivers.kit_path(drivers.KIT_LIBERTY), "sg13g2_inv_1", "Y")
    scaled = {edge: value * factor for edge, value in figures(record, "sg13g2_inv_1", "delay_ns").items()}
    assert len(drivers.compare("sg13g2_inv_1 delay", scaled, kit, KIT_TOLERANCE)) == 2


def test_interpolation_between_table_points():
    values = np.array([[1.0, 3.0], [5.0, 11.0]])
    assert drivers.interpolate([0.1, 0.2], [0.01, 0.03], values, 0.1, 0.01) == 1.0
    assert drivers.interpolate([0.1, 0.2], [0.01, 0.03], values, 0.15, 0.02) == pytest.approx(5.0)
    with pytest.raises(BenchError, match="outside the load index"):
        drivers.interpolate([0.1, 0.2], [0.01, 0.03], values, 0.15, 0.04)


# Faults that stop the bench with no table

def refused(capsys, result, message):
    out, err = capsys.readouterr()
    print(err)
    assert result == 1
    assert HEADER not in out
    assert message in err


def test_missing_netlist_fails(tmp_path, capsys):
    result = drivers.main(["--cells", "inv_1", "--runs", str(tmp_path / "runs")], netlists=tmp_path, record=tmp_path / "drivers.json")
    refused(capsys, result, "inv_1.spice is missing")
    assert not (tmp_path / "drivers.json").exists()


def test_missing_lef_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(drivers, "LEF", tmp_path)
    result = drivers.main(["--cells", "inv_1", "--runs", str(tmp_path / "runs")], record=tmp_path / "drivers.json")
    refused(capsys, result, "inv_1.lef is missing")


@pytest.mark.parametrize("case, message", [("no_result.log", "the run printed no"),
                                           ("failed_measure.log", "the measure delay_rise failed"),
                                           ("not_a_number.log", "charge_rise is '1.33821l-14', not a number")])
def test_garbled_output_fails(tmp_path, capsys, monkeypatch, case, message):
    output = (CASES / case).read_text()
    monkeypatch.setattr(bench, "simulate", lambda deck, folder: output)
    result = drivers.main(["--cells", "inv_1", "--runs", str(tmp_path / "runs")], record=tmp_path / "drivers.json")
    refused(capsys, result, message)
    assert not (tmp_path / "drivers.json").exists()


@pytest.mark.parametrize("case, message", [("nokit_model.spice", "ngspice failed"),
                                           ("stuck_low.spice", "delay_fall")])
def test_ngspice_fault_fails(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "inv_1.spice")
    result = drivers.main(["--cells", "inv_1", "--runs", str(tmp_path / "runs")], netlists=tmp_path, record=tmp_path / "drivers.json")
    refused(capsys, result, message)


def test_failed_run_leaves_no_record(tmp_path, capsys):
    path = tmp_path / "drivers.json"
    path.write_text("{}\n")
    drivers.main(["--cells", "inv_1", "--runs", str(tmp_path / "runs")], netlists=tmp_path, record=path)
    assert not path.exists()


# Rise and fall kept apart

def test_swapped_delays_fail(record):
    stated = drivers.stated_delays(TYP_LIBERTY, "inv_1", "Y")
    measured = figures(record, "inv_1", "delay_ns")
    swapped = {"rise": measured["fall"], "fall": measured["rise"]}
    faults = drivers.compare("inv_1 delay", swapped, stated, TOLERANCE)
    print(faults)
    assert len(faults) == 2


def test_swapped_charges_fail(record):
    charges = figures(record, "inv_1", "charge_fc")
    drivers.signs("inv_1", charges)
    with pytest.raises(BenchError, match="edges are swapped"):
        drivers.signs("inv_1", {"rise": charges["fall"], "fall": charges["rise"]})
