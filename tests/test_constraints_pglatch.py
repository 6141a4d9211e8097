# pglatch setup and pulse width tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import constraints_pglatch  # noqa: E402
from bench import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pglatch" / "pglatch_slow.lib"
MEASURED = {"rise": 0.1426, "fall": 0.2523}


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, f"{old!r} is not in {CASE}"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def threshold(least, delay=0.05):
    """A stand-in trial that passes from an offset of least on, its setup delay short of the offset."""
    def attempt(offsets):
        return [(offset - delay, offset >= least) for offset in offsets]
    return attempt


# The extracted pglatch against the committed slow Liberty

def test_slow_constraints_match_liberty(tmp_path):
    measured, faults = constraints_pglatch.check(tmp_path)
    print(f"setups {measured['rise']:.4f} and {measured['fall']:.4f} ns; faults {faults}")
    assert not faults, faults
    assert all(written for _, _, written in measured["pulse"].values())


# Setup comparison, just inside and just past each bound

@pytest.mark.parametrize("difference, faulty", [(-0.0099, False), (-0.0101, True), (0.0349, False), (0.0351, True)])
@pytest.mark.parametrize("edge", constraints_pglatch.EDGES)
def test_setup_bounds(edge, difference, faulty):
    liberty = dict(MEASURED, **{edge: MEASURED[edge] + difference})
    faults = constraints_pglatch.compare(liberty, MEASURED)
    print(f"D {edge}, Liberty {difference * 1e3:+.1f} ps: {faults}")
    assert len(faults) == faulty
    assert all(f"D {edge} setup" in fault for fault in faults)


def test_doubled_setup_fails():
    faults = constraints_pglatch.compare({edge: 2 * value for edge, value in MEASURED.items()}, MEASURED)
    print(faults)
    assert len(faults) == 2


def test_swapped_edges_fail():
    faults = constraints_pglatch.compare({"rise": MEASURED["fall"], "fall": MEASURED["rise"]}, MEASURED)
    print(faults)
    assert len(faults) == 2


def test_missing_edge_fails():
    assert constraints_pglatch.compare({"rise": 0.15}, MEASURED) == ["the D fall setup is missing from Liberty"]
    assert constraints_pglatch.compare(MEASURED, {"rise": 0.15}) == ["the D fall setup is missing from the measurement"]


# Pulse-width floor and pulses

def test_floor_by_hand():
    floor = constraints_pglatch.floor()
    print(f"floor at 0.4 and 0.4 ns: {floor:.6f} ns")
    assert floor == pytest.approx((0.4 + 0.4) / 0.6 / 2 + 0.01)
    assert floor == pytest.approx(0.676667, abs=1e-6)


def test_floor_matches_every_point_of_the_trial_table():
    library = bench.library(CASE)
    pulse = bench.timing(library, "pglatch", "CLK", "min_pulse_width")
    related, constrained, values = bench.indexed(library, pulse, "rise_constraint", "lu_table_template")
    for i, closing in enumerate(related):
        for j, opening in enumerate(constrained):
            print(f"{closing:g} and {opening:g} ns: Liberty {values[i, j]:.6f}, floor {constraints_pglatch.floor(closing, opening):.6f} ns")
            assert values[i, j] == pytest.approx(constraints_pglatch.floor(closing, opening), abs=0.001)


@pytest.mark.parametrize("offset, faulty", [(0.0009, False), (-0.0009, False), (0.0011, True), (-0.0011, True)])
def test_floor_tolerance(offset, faulty):
    faults = constraints_pglatch.compare_floor(constraints_pglatch.floor() + offset)
    print(f"Liberty {offset * 1e3:+.1f} ps from the floor: {faults}")
    assert len(faults) == faulty


def test_doubled_pulse_width_fails():
    assert constraints_pglatch.compare_floor(2 * constraints_pglatch.floor())


def test_unwritten_value_fails():
    outcomes = {(1, 0): (0.6767, 3.0, True), (0, 0): (0.6767, 2.9, False), (1, 1): (0.4737, 0.1, False)}
    faults = constraints_pglatch.compare_pulse(outcomes)
    print(faults)
    assert faults == ["a CLK pulse of 0.6767 ns does not write 0 (Q ends at 2.9 V)"]


