# Clock buffer comparison tests

import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import lcb  # noqa: E402
import lcb_compare  # noqa: E402
import lcb_netlist  # noqa: E402
import lcb_second  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "lcb_compare"
LCB_CASES = Path(__file__).parent / "cases" / "lcb"

# Unequal figures of one entry, rise and fall apart
FIGURES = {"delay_fall_ns": 0.382, "delay_rise_ns": 0.789, "worst_delay_ns": 0.789, "skew_ns": 0.407, "fall_ns": 0.749,
           "rise_ns": 0.230, "fanin_ff": 102.1, "area_um2": 193.5, "cvsl_energy_fj": 205.5, "crowbar_fc": 870.5}
KEY = ("lcbso_4", bench.SLOW, "50fF")


def table(**changes):
    return {KEY: dict(FIGURES, **changes)}


# Agreement of the second simulation

@pytest.mark.parametrize("name", lcb_second.COMPARED)
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("margin, faults", [(-0.001, 0), (0.001, 1)])
def test_agreement_just_inside_and_just_past(name, side, margin, faults):
    moved = table(**{name: FIGURES[name] * (1 + side * (lcb_second.TOLERANCE + margin))})
    assert len(lcb_second.disagreements(table(), moved)) == faults


@pytest.mark.parametrize("name", lcb_second.COMPARED)
def test_a_doubled_entry_fails(name):
    faults = lcb_second.disagreements(table(), table(**{name: 2 * FIGURES[name]}))
    print(faults)
    assert len(faults) == 1 and f": {name} is" in faults[0] and "+100.0 %" in faults[0]


def test_agreement_within_five_percent_passes():
    second = table(**{name: value * (1.049 if index % 2 else 0.951) for index, (name, value) in enumerate(FIGURES.items())})
    assert lcb_second.disagreements(table(), second) == []


def test_a_table_with_rise_and_fall_swapped_fails():
    swapped = table(delay_fall_ns=FIGURES["delay_rise_ns"], delay_rise_ns=FIGURES["delay_fall_ns"],
                    fall_ns=FIGURES["rise_ns"], rise_ns=FIGURES["fall_ns"])
    faults = lcb_second.disagreements(swapped, table())
    print(faults)
    assert {fault.split(": ")[1].split()[0] for fault in faults} == {"delay_fall_ns", "delay_rise_ns", "fall_ns", "rise_ns"}


def test_a_missing_entry_or_figure_fails():
    assert lcb_second.disagreements({}, table()) == [f"{' '.join(KEY)} is not in the comparison"]
    short = {KEY: {name: value for name, value in FIGURES.items() if name != "crowbar_fc"}}
    assert lcb_second.disagreements(table(), short) == [f"{' '.join(KEY)}: crowbar_fc is missing from the second simulation"]
    assert lcb_second.disagreements(short, table()) == [f"{' '.join(KEY)}: crowbar_fc is missing from the comparison"]


def test_a_figure_of_zero_in_the_comparison_fails():
    assert lcb_second.disagreements(table(skew_ns=0.0), table(skew_ns=0.0))


# Worst delay and skew

@pytest.mark.parametrize("rise, fall", [(0.789, 0.382), (0.382, 0.789)])
def test_worst_delay_and_skew_in_either_order(rise, fall):
    assert lcb_compare.worst(rise, fall) == 0.789
    assert lcb.skew(rise, fall) == pytest.approx(0.407)


# Load of the bank's largest buffered clock net

def test_bank_load_takes_the_largest_load(capsys):
    library = bench.library(bench.TYP)
    pin = bench.pin(library, "pglatch", "CLK")
    clock = max(bench.attribute(pin, "rise_capacitance"), bench.attribute(pin, "fall_capacitance"))
    net, load = lcb_compare.bank_load(CASES / "two_clock_nets.spef")
    print(f"{net}: {load * 1000:.3f} fF, pglatch CLK {clock * 1000:.3f} fF")
    assert net == "clk_cv" and load == pytest.approx(0.0080 + 4 * clock)


@pytest.mark.parametrize("reverse", [False, True])
def test_bank_load_in_either_order(tmp_path, reverse):
    head, *nets = re.split(r"(?m)^(?=\*D_NET )", (CASES / "two_clock_nets.spef").read_text())
    spef = tmp_path / "nets.spef"
    spef.write_text(head + "".join(reversed(nets) if reverse else nets))
    assert lcb_compare.bank_load(spef)[0] == "clk_cv"


