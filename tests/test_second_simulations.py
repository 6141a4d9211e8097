# Second simulations of Liberty energy, leakage and max_capacitance

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import internal_energy  # noqa: E402
import leakage  # noqa: E402
import max_capacitance  # noqa: E402
from bench import BenchError  # noqa: E402

TYP_LIBERTY = ROOT / "lib" / f"urlac_{bench.TYP}.lib"
SLOW_LIBERTY = ROOT / "lib" / f"urlac_{bench.SLOW}.lib"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# Internal energy at typ

@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    return internal_energy.check(tmp_path_factory.mktemp("internal_energy"))


def test_energy_matches_liberty(energy):
    _, _, faults = energy
    assert not faults, faults


def test_energy_catches_swapped_edges(energy):
    measured, stated, _ = energy
    swapped = dict(stated, **{"inv_1 rise": stated["inv_1 fall"], "inv_1 fall": stated["inv_1 rise"]})
    faults = internal_energy.compare(swapped, measured)
    print(faults)
    assert len(faults) == 2


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_energy_catches_a_factor_of_two(energy, factor):
    measured, stated, _ = energy
    faults = internal_energy.compare({name: value * factor for name, value in stated.items()}, measured)
    assert len(faults) == 3


# The characteriser once cut this window short, before Y settled at 0.25 pF
def test_heavy_load_rise_energy(tmp_path):
    _, _, faults = internal_energy.check(tmp_path, inverter_point=(4, 4))
    assert not [fault for fault in faults if fault.startswith("inv_1 rise")], faults


@pytest.mark.parametrize("scale, faulty", [(1.099, False), (0.901, False), (1.101, True), (0.899, True)])
def test_energy_relative_bound(scale, faulty):
    measured = {"inv_1 rise": 0.0372, "inv_1 fall": -0.00446, "wplatch rise": 0.1473}
    faults = internal_energy.compare(dict(measured, **{"inv_1 rise": 0.0372 * scale}), measured)
    assert len(faults) == faulty


@pytest.mark.parametrize("offset, faulty", [(0.00099, False), (-0.00099, False), (0.00101, True), (-0.00101, True)])
def test_energy_floor(offset, faulty):
    measured = {"inv_1 rise": 0.0372, "inv_1 fall": -0.00446, "wplatch rise": 0.1473}
    faults = internal_energy.compare(dict(measured, **{"inv_1 fall": -0.00446 + offset}), measured)
    assert len(faults) == faulty


def test_energy_missing_value_fails():
    measured = {"inv_1 rise": 0.0372, "inv_1 fall": -0.00446}
    assert internal_energy.compare({"inv_1 rise": 0.0372}, measured) == ["inv_1 fall energy is missing from Liberty"]
    assert internal_energy.compare(dict(measured, **{"wplatch rise": 0.147}), measured) == ["wplatch rise energy is missing from the measurement"]


def test_energy_table_without_the_arc_fails(tmp_path):
    path = edited(tmp_path, TYP_LIBERTY, 'related_pin : "CLK";\n        rise_power', 'related_pin : "D";\n        rise_power')
    with pytest.raises(BenchError, match="2 internal_power groups related to D"):
        internal_energy.table_point(bench.library(path), "wplatch", "Q", "D", "rise_power", (1, 2))


def test_energy_table_with_a_short_index_fails(tmp_path):
    path = edited(tmp_path, TYP_LIBERTY, 'capacitance;\n    index_1 ("0.05, 0.15, 0.4, 1, 2.5");\n    index_2 ("1, 2, 3, 4, 5");\n  }\n  power_lut_template (energy_5)',
                  'capacitance;\n    index_1 ("0.05, 0.15, 0.4, 1");\n    index_2 ("1, 2, 3, 4, 5");\n  }\n  power_lut_template (energy_5)')
    with pytest.raises(BenchError, match="5 by 5 values for 4 by 5 indices"):
        internal_energy.table_point(bench.library(path), "inv_1", "Y", "A", "rise_power", (1, 2))


