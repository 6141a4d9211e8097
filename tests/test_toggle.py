# Toggle bench tests

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import toggle  # noqa: E402
from bench import BenchError  # noqa: E402

VDDH = 3.3
TYP = "typ_1p20V_3p30V_25C"


def square(clock, levels, settle=0.2e-9, initial=None):
    """Q that moves to levels[k] during cycle k, reaching it settle seconds after the clock opens."""
    starts = clock.rising()
    first = initial if initial is not None else (0.0 if levels[0] > VDDH / 2 else VDDH)
    time, q = [0.0], [first]
    for start, level in zip(starts[:-1], levels):
        time += [start + 0.3e-9, start + 0.3e-9 + settle]
        q += [q[-1], level]
    time.append(starts[-1])
    q.append(q[-1])
    return np.array(time), np.array(q)


def alternating(cycles):
    return [VDDH if cycle % 2 == 0 else 0.0 for cycle in range(cycles)]


CLOCK = toggle.Clock(100, 1000, 1.2)


# Cycle judgement

def test_clean_toggle_counts_every_cycle():
    time, q = square(CLOCK, alternating(toggle.CYCLES))
    counted = toggle.judged(time, q, VDDH, CLOCK)
    assert len(counted) == toggle.CYCLES and all(counted)
    assert toggle.toggled(counted)


def test_the_first_cycle_may_fail():
    levels = [0.0] + alternating(toggle.CYCLES - 1)
    counted = toggle.judged(*square(CLOCK, levels, initial=0.0), VDDH, CLOCK)
    assert not counted[0] and toggle.toggled(counted)


# Cycle 4 should rise past 90 % of VDDH and cycle 5 fall under 10 %
@pytest.mark.parametrize("cycle, fraction, counts", [(4, 0.89, False), (4, 0.91, True), (5, 0.11, False), (5, 0.09, True)])
def test_a_cycle_must_pass_ten_and_ninety_percent(cycle, fraction, counts):
    levels = alternating(toggle.CYCLES)
    levels[cycle] = fraction * VDDH
    counted = toggle.judged(*square(CLOCK, levels), VDDH, CLOCK)
    assert counted[cycle] is counts
    assert toggle.toggled(counted) is counts


def test_a_double_crossing_fails_its_cycle():
    time, q = square(CLOCK, alternating(toggle.CYCLES))
    start = CLOCK.rising()[6]

    # Put a glitch back through half of VDDH into cycle 6, which ends where it should
    spike = [start + 2e-9, start + 2.1e-9, start + 2.2e-9]
    level = np.interp(start + 1e-9, time, q)
    glitch = 0.2 * VDDH if level > VDDH / 2 else 0.8 * VDDH
    order = np.argsort(np.concatenate([time, spike]), kind="stable")
    time = np.concatenate([time, spike])[order]
    q = np.concatenate([q, [level, glitch, level]])[order]
    counted = toggle.judged(time, q, VDDH, CLOCK)
    assert not counted[6] and sum(counted[1:]) == toggle.CYCLES - 2
    assert not toggle.toggled(counted)


def test_a_cycle_that_does_not_toggle_fails():
    levels = alternating(toggle.CYCLES)
    levels[7] = levels[6]
    counted = toggle.judged(*square(CLOCK, levels), VDDH, CLOCK)
    assert not counted[7]


def test_a_run_that_ends_early_fails():
    time, q = square(CLOCK, alternating(toggle.CYCLES))
    keep = time < CLOCK.rising()[-1] - 1e-9
    with pytest.raises(BenchError, match="ended at"):
        toggle.judged(time[keep], q[keep], VDDH, CLOCK)


def test_a_garbled_waveform_fails():
    time, q = square(CLOCK, alternating(toggle.CYCLES))
    q[3] = np.nan
    with pytest.raises(BenchError, match="garbled"):
        toggle.judged(time, q, VDDH, CLOCK)
    time, q = square(CLOCK, alternating(toggle.CYCLES))
    time[[3, 4]] = time[[4, 3]]
    with pytest.raises(BenchError, match="garbled"):
        toggle.judged(time, q, VDDH, CLOCK)


# Clock and deck

def test_pulse_width_is_taken_at_half_swing():
    clock = toggle.Clock(200, 1370, 1.08)
    assert clock.source(1.08) == "pulse(0 1.08 500p 250p 250p 1120p 5000p)"
    assert clock.rising()[1] - clock.rising()[0] == pytest.approx(5e-9)