def test_bank_load_without_a_buffered_net_fails(tmp_path):
    text = (CASES / "two_clock_nets.spef").read_text().replace("O *D lcbso_4", "O *D inv_4").replace("O *D lcbcvsl_4", "O *D inv_4")
    spef = tmp_path / "unbuffered.spef"
    spef.write_text(text)
    with pytest.raises(BenchError, match="is driven by lcbso_4 or lcbcvsl_4"):
        lcb_compare.bank_load(spef)


def test_bank_load_without_parasitics_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be read: there is no SPEF"):
        lcb_compare.bank_load(tmp_path / "absent.spef")


# The kit's LevelUp

def test_kit_area_is_its_activ_and_metal1():
    # Activ spans 0 to 3.51 um across and -0.15 to 18.65 um up in the kit's GDS
    assert lcb_compare.kit_area() == pytest.approx(3.51 * 18.80)


def test_kit_netlist_takes_the_bench_names(tmp_path):
    cell = lcb_netlist.read(lcb_compare.kit_netlist(tmp_path), lcb_compare.KIT)
    print(cell.text())
    assert [port.lower() for port in cell.ports] == ["vddl", "vddh", "vss", "clk", "y"]
    assert cell.pulled_up("vddh") == ["x", "xb", "y"]
    assert {device.model for device in cell.devices if device.touches("clkb")} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_lef_area_is_its_size():
    assert lcb_compare.lef_area("lcbso_4") == pytest.approx(28.80 * 6.72)


def test_lef_without_a_size_fails(tmp_path):
    (tmp_path / "lcbso_4.lef").write_text((ROOT / "lef" / "lcbso_4.lef").read_text().replace("SIZE", "SIZES"))
    with pytest.raises(BenchError, match="states 0 SIZE lines"):
        lcb_compare.lef_area("lcbso_4", tmp_path)


# The comparison from the command line

def compare(tmp_path, netlists, *extra):
    return lcb_compare.main(["--netlists", str(netlists), "--cells", "lcbso_4", "--corners", bench.TYP, "--loads", "50fF",
                             "--runs", str(tmp_path / "runs"), "--record", str(tmp_path / "table.json"), *extra])


def test_missing_netlist_fails_and_prints_no_table(tmp_path, capsys):
    assert compare(tmp_path, tmp_path) == 1
    out, err = capsys.readouterr()
    assert "lcbso_4.spice is missing" in err and "| cell |" not in out and not (tmp_path / "table.json").exists()


@pytest.mark.parametrize("case, message", [(CASES / "y_never_falls.spice", "never falls"),
                                           (LCB_CASES / "unparsed_line.spice", "can't read the line")])
def test_failed_measure_or_unparsed_netlist_fails_and_prints_no_table(tmp_path, capsys, case, message):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(case, folder / "lcbso_4.spice")
    assert compare(tmp_path, folder) == 1
    out, err = capsys.readouterr()
    print(err)
    assert message in err and "| cell |" not in out and not (tmp_path / "table.json").exists()


def test_unparsed_figure_fails_and_prints_no_table(tmp_path, capsys, monkeypatch):
    # Stand in for ngspice with a run that leaves a waveform file holding a word that is not a number
    def garbled(deck, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text("time v(clk) v(y)\n0 0 3.3\n1e-9 0.6 3.3x\n")
        return ""
    monkeypatch.setattr(bench, "simulate", garbled)
    assert compare(tmp_path, ROOT / "cells") == 1
    out, err = capsys.readouterr()
    print(err)
    assert "not a number" in err and "| cell |" not in out and not (tmp_path / "table.json").exists()


def test_failed_run_leaves_no_old_record(tmp_path, capsys):
    (tmp_path / "table.json").write_text("{}")
    assert compare(tmp_path, tmp_path) == 1
    assert not (tmp_path / "table.json").exists()


def test_missing_bank_fails_before_any_run(tmp_path, capsys):
    assert lcb_compare.main(["--spef", str(tmp_path / "absent.spef"), "--runs", str(tmp_path / "runs"),
                             "--record", str(tmp_path / "table.json")]) == 1
    assert "no SPEF" in capsys.readouterr().err and not (tmp_path / "runs").exists()


# The record

def record(tmp_path, change=None):
    entry = {"cell": KEY[0], "corner": KEY[1], "load": KEY[2], "figures": dict(FIGURES)}
    found = {"slew_ns": 0.15, "loads_pf": {"50fF": 0.05}, "bank_net": None, "entries": [entry]}
    if change:
        change(found)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(found))
    return path