def test_energy_table_with_a_garbled_value_fails(tmp_path):
    entry = f"{internal_energy.table_point(bench.library(TYP_LIBERTY), 'inv_1', 'Y', 'A', 'rise_power', (1, 2))[2]:.6g}"
    path = edited(tmp_path, TYP_LIBERTY, entry, entry[:-1] + "e")
    with pytest.raises(BenchError, match="rise_power"):
        internal_energy.table_point(bench.library(path), "inv_1", "Y", "A", "rise_power", (1, 2))


def test_unsettled_energy_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError, match="still draw"):
        internal_energy.energy(time, np.full_like(time, 1e-6), (0.0, 10.0))


# Leakage at slow

@pytest.fixture(scope="module")
def leaks(tmp_path_factory):
    return leakage.check(tmp_path_factory.mktemp("leakage"))


def test_leakage_matches_liberty(leaks):
    _, _, faults = leaks
    assert not faults, faults


def test_leakage_catches_swapped_states(leaks):
    measured, stated, _ = leaks
    swapped = {("inv_1", "!A"): stated["inv_1", "A"], ("inv_1", "A"): stated["inv_1", "!A"],
               ("wplatch", "!CLK&!D&Q"): stated["wplatch", "!CLK&D&Q"], ("wplatch", "!CLK&D&Q"): stated["wplatch", "!CLK&!D&Q"]}
    assert len(leakage.compare(swapped, measured)) == 4


@pytest.mark.parametrize("scale, faulty", [(1.099, False), (0.901, False), (1.101, True), (0.899, True)])
def test_leakage_bound(scale, faulty):
    measured = {("inv_1", "!A"): 20.6, ("inv_1", "A"): 92.1}
    faults = leakage.compare({**measured, ("inv_1", "A"): 92.1 * scale}, measured)
    assert len(faults) == faulty


def test_leakage_missing_value_fails():
    measured = {("inv_1", "!A"): 20.6, ("inv_1", "A"): 92.1}
    assert leakage.compare({("inv_1", "!A"): 20.6}, measured) == ["inv_1 leakage when A is missing from Liberty"]


def test_leakage_missing_state_fails(tmp_path):
    path = edited(tmp_path, SLOW_LIBERTY, 'when : "!CLK&D&Q";', 'when : "!CLK&D&!Q";')
    with pytest.raises(BenchError, match="0 leakage_power groups when !CLK&D&Q"):
        leakage.stated(bench.library(path), leakage.STATES)


def test_leakage_garbled_value_fails(tmp_path):
    line = next(line for line in SLOW_LIBERTY.read_text().splitlines(keepends=True) if line.strip().startswith("value : "))
    path = edited(tmp_path, SLOW_LIBERTY, line, line.replace(".", ".0.", 1))
    with pytest.raises(BenchError, match="not a number"):
        leakage.stated(bench.library(path), leakage.STATES)


def test_leakage_state_that_will_not_hold_fails(tmp_path):
    # An open latch can't keep a 1 against D low, so its output check must refuse the state
    with pytest.raises(BenchError, match="settles with its output"):
        leakage.measure(bench.corner(bench.SLOW), tmp_path, {("wplatch", "CLK&!D&Q"): {"CLK": 1, "D": 0, "Q": 1}})


def test_leakage_without_the_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        leakage.measure(bench.corner(bench.SLOW), tmp_path / "runs", netlists=tmp_path)


# max_capacitance at slow

@pytest.fixture(scope="module")
def slews(tmp_path_factory):
    return max_capacitance.check(tmp_path_factory.mktemp("max_capacitance"))


def test_max_capacitance_gives_max_transition(slews):
    _, faults = slews
    assert not faults, faults


def test_lcbso_4_gives_max_transition_at_max_capacitance(slews):
    at_max, at_double = slews[0]["lcbso_4"]
    print(f"lcbso_4 Y: {at_max:.4g} ns at max_capacitance, {at_double:.4g} ns at twice it")
    assert not max_capacitance.compare(2.5, at_max, at_double)


def test_max_capacitance_is_the_same_at_every_corner():
    found = {name: max_capacitance.stated(bench.library(name))[2] for name in bench.CORNERS}
    print(found)
    assert all(loads == found[bench.SLOW] for loads in found.values())


