# Toggle bench against ngspice

import json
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
RECORDS = ROOT / "build" / "toggle" / "wplatch"
LATCH = toggle.LATCHES["wplatch"]


def record(name):
    """The bench's record of a corner, written by signoff run or make toggle after the last extraction."""
    path = RECORDS / f"{name}.json"
    assert path.is_file(), f"{path} is missing; signoff run signoff/urlac.toml or make toggle writes it"
    netlists = [EXTRACTED / f"{cell}.spice" for cell in LATCH.netlists]
    assert all(path.stat().st_mtime >= netlist.stat().st_mtime for netlist in netlists), \
        f"{path} is older than the extracted netlists; run make toggle"
    return json.loads(path.read_text())


def place(name):
    found = corner(name)
    return toggle.Where(found.name, found.process, found.temp, found.vddh, found.vddl)


def bench_simulator(where, folder):
    return toggle.simulator(LATCH, where, toggle.header_lines(LATCH, where), toggle.netlist_paths(LATCH, EXTRACTED), folder)


@pytest.mark.parametrize("name", CORNERS)
def test_pulses_just_outside_the_window_at_fmax_do_not_toggle(name, tmp_path):
    found = record(name)
    fmax = found["figures"]["fmax_mhz"]
    assert fmax, f"no rate toggles at {name}"
    low, high = found["windows_ps"][str(fmax)]
    simulate = bench_simulator(place(name), tmp_path)
    runs = iter(range(1, 100))
    verdicts = {width: simulate(toggle.Clock(fmax, width, found["vddl"]), lambda: next(runs))
                for width in (low - toggle.RESOLUTION_PS, (low + high) // 2, high + toggle.RESOLUTION_PS)}
    print(name, fmax, verdicts)
    assert list(verdicts.values()) == [False, True, False]


@pytest.mark.parametrize("name", CORNERS)
def test_every_listed_rate_up_to_fmax_has_a_window(name):
    found = record(name)
    fmax = found["figures"]["fmax_mhz"]
    windows = found["windows_ps"]
    lower = [rate for rate in toggle.RATES_MHZ if rate <= fmax]
    print(name, fmax, {rate: windows.get(str(rate)) for rate in lower})
    assert lower and all(toggle.wide(windows.get(str(rate))) for rate in lower)
    if fmax < max(toggle.RATES_MHZ):
        following = toggle.RATES_MHZ[toggle.RATES_MHZ.index(fmax) + 1]
        assert found["no_window_mhz"] == following and not toggle.wide(windows[str(following)])


@pytest.mark.parametrize("name", CORNERS)
def test_second_simulation_agrees_at_fmax(name, tmp_path):
    faults = toggle_second.check(record(name), tmp_path)
    assert not faults, "; ".join(faults)


def test_second_simulation_refuses_a_record_without_its_rates(tmp_path):
    found = record(CORNERS[0])
    del found["rates_mhz"]
    with pytest.raises(BenchError, match="no list of rates"):
        toggle_second.check(found, tmp_path)


def test_second_simulation_agrees_at_the_lowest_vddl_at_slow(tmp_path):
    faults = toggle_second.check_vddl(record(CORNERS[1]), tmp_path)
    assert not faults, "; ".join(faults)


def test_short_run_is_the_start_of_the_full_run(tmp_path):
    where = place(CORNERS[0])
    header, netlists = toggle.header_lines(LATCH, where), toggle.netlist_paths(LATCH, EXTRACTED)
    runs = {}
    for cycles in (toggle.SHORT_CYCLES, toggle.CYCLES):
        clock = toggle.Clock(100, 1210, where.vddl, cycles)
        folder = tmp_path / str(cycles)
        ngspice.run(toggle.deck(LATCH, where, clock, header, netlists), folder)
        runs[cycles] = waves(folder / "q.txt", ["v(q)"])
    short, full = runs[toggle.SHORT_CYCLES], runs[toggle.CYCLES]
    points = len(short["time"]) - 2
    assert np.array_equal(short["time"][:points], full["time"][:points])
    assert np.array_equal(short["v(q)"][:points], full["v(q)"][:points])


# A window narrower than the coarse step can lie between two coarse pulses

FAST = CORNERS[2]


def test_a_narrow_window_at_1000_mhz_exists_at_fast(tmp_path):
    found = record(FAST)
    runs = iter(range(1, 10))
    assert bench_simulator(place(FAST), tmp_path)(toggle.Clock(1000, 700, found["vddl"]), lambda: next(runs))


@pytest.mark.xfail(strict=True, reason="listed miss: the 80 ps coarse scan passes over the 50 ps window at 1000 MHz "
                                       "at the fast corner (660 and 740 ps both fail), so the record holds no window there")
def test_the_record_holds_the_narrow_window_at_1000_mhz_at_fast():
    assert toggle.wide(record(FAST)["windows_ps"].get("1000"))
