#!/usr/bin/env python3
# pglatch setup and pulse width, simulated again

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bench
import setup_inv_1
from bench import BenchError

NAME = "constraints_pglatch"
RELATED = 0.4
CONSTRAINED = 0.4
POINT = (1, 1)
LOAD = 0.001
LEAD = 1.0
SETTLE = 14.0
SETTLE_D = 1.5
COPIES = 12
BRACKET = (-1.0, 2.0)
RESOLUTION = 0.01
EDGES = ("rise", "fall")
VALUES = (1, 0)

# Liberty minus measured setup, in ns
BELOW = -0.010  # ours passes up to one resolution of 10 ps above the least setup
ABOVE = 0.035  # the characteriser's passes up to its 25 ps resolution above it, and ours up to 10 ps

# Pulse-width floor of the characteriser, both clock ramps end to end plus 10 ps
FLOOR_MARGIN = 0.01
FLOOR_TOLERANCE = 0.001
SHORTER = 0.7


def setup_deck(where, edge, offsets, folder=bench.EXTRACTED):
    """One pglatch for each offset, its D ramp centred that far ahead of the shared CLK fall, in ns."""
    old, new = (0, where.vddh) if edge == "rise" else (where.vddh, 0)
    related, constrained = RELATED * bench.RAMP, CONSTRAINED * bench.RAMP
    clock = LEAD + max(offsets) + constrained / 2
    end = clock + related / 2 + SETTLE
    lines = bench.header(f"pglatch setup of D {edge} at {where.name}", where, ["pglatch"], folder)

    # Start transparent, so that the operating point holds D's old value
    lines.append(f"VC clk 0 {bench.ramp([where.vddh, 0], [clock - related / 2], RELATED)}")
    for index, offset in enumerate(offsets):
        start = clock - offset - constrained / 2
        lines += [f"VD{index} d{index} 0 {bench.ramp([old, new], [start], CONSTRAINED)}",
                  f"XL{index} d{index} clk q{index} vddh vddl 0 pglatch", f"CQ{index} q{index} 0 {LOAD}p"]

    vectors = " ".join(["v(clk)"] + [f"v(d{index}) v(q{index})" for index in range(len(offsets))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def setup_trial(where, edge, offsets, folder, netlists=bench.EXTRACTED):
    """(setup in ns, passed) for each offset, the setup taken from D's 50 % crossing to CLK's."""
    bench.simulate(setup_deck(where, edge, offsets, netlists), folder)
    return setup_inv_1.outcomes(where, edge, len(offsets), folder, where.vddh)


def search(attempt, log=None):
    """(least passing setup, greatest failing setup) in ns, to the resolution, from pglatch's bracket."""
    return setup_inv_1.search(attempt, bracket=BRACKET, copies=COPIES, resolution=RESOLUTION, log=log)


def measure_setup(where, edge, folder, netlists=bench.EXTRACTED, log=None):
    rounds = itertools.count(1)
    return search(lambda offsets: setup_trial(where, edge, offsets, Path(folder) / f"round{next(rounds)}", netlists), log=log)


def pulse_points(top, centre, width, rising, falling):
    """(time in ns, volts) of a CLK pulse from 0 whose 50 % crossings lie width apart, the first at centre.

    A pulse shorter than its two ramps is cut off where they meet, short of full swing.
    """
    up, down = rising * bench.RAMP, falling * bench.RAMP
    start, stop = centre - up / 2, centre + width + down / 2
    if width >= (up + down) / 2:
        middle = [(centre + up / 2, top), (centre + width - down / 2, top)]
    else:
        meet = (stop / down + start / up) / (1 / up + 1 / down)
        middle = [(meet, top * (meet - start) / up)]
    return [(start, 0), *middle, (stop, 0)]


def pulse_times(widths):
    """(CLK close, D move, pulse opening, end) of the pulse deck, each CLK and D edge centred there, in ns."""
    close = LEAD
    move = close + RELATED * bench.RAMP + SETTLE_D
    opening = move + CONSTRAINED * bench.RAMP + SETTLE_D
    return close, move, opening, opening + max(widths) + RELATED * bench.RAMP + SETTLE


def pulse_deck(where, widths, folder=bench.EXTRACTED):
    """A pglatch for each written value and CLK pulse width, made to hold the other value first."""
    close, move, opening, end = pulse_times(widths)
    related, constrained = RELATED * bench.RAMP, CONSTRAINED * bench.RAMP
    lines = bench.header(f"pglatch pulse width at {where.name}", where, ["pglatch"], folder)

    # Close the latches on the old value, then move D to the new one while CLK is low
    for value in VALUES:
        old, new = (1 - value) * where.vddh, value * where.vddh
        lines.append(f"VD{value} d{value} 0 {bench.ramp([old, new], [move - constrained / 2], CONSTRAINED)}")
    for index, width in enumerate(widths):
        points = [(0, where.vddh), (close - related / 2, where.vddh), (close + related / 2, 0),
                  *pulse_points(where.vddh, opening, width, CONSTRAINED, RELATED)]
        lines.append(f"VC{index} clk{index} 0 pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")")
        for value in VALUES:
            lines += [f"XL{value}_{index} d{value} clk{index} q{value}_{index} vddh vddl 0 pglatch",
                      f"CQ{value}_{index} q{value}_{index} 0 {LOAD}p"]

    vectors = " ".join([f"v(clk{index})" for index in range(len(widths))]
                       + [f"v(q{value}_{index})" for value in VALUES for index in range(len(widths))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_trial(where, widths, folder, netlists=bench.EXTRACTED):
    """{(value, index): (width in ns between CLK's 50 % crossings, final Q in V, written)} for each width."""
    bench.simulate(pulse_deck(where, widths, netlists), folder)
    names = [f"v(clk{index})" for index in range(len(widths))]
    names += [f"v(q{value}_{index})" for value in VALUES for index in range(len(widths))]
    found = bench.waves(Path(folder) / "waves.txt", names)
    time = found["time"]
    _, move, opening, _ = pulse_times(widths)
    before = (opening - CONSTRAINED * bench.RAMP / 2) * 1e-9
    outcomes = {}
    for index in range(len(widths)):
        clock = found[f"v(clk{index})"]
        opened = bench.crossing(time, clock, where.vddh / 2, True, move * 1e-9)
        closed = bench.crossing(time, clock, where.vddh / 2, False, opened)
        for value in VALUES:
            q = found[f"v(q{value}_{index})"]

            # Refuse a latch that did not hold the old value up to the pulse
            held = float(np.interp(before, time, q))
            if (held > 0.1 * where.vddh) if value else (held < 0.9 * where.vddh):
                raise BenchError(f"the latch to be written {value} by pulse {index} stands at {held:.3g} V before it, "
                                 f"not holding {1 - value}")
            final = float(q[-1])
            written = final >= 0.9 * where.vddh if value else final <= 0.1 * where.vddh
            outcomes[value, index] = ((closed - opened) * 1e9, final, bool(written))
    return outcomes


def floor(related=RELATED, constrained=CONSTRAINED):
    """The least pulse width that the characteriser tries: both 20-80 % ramps stretched to full swing, end to end."""
    return (related + constrained) * bench.RAMP / 2 + FLOOR_MARGIN


def point(library, group, kind):
    """A 3 by 3 constraint table's value at the table point, whose slews must be the bench's own."""
    index_1, index_2, values = bench.indexed(library, group, kind, "lu_table_template")
    if values.shape != (3, 3):
        raise BenchError(f"pglatch {kind} is {values.shape[0]} by {values.shape[1]}, not 3 by 3")
    if index_1[POINT[0]] != RELATED or index_2[POINT[1]] != CONSTRAINED:
        raise BenchError(f"pglatch {kind} has slews {index_1} by {index_2}, "
                         f"not {RELATED:g} ns and {CONSTRAINED:g} ns at {POINT[0]} and {POINT[1]}")
    return float(values[POINT])


def stated(liberty=bench.LIBERTY):
    """Liberty's setup of each D edge and CLK pulse width of pglatch at the table point, from a file or a folder."""
    path = Path(liberty)
    library = bench.library(path if path.suffix == ".lib" else bench.SLOW, path)
    setup = bench.timing(library, "pglatch", "D", "setup_falling")
    found = {edge: point(library, setup, f"{edge}_constraint") for edge in EDGES}
    found["pulse"] = point(library, bench.timing(library, "pglatch", "CLK", "min_pulse_width"), "rise_constraint")
    return found


def compare(liberty, measured, below=BELOW, above=ABOVE):
    """Faults where Liberty's setup minus the measured one lies outside below to above."""
    faults = []
    for edge in EDGES:
        value, found = liberty.get(edge), measured.get(edge)
        if value is None or found is None:
            faults.append(f"the D {edge} setup is missing from {'Liberty' if value is None else 'the measurement'}")
        elif not below <= value - found <= above:
            faults.append(f"the D {edge} setup is {value:.4f} ns in Liberty and {found:.4f} ns measured, "
                          f"{(value - found) * 1e3:+.1f} ps apart, outside {below * 1e3:+.0f} to {above * 1e3:+.0f} ps")
    return faults


def compare_floor(liberty, tolerance=FLOOR_TOLERANCE):
    """Faults where Liberty's pulse width is not the floor that the clock ramps set."""
    expected = floor()
    if liberty is None:
        return ["the pulse width is missing from Liberty"]
    if abs(liberty - expected) > tolerance:
        return [f"the pulse width is {liberty:.4f} ns in Liberty, not the floor of {expected:.4f} ns "
                f"within {tolerance * 1e3:g} ps"]
    return []


def compare_pulse(outcomes, index=0):
    """Faults where a pulse of the floor width (pulse index) wrote no value."""
    faults = []
    for value in VALUES:
        if (value, index) not in outcomes:
            faults.append(f"writing {value} at the floor width is missing from the measurement")
            continue
        width, final, written = outcomes[value, index]
        if not written:
            faults.append(f"a CLK pulse of {width:.4f} ns does not write {value} (Q ends at {final:.3g} V)")
    return faults


def check(runs, liberty=bench.LIBERTY, netlists=bench.EXTRACTED):
    """Search both D setups, write both values at the floor width, and return (measured, faults)."""
    where = bench.corner(bench.SLOW)
    given = stated(liberty)
    widths = [floor(), floor() * SHORTER]

    def setup(edge):
        def log(text):
            print(f"{NAME}: D {edge}: {text}", flush=True)

        return measure_setup(where, edge, Path(runs) / edge, netlists, log)

    # Run the two searches and the pulses on two workers
    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        searches = {edge: pool.submit(setup, edge) for edge in EDGES}
        pulses = pool.submit(pulse_trial, where, widths, Path(runs) / "pulse", netlists)
        ends = {edge: future.result() for edge, future in searches.items()}
        outcomes = pulses.result()

    # Report the setups
    measured = {edge: ends[edge][0] for edge in EDGES}
    for edge in EDGES:
        print(f"{NAME}: D {edge} setup: Liberty {given[edge]:.4f} ns, passes at {ends[edge][0]:.4f} ns and fails at "
              f"{ends[edge][1]:.4f} ns, Liberty {(given[edge] - ends[edge][0]) * 1e3:+.1f} ps from the pass", flush=True)

    # Report the pulses
    print(f"{NAME}: pulse width: Liberty {given['pulse']:.4f} ns, floor {floor():.4f} ns "
          f"({RELATED:g} + {CONSTRAINED:g}) / {1 / bench.RAMP:g} / 2 + {FLOOR_MARGIN:g}", flush=True)
    for (value, index), (width, final, written) in sorted(outcomes.items()):
        label = "floor" if index == 0 else "shorter, not judged"
        print(f"{NAME}: CLK pulse of {width:.4f} ns ({label}) {'writes' if written else 'does not write'} {value}, "
              f"Q ends at {final:.3f} V", flush=True)
    measured["pulse"] = {key: outcome for key, outcome in outcomes.items() if key[1] == 0}

    # Judge the floor width alone. The shorter pulse is cut off before full swing, so its slews
    # are not the table's, and Liberty claims only that the floor writes, not that less fails.
    faults = compare(given, measured) + compare_floor(given["pulse"]) + compare_pulse(outcomes)
    for value in VALUES:
        width = outcomes[value, 0][0]
        if abs(width - floor()) > FLOOR_TOLERANCE:
            faults.append(f"the simulated CLK pulse is {width:.4f} ns wide, not the floor of {floor():.4f} ns")
    return measured, faults


def main(argv=None):
    # Take --lib here and leave the rest to the shared command line
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--lib", default=str(bench.LIBERTY))
    known, rest = parser.parse_known_args(argv)
    return bench.command(NAME, "Search pglatch's setup and write it at its minimum CLK pulse at the slow corner, and "
                         "compare both with Liberty (--lib: a Liberty file, or a folder of them; lib by default).",
                         lambda runs: check(runs, known.lib), rest)


if __name__ == "__main__":
    sys.exit(main())
