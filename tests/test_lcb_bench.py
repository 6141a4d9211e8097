# LCB bench tests

import functools
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import lcb  # noqa: E402
import lcb_netlist  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "lcb"

# LCB_NETLIST=cells/lcbso_4.spice runs these tests on the schematic
EXTRACTED = ROOT / "build" / "extracted" / "lcbso_4.spice"
NETLIST = Path(os.environ.get("LCB_NETLIST", EXTRACTED))


def netlist():
    assert NETLIST.is_file(), (f"{NETLIST} is missing; signoff extract signoff/urlac.toml lcbso_4 writes it, "
                               "or set LCB_NETLIST=cells/lcbso_4.spice to test the schematic")
    return NETLIST


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """(figures, waves, node charges, MP4 on-current) of lcbso_4 at the slow corner."""
    path = netlist()
    where = bench.corner(bench.SLOW)
    folder = tmp_path_factory.mktemp("lcb")
    print(f"lcb: measuring {path} at {where.name}", flush=True)
    figures, waves, charges = lcb.measure(path, "lcbso_4", where, folder)
    current = lcb.on_current(path, "lcbso_4", where, folder / "on")
    return figures, waves, charges, current


# Crowbar charge against MP4's on-current times the CVSL delay

def test_crowbar_matches_hand_estimate(measured):
    figures, waves, _, current = measured
    delay = lcb.cvsl_delay(waves, bench.corner(bench.SLOW))
    estimate = current * delay * 1e6
    print(f"MP4 on-current {current * 1e6:.1f} uA, CLK to XB at 50 % {delay:.3f} ns, "
          f"estimate {estimate:.1f} fC, crowbar {figures['crowbar_fc']:.1f} fC")
    assert not lcb.judge(figures["crowbar_fc"], estimate)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_crowbar_off_by_a_factor_of_two_fails(measured, factor):
    figures, waves, _, current = measured
    estimate = current * lcb.cvsl_delay(waves, bench.corner(bench.SLOW)) * 1e6
    assert lcb.judge(figures["crowbar_fc"] * factor, estimate)


# CVSL contention energy against MP2 and MP3 on-currents times their hold times

@pytest.fixture(scope="module")
def cvsl(measured, tmp_path_factory):
    """(measured cvsl_energy_fj, hand estimate in fJ, on-currents in A, hold times in ns) of lcbso_4 at the slow corner."""
    figures, waves = measured[:2]
    where = bench.corner(bench.SLOW)
    currents = lcb.cvsl_currents(netlist(), "lcbso_4", where, tmp_path_factory.mktemp("cvsl"))
    holds = lcb.cvsl_holds(waves, where)
    return figures["cvsl_energy_fj"], lcb.cvsl_estimate(currents, holds, where.vddh), currents, holds


def cvsl_faults(energy, estimate):
    return lcb.judge(energy, estimate, lcb.CVSL_TOLERANCE, "the CVSL energy", "fJ")


def test_cvsl_energy_matches_hand_estimate(cvsl):
    energy, estimate, currents, holds = cvsl
    for name in lcb.FIGHTS:
        print(f"{name} on-current {currents[name] * 1e6:.2f} uA, on for {holds[name]:.3f} ns")
    print(f"estimate {estimate:.1f} fJ, cvsl_energy_fj {energy:.1f} fJ ({(energy - estimate) / estimate * 100:+.1f} %)")
    assert not cvsl_faults(energy, estimate)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_cvsl_energy_off_by_a_factor_of_two_fails(cvsl, factor):
    energy, estimate = cvsl[:2]
    assert cvsl_faults(energy * factor, estimate)


@pytest.mark.parametrize("energy, faults", [(129.9, 0), (130.1, 1), (70.1, 0), (69.9, 1)])
def test_cvsl_judge_limits(energy, faults):
    assert len(cvsl_faults(energy, 100.0)) == faults


def test_cvsl_holds_follow_each_edge():
    # XB rises 1 ns after CLK rises and X 3 ns after CLK falls, so swapped edges give 3 and 1
    time = np.linspace(0, 21e-9, 21001)
    clk = np.interp(time, [0, 1.4e-9, 1.6e-9, 11.4e-9, 11.6e-9, 21e-9], [0, 0, 1.08, 1.08, 0, 0])
    xb = np.interp(time, [0, 2.4e-9, 2.6e-9, 11.4e-9, 11.6e-9, 21e-9], [0, 0, 3.0, 3.0, 0, 0])
    x = np.interp(time, [0, 1.4e-9, 1.6e-9, 14.4e-9, 14.6e-9, 21e-9], [3.0, 3.0, 0, 0, 3.0, 3.0])
    holds = lcb.cvsl_holds({"time": time, "v(clk)": clk, "v(x1.x)": x, "v(x1.xb)": xb}, bench.corner(bench.SLOW))
    assert holds == pytest.approx({"MP2": 1.0, "MP3": 3.0}, abs=1e-6)


