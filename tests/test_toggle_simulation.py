# Toggle bench against ngspice

import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import toggle  # noqa: E402
import toggle_second  # noqa: E402
from bench import EXTRACTED, BenchError, corner, waves  # noqa: E402
from urlac import ngspice  # noqa: E402

CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C")
LATCHES = ("wplatch", "pglatch")
CASES = [(latch, name) for latch in LATCHES for name in CORNERS]

# TOGGLE_RECORDS=/tmp/study reads the records that toggle.py --out /tmp/study wrote instead
RECORDS = Path(os.environ.get("TOGGLE_RECORDS", ROOT / "build" / "toggle"))

# Hold the second simulation to two ngspice runs at a time
JOBS = 2


class RecordError(Exception):
    """A record that is missing, stale or of another latch; no listed miss accepts it."""


def record(latch, name):
    """The bench's record of a latch at a corner, written by signoff run or make toggle after the last extraction."""
    path = RECORDS / latch / f"{name}.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing; signoff run signoff/urlac.toml or make toggle writes it")
    netlists = [EXTRACTED / f"{cell}.spice" for cell in toggle.LATCHES[latch].netlists]
    if not all(path.stat().st_mtime >= netlist.stat().st_mtime for netlist in netlists):
        raise RecordError(f"{path} is older than the extracted netlists; run make toggle")
    found = json.loads(path.read_text())
    if (found.get("cell"), found.get("corner")) != (latch, name):
        raise RecordError(f"{path} holds {found.get('cell')} at {found.get('corner')}")
    return found


def place(name):
    found = corner(name)
    return toggle.Where(found.name, found.process, found.temp, found.vddh, found.vddl)


def bench_simulator(latch, where, folder):
    cell = toggle.LATCHES[latch]
    return toggle.simulator(cell, where, toggle.header_lines(cell, where), toggle.netlist_paths(cell, EXTRACTED), folder)


def lowest_rate_scan(found):
    """{pulse: toggles} of the record's runs at the lowest listed rate and the corner's VDDL."""
    rate = min(found["rates_mhz"])
    return {entry["width_ps"]: entry["toggles"] for entry in found["tried"]
            if entry["rate_mhz"] == rate and round(entry["vddl"], 4) == round(found["vddl"], 4)}


# Cases whose window at fmax begins at the shortest pulse that 250 ps edges allow
NO_LOWER_EDGE = {("pglatch", "typ_1p20V_3p30V_25C"), ("pglatch", "slow_1p08V_3p00V_125C")}
LOWER_EDGE_MISS = pytest.mark.xfail(strict=True, raises=BenchError,
                                    reason="listed miss: pglatch's window at fmax begins at 260 ps, the shortest pulse "
                                           "with a flat top under 250 ps edges, so the bench can't run a pulse 10 ps shorter")
OUTSIDE = [pytest.param(*case, marks=LOWER_EDGE_MISS) if case in NO_LOWER_EDGE else case for case in CASES]


