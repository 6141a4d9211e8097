#!/usr/bin/env python3
# wplatch setup with inv_1 at its D-pin bound

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bench
from bench import BenchError

RELATED = 0.4
CONSTRAINED = 0.4
POINT = (1, 1)
LOAD = 0.001
SETTLE = 14.0
LEAD = 1.0
TOLERANCE = 0.05
RESOLUTION = 0.01
COPIES = 12
BRACKET = (-1.0, 5.0)
EDGES = ("rise", "fall")


def deck(where, edge, offsets, folder=bench.EXTRACTED, bound=None):
    """One inv_1 at its D-pin bound for each offset, A centred that far ahead of the CLK fall, in ns."""
    pins, wire = bound or bench.at_bound()
    new = 1 if edge == "rise" else 0
    a_old, a_new = (where.vddh, 0) if new else (0, where.vddh)
    related, constrained = RELATED * bench.RAMP, CONSTRAINED * bench.RAMP
    clock = LEAD + max(offsets) + constrained / 2
    end = clock + related / 2 + SETTLE
    lines = bench.header(f"wplatch setup of D {edge} at {where.name}", where, ["inv_1", "wplatch"], folder)
    lines.append(f"VC clk 0 {bench.ramp([where.vddl, 0], [clock - related / 2], RELATED)}")

    # Share the clock, and give each copy its own inv_1 with A moving at its offset
    for index, offset in enumerate(offsets):
        start = clock - offset - constrained / 2
        lines += [f"VA{index} a{index} 0 {bench.ramp([a_old, a_new], [start], CONSTRAINED)}",
                  f"XI{index} a{index} d{index} vddh vddl 0 inv_1"]
        lines += bench.latches(index, f"d{index}", "clk", pins, wire, LOAD)
    vectors = " ".join(["v(clk)"] + [f"v(d{index}) v(q{index})" for index in range(len(offsets))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial(where, edge, offsets, folder, netlists=bench.EXTRACTED):
    """(setup in ns, passed) for each offset: setup runs from D's 50 % crossing to CLK's."""
    bench.simulate(deck(where, edge, offsets, netlists), folder)
    return outcomes(where, edge, len(offsets), folder, where.vddl)


def outcomes(where, edge, count, folder, clock_level):
    """(setup in ns, passed) of each copy of a run whose clock falls from clock_level."""
    names = ["v(clk)"] + [f"v({node}{index})" for index in range(count) for node in ("d", "q")]
    found = bench.waves(Path(folder) / "waves.txt", names)
    time = found["time"]
    clock = bench.crossing(time, found["v(clk)"], clock_level / 2, False)
    found_outcomes = []
    for index in range(count):
        arrival = bench.crossing(time, found[f"v(d{index})"], where.vddh / 2, edge == "rise")
        final = found[f"v(q{index})"][-1]
        passed = final >= 0.9 * where.vddh if edge == "rise" else final <= 0.1 * where.vddh
        found_outcomes.append(((clock - arrival) * 1e9, bool(passed)))
    return found_outcomes


def search(attempt, bracket=BRACKET, copies=COPIES, resolution=RESOLUTION, log=None):
    """The least passing setup, from grids of offsets run side by side, each grid inside the last step that changed.

    attempt(offsets) gives (setup, passed) per offset. Returns (passing setup, failing setup), in ns.
    """
    def run(offsets):
        outcomes = attempt(offsets)
        if len(outcomes) != len(offsets):
            raise BenchError(f"a trial gave {len(outcomes)} outcomes for {len(offsets)} offsets")
        if log:
            log(f"offsets {offsets[0]:.4f} to {offsets[-1]:.4f} ns: " + "".join("+" if passed else "-" for _, passed in outcomes))
        return outcomes

    offsets = list(np.linspace(*bracket, copies))
    outcomes = run(offsets)
    if outcomes[0][1]:
        raise BenchError(f"D already passes at the first offset, {offsets[0]:.4g} ns, so the search is not bracketed")
    if not outcomes[-1][1]:
        raise BenchError(f"D still fails at the last offset, {offsets[-1]:.4g} ns, so the search is not bracketed")
    while True:
        marks = "".join("+" if passed else "-" for _, passed in outcomes)
        first = marks.index("+")
        if "-" in marks[first:]:
            raise BenchError(f"the outcomes do not change once from fail to pass: {marks}")
        failing, passing = outcomes[first - 1], outcomes[first]
        if passing[0] - failing[0] <= resolution:
            return passing[0], failing[0]

        # Keep the two ends, so that a rerun of either can't move the bracket
        inner = list(np.linspace(offsets[first - 1], offsets[first], copies + 2)[1:-1])
        offsets = [offsets[first - 1], *inner, offsets[first]]
        outcomes = [failing, *run(inner), passing]


def measure(where, edge, folder, netlists=bench.EXTRACTED, log=None):
    rounds = itertools.count(1)
    return search(lambda offsets: trial(where, edge, offsets, Path(folder) / f"round{next(rounds)}", netlists), log=log)


def stated(path):
    """Liberty's setup_falling rise and fall constraint of wplatch D at the table point."""
    library = bench.library(path)
    setup = bench.timing(library, "wplatch", "D", "setup_falling")
    found = {}
    for edge in EDGES:
        table = bench.table(setup, f"{edge}_constraint")
        template = bench.one(library, "lu_table_template", bench.one(setup, f"{edge}_constraint").names[0])
        related = bench.numbers(template.attributes.get("index_1", ""), f"index_1 of {template.names[0]}")
        if len(related) != 3 or related[POINT[0]] != RELATED:
            raise BenchError(f"the setup table's CLK slews are {related}, not 3 with {RELATED:g} ns at {POINT[0]}")
        if table.shape != (3, 3):
            raise BenchError(f"setup_falling {edge}_constraint is {table.shape[0]} by {table.shape[1]}, not 3 by 3")
        found[edge] = float(table[POINT])
    return found


def compare(liberty, measured, tolerance=TOLERANCE):
    """Faults where Liberty's setup misses the measured least passing setup by more than the tolerance."""
    faults = []
    for edge in EDGES:
        value, found = liberty.get(edge), measured.get(edge)
        if value is None or found is None:
            faults.append(f"the D {edge} setup is missing from {'Liberty' if value is None else 'the measurement'}")
        elif not bench.within(found, value, tolerance):
            faults.append(f"the D {edge} setup is {value:.4g} ns in Liberty and {found:.4g} ns measured "
                          f"({(value / found - 1) * 100:+.1f} %, more than {tolerance * 100:g} %)")
    return faults


def check(runs, liberty=None, netlists=bench.EXTRACTED):
    """Search both D edges at the slow corner and return (measured, faults)."""
    where = bench.corner(bench.SLOW)
    given = stated(liberty or bench.SLOW)

    def one(edge):
        def log(text):
            print(f"setup_inv_1: D {edge}: {text}", flush=True)

        return measure(where, edge, Path(runs) / edge, netlists, log)

    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        ends = dict(zip(EDGES, pool.map(one, EDGES)))
    measured = {edge: ends[edge][0] for edge in EDGES}
    for edge in EDGES:
        print(f"setup_inv_1: D {edge}: Liberty {given[edge]:.4f} ns, passes at {ends[edge][0]:.4f} ns and fails at {ends[edge][1]:.4f} ns", flush=True)
    return measured, compare(given, measured)


def main(argv=None):
    return bench.command("setup_inv_1", "Search wplatch's setup with inv_1 on D at the slow corner and compare it with Liberty.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
