# D-pin bound tests

import re
import sys
from pathlib import Path

import pytest
import yaml

from urlac.characterise import CharacteriseError, bound, grids
from urlac.characterise.run import parse

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import d_bound_second  # noqa: E402

GRIDS = grids.load()
RECORD = yaml.safe_load(bound.RECORD.read_text())


def writes_up_to(limit, tried=None):
    """A stand-in run that writes up to limit pins, noting each count it is asked for."""
    def writes(pins):
        if tried is not None:
            tried.append(pins)
        return pins <= limit
    return writes


# Search over pin counts

@pytest.mark.parametrize("limit", range(1, 8))
def test_the_bound_and_one_pin_past_it_are_both_tried(limit):
    tried = []
    assert bound.most_pins(writes_up_to(limit, tried), 8) == limit
    print(f"bound {limit}: tried {tried}")
    assert limit in tried and limit + 1 in tried
    assert len(tried) <= bound.count_steps(8)


def test_a_driver_that_writes_every_count_gets_the_cap():
    tried = []
    assert bound.most_pins(writes_up_to(20, tried), 8) == 8
    assert 8 in tried and 9 not in tried


def test_a_driver_that_writes_no_pin_gets_zero():
    assert bound.most_pins(writes_up_to(0), 8) == 0


# Least over the points

@pytest.mark.parametrize("found", [{"sf_m40C": 3, "ss_m40C": 2}, {"ss_m40C": 2, "sf_m40C": 3}])
def test_the_bound_is_the_least_over_the_points(found):
    assert bound.least(found) == (2, "ss_m40C")


def test_no_point_fails():
    with pytest.raises(CharacteriseError, match="no point was searched"):
        bound.least({})


# Shortest pulse

@pytest.mark.parametrize("threshold", [0.5, 1.2345, 4.99])
def test_bisection_ends_within_the_resolution(threshold):
    found = bound.least_pulse(lambda width: width >= threshold, bound.SHORTEST, 5.0, bound.RESOLUTION)
    print(f"threshold {threshold}: {found:.4f} ns")
    assert threshold <= found <= threshold + bound.RESOLUTION


def test_bisection_plans_enough_steps():
    calls = []
    bound.least_pulse(lambda width: calls.append(width) or width >= 4.999, bound.SHORTEST, 5.0, bound.RESOLUTION)
    assert len(calls) <= bound.bisections(GRIDS["d_bound"])


# Judging a run

def values(pins, after_zero, after_one, vddh=3.0):
    found = {("d", "0"): 0.0, ("d", "1"): vddh}
    for copy in range(1, pins + 1):
        found[("q", "0", str(copy))] = after_zero
        found[("q", "1", str(copy))] = after_one
    return found


@pytest.mark.parametrize("after_zero, after_one, written", [
    (0.299, 2.701, True), (0.301, 2.701, False), (0.299, 2.699, False)])
def test_both_values_must_pass_their_threshold(after_zero, after_one, written):
    assert bound.judge(values(2, after_zero, after_one), 2, 3.0)[0] is written


def test_one_latch_left_unwritten_fails():
    found = values(3, 0.0, 3.0)
    found[("q", "0", "3")] = 3.0
    assert bound.judge(found, 3, 3.0)[0] is False


def test_a_missing_latch_fails():
    found = values(2, 0.0, 3.0)
    del found[("q", "1", "2")]
    with pytest.raises(CharacteriseError, match="no Q of latch 2 after the write of 1"):
        bound.judge(found, 2, 3.0)


def test_an_unparsed_result_fails():
    with pytest.raises(CharacteriseError, match="measure q 0 1 failed"):
        parse("RESULT d 0 = 0.01\nRESULT q 0 1 = failed\n", "case")


def test_a_missing_netlist_fails(tmp_path):
    corner = bound.points(GRIDS)[1]
    with pytest.raises(CharacteriseError, match="extracted netlist of inv_1 can't be read"):
        bound.deck("inv_1", corner, 2, 5.0, 0.005, tmp_path)