@pytest.mark.parametrize("latch, name", OUTSIDE)
def test_pulses_just_outside_the_window_at_fmax_do_not_toggle(latch, name, tmp_path):
    found = record(latch, name)
    fmax = found["figures"]["fmax_mhz"]

    # Check the record's own scan of the lowest rate where fmax is 0, because there is no window to pick pulses from
    if not fmax:
        rate = min(found["rates_mhz"])
        tried = lowest_rate_scan(found)
        hits = [width for width, hit in tried.items() if hit]
        untried = [width for width in found["coarse_ps_at"][str(rate)] if width not in tried]
        print(latch, name, f"fmax 0, {len(tried)} pulses tried at {rate} MHz, {len(hits)} toggle")
        assert tried and not hits, f"the record has {hits} ps toggling at {rate} MHz"
        assert not untried, f"the record never tried {untried} ps at {rate} MHz"
        return

    low, high = found["windows_ps"][str(fmax)]
    expected = {low - toggle.RESOLUTION_PS: False, (low + high) // 2: True, high + toggle.RESOLUTION_PS: False}
    simulate = bench_simulator(latch, place(name), tmp_path)
    runs = iter(range(1, 100))

    # Run the pulses that the 250 ps edges allow first, so that their verdicts count before the bench refuses any other
    allowed = [width for width in expected if toggle.shortest() <= width <= round(1e6 / fmax) - toggle.shortest()]
    verdicts = {width: simulate(toggle.Clock(fmax, width, found["vddl"]), lambda: next(runs)) for width in allowed}
    print(latch, name, fmax, verdicts)
    assert verdicts == {width: expected[width] for width in allowed}
    for width in expected.keys() - verdicts.keys():
        assert simulate(toggle.Clock(fmax, width, found["vddl"]), lambda: next(runs)) == expected[width]


@pytest.mark.parametrize("latch, name", CASES)
def test_every_listed_rate_up_to_fmax_has_a_window(latch, name):
    found = record(latch, name)
    fmax = found["figures"]["fmax_mhz"]
    windows = found["windows_ps"]
    lower = [rate for rate in toggle.RATES_MHZ if rate <= fmax]
    print(latch, name, fmax, {rate: windows.get(str(rate)) for rate in lower})
    assert fmax == 0 or fmax in toggle.RATES_MHZ, f"fmax {fmax} MHz is no listed rate"
    assert all(toggle.wide(windows.get(str(rate))) for rate in lower)
    if fmax < max(toggle.RATES_MHZ):
        following = min(rate for rate in toggle.RATES_MHZ if rate > fmax)
        assert found["no_window_mhz"] == following and not toggle.wide(windows[str(following)])


@pytest.mark.parametrize("latch, name", CASES)
def test_second_simulation_agrees_at_fmax(latch, name, tmp_path):
    found = record(latch, name)
    if found["figures"]["fmax_mhz"]:
        faults = toggle_second.check(latch, found, tmp_path, JOBS)
    else:
        faults = toggle_second.check_no_window(latch, found, tmp_path, JOBS)
    assert not faults, "; ".join(faults)


@pytest.mark.parametrize("latch, name", CASES)
def test_second_simulation_refuses_a_record_without_its_rates(latch, name, tmp_path):
    found = record(latch, name)
    del found["rates_mhz"]
    check = toggle_second.check if found["figures"]["fmax_mhz"] else toggle_second.check_no_window
    with pytest.raises(BenchError, match="no list of rates"):
        check(latch, found, tmp_path, JOBS)


def test_second_simulation_agrees_at_the_lowest_vddl_at_slow(tmp_path):
    faults = toggle_second.check_vddl("wplatch", record("wplatch", CORNERS[1]), tmp_path, JOBS)
    assert not faults, "; ".join(faults)


@pytest.mark.parametrize("latch, name", CASES)
def test_short_run_is_the_start_of_the_full_run(latch, name, tmp_path):
    cell, where = toggle.LATCHES[latch], place(name)
    header, netlists = toggle.header_lines(cell, where), toggle.netlist_paths(cell, EXTRACTED)
    runs = {}
    for cycles in (toggle.SHORT_CYCLES, toggle.CYCLES):
        clock = toggle.Clock(100, 1210, where.vddl, cycles)
        folder = tmp_path / str(cycles)
        ngspice.run(toggle.deck(cell, where, clock, header, netlists), folder)
        runs[cycles] = waves(folder / "q.txt", ["v(q)"])
    short, full = runs[toggle.SHORT_CYCLES], runs[toggle.CYCLES]
    points = len(short["time"]) - 2
    print(latch, name, f"{points} points alike")
    assert np.array_equal(short["time"][:points], full["time"][:points])
    assert np.array_equal(short["v(q)"][:points], full["v(q)"][:points])


# A window narrower than the coarse step can lie between two coarse pulses

FAST = CORNERS[2]


def test_a_narrow_window_at_1000_mhz_exists_at_fast(tmp_path):
    found = record("wplatch", FAST)
    runs = iter(range(1, 10))
    assert bench_simulator("wplatch", place(FAST), tmp_path)(toggle.Clock(1000, 700, found["vddl"]), lambda: next(runs))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the 80 ps coarse scan passes over the 50 ps window at 1000 MHz "
                          "at the fast corner (660 and 740 ps both fail), so the record holds no window there")
def test_the_record_holds_the_narrow_window_at_1000_mhz_at_fast():
    assert toggle.wide(record("wplatch", FAST)["windows_ps"].get("1000"))


def test_a_missing_record_is_no_listed_miss(monkeypatch, tmp_path):
    # The listed miss accepts only a failed assertion, never a record that is not there
    monkeypatch.setattr(sys.modules[__name__], "RECORDS", tmp_path)
    with pytest.raises(RecordError, match="is missing"):
        test_the_record_holds_the_narrow_window_at_1000_mhz_at_fast()
