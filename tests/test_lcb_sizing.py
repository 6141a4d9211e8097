# Clock buffer sizing tests

import copy
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from urlac import lcb_sizing, sizing
from urlac.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sizing" / "lcbso_4"
SEARCH = yaml.safe_load(sizing.SEARCH.read_text())
TOPOLOGY = sizing.read_schematic(ROOT / "cells" / "lcbso_4.spice")
CIRCUIT = lcb_sizing.circuit(TOPOLOGY)
CVSL_CIRCUIT = lcb_sizing.circuit(sizing.read_schematic(ROOT / "cells" / "lcbcvsl_4.spice"))
CIRCUITS = {"lcbso_4": CIRCUIT, "lcbcvsl_4": CVSL_CIRCUIT}


def write(tmp_path, search):
    path = tmp_path / "search.yaml"
    path.write_text(yaml.safe_dump(search, sort_keys=False))
    return path


def cases(name):
    return yaml.safe_load((CASES / name).read_text())["cases"]


# Search file

def test_committed_search_loads():
    search = lcb_sizing.load_search()
    assert set(search["devices"]) == set(TOPOLOGY)
    assert list(search["points"]) == ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C", "sf_m40C", "ss_m40C"]
    assert search["points"]["ss_m40C"] == {"process": "ss", "temp": -40.0, "vddh": 3.795, "vddl": 1.02}
    assert search["points"]["slow_1p08V_3p00V_125C"] == {"process": "ss", "temp": 125.0, "vddh": 3.0, "vddl": 1.08}
    assert search["objective"] == {"points": ["slow_1p08V_3p00V_125C", "ss_m40C"], "rise_to": 0.8, "fall_to": 0.2}
    assert search["clk_capacitance"] == {"corner": "typ_1p20V_3p30V_25C", "most_ff": 110.0}


def test_both_buffers_share_the_objective_points_load_and_clk_limit():
    # The two buffers differ only in their circuit and in their search bounds
    split, conventional = lcb_sizing.load_search(), lcb_sizing.load_search(buffer="lcbcvsl_4")
    for key in ("load_pf", "clk_edge_ns", "points", "cold_points", "objective", "drive", "clk_capacitance", "cvsl", "agreement",
                "full_swing", "model", "transient"):
        assert split[key] == conventional[key], key
    assert (split["cell"], conventional["cell"]) == ("lcbso_4", "lcbcvsl_4")


def test_an_unknown_buffer_is_refused():
    with pytest.raises(SizingError, match="nokit_4 is none of the clock buffers lcbso_4, lcbcvsl_4"):
        lcb_sizing.load_search(buffer="nokit_4")


@pytest.mark.parametrize("change, says", [
    (lambda s: s.pop("lcbcvsl_4"), "lcbcvsl_4 is missing"),
    (lambda s: s["lcbcvsl_4"]["devices"]["MN4"].update(w=3.2, most_fingers=2), "lcbcvsl_4.devices.MN4 is set by the drive"),
])
def test_conventional_search_refusals(tmp_path, change, says):
    search = copy.deepcopy(SEARCH)
    change(search)
    with pytest.raises(SizingError) as caught:
        lcb_sizing.load_search(write(tmp_path, search), "lcbcvsl_4")
    assert says in str(caught.value), caught.value


