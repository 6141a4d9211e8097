# Latch comparison bench tests

import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import drivers  # noqa: E402
import latches  # noqa: E402
from bench import BenchError  # noqa: E402

# Liberty of wplatch and pglatch cut down from a trial characterisation, records cut down from toggle runs
CASES = Path(__file__).parent / "cases" / "latches"
HEADER = "Transistors"

# Our Liberty comes from the same models and simulator, so it must agree closely
TOLERANCE = 0.05

# The kit's Liberty comes from its own characterisation, whose simulator, waveforms and model release it
# does not state, and 10 fF lies inside its coarse 1 to 23.4 fF load step. At 0.15 ns and 10 fF it lies
# 4.0 % (rise) and 5.0 % (fall) over this simulation of the kit's schematic.
KIT_TOLERANCE = 0.12

# Transistors counted by hand in cells/ and in the kit's netlist (XP0 to XP8, XN0 to XN8)
COUNTS = {"wplatch": 9, "pglatch": 12, "dlhq_1": 18}


def stated(latch):
    """The bench's typical D to Q figure, from the committed lib/ or the kit's Liberty."""
    return latches.d_to_q(bench.library(latches.liberty(latch, "typ", bench.LIBERTY)), latch)


def tolerance(latch):
    return KIT_TOLERANCE if latch.kit else TOLERANCE


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """D to Q of each latch from its own ngspice run, two at a time."""
    runs = tmp_path_factory.mktemp("latches")
    print("latches: simulating wplatch, pglatch and dlhq_1 at the typical corner", flush=True)
    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        found = list(pool.map(lambda latch: latches.simulate(latch, runs), latches.LATCHES.values()))
    return dict(zip(latches.LATCHES, found))


# Second simulation of the D to Q figure

@pytest.mark.parametrize("name", list(latches.LATCHES))
def test_d_to_q_matches_a_direct_simulation(simulated, name):
    latch = latches.LATCHES[name]
    liberty, measured = stated(latch), simulated[name]
    for edge in latches.EDGES:
        print(f"{name} D to Q {edge}: Liberty {liberty[edge]:.4f} ns, simulated {measured[edge]:.4f} ns "
              f"({(liberty[edge] / measured[edge] - 1) * 100:+.2f} %, tolerance {tolerance(latch) * 100:g} %)")
    assert not drivers.compare(f"{name} D to Q", measured, liberty, tolerance(latch))


@pytest.mark.parametrize("name", list(latches.LATCHES))
@pytest.mark.parametrize("edge", latches.EDGES)
def test_each_edge_is_compared_with_its_own(simulated, name, edge):
    latch = latches.LATCHES[name]
    liberty = stated(latch)
    moved = {**liberty, edge: liberty[edge] * (1 + 2 * tolerance(latch))}
    faults = drivers.compare(f"{name} D to Q", simulated[name], moved, tolerance(latch))
    print(faults)
    assert len(faults) == 1 and faults[0].startswith(f"{name} D to Q {edge} ")


def test_swapped_edges_fail(simulated):
    measured = simulated["wplatch"]
    swapped = {"rise": measured["fall"], "fall": measured["rise"]}
    faults = drivers.compare("wplatch D to Q", swapped, stated(latches.LATCHES["wplatch"]), TOLERANCE)
    print(faults)
    assert len(faults) == 2


# Interpolation and edges

def test_interpolation_by_hand():
    values = np.array([[1.0, 2.0], [3.0, 6.0]])
    assert drivers.interpolate([0.1, 0.3], [0.01, 0.05], values, 0.15, 0.02) == pytest.approx(1.875)
    library = bench.library(CASES / "made_up.lib")
    found = latches.d_to_q(library, latches.LATCHES["wplatch"], 0.15, 0.02)
    print(f"made-up D to Q at 0.15 ns, 20 fF: {found}")
    assert found == {"rise": pytest.approx(1.875), "fall": pytest.approx(3.75)}


@pytest.mark.parametrize("slew, load", [(0.05, 0.02), (0.35, 0.02), (0.15, 0.005), (0.15, 0.06)])
def test_a_point_past_an_index_fails(slew, load):
    library = bench.library(CASES / "made_up.lib")
    with pytest.raises(BenchError, match="lies outside"):
        latches.d_to_q(library, latches.LATCHES["wplatch"], slew, load)
    print(f"{slew} ns, {load} pF refused")


def test_setup_takes_the_nearest_index_end():
    library = bench.library(CASES / "made_up.lib")
    ours = latches.setup(library, latches.LATCHES["wplatch"])
    kit = latches.setup(library, latches.LATCHES["dlhq_1"])
    print(f"made-up setup: ours {ours}, kit {kit}")
    assert ours["rise"] == {"ns": pytest.approx(1.5), "clock_slew_ns": 0.15, "d_slew_ns": 0.2}
    assert ours["fall"] == {"ns": pytest.approx(1.75), "clock_slew_ns": 0.15, "d_slew_ns": 0.15}
    assert kit["rise"] == {"ns": pytest.approx(1.25), "clock_slew_ns": 0.15, "d_slew_ns": 0.2}
    assert latches.setup(library, latches.LATCHES["wplatch"], 0.5)["rise"]["ns"] == pytest.approx(4.0)


@pytest.mark.parametrize("figures, expected", [({"rise": 1.0, "fall": 2.5}, ("fall", 2.5)),
                                               ({"rise": 2.5, "fall": 1.0}, ("rise", 2.5)),
                                               ({"rise": -0.3, "fall": -0.1}, ("fall", -0.1))])