def test_cvsl_estimate_sums_both_edges():
    # 3 V times 10 uA for 1 ns and 20 uA for 2 ns
    assert lcb.cvsl_estimate({"MP2": 10e-6, "MP3": 20e-6}, {"MP2": 1.0, "MP3": 2.0}, 3.0) == pytest.approx(150.0)


def test_cvsl_estimate_without_a_part_fails():
    with pytest.raises(BenchError, match="no current or time for MP3"):
        lcb.cvsl_estimate({"MP2": 10e-6}, {"MP2": 1.0, "MP3": 2.0}, 3.0)


def test_on_deck_takes_each_cvsl_pmos_by_its_gate():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbso_4.spice", "lcbso_4")
    lines = lcb.on_deck(cell, bench.corner(bench.SLOW), lcb.FIGHTS).splitlines()
    devices = [line for line in lines if line.startswith("XP")]
    print("\n".join(devices))
    assert len(devices) == 2
    assert devices[0].split()[:5] == ["XP0_0", "d0", "0", "vddh", "vddh"] and "l=1.45u" in devices[0]
    assert devices[1].split()[:5] == ["XP1_0", "d1", "0", "vddh", "vddh"] and "l=0.515u" in devices[1]


def test_on_deck_keeps_the_drawn_terminal_order(tmp_path):
    path = tmp_path / "flipped.spice"
    path.write_text((ROOT / "cells" / "lcbso_4.spice").read_text().replace("XMP3 XB X VDDH VDDH", "XMP3 VDDH X XB VDDH"))
    lines = lcb.on_deck(lcb_netlist.read(path, "lcbso_4"), bench.corner(bench.SLOW), lcb.FIGHTS).splitlines()
    assert next(line for line in lines if line.startswith("XP1_0")).split()[:5] == ["XP1_0", "vddh", "0", "d1", "vddh"]


def test_on_deck_without_the_pmos_fails():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbso_4.spice", "lcbso_4")
    with pytest.raises(BenchError, match="has no PMOS from VDDH to X gated by CLK"):
        lcb.on_deck(cell, bench.corner(bench.SLOW), {"MP2": ("x", "clk")})


def test_figures_have_their_signs(measured):
    figures, _, charges, current = measured
    for name in lcb.NAMES:
        print(f"{name} = {figures[name]:.4g}")
    for name in ("delay_fall_ns", "delay_rise_ns", "fall_ns", "rise_ns", "fanin_ff", "cvsl_energy_fj", "crowbar_fc"):
        assert figures[name] > 0, name
    assert set(charges) == {"x", "xb", "y"} and all(charge > 0 for charge in charges.values())
    assert current > 0