@pytest.mark.parametrize("change, says", [
    (lambda s: s.pop("lcbso_4"), "lcbso_4 is missing"),
    (lambda s: s["lcbso_4"].pop("load_pf"), "lcbso_4.load_pf is missing"),
    (lambda s: s["lcbso_4"].update(load_pf="heavy"), "lcbso_4.load_pf is 'heavy', not a number"),
    (lambda s: s["lcbso_4"].update(load_pf=0), "lcbso_4.load_pf is 0, not above 0"),
    (lambda s: s["lcbso_4"]["clk_capacitance"].pop("most_ff"), "lcbso_4.clk_capacitance.most_ff is missing"),
    (lambda s: s["lcbso_4"].update(objective="slow_nokit"), "lcbso_4.objective is missing or not a table"),
    (lambda s: s["lcbso_4"]["objective"].update(points=["slow_nokit"]), "lcbso_4.objective.points is ['slow_nokit'], not a list drawn from"),
    (lambda s: s["lcbso_4"]["objective"].update(points=[]), "lcbso_4.objective.points is [], not a list drawn from"),
    (lambda s: s["lcbso_4"]["objective"].pop("fall_to"), "lcbso_4.objective.fall_to is missing"),
    (lambda s: s["lcbso_4"]["objective"].update(rise_to="high"), "lcbso_4.objective.rise_to is 'high', not a number"),
    (lambda s: s["lcbso_4"]["objective"].update(rise_to=1.0), "lcbso_4.objective.rise_to is 1, not a share of VDDH between 0 and 1"),
    (lambda s: s["lcbso_4"]["objective"].update(fall_to=0), "lcbso_4.objective.fall_to is 0, not a share of VDDH between 0 and 1"),
    (lambda s: s["lcbso_4"].update(corners=["typ_1p20V_3p30V_25C", "nokit_corner"]), "corner nokit_corner is not in"),
    (lambda s: s["lcbso_4"].update(cold_points=["ss_m60C"]), "lcbso_4.cold_points is ['ss_m60C'], not a list drawn from"),
    (lambda s: s["lcbso_4"]["cvsl"].update(pairs=[["MN2"]]), "not a list of [NMOS, PMOS] pairs"),
    (lambda s: s["lcbso_4"]["cvsl"].update(least_ratio="two"), "lcbso_4.cvsl.least_ratio is 'two', not a number"),
    (lambda s: s["lcbso_4"]["agreement"].pop("tolerance"), "lcbso_4.agreement.tolerance is missing"),
    (lambda s: s["lcbso_4"]["drive"].update(reference="inv_9"), "no schematic in cells/"),
    (lambda s: s["lcbso_4"]["devices"]["MN4"].update(w=40, most_fingers=25), "lcbso_4.devices.MN4 is set by the drive, so it takes no w"),
    (lambda s: s["lcbso_4"]["devices"]["MN2"].pop("w"), "lcbso_4.devices.MN2.w is missing"),
    (lambda s: s["lcbso_4"]["devices"]["MN2"].update(most_fingers=2.5), "most_fingers is 2.5, not a whole number"),
    (lambda s: s["lcbso_4"]["devices"]["MP2"].update(l_range=[0.4, 2.5]), "reaches past the calibrated PMOS lengths"),
    (lambda s: s["lcbso_4"]["devices"]["MP2"].update(l=3.0), "lies outside its l_range"),
    (lambda s: s["lcbso_4"]["model"].update(grid_steps=42), "not a multiple of 4"),
    (lambda s: s["lcbso_4"]["model"].pop("snap_margin"), "lcbso_4.model.snap_margin is missing"),
    (lambda s: s["lcbso_4"]["model"].update(pmos_lengths=[0.4, 2.0, 1.0]), "does not rise"),
    (lambda s: s["wplatch"].pop("cold_points"), "wplatch.cold_points is missing"),
])
def test_search_refusals(tmp_path, change, says):
    search = copy.deepcopy(SEARCH)
    change(search)
    with pytest.raises(SizingError) as caught:
        lcb_sizing.load_search(write(tmp_path, search))
    assert says in str(caught.value), caught.value


def test_far_thresholds_just_inside_load(tmp_path):
    search = copy.deepcopy(SEARCH)
    search["lcbso_4"]["objective"].update(rise_to=0.999, fall_to=0.001)
    loaded = lcb_sizing.load_search(write(tmp_path, search))["objective"]
    assert (loaded["rise_to"], loaded["fall_to"]) == (0.999, 0.001)