def test_worst_of_two_edges(figures, expected):
    print(f"worst of {figures}: {latches.worst(figures)}")
    assert latches.worst(figures) == expected


# Transistor counts

@pytest.mark.parametrize("name", list(latches.LATCHES))
def test_transistor_count_by_hand(name):
    latch = latches.LATCHES[name]
    count = latches.transistors(latch.cell, latches.netlist(latch))
    print(f"{name}: {count} transistors")
    assert count == COUNTS[name]


def test_a_nested_instance_fails():
    with pytest.raises(BenchError, match="XOUT, which is no MOS device"):
        latches.transistors("wplatch", CASES / "nested.spice")


# The whole bench on planted inputs

def planted(tmp_path):
    """Copies of the planted Liberty and toggle folders, which a test may then spoil."""
    shutil.copytree(CASES / "lib", tmp_path / "lib")
    shutil.copytree(CASES / "toggle", tmp_path / "toggle")
    return tmp_path / "lib", tmp_path / "toggle"


def run(tmp_path, capsys, lib, records):
    """Run the command over a stale record and return (status, out, err); a failed run must leave no record."""
    record = tmp_path / "latches.json"
    record.write_text("{}\n")
    status = latches.main(["--lib", str(lib), "--toggle", str(records)], record=record)
    text = capsys.readouterr()
    print(text.out, text.err)
    if status:
        assert not record.exists()
    return status, text.out, text.err


def test_planted_inputs_give_the_table(tmp_path, capsys):
    status, out, _ = run(tmp_path, capsys, *planted(tmp_path))
    assert status == 0 and HEADER in out and ".. list-table::" in out
    found = json.loads((tmp_path / "latches.json").read_text())["latches"]
    typical = found["wplatch"]["d_to_q_ns"]["typ"]
    assert typical == {"rise": pytest.approx(0.701549), "fall": pytest.approx(2.22431), "worst": "fall"}
    assert found["wplatch"]["setup_ns"]["rise"]["d_slew_ns"] == 0.403405
    assert "wplatch setup rise is read at D slew 0.403405 ns" in out
    assert found["pglatch"]["transistors"] == 12 and found["pglatch"]["clock_swing_v"] == 3.3
    assert found["dlhq_1"]["area_um2"] == pytest.approx(8.16 * 3.78)
    assert found["dlhq_1"]["toggle"]["typ"]["fmax_mhz"] == 0 and "320 (0.71 to 0.91 ns)" in out


# Faults that stop the bench with no table

def refused(status, out, err, message):
    assert status == 1
    assert HEADER not in out
    assert message in err


def test_a_missing_liberty_file_fails(tmp_path, capsys):
    lib, records = planted(tmp_path)
    (lib / f"urlac_{bench.SLOW}.lib").unlink()
    refused(*run(tmp_path, capsys, lib, records), f"urlac_{bench.SLOW}.lib is missing")


def test_a_liberty_without_the_d_to_q_arc_fails(tmp_path, capsys):
    lib, records = planted(tmp_path)
    shutil.copy(CASES / "no_arc" / f"urlac_{bench.TYP}.lib", lib)
    refused(*run(tmp_path, capsys, lib, records), "wplatch Q holds 0 combinational timing groups")


@pytest.mark.parametrize("name, corner, command", [
    ("pglatch", bench.SLOW, f"python3 benches/toggle.py pglatch --corner {bench.SLOW}"),
    ("dlhq_1", "fast_1p32V_m40C", "make toggle-kit"),
])
def test_a_missing_toggle_record_fails(tmp_path, capsys, name, corner, command):
    lib, records = planted(tmp_path)
    (records / name / f"{corner}.json").unlink()
    refused(*run(tmp_path, capsys, lib, records), f"{corner}.json is missing; {command}")


def spoil(change):
    def edit(record):
        found = json.loads(record)
        change(found)
        return json.dumps(found)
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda record: record[: len(record) // 2], "is garbled"),
    (spoil(lambda found: found.pop("figures")), "is garbled (KeyError('figures'))"),
    (spoil(lambda found: found["figures"].pop("fmax_window_high_ns")), "is garbled (KeyError('fmax_window_high_ns'))"),
    (spoil(lambda found: found["figures"].update(fmax_mhz="320")), "not numbers"),
    (spoil(lambda found: found["figures"].update(fmax_mhz=400)), "gives fmax 400 MHz, but its windows give 320"),
    (spoil(lambda found: found["figures"].update(fmax_window_low_ns=0.61)), "gives the window (0.61, 0.91) ns at fmax"),
    (spoil(lambda found: found.update(corner=bench.SLOW)), f"is of wplatch at {bench.SLOW}"),
], ids=["cut_short", "no_figures", "no_window", "text_fmax", "fmax_past_windows", "window_moved", "other_corner"])
def test_a_garbled_toggle_record_fails(tmp_path, capsys, edit, message):
    lib, records = planted(tmp_path)
    path = records / "wplatch" / f"{bench.TYP}.json"
    path.write_text(edit(path.read_text()))
    refused(*run(tmp_path, capsys, lib, records), message)


def test_a_lef_without_size_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(latches, "LEF", CASES / "lef_no_size")
    refused(*run(tmp_path, capsys, *planted(tmp_path)), "wplatch.lef states no SIZE")