def test_command_prints_the_measured_figures(measured, tmp_path, capsys):
    figures = measured[0]
    status = lcb.main(["--netlist", str(netlist()), "--runs", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    printed = lcb.parse(out)
    for name in lcb.NAMES:
        assert math.isclose(printed[name], figures[name], rel_tol=1e-5, abs_tol=1e-6), name


# Judgement, just inside and just past 35 % each way

@pytest.mark.parametrize("crowbar, faults", [(134.9, 0), (135.1, 1), (65.1, 0), (64.9, 1)])
def test_judge_limits(crowbar, faults):
    assert len(lcb.judge(crowbar, 100.0)) == faults


def test_judge_refuses_an_estimate_of_zero():
    assert lcb.judge(100.0, 0.0)


@pytest.mark.parametrize("rise, fall", [(80.0, 95.0), (95.0, 80.0)])
def test_fanin_takes_the_larger_edge(rise, fall):
    assert lcb.fanin(rise, fall) == 95.0


# Settling, just inside and just past 0.5 % in the window's last fifth

@pytest.mark.parametrize("share, settled", [(0.0049, True), (0.0051, False)])
def test_settled_charge_limit(share, settled):
    # A 1 fC triangle at 1 ns and a constant leak that gives the last fifth the stated share
    time = np.linspace(0, 10e-9, 1001)
    spike = np.interp(time, [0.9e-9, 1e-9, 1.1e-9], [0, 1e-15 / 0.1e-9, 0], left=0, right=0)
    leak = share * 1e-15 / (2e-9 - 10e-9 * share)
    current = spike + leak
    if settled:
        total = lcb.settled_charge(time, current, (0, 10), "the test charge")
        assert math.isclose(total, 1e-15 + leak * 10e-9, rel_tol=1e-6)
    else:
        with pytest.raises(BenchError, match="has not settled"):
            lcb.settled_charge(time, current, (0, 10), "the test charge")


# Node levels in each clock phase

def levels(x_high, x_low):
    time = np.linspace(0, 21e-9, 2101)
    x = np.where(time < 11e-9, x_high, x_low)
    return lcb.phase_levels({"time": time, "v(x1.x)": x}, {"x": "v(x1.x)"}, {"high": (0.95, 10.95), "low": (10.95, 21)},
                            bench.corner(bench.SLOW))


def test_phase_levels_place_each_node():
    assert levels(0.0, 3.0) == {"x": 0.0}
    assert levels(3.0, 0.0) == {"x": 1.08}


@pytest.mark.parametrize("x_high, x_low", [(2.69, 0.0), (0.0, 0.31), (3.0, 3.0)])
def test_phase_levels_refuse_a_node_that_does_not_swing(x_high, x_low):
    with pytest.raises(BenchError, match="not at VDDH in one and 0 in the other"):
        levels(x_high, x_low)


# Printed figures

GOOD = "\n".join(f"RESULT {name} {index + 1.5}" for index, name in enumerate(lcb.NAMES)) + "\n"


def test_parse_reads_every_figure():
    found = lcb.parse("lcb: some progress\n" + GOOD)
    assert found == {name: index + 1.5 for index, name in enumerate(lcb.NAMES)}


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("RESULT crowbar_fc 8.5\n", ""), "printed no crowbar_fc"),
    (GOOD.replace("RESULT fanin_ff 6.5", "RESULT fanin_ff 6.5 fF"), "can't read the line"),
    (GOOD.replace("RESULT fanin_ff 6.5", "RESULT fanin_ff"), "can't read the line"),
    (GOOD.replace("RESULT fanin_ff 6.5", "RESULT fanin_ff six"), "not a number"),
    (GOOD.replace("RESULT fanin_ff 6.5", "RESULT fanin_ff nan"), "fanin_ff is nan"),
    (GOOD.replace("RESULT fanin_ff 6.5", "RESULT fanin_ff inf"), "fanin_ff is inf"),
    (GOOD + "RESULT fanin_ff 6.5\n", "more than once"),
    (GOOD + "RESULT area_um2 40\n", "unknown figure area_um2"),
])
def test_parse_refuses(output, message):
    with pytest.raises(BenchError, match=message):
        lcb.parse(output)


# Netlists that the bench must refuse

def test_missing_netlist_fails(tmp_path, capsys):
    assert lcb.main(["--netlist", str(tmp_path / "absent.spice"), "--runs", str(tmp_path)]) == 1
    assert "absent.spice is missing" in capsys.readouterr().err


