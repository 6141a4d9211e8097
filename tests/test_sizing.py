# wplatch sizing tests

import copy
from pathlib import Path

import numpy as np
import pytest
import yaml

from urlac import sizing
from urlac.sizing import Outcome, SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sizing"
SEARCH = yaml.safe_load(sizing.SEARCH.read_text())
TOPOLOGY = sizing.read_schematic(ROOT / "cells" / "wplatch.spice")


def write(tmp_path, search):
    path = tmp_path / "search.yaml"
    path.write_text(yaml.safe_dump(search, sort_keys=False))
    return path


def scan(marks, first=0.2, step=0.05):
    return [(round(first + index * step, 4), mark == "+") for index, mark in enumerate(marks)]


# Window

def test_window_reads_past_a_false_start():
    # Fail, pass, fail, then the real window: the first run of passes is the window
    assert sizing.window(scan("--+-+++--")) == (0.3, 0.3)
    assert sizing.window(scan("----+++--")) == (0.4, 0.5)


def test_window_stops_at_a_hole():
    assert sizing.window(scan("-++-++-")) == (0.25, 0.3)


def test_empty_window():
    assert sizing.window(scan("-------")) == (None, None)


def test_window_open_at_the_scan_end_fails():
    with pytest.raises(SizingError, match="reaches the scan's longest pulse"):
        sizing.window(scan("---+++"))


def test_empty_scan_fails():
    with pytest.raises(SizingError, match="scan is empty"):
        sizing.window([])


# Toggle count

def wave(levels, vddh=3.3):
    """Q stepping through levels over 0 to 11 ns, each held for an equal share."""
    time = np.linspace(0, 11, 1101)
    q = np.array(levels)[np.minimum((time / 11 * len(levels)).astype(int), len(levels) - 1)] * vddh
    return time, q


@pytest.mark.parametrize("levels, once", [
    ([0, 1, 1, 1, 0, 0], True),            # up in the first half, down in the second
    ([0, 1, 0, 1, 0, 0], False),           # three crossings in the first half
    ([0, 0, 0, 1, 1, 1], False),           # up only after the middle
    ([0, 1, 1, 1, 1, 0.5], False),         # ends at mid-rail in the second half
    ([0, 0.4, 1, 1, 0, 0], True),          # a plateau under half does not count
])
def test_toggled_once(levels, once):
    time, q = wave(levels)
    assert sizing.toggled_once(time, q, 3.3, 5.5) is once


# Search file

def test_committed_search_loads():
    search = sizing.load_search()
    assert set(search["devices"]) == set(TOPOLOGY)


@pytest.mark.parametrize("change, says", [
    (lambda s: s["wplatch"].pop("limits"), "wplatch.limits is missing"),
    (lambda s: s["wplatch"]["limits"].pop("toggle_window_ns"), "wplatch.limits.toggle_window_ns is missing"),
    (lambda s: s["wplatch"]["limits"].update(write_margin_v="tenth"), "not a number"),
    (lambda s: s["wplatch"]["cold_points"]["sf_m40C"].update(process="nokit"), "no corner of the kit"),
    (lambda s: s["wplatch"]["devices"]["MN3"].update(fingers=0), "not a whole number above 0"),
    (lambda s: s["wplatch"]["search"].update(devices=["MP9"]), "names no listed device"),
    (lambda s: s["wplatch"]["search"].update(values=[]), "holds no value"),
    (lambda s: s["wplatch"]["pulse"].update(step=0), "is no scan"),
    (lambda s: s["wplatch"].update(window_corners={}), "holds no point"),
])
def test_search_refusals(tmp_path, change, says):
    search = copy.deepcopy(SEARCH)
    change(search)
    with pytest.raises(SizingError, match=says):
        sizing.load_search(write(tmp_path, search))