def test_missing_and_garbled_search(tmp_path):
    with pytest.raises(SizingError, match="can't be read"):
        lcb_sizing.load_search(tmp_path / "absent.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("lcbso_4: {load_pf: [\n")
    with pytest.raises(SizingError, match="garbled YAML"):
        lcb_sizing.load_search(garbled)


# Schematic

def test_schematic_nodes_and_groups():
    assert CIRCUIT["nodes"] == ["CLKB", "X", "XB", "Y"]
    assert CIRCUIT["level"] == {"CLK": "vddl", "CLKB": "vddl", "X": "vddh", "XB": "vddh", "Y": "vddh"}
    groups = {name: device["current"] for name, device in CIRCUIT["devices"].items()}
    assert groups == {"MN1": "nmos_vddl", "MP1": "pmos_vddl", "MN2": "nmos_vddl", "MN3": "nmos_vddl",
                      "MP2": "pmos_vddh", "MP3": "pmos_vddh", "MN4": "nmos_vddl", "MP4": "pmos_vddh"}


def test_the_cell_inverts():
    assert lcb_sizing.logic(CIRCUIT, 1) == {"CLKB": 0, "X": 0, "XB": 1, "Y": 0}
    assert lcb_sizing.logic(CIRCUIT, 0) == {"CLKB": 1, "X": 1, "XB": 0, "Y": 1}


def test_pmos_in_the_wrong_well_is_refused():
    topology = copy.deepcopy(TOPOLOGY)
    topology["MP1"][1][3] = "VDDH"
    with pytest.raises(SizingError, match="MP1 is a PMOS with its body on VDDH and its gate swinging to VDDL"):
        lcb_sizing.circuit(topology)


def test_conventional_nodes_and_groups():
    # The output inverter hangs on XB, so both its devices see VDDH on their gates
    assert CVSL_CIRCUIT["nodes"] == ["CLKB", "X", "XB", "Y"]
    groups = {name: device["current"] for name, device in CVSL_CIRCUIT["devices"].items()}
    assert groups == {"MN1": "nmos_vddl", "MP1": "pmos_vddl", "MN2": "nmos_vddl", "MN3": "nmos_vddl",
                      "MP2": "pmos_vddh", "MP3": "pmos_vddh", "MN4": "nmos_vddh", "MP4": "pmos_vddh"}


def test_the_conventional_cell_inverts_as_lcbso_4_does():
    for clock in (0, 1):
        assert lcb_sizing.logic(CVSL_CIRCUIT, clock) == lcb_sizing.logic(CIRCUIT, clock)


@pytest.mark.parametrize("cell", lcb_sizing.CELLS)
def test_committed_sizing_matches_the_schematic(cell):
    committed = sizing.devices(sizing.SIZING, cell)
    drawn = lcb_sizing.sizes_of(ROOT / "cells" / f"{cell}.spice")
    assert set(drawn) == set(committed)
    for name, size in drawn.items():
        assert size["w"] == pytest.approx(committed[name]["w"]), name
        assert size["l"] == pytest.approx(committed[name]["l"]), name
        assert size["fingers"] == committed[name]["fingers"], name


@pytest.mark.parametrize("cell", lcb_sizing.CELLS)
def test_committed_sizing_holds_the_row_limits(rules, cell):
    search = lcb_sizing.load_search(buffer=cell)
    assert lcb_sizing.limit_faults(sizing.devices(sizing.SIZING, cell), search, CIRCUITS[cell], rules) == []


@pytest.mark.parametrize("cell", lcb_sizing.CELLS)
def test_committed_model_and_ngspice_agree(cell):
    # The sizing refuses a run past the tolerance, and the committed record holds what it accepted
    committed = yaml.safe_load(sizing.SIZING.read_text())[cell]
    search = lcb_sizing.load_search(buffer=cell)
    for point in search["agreement"]["points"]:
        ratios = committed["delay_ps"][point]["ratio"]
        print(f"{cell} at {point}: model over ngspice {ratios}")
        assert all(abs(ratio - 1) <= search["agreement"]["tolerance"] for ratio in ratios)


def test_conventional_drive_holds_four_times_inv_1_at_vddh():
    committed = yaml.safe_load(sizing.SIZING.read_text())["lcbcvsl_4"]["drive_ua"]
    split = yaml.safe_load(sizing.SIZING.read_text())["lcbso_4"]["drive_ua"]
    assert committed["MP4"] == split["MP4"]
    assert committed["MN4"]["wanted"] == split["MN4"]["wanted"] and committed["MN4"]["carried"] >= committed["MN4"]["wanted"]


def test_sizing_of_another_cell_is_read_with_its_name(tmp_path):
    garbled = tmp_path / "sizing.yaml"
    garbled.write_text("lcbso_4:\n  devices:\n    MN1: {w: wide, l: 0.45}\n")
    with pytest.raises(SizingError, match="lcbso_4.devices.MN1.w is 'wide', not a number"):
        sizing.devices(garbled, "lcbso_4")
    with pytest.raises(SizingError, match="wplatch is missing"):
        sizing.devices(garbled)


# Row limits, each just inside and just past

@pytest.mark.parametrize("device, size, fault", [
    ("MN2", {"w": 3.2, "l": 0.45, "fingers": 2}, None),
    ("MN2", {"w": 3.21, "l": 0.45, "fingers": 2}, "wider than its row's 1.6 um"),
    ("MN2", {"w": 6.4, "l": 0.45, "fingers": 4}, None),
    ("MN2", {"w": 8.0, "l": 0.45, "fingers": 5}, "5 fingers, more than 4"),
    ("MP1", {"w": 0.6, "l": 0.4, "fingers": 1}, None),
    ("MP1", {"w": 0.605, "l": 0.4, "fingers": 1}, "wider than its row's 0.6 um"),
    ("MP1", {"w": 9.6, "l": 0.4, "fingers": 16}, None),
    ("MP1", {"w": 10.2, "l": 0.4, "fingers": 17}, "17 fingers, more than 16"),
    ("MP2", {"w": 0.6, "l": 1.0, "fingers": 2}, "2 fingers, more than 1"),
    ("MP3", {"w": 3.0, "l": 2.0, "fingers": 2}, "2 fingers, more than 1"),
    ("MP3", {"w": 1.5, "l": 2.0, "fingers": 1}, None),
    ("MP3", {"w": 1.505, "l": 2.0, "fingers": 1}, "wider than its row's 1.5 um"),
    ("MP3", {"w": 0.3, "l": 2.005, "fingers": 1}, "outside 0.4 to 2 um"),
    ("MP2", {"w": 0.3, "l": 0.395, "fingers": 1}, "outside 0.4 to 2 um"),
    ("MN1", {"w": 0.3, "l": 0.45, "fingers": 1}, None),
    ("MN1", {"w": 0.295, "l": 0.45, "fingers": 1}, "under the contacted finger width of 0.3 um"),
    ("MN1", {"w": 0.3025, "l": 0.45, "fingers": 1}, "off the 0.005 um grid"),
    ("MP4", {"w": 6.0, "l": 0.45, "fingers": 4}, "outside 0.4 to 0.4 um"),
])
def test_limit_faults(rules, device, size, fault):
    found = lcb_sizing.limit_faults({device: size}, lcb_sizing.load_search(), CIRCUIT, rules)
    if fault is None:
        assert found == []
    else:
        assert found and fault in found[0], found


# Drive

@pytest.mark.parametrize("width, fingers", [(40.0, 25), (39.99, 25), (40.0001, 26), (0.1, 1), (1.6, 1), (1.6001, 2)])
def test_whole_fingers(width, fingers):
    assert lcb_sizing.whole_fingers(width, 1.6, 0.45) == {"w": round(fingers * 1.6, 6), "l": 0.45, "fingers": fingers}


def flat_calibration(currents, lengths, steps=4):
    """A calibration whose grids hold one current per um each, at every bias."""
    grids = {name: np.full((steps + 2, steps + 2), currents[name]) for name in ("nmos_vddl", "nmos_vddh", "pmos_vddl")}
    grids |= {f"pmos_vddh_{index}": np.full((steps + 2, steps + 2), currents["pmos_vddh"] * lengths[0] / length)
              for index, length in enumerate(lengths)}
    return {"grids": grids, "lengths": lengths, "shortest": {"nmos": 0.45, "pmos": 0.4}, "steps": steps, "last": steps + 1}


@pytest.mark.parametrize("case", cases("drive.yaml"), ids=lambda case: case["name"])
def test_drive(rules, case):
    search = lcb_sizing.load_search()
    search["drive"]["strength"] = case["strength"]
    calibration = flat_calibration({"pmos_vddl": 9.2, **case}, search["model"]["pmos_lengths"])
    sizes, figures = lcb_sizing.drive(search, CIRCUIT, calibration, lcb_sizing.bands(CIRCUIT, rules))
    assert sizes["MN4"]["fingers"] == case["MN4"] and sizes["MP4"]["fingers"] == case["MP4"], sizes
    assert sizes["MN4"]["w"] == pytest.approx(case["MN4"] * 1.6) and sizes["MP4"]["w"] == pytest.approx(case["MP4"] * 1.5)
    assert figures["MN4"]["wanted"] == pytest.approx(case["strength"] * 0.75 * case["nmos_vddh"])
    assert figures["MN4"]["carried"] >= figures["MN4"]["wanted"] - 1e-9
    assert figures["MP4"]["carried"] >= figures["MP4"]["wanted"] - 1e-9


# Agreement of the model with ngspice

@pytest.mark.parametrize("case", cases("agreement.yaml"), ids=lambda case: case["name"])
def test_agreement(case):
    measured = {point: {"rise": 1.0, "fall": 1.0} for point in ("typ", "cold")}
    model = copy.deepcopy(measured)
    for point, edges in case["model"].items():
        model[point].update(edges)
    faults = lcb_sizing.agreement_faults(model, measured, 0.15)
    assert [named(fault) for fault in faults] == case["misses"], faults


def named(fault):
    """'typ rise' from 'the rise delay at typ is ...'."""
    words = fault.split()
    return f"{words[4]} {words[1]}"


def test_agreement_in_both_point_orders():
    measured = {"typ": {"rise": 1.0, "fall": 1.0}, "cold": {"rise": 1.0, "fall": 1.0}}
    model = {"typ": {"rise": 1.2, "fall": 1.0}, "cold": {"rise": 1.0, "fall": 0.7}}
    forward = lcb_sizing.agreement_faults(model, measured, 0.15)
    backward = lcb_sizing.agreement_faults(dict(reversed(model.items())), dict(reversed(measured.items())), 0.15)
    assert forward == backward and "fall delay at cold" in forward[0] and "ratio of 0.700" in forward[0]


def test_far_agreement_is_named_apart():
    faults = lcb_sizing.agreement_faults({"slow": {"rise": 1.0, "fall": 0.8}}, {"slow": {"rise": 1.0, "fall": 1.0}}, 0.15,
                                         "far-threshold time")
    assert faults == ["the fall far-threshold time at slow is 800 ps in the model and 1000 ps in ngspice, a ratio of 0.800"]


# The latest far-threshold time

def arrays(*values):
    return tuple(np.array(value, dtype=float) for value in values)


@pytest.mark.parametrize("times, latest", [
    ({"slow": arrays([0.9, 0.5], [0.4, 0.6]), "cold": arrays([0.3, 0.7], [0.2, 0.65])}, [0.9, 0.7]),
    ({"cold": arrays([0.3, 0.7], [0.2, 0.65]), "slow": arrays([0.9, 0.5], [0.4, 0.6])}, [0.9, 0.7]),
    ({"slow": arrays([0.4, 0.6], [0.9, 0.5]), "cold": arrays([0.2, 0.65], [0.3, 0.7])}, [0.9, 0.7]),
    ({"slow": arrays([0.5, 0.5], [0.5, np.nan]), "cold": arrays([0.6, 0.1], [0.1, 0.1])}, [0.6, np.inf]),
])
def test_latest_in_every_order(times, latest):
    assert list(lcb_sizing.latest(times)) == latest


# Full swing at the cold points

def levels(high_xb):
    return {1: {"CLKB": 0.0, "X": 0.0, "XB": high_xb, "Y": 0.0}, 0: {"CLKB": 1.02, "X": 3.795, "XB": 0.0, "Y": 3.795}}


@pytest.mark.parametrize("high_xb, holds", [(3.795 * 0.9 + 0.001, True), (3.795 * 0.9 - 0.001, False)])
def test_full_swing(high_xb, holds):
    point = {"vddh": 3.795, "vddl": 1.02}
    faults = lcb_sizing.swing_faults(levels(high_xb), CIRCUIT, point, 0.1, "ss_m40C")
    assert (faults == []) is holds, faults
    if not holds:
        assert faults[0].startswith("XB ends at 3.41") and "with CLK at 1 at ss_m40C, more than 10% of 3.795 V" in faults[0]


# Unreadable ngspice results; transient.log holds the measure lines of the sizing's ngspice run at typ, as that run printed them

def test_transient_results_read():
    found = lcb_sizing.read_transient((CASES / "transient.log").read_text(), {"vddl": 1.2}, CIRCUIT, "typ")
    assert found["fall"] == pytest.approx(0.1090911) and found["rise"] == pytest.approx(0.3623306)
    assert found["far"] == {"fall": pytest.approx(0.2104363), "rise": pytest.approx(0.4298180)}
    assert found["clk_ff"] == pytest.approx(130.202e-15 / 1.2 * 1e15)
    assert found["vddh_fc"] == pytest.approx(1101.82)
    assert found["levels"][1]["XB"] == pytest.approx(3.3)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("rise                =  3.623306e-10", "rise                =  failed"), "printed no rise"),
    (lambda text: text.replace("fall_far            =  2.104363e-10", "fall_far            =  failed"), "printed no fall_far"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("q_vddh")), "printed no q_vddh"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("high_xb")), "printed no high_xb"),
    (lambda text: "", "printed no rise"),
])
def test_missing_or_garbled_transient(edit, says):
    with pytest.raises(SizingError, match=says):
        lcb_sizing.read_transient(edit((CASES / "transient.log").read_text()), {"vddl": 1.2}, CIRCUIT, "typ")