@pytest.mark.parametrize("at_max, faulty", [(2.5 * 1.099, False), (2.5 * 0.901, False), (2.5 * 1.101, True), (2.5 * 0.899, True)])
def test_max_capacitance_bound(at_max, faulty):
    assert len(max_capacitance.compare(2.5, at_max, 4.8)) == faulty


@pytest.mark.parametrize("at_double, faulty", [(3.76, False), (3.74, True)])
def test_double_load_bound(at_double, faulty):
    assert len(max_capacitance.compare(2.5, 2.5, at_double)) == faulty


def test_max_capacitance_missing_slew_fails():
    assert max_capacitance.compare(2.5, None, 4.8) == ["a slew or the limit is missing"]


@pytest.mark.parametrize("first, second", [(2.4, 2.2), (2.2, 2.4)])
def test_slowest_edge_is_taken(first, second):
    measured = {("wplatch D", "Q rise"): first, ("wplatch CLK Q fall", "Q fall"): second, ("inv_1 A", "Y rise"): 9.0}
    assert max_capacitance.worst(measured, "wplatch") == 2.4


@pytest.mark.parametrize("first, second", [(2.4, 2.2), (2.2, 2.4)])
def test_slowest_lcbso_4_edge_is_taken(first, second):
    measured = {("lcbso_4 CLK", "Y fall"): first, ("lcbso_4 CLK", "Y rise"): second, ("inv_1 A", "Y rise"): 9.0}
    assert max_capacitance.worst(measured, "lcbso_4") == 2.4


def test_no_edge_of_the_cell_fails():
    with pytest.raises(BenchError, match="no output edge of wplatch"):
        max_capacitance.worst({("inv_1 A", "Y rise"): 2.4}, "wplatch")


def test_missing_max_capacitance_fails(tmp_path):
    line = next(line for line in SLOW_LIBERTY.read_text().splitlines(keepends=True) if "max_capacitance" in line)
    path = edited(tmp_path, SLOW_LIBERTY, line, "")
    with pytest.raises(BenchError, match="states no max_capacitance"):
        max_capacitance.stated(bench.library(path))


def test_missing_lcbso_4_max_capacitance_fails(tmp_path):
    text = SLOW_LIBERTY.read_text()
    cell = text.index("cell (lcbso_4)")
    line = next(line for line in text[cell:].splitlines(keepends=True) if "max_capacitance" in line)
    path = tmp_path / "case.lib"
    path.write_text(text[:cell] + text[cell:].replace(line, "", 1))
    with pytest.raises(BenchError, match="pin Y states no max_capacitance"):
        max_capacitance.stated(bench.library(path))


def test_missing_lcbso_4_load_fails(tmp_path):
    loads = {"inv_1": 0.2, "wplatch": 0.05}
    with pytest.raises(BenchError, match="the max loads give no load for lcbso_4"):
        max_capacitance.measure(bench.corner(bench.SLOW), 2.5, {"max": loads}, tmp_path)


def test_missing_lcbso_4_netlist_fails(tmp_path):
    for cell in ("inv_1", "wplatch"):
        (tmp_path / f"{cell}.spice").write_text((bench.EXTRACTED / f"{cell}.spice").read_text())
    loads = {"inv_1": 0.2, "wplatch": 0.05, "lcbso_4": 0.9}
    with pytest.raises(BenchError, match="lcbso_4.spice is missing"):
        max_capacitance.measure(bench.corner(bench.SLOW), 2.5, {"max": loads}, tmp_path / "runs", tmp_path)


def test_edge_that_never_completes_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError, match="never rises through 2.4"):
        bench.transition(time, np.linspace(0, 2.0, 101), 3.0, True)


def test_transition_of_a_straight_ramp():
    time = np.linspace(0, 10e-9, 1001)
    value = np.clip((time - 1e-9) / 5e-9, 0, 1) * 3.0
    assert bench.transition(time, value, 3.0, True) == pytest.approx(3e-9)
    assert bench.transition(time, 3.0 - value, 3.0, False) == pytest.approx(3e-9)


def test_a_result_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="printed charge twice"):
        bench.results("RESULT charge 1e-15\nRESULT charge 2e-15\n", ["charge"])