def test_coarse_scan_spans_the_period():
    widths = toggle.coarse(1000)
    assert widths[0] == toggle.shortest() == toggle.EDGE_PS + toggle.RESOLUTION_PS
    assert widths[-1] <= 1000 - toggle.shortest() < widths[-1] + toggle.COARSE_PS
    assert all(b - a == toggle.COARSE_PS for a, b in zip(widths, widths[1:]))


def test_a_pulse_without_a_flat_top_is_refused():
    # ngspice would read a flat top of 0 as a clock held high for the whole run
    with pytest.raises(BenchError, match="no flat top"):
        toggle.Clock(100, toggle.EDGE_PS, 1.2).source(1.2)


def test_every_listed_rate_has_a_whole_picosecond_period():
    assert all(1e6 / rate == round(1e6 / rate) for rate in toggle.RATES_MHZ)


def test_deck_feeds_q_back_through_one_inverter():
    latch = toggle.LATCHES["wplatch"]
    where = toggle.Where(TYP, "tt", 25.0, 3.3, 1.2)
    text = toggle.deck(latch, where, CLOCK, [".include header.spice"], [Path("wplatch.spice"), Path("inv_1.spice")])
    instances = [line for line in text.splitlines() if line[:1].upper() == "X"]
    assert instances == ["XL d clk q vddh vddl 0 wplatch", "XF q d vddh vddl 0 inv_1"]
    assert "VC clk 0 pulse(0 1.2 " in text


# Search on a made-up latch

def model(low, high, rates=None, narrow=None):
    """A simulate function that toggles inside [low, high] ps, at the given rates only."""
    calls = []

    def simulate(clock, spend):
        spend()
        calls.append(clock)
        if rates is not None and clock.rate_mhz not in rates:
            return False
        edges = narrow.get(clock.rate_mhz, (low, high)) if narrow else (low, high)
        return edges[0] <= clock.width_ps <= edges[1]

    simulate.calls = calls
    return simulate