def calibration_folder(tmp_path, iv=None, charge=None):
    for name, source in (("iv", iv), ("charge", charge)):
        (tmp_path / name).mkdir()
        if source:
            shutil.copy(CASES / source, tmp_path / name / f"{name}.txt")
    return tmp_path


def test_missing_calibration_grid(tmp_path):
    search = lcb_sizing.load_search()
    with pytest.raises(SizingError, match="left no readable .*iv.txt"):
        lcb_sizing.read_calibration(calibration_folder(tmp_path), search["points"]["ss_m40C"], search["model"], ["nmos_vddl"])


def test_short_calibration_grid(tmp_path):
    search = lcb_sizing.load_search()
    with pytest.raises(SizingError, match="wrote 2 rows of 4 columns"):
        lcb_sizing.read_calibration(calibration_folder(tmp_path, iv="iv_short.txt"), search["points"]["ss_m40C"],
                                    search["model"], ["nmos_vddl", "nmos_vddh"])


def test_garbled_and_missing_charges(tmp_path):
    with pytest.raises(SizingError, match="garbled"):
        lcb_sizing.read_charges(CASES / "charge_garbled.txt", 8)
    with pytest.raises(SizingError, match="left no readable"):
        lcb_sizing.read_charges(tmp_path / "charge.txt", 8)


