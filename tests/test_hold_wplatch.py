# wplatch hold tests at the slowest slews

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import hold_wplatch  # noqa: E402
from bench import BenchError  # noqa: E402

# Liberty with the hold tables judged from the clock's 50 % point on
EARLIER = ROOT / "tests" / "cases" / "latches" / "lib" / f"urlac_{bench.TYP}.lib"
MEASURED = {"rise": -1.0011, "fall": -3.2442}
WHERE = bench.corner(bench.TYP)


def edited(tmp_path, old, new):
    text = EARLIER.read_text()
    assert old in text, f"{old!r} is not in {EARLIER}"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def threshold(least):
    """A stand-in trial that passes from a hold of least on."""
    def attempt(offsets):
        return [(offset, offset >= least) for offset in offsets]
    return attempt


def waves(d_start, clock_start, runt_at, runt=0.5):
    """Time, CLK, D and Q of one copy holding 0, with a triangular runt of runt times VDDH on Q at runt_at, in ns."""
    time = np.linspace(0, 20e-9, 4001)
    ramp = hold_wplatch.SLEW * bench.RAMP * 1e-9
    clock = WHERE.vddl * np.clip(1 - (time - clock_start * 1e-9) / ramp, 0, 1)
    d = WHERE.vddh * np.clip((time - d_start * 1e-9) / ramp, 0, 1)
    q = runt * WHERE.vddh * np.clip(1 - abs(time - runt_at * 1e-9) / 0.2e-9, 0, 1)
    return time, clock, d, q


# The extracted wplatch at the typical corner, searched once for every comparison

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    where = tmp_path_factory.mktemp("hold")
    found = {edge: hold_wplatch.measure(WHERE, edge, where / edge)[0] for edge in hold_wplatch.EDGES}
    print(f"typical holds {found}")
    return found


def test_committed_holds_match_the_simulation(measured):
    faults = hold_wplatch.compare(hold_wplatch.stated(bench.LIBERTY), measured)
    print(faults)
    assert not faults, faults


def test_holds_judged_from_the_clock_midpoint_fail(measured):
    faults = hold_wplatch.compare(hold_wplatch.stated(EARLIER), measured)
    print(faults)
    assert len(faults) == 1 and "D rise hold" in faults[0] and "unsafe side" in faults[0]


# Comparison, just inside and just past each bound

@pytest.mark.parametrize("edge", hold_wplatch.EDGES)
@pytest.mark.parametrize("side, faulty", [(-0.999, False), (-1.001, True), (0.999, False), (1.001, True)])
def test_bounds(edge, side, faulty):
    allowed = hold_wplatch.TOLERANCE * abs(MEASURED[edge])
    offset = side * (allowed + (hold_wplatch.RESOLVED if side > 0 else 0))
    faults = hold_wplatch.compare(dict(MEASURED, **{edge: MEASURED[edge] + offset}), MEASURED)
    print(f"D {edge}, Liberty {offset * 1e3:+.2f} ps: {faults}")
    assert len(faults) == faulty
    assert all(f"D {edge} hold" in fault for fault in faults)


@pytest.mark.parametrize("side, faulty", [(-0.0019, False), (-0.0021, True)])
def test_floor_near_zero(side, faulty):
    faults = hold_wplatch.compare({"rise": 0.0001 + side, "fall": 0.0001}, {"rise": 0.0001, "fall": 0.0001})
    print(faults)
    assert len(faults) == faulty


def test_doubled_hold_fails():
    faults = hold_wplatch.compare({edge: 2 * value for edge, value in MEASURED.items()}, MEASURED)
    print(faults)
    assert len(faults) == 2


def test_halved_hold_fails():
    faults = hold_wplatch.compare({edge: value / 2 for edge, value in MEASURED.items()}, MEASURED)
    print(faults)
    assert len(faults) == 2


def test_swapped_edges_fail():
    faults = hold_wplatch.compare({"rise": MEASURED["fall"], "fall": MEASURED["rise"]}, MEASURED)
    print(faults)
    assert len(faults) == 2