def test_failing_ngspice_run_fails(tmp_path, capsys):
    assert lcb.main(["--netlist", str(CASES / "nokit_model.spice"), "--runs", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "ngspice failed" in err


@pytest.mark.parametrize("case, message", [("unparsed_line.spice", "can't read the line"),
                                           ("not_flat.spice", "not a flat netlist")])
def test_unreadable_netlist_fails(tmp_path, capsys, case, message):
    assert lcb.main(["--netlist", str(CASES / case), "--runs", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_wrong_cell_name_fails(tmp_path, capsys):
    assert lcb.main(["--netlist", str(ROOT / "cells" / "lcbso_4.spice"), "--cell", "lcbcvsl_4", "--runs", str(tmp_path)]) == 1
    assert "holds no subcircuit lcbcvsl_4" in capsys.readouterr().err


def test_cell_without_cvsl_nodes_fails(tmp_path, capsys):
    text = (ROOT / "cells" / "lcbso_4.spice").read_text()
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(text.replace(" XB ", " XN ").replace(" X ", " XP "))
    assert lcb.main(["--netlist", str(renamed), "--runs", str(tmp_path)]) == 1
    assert "has no PMOS from vddh to x or xb" in capsys.readouterr().err


# Netlist copies

def test_split_moves_only_the_cvsl_pmos():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbso_4.spice", "lcbso_4")
    split = lcb_netlist.split(cell, lcb.CVSL, "vddh", lcb.SENSED)
    moved = {device.name for device in split.devices if lcb.SENSED in (device.drain, device.source)}
    assert moved == {"XMP2", "XMP3"}
    assert split.ports[-1] == lcb.SENSED and all(device.body == "VDDH" for device in split.devices if device.name in moved)


def test_tied_off_turns_off_every_channel_on_the_node():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbso_4.spice", "lcbso_4")
    tied = {device.name: device for device in lcb_netlist.tied_off(cell, "xb").devices}
    assert tied["XMN3"].gate == "VSS" and tied["XMP3"].gate == "VDDH"
    assert tied["XMP4"].gate == "XB" and tied["XMP2"].gate == "XB"


# Fanin, delays and transitions against the slow Liberty

LIBERTY = CASES / "lcbso_4_slow.lib"


@pytest.fixture(scope="module")
def characterised(measured, tmp_path_factory):
    """(figures, waves, node charges) of the extracted cell, which Liberty is characterised on, whatever LCB_NETLIST names."""
    if NETLIST.resolve() == EXTRACTED.resolve():
        return measured[:3]

    # Measure the extracted cell as well, because a run of lcb.measure on the schematic at the slow corner put delay_rise_ns 10.5 % under Liberty
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; signoff extract signoff/urlac.toml lcbso_4 writes it"
    print(f"lcb: measuring {EXTRACTED} for the Liberty comparison", flush=True)
    return lcb.measure(EXTRACTED, "lcbso_4", bench.corner(bench.SLOW), tmp_path_factory.mktemp("extracted"))


def liberty_case(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text, f"{old!r} is not in {LIBERTY}"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return bench.library(path)


def stated(library=None):
    return lcb.liberty_figures(library or bench.library(LIBERTY), bench.corner(bench.SLOW))


def test_figures_match_liberty(characterised):
    figures = characterised[0]
    found = lcb.liberty_figures(bench.library(bench.SLOW), bench.corner(bench.SLOW))
    for name, bound in lcb.LIBERTY_BOUNDS.items():
        print(f"{name}: bench {figures[name]:.5g}, Liberty {found[name]:.5g} ({(figures[name] - found[name]) / found[name] * 100:+.1f} %, "
              f"bound {bound * 100:g} %)")
    assert not lcb.against_liberty(figures, found)


@pytest.mark.parametrize("first, second", [("delay_rise_ns", "delay_fall_ns"), ("rise_ns", "fall_ns")])
def test_swapped_edges_fail(characterised, first, second):
    found = lcb.liberty_figures(bench.library(bench.SLOW), bench.corner(bench.SLOW))
    faults = lcb.against_liberty(characterised[0], dict(found, **{first: found[second], second: found[first]}))
    print(faults)
    assert len(faults) == 2 and all(any(fault.startswith(name) for fault in faults) for name in (first, second))


def test_swapped_liberty_tables_fail(characterised, tmp_path):
    text = LIBERTY.read_text().replace("cell_rise (", "swap (").replace("cell_fall (", "cell_rise (").replace("swap (", "cell_fall (")
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    faults = lcb.against_liberty(characterised[0], stated(bench.library(path)))
    print(faults)
    assert len(faults) == 2


def test_liberty_point_lies_between_the_columns():
    # The 0.15 ns row, 2/7 of the way from the 0.03 pF column to the 0.1 pF column
    found = stated()
    assert found["fanin_ff"] == pytest.approx(102.06)
    assert found["delay_rise_ns"] == pytest.approx(0.741031 + (0.892266 - 0.741031) * 2 / 7)
    assert found["delay_fall_ns"] == pytest.approx(0.306542 + (0.562129 - 0.306542) * 2 / 7)
    assert found["rise_ns"] == pytest.approx(0.183732 + (0.349071 - 0.183732) * 2 / 7)
    assert found["fall_ns"] == pytest.approx(0.690424 + (0.873427 - 0.690424) * 2 / 7)
    assert lcb.liberty_figures(bench.library(LIBERTY), bench.corner(bench.SLOW), load=0.03)["delay_rise_ns"] == pytest.approx(0.741031)


@pytest.mark.parametrize("rise, fall", [("0.101999", "0.10206"), ("0.10206", "0.101999")])
def test_liberty_fanin_takes_the_larger_capacitance(tmp_path, rise, fall):
    library = liberty_case(tmp_path, "rise_capacitance : 0.101999;\n      fall_capacitance : 0.10206;",
                           f"rise_capacitance : {rise};\n      fall_capacitance : {fall};")
    assert stated(library)["fanin_ff"] == pytest.approx(102.06)


@pytest.mark.parametrize("name", list(lcb.LIBERTY_BOUNDS))
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("margin, faults", [(-0.001, 0), (0.001, 1)])
def test_liberty_bounds(name, side, margin, faults):
    reference = {figure: 1.0 for figure in lcb.LIBERTY_BOUNDS}
    bench_figures = dict(reference, **{name: 1.0 + side * (lcb.LIBERTY_BOUNDS[name] + margin)})
    assert len(lcb.against_liberty(bench_figures, reference)) == faults


def test_liberty_bounds_are_five_and_ten_percent():
    assert lcb.LIBERTY_BOUNDS == {"fanin_ff": 0.05, "delay_rise_ns": 0.10, "delay_fall_ns": 0.10, "rise_ns": 0.10, "fall_ns": 0.10}


def test_missing_figure_fails():
    reference = {figure: 1.0 for figure in lcb.LIBERTY_BOUNDS}
    assert lcb.against_liberty({**reference, "fall_ns": None}, reference) == ["fall_ns is missing from the bench"]
    assert lcb.against_liberty(reference, {**reference, "fanin_ff": None}) == ["fanin_ff is missing from Liberty"]
    assert lcb.against_liberty(reference, {**reference, "rise_ns": 0.0}) == ["rise_ns is 0 in Liberty, not a positive figure"]


@pytest.mark.parametrize("old, new, message", [
    ("      fall_capacitance : 0.10206;\n", "", "states no fall_capacitance"),
    ("rise_capacitance : 0.101999;", "rise_capacitance : 0.1019x9;", "not a number"),
    ("0.677693, 0.741031, 0.892266", "0.677693, 0.74l031, 0.892266", "cell_rise"),
    ("0.223848, 0.306542, 0.562129, 1.06897, 2.07782", "0.223848, 0.306542, 0.562129, 1.06897", "cell_fall"),
    ("cell_fall (delay_5x5)", "cell_fall_missing (delay_5x5)", "0 cell_fall"),
    ('index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");\n          values ("0.126885',
     'index_2 ("0.008, 0.1, 0.03, 0.3, 1.0");\n          values ("0.126885', "rise_transition index_2 does not rise"),
    ('index_1 ("0.05, 0.15, 0.4, 1, 2.5");\n    index_2 ("1, 2, 3, 4, 5");\n  }\n  power',
     'index_1 ("0.05, 0.16, 0.4, 1, 2.5");\n    index_2 ("1, 2, 3, 4, 5");\n  }\n  power', "0 rows at 0.15 ns"),
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;", "positive_unate to CLK"),
    ('related_pin : "CLK";\n        timing_sense', 'related_pin : "D";\n        timing_sense', "0 timing groups related to CLK"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("voltage_map (VDDL, 1.08);", "voltage_map (VDDL, 1.2);", "VDDL 1.2"),
    ("0.677693, 0.741031, 0.892266", "0.677693, -0.741031, -0.892266", "delay_rise_ns of -0.784241"),
])
def test_bad_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        stated(liberty_case(tmp_path, old, new))


def test_load_outside_the_table_fails():
    with pytest.raises(BenchError, match="1.5 pF lies outside"):
        lcb.liberty_figures(bench.library(LIBERTY), bench.corner(bench.SLOW), load=1.5)


def test_liberty_of_another_corner_fails():
    with pytest.raises(BenchError, match="bench runs at"):
        lcb.liberty_figures(bench.library(LIBERTY), bench.corner(bench.TYP))


# Comparison from the command line, on the figures of the extracted cell

def replay(monkeypatch, characterised):
    """Stand in for lcb.measure with the fixture's figures, keeping its docstring for the help text."""
    monkeypatch.setattr(lcb, "measure", functools.wraps(lcb.measure)(lambda *args, **keywords: characterised))


def test_command_compares_with_liberty(characterised, monkeypatch, tmp_path, capsys):
    replay(monkeypatch, characterised)
    status = lcb.main(["--netlist", str(EXTRACTED), "--runs", str(tmp_path), "--liberty", bench.SLOW])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert all(f"lcb: {name} " in out for name in lcb.LIBERTY_BOUNDS)


def test_command_with_swapped_liberty_fails(characterised, monkeypatch, tmp_path, capsys):
    text = LIBERTY.read_text().replace("rise_transition (", "swap (").replace("fall_transition (", "rise_transition (").replace("swap (", "fall_transition (")
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    replay(monkeypatch, characterised)
    assert lcb.main(["--netlist", str(EXTRACTED), "--runs", str(tmp_path), "--liberty", str(path)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "rise_ns is" in err and "fall_ns is" in err


def test_command_with_missing_liberty_fails_before_the_runs(tmp_path, capsys):
    assert lcb.main(["--runs", str(tmp_path), "--liberty", str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
