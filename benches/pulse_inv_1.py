#!/usr/bin/env python3
# wplatch minimum clock pulse with inv_1 at its D-pin bound

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
from bench import BenchError
from setup_inv_1 import search

CLOSING = 0.4
OPENING = 0.4
POINT = (1, 1)
LOAD = 0.001
SETTLE = 10.0
LEAD = 1.0
TOLERANCE = 0.05
COPIES = 12
BRACKET = (0.7, 3.0)
VALUES = (1, 0)


def deck(where, value, widths, folder=bench.EXTRACTED, bound=None):
    """One inv_1 at its D-pin bound for each high clock pulse, the latches holding the other value."""
    pins, wire = bound or bench.at_bound()
    opening, closing = OPENING * bench.RAMP, CLOSING * bench.RAMP
    centre = LEAD + opening / 2
    end = centre + max(widths) + closing / 2 + SETTLE
    lines = bench.header(f"wplatch pulse writing {value} at {where.name}", where, ["inv_1", "wplatch"], folder)
    lines.append(f"VA a 0 {(1 - value) * where.vddh:g}")

    # Give each copy its own clock, and its own inv_1 on D
    for index, width in enumerate(widths):
        rise, fall = centre - opening / 2, centre + width - closing / 2
        clock = f"pwl(0 0 {rise:.6g}n 0 {rise + opening:.6g}n {where.vddl:g} {fall:.6g}n {where.vddl:g} {fall + closing:.6g}n 0)"
        lines += [f"VC{index} clk{index} 0 {clock}", f"XI{index} a d{index} vddh vddl 0 inv_1"]
        lines += bench.latches(index, f"d{index}", f"clk{index}", pins, wire, LOAD)
        lines += [f".ic v({bench.latch(index, copy).lower()}.s)={(1 - value) * where.vddh:g} "
                  f"v({bench.latch(index, copy).lower()}.sb)={value * where.vddh:g}" for copy in range(pins)]
    vectors = " ".join(f"v(clk{index}) v(q{index})" for index in range(len(widths)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial(where, value, widths, folder, netlists=bench.EXTRACTED):
    """(pulse width in ns between the clock's 50 % crossings, passed) for each width."""
    bench.simulate(deck(where, value, widths, netlists), folder)
    names = [f"v({node}{index})" for index in range(len(widths)) for node in ("clk", "q")]
    found = bench.waves(Path(folder) / "waves.txt", names)
    time, outcomes = found["time"], []
    for index in range(len(widths)):
        clock = found[f"v(clk{index})"]
        opened = bench.crossing(time, clock, where.vddl / 2, True)
        closed = bench.crossing(time, clock, where.vddl / 2, False, opened)
        final = found[f"v(q{index})"][-1]
        passed = final >= 0.9 * where.vddh if value else final <= 0.1 * where.vddh
        outcomes.append(((closed - opened) * 1e9, bool(passed)))
    return outcomes


def measure(where, value, folder, netlists=bench.EXTRACTED, log=None):
    rounds = itertools.count(1)
    return search(lambda widths: trial(where, value, widths, Path(folder) / f"round{next(rounds)}", netlists),
                  bracket=BRACKET, copies=COPIES, log=log)


def stated(path):
    """Liberty's minimum high pulse of wplatch CLK at the table point."""
    library = bench.library(path)
    pulse = bench.timing(library, "wplatch", "CLK", "min_pulse_width")
    table = bench.table(pulse, "rise_constraint")
    template = bench.one(library, "lu_table_template", bench.one(pulse, "rise_constraint").names[0])
    slews = [bench.numbers(template.attributes.get(key, ""), f"{key} of {template.names[0]}")[POINT[n]]
             for n, key in enumerate(("index_1", "index_2"))]
    if slews != [CLOSING, OPENING] or table.shape != (3, 3):
        raise BenchError(f"the pulse table is {table.shape}, with point {POINT} at slews {slews}")
    return float(table[POINT])


def compare(liberty, measured, tolerance=TOLERANCE):
    """Faults where Liberty's pulse misses the longer of the two writes by more than the tolerance."""
    if liberty is None or set(measured) != set(VALUES):
        return ["the pulse width is missing from " + ("Liberty" if liberty is None else "the measurement")]
    longest = max(measured.values())
    if not bench.within(longest, liberty, tolerance):
        return [f"the minimum pulse is {liberty:.4g} ns in Liberty and {longest:.4g} ns measured "
                f"({(liberty / longest - 1) * 100:+.1f} %, more than {tolerance * 100:g} %)"]
    return []


def check(runs, liberty=None, netlists=bench.EXTRACTED):
    """Search both written values at the typical corner and return (measured, faults)."""
    where = bench.corner(bench.TYP)
    given = stated(liberty or bench.TYP)

    def one(value):
        def log(text):
            print(f"pulse_inv_1: writing {value}: {text}", flush=True)

        return measure(where, value, Path(runs) / f"write{value}", netlists, log)

    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        ends = dict(zip(VALUES, pool.map(one, VALUES)))
    measured = {value: ends[value][0] for value in VALUES}
    for value in VALUES:
        print(f"pulse_inv_1: writing {value} passes at {ends[value][0]:.4f} ns and fails at {ends[value][1]:.4f} ns", flush=True)
    print(f"pulse_inv_1: Liberty {given:.4f} ns", flush=True)
    return measured, compare(given, measured)


def main(argv=None):
    return bench.command("pulse_inv_1", "Search wplatch's minimum clock pulse with inv_1 on D at the typical corner and compare it with Liberty.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
