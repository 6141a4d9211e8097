#!/usr/bin/env python3
# D-pin slews of inv_1 at its D-pin bound

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
from bench import BenchError

SLEWS = (0.05, 0.4, 2.5)
EDGES = ("rise", "fall")
LOAD = 0.001
LEAD = 1.0
SETTLE = 20.0
TOLERANCE = 0.05


def deck(where, folder=bench.EXTRACTED, bound=None):
    """One inv_1 at its bound for each input slew, into latches held open; A rises, then falls."""
    pins, wire = bound or bench.at_bound()
    longest = max(SLEWS) * bench.RAMP
    rise = LEAD
    fall = rise + longest + SETTLE
    end = fall + longest + SETTLE
    lines = bench.header(f"D slews of inv_1 on {pins} open wplatch at {where.name}", where, ["inv_1", "wplatch"], folder)
    lines.append(f"VC clk 0 {where.vddl:g}")

    # Give each input slew its own inv_1 and latches
    for index, slew in enumerate(SLEWS):
        lines += [f"VA{index} a{index} 0 {bench.ramp([0, where.vddh, 0], [rise, fall], slew)}",
                  f"XI{index} a{index} d{index} vddh vddl 0 inv_1"]
        lines += bench.latches(index, f"d{index}", "clk", pins, wire, LOAD)
    vectors = " ".join(f"v(d{index})" for index in range(len(SLEWS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", fall


def measure(where, folder, netlists=bench.EXTRACTED, bound=None):
    """{edge: [D's 20-80 % time in ns at each input slew]}."""
    text, fall = deck(where, netlists, bound)
    bench.simulate(text, folder)
    found = bench.waves(Path(folder) / "waves.txt", [f"v(d{index})" for index in range(len(SLEWS))])
    time = found["time"]
    slews = {"rise": [], "fall": []}
    for index in range(len(SLEWS)):
        d = found[f"v(d{index})"]
        slews["fall"].append(bench.transition(time, d, where.vddh, False) * 1e9)
        slews["rise"].append(bench.transition(time, d, where.vddh, True, fall * 1e-9) * 1e9)
    return slews


def stated(path):
    """{edge: index_2 of wplatch D's setup_falling table}, the D-pin slews that Liberty indexes."""
    library = bench.library(path)
    setup = bench.timing(library, "wplatch", "D", "setup_falling")
    found = {}
    for edge in EDGES:
        entry = bench.one(setup, f"{edge}_constraint")
        if "index_2" not in entry.attributes:
            raise BenchError(f"setup_falling {edge}_constraint has no index_2 of its own")
        found[edge] = bench.numbers(entry.attributes["index_2"], f"setup_falling {edge}_constraint index_2")
        if len(found[edge]) != len(SLEWS):
            raise BenchError(f"setup_falling {edge}_constraint index_2 holds {len(found[edge])} slews, not {len(SLEWS)}")
    return found


def compare(liberty, measured, tolerance=TOLERANCE):
    """Faults where an index value misses the slew measured at D by more than the tolerance."""
    faults = []
    for edge in EDGES:
        for slew, value, found in zip(SLEWS, liberty[edge], measured[edge]):
            if not bench.within(found, value, tolerance):
                faults.append(f"D {edge} at {slew:g} ns on A is {value:.4g} ns in Liberty and {found:.4g} ns measured "
                              f"({(value / found - 1) * 100:+.1f} %, more than {tolerance * 100:g} %)")
    return faults


def check(runs, folder=bench.LIBERTY, netlists=bench.EXTRACTED):
    """Measure D's slews at every corner and return ({corner: measured}, faults)."""
    def one(name):
        measured = measure(bench.corner(name), Path(runs) / name, netlists)
        for edge in EDGES:
            print(f"d_slew: {name}: D {edge} " + ", ".join(f"{value:.4f}" for value in measured[edge]) + " ns", flush=True)
        return measured

    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        measured = dict(zip(bench.CORNERS, pool.map(one, bench.CORNERS)))
    faults = []
    for name in bench.CORNERS:
        faults += [f"{name}: {fault}" for fault in compare(stated(Path(folder) / f"urlac_{name}.lib"), measured[name])]
    return measured, faults


def main(argv=None):
    return bench.command("d_slew", "Measure the D-pin slews of inv_1 at its bound and compare them with the setup tables' D index.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
