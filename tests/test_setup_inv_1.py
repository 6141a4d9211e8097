# wplatch setup tests with inv_1 on D

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import setup_inv_1  # noqa: E402
from bench import BenchError  # noqa: E402

SLOW_LIBERTY = ROOT / "lib" / f"urlac_{bench.SLOW}.lib"


def threshold(least, delay=0.1, calls=None):
    """A stand-in trial that passes from an offset of least on, with D arriving delay after A."""
    def attempt(offsets):
        if calls is not None:
            calls.append(list(offsets))
        return [(offset - delay, offset >= least) for offset in offsets]
    return attempt


# The extracted cells against the committed slow Liberty

def test_slow_setup_matches_liberty(tmp_path):
    _, faults = setup_inv_1.check(tmp_path)
    assert not faults, faults


# Search

@pytest.mark.parametrize("least", [-0.3, 1.2345, 4.6])
def test_search_finds_the_least_passing_setup(least):
    passing, failing = setup_inv_1.search(threshold(least))
    print(f"least {least}: passes at {passing:.4f}, fails at {failing:.4f}")
    assert failing < least - 0.1 <= passing
    assert passing - failing <= setup_inv_1.RESOLUTION


def test_search_narrows_inside_the_last_bracket():
    calls = []
    setup_inv_1.search(threshold(1.2345, calls=calls))
    for before, after in zip(calls, calls[1:]):
        assert before[0] <= after[0] and after[-1] <= before[-1]
        assert after[-1] - after[0] < before[-1] - before[0]


def test_search_never_reruns_the_ends():
    calls = []
    setup_inv_1.search(threshold(1.2345, calls=calls))
    for before, after in zip(calls, calls[1:]):
        assert not set(before) & set(after)


def test_search_that_always_passes_fails():
    with pytest.raises(BenchError, match="already passes"):
        setup_inv_1.search(threshold(-10.0))


def test_search_that_never_passes_fails():
    with pytest.raises(BenchError, match="still fails"):
        setup_inv_1.search(threshold(10.0))


def test_search_that_passes_then_fails_again_fails():
    def attempt(offsets):
        return [(offset, 1.0 <= offset < 2.0 or offset >= 4.0) for offset in offsets]
    with pytest.raises(BenchError, match="do not change once"):
        setup_inv_1.search(attempt)


def test_search_with_a_failed_run_fails():
    def attempt(offsets):
        raise BenchError("ngspice failed")
    with pytest.raises(BenchError, match="ngspice failed"):
        setup_inv_1.search(attempt)


def test_search_with_missing_outcomes_fails():
    with pytest.raises(BenchError, match="outcomes for"):
        setup_inv_1.search(lambda offsets: [(offset, offset > 1) for offset in offsets[1:]])


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(BenchError, match="make extracted writes it"):
        setup_inv_1.trial(bench.corner(bench.SLOW), "rise", [0.0, 1.0], tmp_path / "runs", tmp_path)


# Comparison, just inside and just past 5 % each way

@pytest.mark.parametrize("scale, faulty", [(1.049, False), (0.951, False), (1.051, True), (0.949, True)])
@pytest.mark.parametrize("edge", setup_inv_1.EDGES)
def test_tolerance(edge, scale, faulty):
    measured = {"rise": 1.455, "fall": 1.347}
    liberty = dict(measured, **{edge: measured[edge] * scale})
    faults = setup_inv_1.compare(liberty, measured)
    assert len(faults) == faulty
    assert all(f"D {edge} setup" in fault for fault in faults)


def test_swapped_edges_fail():
    faults = setup_inv_1.compare({"rise": 1.8391, "fall": 1.4524}, {"rise": 1.4524, "fall": 1.8391})
    assert len(faults) == 2


def test_missing_edge_fails():
    assert setup_inv_1.compare({"rise": 1.47}, {"rise": 1.46, "fall": 1.35}) == ["the D fall setup is missing from Liberty"]
    assert setup_inv_1.compare({"rise": 1.47, "fall": 1.37}, {"rise": 1.46}) == ["the D fall setup is missing from the measurement"]


# Liberty input

def test_liberty_point_is_read():
    assert setup_inv_1.stated(SLOW_LIBERTY) == {"rise": 1.47467, "fall": 1.83677}


def test_missing_setup_table_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(SLOW_LIBERTY.read_text().replace("setup_falling", "setup_rising"))
    with pytest.raises(BenchError, match="0 setup_falling timing groups"):
        setup_inv_1.stated(path)


def test_short_setup_table_fails(tmp_path):
    text = SLOW_LIBERTY.read_text()
    start = text.index("setup_falling")
    row = '\n            "2.75387, 2.74965, 2.67471");'
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[start:].replace(', \\' + row, ");", 1))
    with pytest.raises(BenchError, match="2 by 3, not 3 by 3"):
        setup_inv_1.stated(path)


def test_setup_table_at_other_slews_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(SLOW_LIBERTY.read_text().replace('index_1 ("0.05, 0.4, 2.5");', 'index_1 ("0.05, 0.3, 2.5");', 1))
    with pytest.raises(BenchError, match="not 3 with 0.4 ns at 1"):
        setup_inv_1.stated(path)


def test_garbled_setup_value_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(SLOW_LIBERTY.read_text().replace("1.47467,", "1.47x67,"))
    with pytest.raises(BenchError, match="rise_constraint"):
        setup_inv_1.stated(path)