def test_record_reads_back(tmp_path):
    entries, loads = lcb_compare.read_record(record(tmp_path))
    assert entries == table() and loads == {"50fF": 0.05}


@pytest.mark.parametrize("change, message", [
    (lambda found: found["entries"][0]["figures"].pop("fanin_ff"), "lacks a part"),
    (lambda found: found["entries"][0]["figures"].update(fanin_ff="wide"), "not a number"),
    (lambda found: found["entries"][0]["figures"].update(fanin_ff=float("nan")), "a fanin_ff of nan"),
    (lambda found: found["entries"].append(found["entries"][0]), "twice"),
    (lambda found: found["entries"][0].update(load="bank"), "does not state"),
    (lambda found: found.pop("loads_pf"), "lacks a part"),
])
def test_bad_record_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        lcb_compare.read_record(record(tmp_path, change))


def test_garbled_or_missing_record_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"entries": [')
    with pytest.raises(BenchError, match="garbled"):
        lcb_compare.read_record(garbled)
    with pytest.raises(BenchError, match="can't be read"):
        lcb_compare.read_record(tmp_path / "absent.json")


# The second simulation's parts

def test_measures_reads_each_name():
    assert lcb_second.measures("q_rise              =  -1.2e-13\nother = 3\n", ["q_rise"]) == {"q_rise": -1.2e-13}


@pytest.mark.parametrize("output, message", [
    ("q_fall = 1e-13\n", "printed no q_rise"),
    ("q_rise = failed\n", "printed 'failed', not a number"),
    ("q_rise = nan\n", "q_rise is nan"),
])
def test_measures_refuses(output, message):
    with pytest.raises(BenchError, match=message):
        lcb_second.measures(output, ["q_rise"])


def test_through_takes_the_lesser_current():
    # 2 mA and 1 mA triangles over 1 ns, overlapping: the lesser is the 1 mA one, 0.5 pC
    time = np.linspace(0, 1e-9, 1001)
    up = np.interp(time, [0, 0.5e-9, 1e-9], [0, 2e-3, 0])
    down = -np.interp(time, [0, 0.5e-9, 1e-9], [0, 1e-3, 0])
    assert lcb_second.through(time, up, down) == pytest.approx(0.5e-12, rel=1e-4)
    assert lcb_second.through(time, down, up) == pytest.approx(0.5e-12, rel=1e-4)


def test_probed_moves_only_the_pull_ups():
    cell = lcb_netlist.read(ROOT / "cells" / "lcbcvsl_4.spice", "lcbcvsl_4")
    moved = {device.name: device for device in lcb_second.probed(cell).devices}
    assert (moved["XMP2"].source, moved["XMP3"].source, moved["XMP4"].source) == ("x_up", "xb_up", "y_up")
    assert all(moved[name].body == "VDDH" for name in ("XMP2", "XMP3", "XMP4"))
    assert moved["XMN4"] == next(device for device in cell.devices if device.name == "XMN4")


def test_cell_without_a_pull_down_fails(tmp_path):
    path = tmp_path / "no_pull_down.spice"
    path.write_text((ROOT / "cells" / "lcbcvsl_4.spice").read_text().replace("XMN2 X CLK VSS VSS", "XMN2 X CLK VDDL VSS"))
    with pytest.raises(BenchError, match="has no pull-down to VSS on X"):
        lcb_second.probed(lcb_netlist.read(path, "lcbcvsl_4"))


@pytest.mark.parametrize("x_high, x_low, level", [(0.0, 3.0, 0.0), (3.0, 0.0, 1.08)])
def test_high_levels_place_each_node(x_high, x_low, level):
    found = {"x_with_clk_high": x_high, "x_with_clk_low": x_low, "xb_with_clk_high": 3.0, "xb_with_clk_low": 0.0,
             "y_with_clk_high": 0.0, "y_with_clk_low": 3.0}
    assert lcb_second.high_levels(found, bench.corner(bench.SLOW))["x"] == level


def test_high_levels_refuse_a_node_that_does_not_swing():
    found = {"x_with_clk_high": 2.69, "x_with_clk_low": 0.0, "xb_with_clk_high": 3.0, "xb_with_clk_low": 0.0,
             "y_with_clk_high": 0.0, "y_with_clk_low": 3.0}
    with pytest.raises(BenchError, match="not at VDDH in one and 0 in the other"):
        lcb_second.high_levels(found, bench.corner(bench.SLOW))


# The second simulation from the command line

def second(tmp_path, netlists, table_path):
    return lcb_second.main(["--table", str(table_path), "--netlists", str(netlists), "--runs", str(tmp_path / "runs"),
                            "--record", str(tmp_path / "second.json")])


def test_second_with_missing_netlist_fails(tmp_path, capsys):
    assert second(tmp_path, tmp_path, record(tmp_path)) == 1
    assert "lcbso_4.spice is missing" in capsys.readouterr().err and not (tmp_path / "second.json").exists()


def test_second_with_a_failed_measure_fails(tmp_path, capsys):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / "y_never_falls.spice", folder / "lcbso_4.spice")
    assert second(tmp_path, folder, record(tmp_path)) == 1
    err = capsys.readouterr().err
    print(err)
    assert "delay_fall_ns" in err and not (tmp_path / "second.json").exists()