def test_missing_and_garbled_search(tmp_path):
    with pytest.raises(SizingError, match="can't be read"):
        sizing.load_search(tmp_path / "absent.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("wplatch: {devices: [\n")
    with pytest.raises(SizingError, match="garbled YAML"):
        sizing.load_search(garbled)


def test_garbled_schematic(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(".subckt wplatch D CLK Q VDDH VDDL VSS\nXMN1 SB S VSS\n.ends\n")
    with pytest.raises(SizingError, match="can't read the device line"):
        sizing.read_schematic(path)
    path.write_text(".subckt wplatch D CLK Q VDDH VDDL VSS\n.ends\n")
    with pytest.raises(SizingError, match="holds no transistor"):
        sizing.read_schematic(path)


# Rule table widths, each just inside and just past

@pytest.mark.parametrize("device, size, fault", [
    ("MN6", {"w": 0.30, "l": 0.45}, None),
    ("MN6", {"w": 0.295, "l": 0.45}, "under the contacted finger width"),
    ("MN4", {"w": 1.60, "l": 0.45}, None),
    ("MN4", {"w": 1.605, "l": 0.45}, "wider than its 1.6 um band"),
    ("MP6", {"w": 1.50, "l": 0.40}, None),
    ("MP6", {"w": 1.505, "l": 0.40}, "wider than its 1.5 um band"),
    ("MN5", {"w": 1.6, "l": 0.445}, "under the 3.3 V device's 0.45 um"),
    ("MP1", {"w": 0.3, "l": 0.395}, "under the 3.3 V device's 0.4 um"),
    ("MN3", {"w": 3.2, "l": 0.45, "fingers": 2}, None),
    ("MN3", {"w": 3.21, "l": 0.45, "fingers": 2}, "wider than its 1.6 um band"),
    ("MN1", {"w": 0.8025, "l": 0.45}, "off the 0.005 um grid"),
])
def test_width_limits(rules, device, size, fault):
    devices = {device: {"fingers": 1, **size}}
    found = sizing.width_faults(devices, TOPOLOGY, rules)
    if fault is None:
        assert found == []
    else:
        assert found and fault in found[0], found


# Limits, with the ngspice runs replaced by fixed figures

def fake_runs(monkeypatch, margin, windows):
    monkeypatch.setattr(sizing, "margins", lambda topology, devices, corner, folder: dict(margin))
    corners = iter(windows * 10)
    monkeypatch.setattr(sizing, "toggles", lambda topology, devices, corner, scan, folder: next(corners))


def search_with_one_value():
    search = sizing.load_search()
    search["search"]["values"] = [2.0]
    return search


@pytest.mark.parametrize("margin, holds", [
    ({"write_0": 0.100, "write_1": 0.500}, True),
    ({"write_0": 0.099, "write_1": 0.500}, False),
    ({"write_0": 0.500, "write_1": 0.099}, False),
])
def test_margin_limit(monkeypatch, rules, tmp_path, margin, holds):
    fake_runs(monkeypatch, margin, [scan("----+++++--")])
    outcome, = sizing.evaluate(search_with_one_value(), TOPOLOGY, rules, tmp_path, 1)
    assert outcome.holds is holds, outcome.reason
    if not holds:
        assert "margin of 0.099 V, under 0.1 V" in outcome.reason


@pytest.mark.parametrize("marks, holds", [
    ("----+++++--", True),    # 0.40 to 0.60 ns: exactly the 0.20 ns limit
    ("----++++---", False),   # 0.15 ns
    ("-----------", False),   # empty
])
def test_window_limit(monkeypatch, rules, tmp_path, marks, holds):
    fake_runs(monkeypatch, {"write_0": 0.5, "write_1": 0.5}, [scan(marks)])
    outcome, = sizing.evaluate(search_with_one_value(), TOPOLOGY, rules, tmp_path, 1)
    assert outcome.holds is holds, outcome.reason
    if marks == "-----------":
        assert "no pulse toggles the latch exactly once" in outcome.reason


def test_window_limit_at_either_corner(monkeypatch, rules, tmp_path):
    # A narrow window at one corner rejects the sizing whichever corner it is
    for windows in ([scan("---+++++---"), scan("---+++----")], [scan("---+++----"), scan("---+++++---")]):
        fake_runs(monkeypatch, {"write_0": 0.5, "write_1": 0.5}, windows)
        outcome, = sizing.evaluate(search_with_one_value(), TOPOLOGY, rules, tmp_path, 1)
        assert not outcome.holds and "0.10 ns" in outcome.reason


def outcome(value, windows, reason=""):
    return Outcome(value, {}, windows={name: window for name, window in zip(("typ", "slow"), windows)}, reason=reason)


def test_choose_widest_least_window_in_either_order():
    narrow = outcome(2.0, [(0.4, 0.6), (0.9, 1.4)])
    wide = outcome(2.5, [(0.4, 0.7), (0.9, 1.2)])
    assert sizing.choose([narrow, wide]) is wide
    assert sizing.choose([wide, narrow]) is wide


def test_choose_first_of_equals():
    first, second = outcome(2.0, [(0.4, 0.7), (0.9, 1.2)]), outcome(2.5, [(0.5, 0.8), (1.0, 1.3)])
    assert sizing.choose([first, second]) is first
    assert sizing.choose([second, first]) is second


def test_choose_refuses_when_nothing_holds():
    with pytest.raises(SizingError, match="no candidate holds every limit"):
        sizing.choose([outcome(1.0, [], reason="write 1 fails")])


# ngspice

def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SizingError, match="ngspice failed"):
        sizing.run("broken deck\nX1 a b nosuchmodel\n.tran 1n 2n\n.end\n", tmp_path / "run")


def test_margin_run_without_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "run", lambda deck, folder: "no figures here\n")
    with pytest.raises(SizingError, match=r"printed no v\(s0\)"):
        search = sizing.load_search()
        sizing.margins(TOPOLOGY, search["devices"], search["cold_points"]["sf_m40C"], tmp_path)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("*.yaml")))