def test_missing_value_fails():
    assert constraints_pglatch.compare_pulse({(1, 0): (0.6767, 3.0, True)}) == ["writing 0 at the floor width is missing from the measurement"]


@pytest.mark.parametrize("width, full", [(0.676667, True), (0.676667 * 0.7, False)])
def test_pulse_shape(width, full):
    points = constraints_pglatch.pulse_points(3.0, 5.0, width, 0.4, 0.4)
    times = [time for time, _ in points]
    peak = max(volts for _, volts in points)
    halves = [start + (1.5 - low) * (end - start) / (high - low)
              for (start, low), (end, high) in zip(points, points[1:]) if min(low, high) <= 1.5 < max(low, high)]
    print(f"{width:.4f} ns: peak {peak:.3f} V, 50 % crossings {halves}")
    assert times == sorted(times)
    assert (peak == 3.0) == full
    assert halves == pytest.approx([5.0, 5.0 + width])


# Search

@pytest.mark.parametrize("least", [-0.4321, 0.1734, 1.8765])
def test_search_finds_the_threshold(least):
    passing, failing = constraints_pglatch.search(threshold(least))
    print(f"threshold {least - 0.05:.4f}: passes at {passing:.4f}, fails at {failing:.4f}")
    assert failing < least - 0.05 <= passing
    assert passing - failing <= constraints_pglatch.RESOLUTION


def test_search_that_always_passes_fails():
    with pytest.raises(BenchError, match="already passes"):
        constraints_pglatch.search(threshold(-5.0))


def test_search_that_never_passes_fails():
    with pytest.raises(BenchError, match="still fails"):
        constraints_pglatch.search(threshold(5.0))


# Liberty and netlist inputs

def test_case_liberty_is_read():
    found = constraints_pglatch.stated(CASE)
    print(found)
    assert found == {"rise": 0.158567, "fall": 0.258967, "pulse": 0.676667}


def test_liberty_without_pglatch_fails(tmp_path):
    with pytest.raises(BenchError, match="0 cell pglatch groups"):
        constraints_pglatch.stated(edited(tmp_path, "cell (pglatch)", "cell (pglatch_old)"))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        constraints_pglatch.stated(tmp_path)


def test_short_setup_table_fails(tmp_path):
    path = edited(tmp_path, ', \\\n            "0.00856667, 0.133567, 0.483567");', ");")
    with pytest.raises(BenchError, match="2 by 3 values for 3 by 3 indices"):
        constraints_pglatch.stated(path)


def test_setup_table_with_two_slews_fails(tmp_path):
    old = 'rise_constraint (constraint_3x3) {\n          values ("0.0585667'
    path = edited(tmp_path, old, old.replace("{", '{\n          index_1 ("0.05, 0.4");'))
    text = path.read_text().replace(', \\\n            "0.00856667, 0.133567, 0.483567");', ");", 1)
    path.write_text(text)
    with pytest.raises(BenchError, match="2 by 3, not 3 by 3"):
        constraints_pglatch.stated(path)


def test_clock_index_without_the_slew_fails(tmp_path):
    path = edited(tmp_path, 'index_1 ("0.05, 0.4, 2.5");', 'index_1 ("0.05, 0.3, 2.5");')
    with pytest.raises(BenchError, match="not 0.4 ns and 0.4 ns at 1 and 1"):
        constraints_pglatch.stated(path)


def test_garbled_setup_value_fails(tmp_path):
    with pytest.raises(BenchError, match="rise_constraint"):
        constraints_pglatch.stated(edited(tmp_path, "0.158567,", "0.15x567,"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        constraints_pglatch.check(tmp_path / "runs", CASE, tmp_path)


def test_command_line_reads_the_given_liberty(tmp_path, capsys):
    missing = tmp_path / "urlac_other.lib"
    assert constraints_pglatch.main(["--lib", str(missing), "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{missing} is missing" in error