def test_second_with_a_garbled_table_fails(tmp_path, capsys):
    assert second(tmp_path, tmp_path, record(tmp_path, lambda found: found["entries"][0]["figures"].update(area_um2="big"))) == 1
    assert "not a number" in capsys.readouterr().err


# The records of the last make check

def last_records():
    first, loads = lcb_compare.read_record()
    try:
        listed = json.loads(lcb_second.RECORD.read_text())
    except OSError as error:
        raise BenchError(f"the second simulation's record can't be read: {error}; make check writes it") from None
    second = {(item["cell"], item["corner"], item["load"]): item for item in listed}
    return first, loads, second


def test_table_holds_every_cell_corner_and_load():
    first, loads, _ = last_records()
    print(f"loads: {loads}")
    wanted = {(cell, corner, load) for cell in (*lcb_compare.BUFFERS, lcb_compare.KIT) for corner in lcb_compare.CORNERS
              for load in lcb_compare.LOAD_NAMES}
    assert set(first) == wanted and loads["50fF"] == lcb_compare.LOAD_PF and loads["bank"] > 0


def test_every_buffer_entry_agrees_with_its_second_simulation():
    first, _, second = last_records()
    assert set(second) == {key for key in first if key[0] in lcb_compare.BUFFERS}
    faults = lcb_second.disagreements(first, {key: item["figures"] for key, item in second.items()})
    assert faults == []


def channel_view(cell, figure, context):
    """Faults of a figure taken from the channel currents against the table's, refusing a record without the cell's
    four entries or a value off by more than half, so that a listed miss can't pass on a broken figure."""
    first, _, second = last_records()
    found = {key: item["context"][context] for key, item in second.items() if key[0] == cell}
    if len(found) != len(lcb_compare.CORNERS) * len(lcb_compare.LOAD_NAMES):
        raise BenchError(f"the second simulation's record holds {len(found)} entries of {cell}, not one for each corner and load")
    for key, value in found.items():
        share = value / first[key][figure]
        print(f"{' '.join(key)}: {value:.1f} from the channels against {first[key][figure]:.1f} in the table ({(share - 1) * 100:+.1f} %)")
        if not 0.5 < share < 1.5:
            raise BenchError(f"{' '.join(key)}: the channels give {value:.4g} against {first[key][figure]:.4g}, off by more than half")
    return lcb_second.disagreements({key: first[key] for key in found}, {key: {figure: value} for key, value in found.items()},
                                    compared=(figure,))


def test_lcbso_4_crowbar_from_the_output_channels():
    assert channel_view("lcbso_4", "crowbar_fc", "crowbar_through_output_fc") == []


# Listed miss: in lcbcvsl_4 both output devices are gated by XB, so when XB falls and Y rises MP4 must also
# recharge their gate-drain overlap across both swings, which the crowbar counts and the channels never carry
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="lcbcvsl_4's crowbar holds the Miller charge of its output inverter's gates, which the output channels do not carry")
def test_lcbcvsl_4_crowbar_from_the_output_channels():
    assert channel_view("lcbcvsl_4", "crowbar_fc", "crowbar_through_output_fc") == []


# Listed miss: the table's contention counts the charge that X and XB take beyond their held-still CV while a
# neighbour moves the other way, which no CVSL channel carries from VDDH to VSS
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the charge balance counts the Miller charge of the CVSL nodes as contention, 13 to 14 % over the channels' through-charge")
@pytest.mark.parametrize("cell", lcb_compare.BUFFERS)
def test_contention_from_the_cvsl_channels(cell):
    assert channel_view(cell, "cvsl_energy_fj", "cvsl_through_fj") == []