def test_rejected_sizings(tmp_path, capsys, case):
    # Each sizing tried and rejected stays as a case with the rejection it must get
    expected = yaml.safe_load((CASES / case).read_text())["expected"]
    print(f"{case}: expecting '{expected}'")
    status = sizing.main(["--search", str(CASES / case), "--out", str(tmp_path / "sizing.yaml"),
                          "--runs", str(tmp_path / "runs"), "--jobs", "2"])
    error = capsys.readouterr().err
    assert status == 1 and expected in error, error
    assert not (tmp_path / "sizing.yaml").exists()


def test_committed_sizing_matches_the_schematic():
    committed = yaml.safe_load(sizing.SIZING.read_text())
    cells = [cell for cell, entry in committed.items() if isinstance(entry, dict) and "devices" in entry]
    assert {"inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "pglatch", "lcbso_4"} <= set(cells)
    for cell in cells:
        devices = committed[cell]["devices"]
        print(f"{cell}: {', '.join(devices)}")
        drawn = []
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if not words or not words[0].startswith("XM"):
                continue
            given = dict(word.split("=") for word in words[6:])
            size = devices[words[0][1:]]
            drawn.append(words[0][1:])
            assert float(given["w"].rstrip("u")) == pytest.approx(size["w"]), f"{cell} {words[0]}"
            assert float(given["l"].rstrip("u")) == pytest.approx(size["l"]), f"{cell} {words[0]}"
            assert int(given["ng"]) == size.get("fingers", 1), f"{cell} {words[0]}"
        assert sorted(drawn) == sorted(devices), cell


# Drive of inv_4 and buf_2

def test_sized_drivers_carry_their_drive(rules, tmp_path):
    fixed = sizing.load_fixed()
    figures = sizing.drives(fixed, sizing.fixed_topologies(fixed, rules), tmp_path)
    committed = yaml.safe_load(sizing.SIZING.read_text())
    for cell, devices in (("inv_4", ("MN", "MP")), ("buf_2", ("MN2", "MP2"))):
        for name in devices:
            figure = figures[cell][name]
            print(f"{cell} {name}: {figure['carried']:.1f} uA carried, {figure['wanted']:.1f} uA wanted")
            assert figure["carried"] >= figure["wanted"] * (1 - sizing.DRIVE_TOLERANCE)
            assert committed[cell]["drive_ua"][name] == {"wanted": round(figure["wanted"], 1), "carried": round(figure["carried"], 1)}

    # Each output finger is one of inv_1's devices, so the drive is met to within the model's rounding
    assert figures["inv_4"]["MN"]["carried"] == pytest.approx(figures["inv_4"]["MN"]["wanted"], rel=1e-3)
    assert figures["buf_2"]["MP2"]["carried"] == pytest.approx(figures["buf_2"]["MP2"]["wanted"], rel=1e-3)


@pytest.mark.parametrize("share, holds", [(1 - sizing.DRIVE_TOLERANCE, True), (1 - 1.01 * sizing.DRIVE_TOLERANCE, False)])
def test_drive_tolerance(monkeypatch, rules, tmp_path, share, holds):
    # inv_1's devices carry 1000 uA each, and every drive device share times its drive
    monkeypatch.setattr(sizing, "drive_currents", lambda corner, probes, folder: [
        1000.0 * size["fingers"] * (share if size["fingers"] > 1 else 1) for _, size in probes])
    fixed = sizing.load_fixed()
    topologies = sizing.fixed_topologies(fixed, rules)
    if holds:
        assert sizing.drives(fixed, topologies, tmp_path)["inv_4"]["MN"]["wanted"] == 4000
    else:
        with pytest.raises(SizingError, match=r"inv_4 MN carries 3999.6 uA at slow_1p08V_3p00V_125C, under the 4000.0 uA wanted \(4 x inv_1 MN\)"):
            sizing.drives(fixed, topologies, tmp_path)


@pytest.mark.parametrize("change, says", [
    (lambda s: s.pop("inv_4"), "inv_4 is missing"),
    (lambda s: s["buf_2"]["drive"].pop("strength"), "buf_2.drive.strength is missing"),
    (lambda s: s["inv_4"]["drive"].update(strength=0), "inv_4.drive.strength is 0, not above 0"),
    (lambda s: s["inv_4"]["drive"].update(devices=["MN3"]), "not a list of inv_4's devices"),
    (lambda s: s["inv_4"]["drive"].update(corner="warm"), "corner warm is not in urlac.limits.toml"),
    (lambda s: s["inv_4"]["drive"].update(reference="inv_9"), "inv_4.drive.reference is 'inv_9', none of"),
])
def test_fixed_cell_refusals(tmp_path, change, says):
    search = copy.deepcopy(SEARCH)
    change(search)
    with pytest.raises(SizingError, match=says):
        sizing.load_fixed(write(tmp_path, search))


def test_fixed_cell_against_its_schematic(rules, tmp_path):
    fixed = sizing.load_fixed()
    fixed["buf_2"]["devices"].pop("MP2")
    with pytest.raises(SizingError, match=r"the search sizes buf_2's \['MN1', 'MN2', 'MP1'\] but buf_2.spice holds"):
        sizing.fixed_topologies(fixed, rules)
    fixed = sizing.load_fixed()
    fixed["inv_4"]["devices"]["MN"]["w"] = 6.8
    with pytest.raises(SizingError, match="inv_4: MN has 1.7 um fingers, wider than its 1.6 um band"):
        sizing.fixed_topologies(fixed, rules)


def test_layout_refuses_a_missing_or_garbled_sizing(rules, tmp_path):
    from urlac.layout import wplatch
    from urlac.layout.draw import LayoutError

    with pytest.raises(LayoutError, match="wplatch: the sizing .* can't be read"):
        wplatch.draw(rules, tmp_path / "absent.yaml")
    garbled = tmp_path / "sizing.yaml"
    garbled.write_text("wplatch:\n  devices:\n    MN1: {w: wide, l: 0.45}\n")
    with pytest.raises(LayoutError, match="wplatch.devices.MN1.w is 'wide', not a number"):
        wplatch.draw(rules, garbled)
