#!/usr/bin/env python3
# wplatch D capacitance

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
from bench import BenchError

SLEW = 0.05
LOAD = 0.001
START = 1.0
SETTLE = 20.0
LEAD = 0.05
TOLERANCE = 0.05
EDGES = ("rise", "fall")

# Latch states: CLK level and stored value, None where the open latch follows D
STATES = {"open": (1, None), "closed_q0": (0, 0), "closed_q1": (0, 1)}


def deck(where, folder=bench.EXTRACTED):
    """D rises, settles, then falls on one wplatch copy per state, each on its own D source."""
    fall = START + SLEW * bench.RAMP + SETTLE
    end = fall + SLEW * bench.RAMP + SETTLE
    lines = bench.header(f"wplatch D capacitance at {where.name}", where, ["wplatch"], folder)
    data = bench.ramp([0, where.vddh, 0], [START, fall], SLEW)

    # Give each state its own D source, so that each pin's charge can be read apart
    for index, (state, (clock, stored)) in enumerate(STATES.items()):
        lines += [f"* {state}", f"VD{index} d{index} 0 {data}", f"VC{index} clk{index} 0 {clock * where.vddl:g}",
                  f"X{index} d{index} clk{index} q{index} vddh vddl 0 wplatch", f"C{index} q{index} 0 {LOAD}p"]
        if stored is not None:
            lines.append(f".ic v(x{index}.s)={stored * where.vddh:g} v(x{index}.sb)={(1 - stored) * where.vddh:g}")
    currents = " ".join(f"i(vd{index})" for index in range(len(STATES)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g}n 0 20p",
              f"wrdata waves.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"rise": (START - LEAD, fall - LEAD), "fall": (fall - LEAD, end)}


def charge(time, current, window):
    """Charge into the pin over a window, refused if the last fifth still moves more than 0.5 %."""
    start, stop = (value * 1e-9 for value in window)
    total = bench.integral(time, current, start, stop)
    tail = bench.integral(time, current, stop - (stop - start) / 5, stop)
    if abs(tail) > 0.005 * abs(total):
        raise BenchError(f"the D charge has not settled: {tail:.3g} C of {total:.3g} C in the window's last fifth")
    return total


def measure(where, folder, netlists=bench.EXTRACTED):
    """{(state, edge): charge over swing in pF} at one corner."""
    text, windows = deck(where, netlists)
    bench.simulate(text, folder)
    names = [f"i(vd{index})" for index in range(len(STATES))]
    found = bench.waves(Path(folder) / "waves.txt", names)
    measured = {}
    for index, state in enumerate(STATES):
        # Source current is positive into its plus node, so the pin takes minus that
        into_pin = -found[names[index]]
        for edge in EDGES:
            measured[state, edge] = abs(charge(found["time"], into_pin, windows[edge])) / where.vddh * 1e12
    return measured


def stated(path):
    """Liberty's rise_capacitance and fall_capacitance of wplatch D."""
    group = bench.pin(bench.library(path), "wplatch", "D")
    return {edge: bench.attribute(group, f"{edge}_capacitance") for edge in EDGES}


def worst(measured):
    """The largest measured value of each edge, over every state."""
    found = {}
    for edge in EDGES:
        values = [value for (state, moved), value in measured.items() if moved == edge]
        if not values:
            raise BenchError(f"no D {edge} was measured")
        found[edge] = max(values)
    return found


def compare(liberty, measured, tolerance=TOLERANCE):
    """Faults where Liberty misses the worst measured value of an edge by more than the tolerance."""
    faults = []
    try:
        largest = worst(measured)
    except BenchError as error:
        return [str(error)]
    for edge in EDGES:
        value = liberty.get(edge)
        if value is None:
            faults.append(f"Liberty states no D {edge}_capacitance")
        elif not bench.within(largest[edge], value, tolerance):
            faults.append(f"D {edge}_capacitance is {value:.5g} pF in Liberty and {largest[edge]:.5g} pF measured "
                          f"({(value / largest[edge] - 1) * 100:+.1f} %, more than {tolerance * 100:g} %)")
    return faults


def check(name, runs, liberty=None, netlists=bench.EXTRACTED):
    """Measure at one corner, print the figures and return (measured, faults)."""
    where = bench.corner(name)
    measured = measure(where, Path(runs) / name, netlists)
    for state in STATES:
        print(f"d_capacitance: {name} {state}: rise {measured[state, 'rise']:.5f} pF, fall {measured[state, 'fall']:.5f} pF", flush=True)
    given = stated(liberty or name)
    faults = compare(given, measured)
    largest = worst(measured)
    for edge in EDGES:
        print(f"d_capacitance: {name} {edge}: Liberty {given[edge]:.5f} pF, worst measured {largest[edge]:.5f} pF", flush=True)
    return measured, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure wplatch D capacitance in both clock states and compare it with Liberty.")
    parser.add_argument("--corners", nargs="+", default=list(bench.CORNERS))
    parser.add_argument("--runs", default=str(bench.RUNS / "d_capacitance"))
    args = parser.parse_args(argv)
    failed = []
    try:
        with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
            for name, (_, faults) in zip(args.corners, pool.map(lambda name: check(name, args.runs), args.corners)):
                failed += [f"{name}: {fault}" for fault in faults]
    except BenchError as error:
        print(f"d_capacitance: {error}", file=sys.stderr)
        return 1
    if failed:
        print("d_capacitance: FAIL " + "; ".join(failed))
        return 1
    print("d_capacitance: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
