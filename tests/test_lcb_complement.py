# LCB complement clock tests

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lcb_complement  # noqa: E402
import lcb_netlist  # noqa: E402
from bench import BenchError  # noqa: E402

# LCB_NETLIST=cells/lcbso_4.spice runs these tests on the schematic
NETLIST = Path(os.environ.get("LCB_NETLIST", ROOT / "build" / "extracted" / "lcbso_4.spice"))
VDDL = lcb_complement.POINT.vddl


CELLS = ("lcbso_4", "lcbcvsl_4")


def netlist(cell="lcbso_4"):
    path = NETLIST if cell == "lcbso_4" else ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), (f"{path} is missing; signoff extract signoff/urlac.toml {cell} writes it, "
                            "or set LCB_NETLIST=cells/lcbso_4.spice to test lcbso_4's schematic")
    return path


def bench(tmp_path, path, cell="lcbso_4"):
    return lcb_complement.main(["--netlist", str(path), "--cell", cell, "--runs", str(tmp_path / "runs")])


# The cell, and a copy with the VDDL PMOS in the VDDH well of the design review's failing case

@pytest.mark.parametrize("cell", CELLS)
def test_complement_swings_in_every_phase(tmp_path, capsys, cell):
    status = bench(tmp_path, netlist(cell), cell)
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and "complement: PASS" in out
    assert out.count("of VDDL") == 2 * lcb_complement.CYCLES


@pytest.mark.parametrize("name", CELLS)
def test_planted_vddl_pmos_in_the_vddh_well_fails(tmp_path, capsys, name):
    cell = lcb_netlist.read(netlist(name), name)
    moved = [device for device in cell.devices if device.pmos and device.touches("vddl")]
    assert moved and all(device.body.lower() == "vddl" for device in moved), "expected MP1 with its body on VDDL"
    planted = replace(cell, devices=tuple(replace(device, body="VDDH") if device in moved else device for device in cell.devices))
    status = bench(tmp_path, planted.write(tmp_path / f"{name}_planted.spice"), name)
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "complement: FAIL" in out
    assert "clkb does not reach 90 % of VDDL in CLK-low phase 1" in out


def test_missing_netlist_fails(tmp_path, capsys):
    assert bench(tmp_path, tmp_path / "absent.spice") == 1
    assert "absent.spice is missing" in capsys.readouterr().err


def test_failing_ngspice_run_fails(tmp_path, capsys):
    assert bench(tmp_path, Path(__file__).parent / "cases" / "lcb" / "nokit_model.spice") == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_cell_without_a_vddl_node_fails():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbso_4.spice", "lcbso_4")
    without = replace(cell, devices=tuple(device for device in cell.devices if not device.touches("vddl")))
    with pytest.raises(BenchError, match="no inner node"):
        lcb_complement.inner_nodes(without)


# Levels and phase ends, just inside and just past each

RAMP_TIME = np.linspace(0, 10e-9, 1001)


@pytest.mark.parametrize("top, reached", [(0.9 * VDDL + 1e-4, True), (0.9 * VDDL - 1e-4, False)])
def test_reach_level(top, reached):
    wave = np.interp(RAMP_TIME, [0, 5e-9], [0, top])
    past = lcb_complement.first_past(RAMP_TIME, wave, 0.9 * VDDL, True, 0.0, 10e-9)
    assert (past is not None) == reached


@pytest.mark.parametrize("bottom, reached", [(0.1 * VDDL - 1e-4, True), (0.1 * VDDL + 1e-4, False)])
def test_leave_level(bottom, reached):
    wave = np.interp(RAMP_TIME, [0, 5e-9], [VDDL, bottom])
    past = lcb_complement.first_past(RAMP_TIME, wave, 0.1 * VDDL, False, 0.0, 10e-9)
    assert (past is not None) == reached


@pytest.mark.parametrize("stop, reached", [(4.51e-9, True), (4.49e-9, False)])
def test_phase_end(stop, reached):
    # The ramp passes 90 % of VDDL at 4.5 ns
    wave = np.interp(RAMP_TIME, [0, 5e-9], [0, VDDL])
    past = lcb_complement.first_past(RAMP_TIME, wave, 0.9 * VDDL, True, 0.0, stop)
    assert (past is not None) == reached
    if reached:
        assert abs(past - 4.5e-9) < 1e-12


def test_node_already_past_counts_from_the_edge():
    wave = np.full_like(RAMP_TIME, 0.01)
    assert lcb_complement.first_past(RAMP_TIME, wave, 0.1 * VDDL, False, 2e-9, 10e-9) == 0.0


# Judgement and the worst phase

def test_judge_names_each_missed_phase():
    found = {("clkb", "low", 1): (0.8, 1.0), ("clkb", "high", 1): (None, 0.2), ("clkb", "low", 2): (None, 0.5)}
    faults = lcb_complement.judge(found, lcb_complement.POINT)
    print(faults)
    assert len(faults) == 2
    assert "fall under 10 % of VDDL in CLK-high phase 1" in faults[0] and "CLK-low phase 2" in faults[1]


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_worst_takes_the_longest(first, second):
    found = {("clkb", "low", 1): (first, 1.0), ("clkb", "low", 2): (second, 1.0), ("clkb", "high", 1): (0.9, 0.0)}
    assert lcb_complement.worst(found, "low") == 0.7


@pytest.mark.parametrize("first, second", [(None, 0.7), (0.7, None)])
def test_worst_is_none_where_a_phase_missed(first, second):
    found = {("clkb", "low", 1): (first, 1.0), ("clkb", "low", 2): (second, 1.0)}
    assert lcb_complement.worst(found, "low") is None


def test_clock_with_a_missing_edge_fails():
    time = np.linspace(0, 21e-9, 2101)
    clk = np.where(time < 6e-9, VDDL, 0.0)
    with pytest.raises(BenchError, match="crossed 50 % of VDDL 1 times"):
        lcb_complement.phases(time, clk, lcb_complement.POINT, 21.0)