def test_a_netlist_with_other_ports_fails(tmp_path):
    for cell in ("inv_1", "wplatch"):
        (tmp_path / f"{cell}.spice").write_text((bench.EXTRACTED / f"{cell}.spice").read_text())
    text = (tmp_path / "inv_1.spice").read_text()
    (tmp_path / "inv_1.spice").write_text(re.sub(r"(?im)^\.subckt inv_1 A Y", ".subckt inv_1 Y A", text))
    with pytest.raises(CharacteriseError, match="has ports Y A"):
        bound.deck("inv_1", bound.points(GRIDS)[1], 2, 5.0, 0.005, tmp_path)


# Committed record

def test_record_is_read():
    assert bound.read() == {driver: RECORD[driver]["bound"] for driver in GRIDS["d_bound"]["drivers"]}


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("inv_1: {bound: [2\n", "garbled YAML"),
    ("inv_1: {bound: 0}\nlcbso_4: {bound: 8}\n", "no bound of one pin or more"),
    ("lcbso_4: {bound: 8}\n", "gives inv_1 no bound"),
])
def test_bad_records_fail(tmp_path, text, message):
    path = tmp_path / "d_bound.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        bound.read(path, ["inv_1", "lcbso_4"])


def test_the_record_holds_the_bound_at_its_point():
    for driver in GRIDS["d_bound"]["drivers"]:
        entry = RECORD[driver]
        pins = [point["pins"] for point in entry["points"].values()]
        assert entry["bound"] == min(pins)
        for name, point in entry["points"].items():
            print(f"{driver} at {name}: {point}")
            assert point["pulse_ns"] <= RECORD["pulse_ns"]
            if point["pins"] < RECORD["most"]:
                assert point["past"]["pins"] == point["pins"] + 1


def test_the_planned_search_counts_the_planned_drivers_too():
    # dffwp, the one cell still planned, drives no D pin
    drivers = len(GRIDS["d_bound"]["drivers"]) + GRIDS["planned"]["dffwp"]["drivers"]
    assert drivers == 5
    assert bound.planned(GRIDS) == drivers * 3 * (bound.count_steps(8) + bound.bisections(GRIDS["d_bound"]))


# The bound on the extracted cells, simulated again

def test_bound_writes_and_one_pin_past_it_fails(tmp_path):
    outcomes, faults = d_bound_second.check(tmp_path)
    assert not faults, faults
    assert [written for _, written in outcomes] == [True, False, True, False]


@pytest.mark.parametrize("outcomes, count", [
    ([(5.0, True), (5.0, False), (2.5, True), (2.4, False)], 0),
    ([(5.0, True), (5.0, True), (2.5, True), (2.4, False)], 1),
    ([(5.0, False), (5.0, False), (2.5, True), (2.4, True)], 2),
])
def test_second_simulation_compares_each_group(outcomes, count):
    cases = d_bound_second.expected(2, 2.44, 5.0)
    assert len(d_bound_second.compare(cases, outcomes)) == count


def test_second_simulation_with_missing_groups_fails():
    with pytest.raises(ValueError):
        d_bound_second.compare(d_bound_second.expected(2, 2.44, 5.0), [(5.0, True)])


def test_second_simulation_of_a_bad_record_fails(tmp_path):
    path = tmp_path / "d_bound.yaml"
    path.write_text("inv_1: {bound: 2}\n")
    with pytest.raises(bench.BenchError, match="can't be read for inv_1"):
        d_bound_second.record(path)


def test_record_text_names_what_set_each_bound():
    result = {"inv_1": {"bound": 2, "at": "ss_m40C", "points": {
                  "sf_m40C": {"pins": 3, "pulse": 1.954, "past": {"pins": 4, "d_close": {0: 0.1651, 1: 3.7949}}},
                  "ss_m40C": {"pins": 2, "pulse": 2.436, "past": {"pins": 3, "d_close": {0: 0.1189, 1: 3.7951}}}}},
              "lcbso_4": {"bound": 8, "at": None, "points": {"sf_m40C": {"pins": 8, "pulse": 1.954}}}}
    text = bound.text(GRIDS, result)
    print(text)
    assert "  at: ss_m40C\n" in text and "  at: every point writes the most pins tried\n" in text
    assert "    ss_m40C: {pins: 2, pulse_ns: 2.44, past: {pins: 3, d_close_v: [0.119, 3.795]}}\n" in text
    assert yaml.safe_load(text)["lcbso_4"]["points"]["sf_m40C"] == {"pins": 8, "pulse_ns": 1.95}