def test_window_edges_are_bisected_to_ten_picoseconds():
    simulate = model(733, 947)
    search = toggle.Search(simulate)
    low, high = search.rate(100, 1.2)
    assert (low, high) == (740, 940)

    # Just outside each edge fails, and the centre toggles
    assert not simulate(toggle.Clock(100, low - 10, 1.2), lambda: 0)
    assert not simulate(toggle.Clock(100, high + 10, 1.2), lambda: 0)
    assert simulate(toggle.Clock(100, (low + high) // 2, 1.2), lambda: 0)


@pytest.mark.parametrize("rate, hint, low, high, window", [(100, 320, 262, 335, (270, 330)), (160, 320, 255, 335, (260, 330)),
                                                          (1250, 500, 400, 545, (400, 540)), (1250, 500, 400, 535, (400, 530))])
def test_a_window_from_a_hint_off_the_grid_reaches_the_shortest_and_longest_pulse(rate, hint, low, high, window):
    # The shortest pulse is 260 ps, and the longest at 1250 MHz is 540 ps
    assert toggle.Search(model(low, high)).rate(rate, 1.2, hint) == window


def test_a_window_missed_by_the_coarse_scan_is_not_found():
    search = toggle.Search(model(750, 810))
    assert search.rate(100, 1.2) is None


@pytest.mark.parametrize("width, counts", [(10, False), (20, True)])
def test_a_rate_counts_from_twenty_picoseconds(width, counts):
    assert toggle.wide((900, 900 + width)) is counts


# fmax over the listed rates

WIDE = (900, 1100)
TYP_WINDOWS = {100: WIDE, 125: WIDE, 160: WIDE, 200: WIDE, 250: WIDE, 320: WIDE, 400: None, 500: None,
               625: (950, 1000), 800: None, 1000: None, 1250: None}


def reversed_order(windows):
    return dict(reversed(list(windows.items())))


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_a_hole_under_the_top_window_gives_the_rate_under_it(order):
    windows = order(TYP_WINDOWS)
    assert toggle.unbroken(windows) == 320
    assert toggle.first_gap(windows) == 400
    assert toggle.isolated(windows) == {625: (950, 1000)}


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_no_hole_gives_the_top(order):
    windows = order({rate: WIDE for rate in toggle.RATES_MHZ})
    assert toggle.unbroken(windows) == max(toggle.RATES_MHZ)
    assert toggle.first_gap(windows) is None and toggle.isolated(windows) == {}


@pytest.mark.parametrize("windows", [{100: WIDE, 125: WIDE, 160: None, 200: WIDE},
                                     {200: WIDE, 160: None, 125: WIDE, 100: WIDE}])
def test_fmax_picks_the_lower_of_two_candidates_in_either_order(windows):
    assert toggle.unbroken(windows) == 125 and toggle.isolated(windows) == {200: WIDE}


@pytest.mark.parametrize("width, fmax", [(10, 125), (20, 200)])
def test_a_narrow_window_is_a_hole(width, fmax):
    windows = {100: WIDE, 125: WIDE, 160: (900, 900 + width), 200: WIDE}
    assert toggle.unbroken(windows) == fmax


def test_a_rate_missing_from_the_table_is_a_hole():
    assert toggle.unbroken({100: WIDE, 125: WIDE, 200: WIDE}) == 125
    assert toggle.first_gap({100: WIDE, 125: WIDE, 200: WIDE}) == 160


def test_no_window_at_the_lowest_rate_gives_no_fmax():
    assert toggle.unbroken({100: None, 125: WIDE}) is None
    assert toggle.unbroken({100: (1000, 1010), 125: WIDE}) is None
    assert toggle.isolated({100: None, 125: WIDE}) == {125: WIDE}


def test_the_first_rate_without_a_window_stops_the_climb():
    simulate = model(890, 1130, rates={100, 125, 160, 250})
    windows = toggle.Search(simulate).upward(toggle.RATES_MHZ, 1.2)
    assert list(windows) == [100, 125, 160, 200] and windows[200] is None
    assert {clock.rate_mhz for clock in simulate.calls} == {100, 125, 160, 200}


def test_each_climbing_scan_starts_at_the_centre_of_the_window_below():
    simulate = model(733, 947)
    windows = toggle.Search(simulate).upward((100, 125, 160), 1.2)
    assert windows[100] == (740, 940)
    first = {}
    for clock in simulate.calls:
        first.setdefault(clock.rate_mhz, clock.width_ps)
    assert first == {100: toggle.shortest(), 125: 840, 160: 840}


@pytest.mark.parametrize("hint, moved", [(900, 540), (250, 260), (400, 400), (None, None)])
def test_a_hint_is_moved_into_the_period(hint, moved):
    assert toggle.within(1250, hint) == moved


def test_rates_above_the_gap_are_scanned_once_and_read_by_no_figure():
    rates = {100, 125, 160, 200, 250, 320, 625}
    simulate = model(890, 1130, narrow={625: (900, 940)}, rates=rates)
    figures, record = toggle.measure(toggle.LATCHES["wplatch"], toggle.Where(TYP, "tt", 25.0, 3.3, 1.2), simulate)
    assert figures["fmax_mhz"] == 320 and figures["no_window_mhz"] == 400
    assert record["isolated_ps"] == {"625": (900, 940)}
    assert set(record["windows_ps"]) == {str(rate) for rate in toggle.RATES_MHZ}
    assert record["windows_ps"]["400"] is None and record["windows_ps"]["500"] is None
    assert all(record["windows_ps"][str(rate)] for rate in sorted(rates) if rate <= 320)
    start = toggle.centre(record["windows_ps"]["320"])
    tried = [clock.width_ps for clock in simulate.calls if clock.rate_mhz == 500]
    assert tried[0] == start and sorted(tried[1:]) == toggle.coarse(500)


@pytest.mark.parametrize("passes", [{1.2: True, 1.18: True, 1.16: False}, {1.16: False, 1.18: True, 1.2: True}])
def test_vddl_min_picks_the_lowest_in_either_order(passes):
    assert toggle.least(passes) == 1.18


def test_vddl_min_stops_at_the_first_failing_step():
    assert toggle.least({1.2: True, 1.18: False, 1.16: True}) == 1.2
    assert toggle.least({1.2: False, 1.18: True}) is None


def test_vddl_steps_follow_a_moving_window():
    # The window moves 40 ps later with each 20 mV and closes below 1.1 V
    def simulate(clock, spend):
        spend()
        steps = round((1.2 - clock.vddl) / toggle.VDDL_STEP_V)
        low = 730 + 40 * steps
        return clock.vddl > 1.09 and low <= clock.width_ps <= low + 60

    search = toggle.Search(simulate)
    window = search.rate(100, 1.2)
    windows = search.lowest(1.2, window)
    assert toggle.least({vddl: found is not None for vddl, found in windows.items()}) == 1.1
    assert windows[1.1] == (930, 990)


@pytest.mark.parametrize("bound, fails", [(len(toggle.coarse(100)), False), (len(toggle.coarse(100)) - 1, True)])
def test_the_run_bound_holds(bound, fails):
    search = toggle.Search(model(0, -1), bound)
    if fails:
        with pytest.raises(BenchError, match=f"bound of {bound} runs"):
            search.rate(100, 1.2)
    else:
        assert search.rate(100, 1.2) is None and search.runs == bound


def test_a_fully_failing_search_scans_the_lowest_rate_alone():
    planned = sum(len(toggle.coarse(rate)) for rate in toggle.RATES_MHZ)
    assert planned <= toggle.RUN_BOUND
    figures, record = toggle.measure(toggle.LATCHES["wplatch"], toggle.Where(TYP, "tt", 25.0, 3.3, 1.2), model(0, -1))
    print(f"{record['runs']} runs, {len(toggle.coarse(100))} coarse pulses at 100 MHz")
    assert figures["fmax_mhz"] == 0 and "vddl_min_v" not in figures and record["runs"] == len(toggle.coarse(100))
    assert set(record["windows_ps"]) == {"100"}


def test_no_window_at_the_lowest_rate_leaves_the_rates_above_unscanned():
    # A window at 625 MHz alone is not looked for, because no window at fmax gives its scan a start
    simulate = model(900, 940, rates={625})
    figures, record = toggle.measure(toggle.LATCHES["pglatch"], toggle.Where(TYP, "tt", 25.0, 3.3, 1.2), simulate)
    assert figures["fmax_mhz"] == 0 and figures["no_window_mhz"] == 100
    assert record["isolated_ps"] == {} and {clock.rate_mhz for clock in simulate.calls} == {100}


# The command line

def netlists(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("wplatch", "inv_1"):
        (folder / f"{name}.spice").write_text(f".subckt {name} A\n.ends\n")
    return folder


def fake_ngspice(tmp_path, monkeypatch, body):
    """Put an ngspice on PATH that writes q.txt with the given body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat > q.txt <<'EOF'\n" + body + "EOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run(tmp_path, capsys, folder):
    status = toggle.main(["wplatch", "--corner", TYP, "--netlists", str(folder), "--runs", str(tmp_path / "runs"),
                          "--out", str(tmp_path / "out")])
    out = capsys.readouterr()
    print(out.out, out.err)
    return status, out


def test_missing_netlist_fails_and_prints_no_figure(tmp_path, capsys):
    status, out = run(tmp_path, capsys, tmp_path)
    assert status == 1 and " = " not in out.out
    assert "wplatch.spice is missing" in out.err


def test_run_that_ends_early_fails_and_prints_no_figure(tmp_path, capsys, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "time v(q)\n0 0\n1e-9 3.3\n2e-9 0\n")
    status, out = run(tmp_path, capsys, netlists(tmp_path))
    assert status == 1 and " = " not in out.out
    assert "before its last cycle" in out.err


def test_unparsed_result_fails_and_prints_no_figure(tmp_path, capsys, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "time v(q)\n0 0\n1e-9 high\n")
    status, out = run(tmp_path, capsys, netlists(tmp_path))
    assert status == 1 and " = " not in out.out
    assert "not a number" in out.err


def test_netlist_unlike_signoffs_extraction_fails(tmp_path):
    ours, theirs = tmp_path / "ours.spice", tmp_path / "theirs.spice"
    ours.write_text("* ours\n.subckt wplatch D\nX0 D 0 nmos\n.ends\n")
    theirs.write_text("* The cells of bench toggle_wplatch\n* theirs\n.subckt wplatch D\nX0 D 0 nmos\n.ends\n")
    toggle.same_subcircuit(ours, theirs, "wplatch")
    theirs.write_text(".subckt wplatch D\nX0 D 0 pmos\n.ends\n")
    with pytest.raises(BenchError, match="differs"):
        toggle.same_subcircuit(ours, theirs, "wplatch")


def test_the_gap_and_an_isolated_window_are_printed_beside_fmax(tmp_path, capsys, monkeypatch):
    simulate = model(890, 1130, narrow={625: (900, 940)}, rates={100, 125, 160, 200, 250, 320, 625})
    monkeypatch.setattr(toggle, "simulator", lambda *args: simulate)
    status, out = run(tmp_path, capsys, netlists(tmp_path))
    assert status == 0
    lines = out.out.splitlines()
    assert lines.index("fmax_mhz = 320") < lines.index("no_window_mhz = 400")
    assert "isolated window at 625 MHz: 0.9 to 0.94 ns, above the gap at 400 MHz; no row reads it" in lines