def test_missing_edge_fails():
    assert hold_wplatch.compare({"rise": -1.0}, MEASURED) == ["the D fall hold is missing from Liberty"]
    assert hold_wplatch.compare(MEASURED, {"rise": -1.0}) == ["the D fall hold is missing from the measurement"]


# Judging one copy

@pytest.mark.parametrize("d_start, clock_start", [(2.0, 4.0), (4.0, 2.0)])
def test_runt_after_the_first_input_fails(d_start, clock_start):
    hold, passed = hold_wplatch.moved(*waves(d_start, clock_start, 3.0), WHERE, "rise")
    print(f"D from {d_start} ns, CLK from {clock_start} ns, runt at 3 ns: hold {hold:.3f} ns, passed {passed}")
    assert not passed


@pytest.mark.parametrize("d_start, clock_start", [(2.0, 4.0), (4.0, 2.0)])
def test_runt_before_either_input_is_not_judged(d_start, clock_start):
    _, passed = hold_wplatch.moved(*waves(d_start, clock_start, 1.0), WHERE, "rise")
    assert passed


@pytest.mark.parametrize("runt, passed", [(0.099, True), (0.101, False)])
def test_move_limit(runt, passed):
    assert hold_wplatch.moved(*waves(2.0, 4.0, 6.0, runt), WHERE, "rise")[1] == passed


def test_hold_runs_from_clock_to_d():
    hold, _ = hold_wplatch.moved(*waves(2.0, 4.0, 1.0), WHERE, "rise")
    print(f"hold {hold:.4f} ns")
    assert hold == pytest.approx(-2.0, abs=0.01)


def test_input_that_never_moves_fails():
    time, clock, d, q = waves(2.0, 4.0, 1.0)
    with pytest.raises(BenchError, match="never rises"):
        hold_wplatch.moved(time, clock, np.zeros_like(d), q, WHERE, "rise")


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(clk) v(d0) v(q0)\n0 1.2 0 0\n1e-9 1.2 x 0\n")
    with pytest.raises(BenchError, match="not a number"):
        hold_wplatch.outcomes(WHERE, "rise", 1, tmp_path)


# Search

@pytest.mark.parametrize("least", [-3.2345, -1.0011, 0.5])
def test_search_finds_the_threshold(least):
    passing, failing = hold_wplatch.search(threshold(least))
    print(f"threshold {least:.4f}: passes at {passing:.4f}, fails at {failing:.4f}")
    assert failing < least <= passing
    assert passing - failing <= hold_wplatch.RESOLUTION


def test_search_that_always_passes_fails():
    with pytest.raises(BenchError, match="already passes"):
        hold_wplatch.search(threshold(-10.0))


# Liberty and netlist inputs

def test_case_liberty_is_read():
    found = hold_wplatch.stated(EARLIER)
    print(found)
    assert found == {"rise": -1.14531, "fall": -3.23125}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        hold_wplatch.stated(tmp_path)


def test_liberty_without_hold_fails(tmp_path):
    with pytest.raises(BenchError, match="0 hold_falling timing groups"):
        hold_wplatch.stated(edited(tmp_path, "timing_type : hold_falling;", "timing_type : hold_rising;"))


def test_hold_table_with_other_slews_fails(tmp_path):
    with pytest.raises(BenchError, match="not 3 by 3 with 2.5 ns"):
        hold_wplatch.stated(edited(tmp_path, 'index_1 ("0.05, 0.4, 2.5");', 'index_1 ("0.05, 0.4, 2");'))


def test_garbled_hold_value_fails(tmp_path):
    with pytest.raises(BenchError, match="rise_constraint"):
        hold_wplatch.stated(edited(tmp_path, '"-1.79531, -1.72031, -1.14531"', '"-1.79531, -1.72031, -1.1x531"'))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        hold_wplatch.check(tmp_path / "runs", EARLIER, tmp_path)


def test_command_line_reads_the_given_liberty(tmp_path, capsys):
    missing = tmp_path / "urlac_other.lib"
    assert hold_wplatch.main(["--lib", str(missing), "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{missing} is missing" in error