# Calibration shared between the buffers

def test_a_second_buffer_takes_the_first_buffers_calibration(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(lcb_sizing, "calibrate", lambda point, model, folder: runs.append(Path(folder).name) or {"at": Path(folder).name})
    shared = {}
    first = lcb_sizing.calibrate_points(lcb_sizing.load_search(), tmp_path, 1, shared)
    second = lcb_sizing.calibrate_points(lcb_sizing.load_search(buffer="lcbcvsl_4"), tmp_path, 1, shared)
    assert runs == list(first) and second == first


EVERY_POINT = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C", "sf_m40C", "ss_m40C"]


@pytest.mark.parametrize("change, again", [(lambda search: search["model"].update(grid_steps=44), EVERY_POINT),
                                           (lambda search: search["points"]["ss_m40C"].update(vddl=1.0), ["ss_m40C"])])
def test_a_buffer_with_other_grids_or_points_calibrates_again(monkeypatch, tmp_path, change, again):
    runs = []
    monkeypatch.setattr(lcb_sizing, "calibrate", lambda point, model, folder: runs.append(Path(folder).name) or {"vddl": point["vddl"]})
    shared = {}
    lcb_sizing.calibrate_points(lcb_sizing.load_search(), tmp_path, 1, shared)
    search = lcb_sizing.load_search(buffer="lcbcvsl_4")
    change(search)
    lcb_sizing.calibrate_points(search, tmp_path, 1, shared)
    assert runs == EVERY_POINT + again


# ngspice

def test_calibration_and_model_reproduce_the_committed_sizing(rules, tmp_path):
    # One calibration at the drive corner: its on-currents, the drive and the model's times as committed
    search = lcb_sizing.load_search()
    search["model"]["shortest"] = lcb_sizing.shortest(rules)
    name = search["drive"]["corner"]
    assert name in search["objective"]["points"]
    print(f"calibrating at {name}")
    calibration = lcb_sizing.calibrate(search["points"][name], search["model"], tmp_path / name)
    committed = yaml.safe_load(sizing.SIZING.read_text())["lcbso_4"]
    currents = lcb_sizing.on_currents(calibration)
    for key in lcb_sizing.CURRENTS:
        assert [lcb_sizing.significant(value) for value in currents[key]] == committed["on_current_ua_per_um"][name][key], key
    widest = lcb_sizing.bands(CIRCUIT, rules)
    fixed, _ = lcb_sizing.drive(search, CIRCUIT, calibration, widest)
    devices = sizing.devices(sizing.SIZING, "lcbso_4")
    assert fixed == {key: devices[key] for key in fixed}
    print("running the model on the committed sizing")
    model = lcb_sizing.Model(CIRCUIT, calibration, search)
    rise, fall = model.delays([devices], widest)
    assert [round(rise[0] * 1000), round(fall[0] * 1000)] == committed["delay_ps"][name]["model"]
    rise, fall = model.delays([devices], widest, search["objective"]["rise_to"], search["objective"]["fall_to"])
    assert [round(rise[0] * 1000), round(fall[0] * 1000)] == committed["far_ps"][name]["model"]


# The command

def quick_wplatch(monkeypatch):
    """Replace wplatch's ngspice runs by a passing margin and a 0.2 ns toggle window."""
    monkeypatch.setattr(sizing, "margins", lambda topology, devices, corner, folder: {"write_0": 0.5, "write_1": 0.5})
    window = [(round(0.2 + index * 0.05, 4), mark == "+") for index, mark in enumerate("----+++++--")]
    monkeypatch.setattr(sizing, "toggles", lambda topology, devices, corner, scan, folder: window)


def test_a_failed_lcbso_4_sizing_writes_nothing(monkeypatch, tmp_path, capsys):
    quick_wplatch(monkeypatch)

    def disagree(*arguments):
        raise SizingError("model and ngspice disagree by more than 15%: the fall delay at ss_m40C is 2100 ps in the model")
    monkeypatch.setattr(lcb_sizing, "size", disagree)
    status = sizing.main(["--out", str(tmp_path / "sizing.yaml"), "--runs", str(tmp_path / "runs"), "--jobs", "1"])
    assert status == 1 and "model and ngspice disagree" in capsys.readouterr().err
    assert not (tmp_path / "sizing.yaml").exists()


def test_both_cells_go_into_one_file(monkeypatch, tmp_path):
    quick_wplatch(monkeypatch)
    monkeypatch.setattr(lcb_sizing, "size", lambda search, schematic, rules, folder, jobs, buffer, calibrated:
                        f"{buffer}:\n  devices:\n    MN1: {{w: {0.3 if buffer == 'lcbso_4' else 0.6}, l: 0.45}}\n")
    assert sizing.main(["--out", str(tmp_path / "sizing.yaml"), "--runs", str(tmp_path / "runs"), "--jobs", "1"]) == 0
    assert sizing.devices(tmp_path / "sizing.yaml", "lcbso_4") == {"MN1": {"w": 0.3, "l": 0.45, "fingers": 1}}
    assert sizing.devices(tmp_path / "sizing.yaml", "lcbcvsl_4") == {"MN1": {"w": 0.6, "l": 0.45, "fingers": 1}}
    assert sizing.devices(tmp_path / "sizing.yaml")["MN3"] == {"w": 3.2, "l": 0.45, "fingers": 2}
