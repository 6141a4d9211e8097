#!/usr/bin/env python3
# wplatch hold at the slowest slews, simulated again

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
import setup_inv_1
from bench import BenchError

NAME = "hold_wplatch"
SLEW = 2.5
POINT = (2, 2)
LOAD = 0.001
LEAD = 1.0
SETTLE = 10.0
COPIES = 12
BRACKET = (-5.0, 1.0)
RESOLUTION = 0.005
EDGES = ("rise", "fall")

# Q may move this much of VDDH away from its old value
MOVE = 0.1

# Liberty may lie this far on the unsafe side (below the measured hold), the larger of the two
TOLERANCE = 0.05
FLOOR = 0.002

# and this much more on the safe side, the characteriser's search resolution
RESOLVED = 0.025


def deck(where, edge, offsets, folder=bench.EXTRACTED):
    """One wplatch for each offset, its D ramp centred that far after the shared CLK fall, in ns."""
    old, new = (0, where.vddh) if edge == "rise" else (where.vddh, 0)
    ramp = SLEW * bench.RAMP
    clock = LEAD + ramp / 2 + max(0.0, -min(offsets))
    end = clock + max(0.0, max(offsets)) + ramp / 2 + SETTLE
    lines = bench.header(f"wplatch hold of D {edge} at {where.name}", where, ["wplatch"], folder)

    # Start transparent, so that the operating point holds D's old value on Q
    lines.append(f"VC clk 0 {bench.ramp([where.vddl, 0], [clock - ramp / 2], SLEW)}")
    for index, offset in enumerate(offsets):
        lines += [f"VD{index} d{index} 0 {bench.ramp([old, new], [clock + offset - ramp / 2], SLEW)}",
                  f"XL{index} d{index} clk q{index} vddh vddl 0 wplatch", f"CQ{index} q{index} 0 {LOAD}p"]

    vectors = " ".join(["v(clk)"] + [f"v(d{index}) v(q{index})" for index in range(len(offsets))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def moved(time, clock, d, q, where, edge):
    """(hold in ns, passed) of one copy: Q judged from the earlier of D's and CLK's first movement.

    Both inputs cross their midpoints first, so each is known to move."""
    old = 0.0 if edge == "rise" else where.vddh
    hold = bench.crossing(time, d, where.vddh / 2, edge == "rise") - bench.crossing(time, clock, where.vddl / 2, False)

    # Take each input's first movement off its starting level
    starts = []
    for wave in (d, clock):
        away = abs(wave - wave[0]) > 1e-3 * where.vddh
        starts.append(time[away.argmax() - 1] if away.argmax() else time[0])
    after = time >= min(starts)
    worst = float(abs(q[after] - old).max())
    return hold * 1e9, bool(worst <= MOVE * where.vddh)


def outcomes(where, edge, count, folder):
    """(hold in ns, passed) of each copy of a run."""
    names = ["v(clk)"] + [f"v({node}{index})" for index in range(count) for node in ("d", "q")]
    found = bench.waves(Path(folder) / "waves.txt", names)
    return [moved(found["time"], found["v(clk)"], found[f"v(d{index})"], found[f"v(q{index})"], where, edge)
            for index in range(count)]


def trial(where, edge, offsets, folder, netlists=bench.EXTRACTED):
    bench.simulate(deck(where, edge, offsets, netlists), folder)
    return outcomes(where, edge, len(offsets), folder)


def search(attempt, log=None):
    """(least passing hold, greatest failing hold) in ns, to the resolution, from the bracket."""
    return setup_inv_1.search(attempt, bracket=BRACKET, copies=COPIES, resolution=RESOLUTION, log=log)


def measure(where, edge, folder, netlists=bench.EXTRACTED, log=None):
    rounds = itertools.count(1)
    return search(lambda offsets: trial(where, edge, offsets, Path(folder) / f"round{next(rounds)}", netlists), log=log)


def stated(name, corner=bench.TYP):
    """Liberty's hold_falling rise and fall constraint of wplatch D at both slews of 2.5 ns."""
    library = bench.library(name) if str(name).endswith(".lib") else bench.library(corner, name)
    hold = bench.timing(library, "wplatch", "D", "hold_falling")
    found = {}
    for edge in EDGES:
        related, constrained, values = bench.indexed(library, hold, f"{edge}_constraint", "lu_table_template")
        if values.shape != (3, 3) or related[POINT[0]] != SLEW or constrained[POINT[1]] != SLEW:
            raise BenchError(f"the hold {edge}_constraint table's slews are {related} and {constrained}, "
                             f"not 3 by 3 with {SLEW:g} ns at {POINT[0]} and {POINT[1]}")
        found[edge] = float(values[POINT])
    return found


def compare(liberty, measured):
    """Faults where Liberty's hold lies outside its band around the measured least hold."""
    faults = []
    for edge in EDGES:
        value, found = liberty.get(edge), measured.get(edge)
        if value is None or found is None:
            faults.append(f"the D {edge} hold is missing from {'Liberty' if value is None else 'the measurement'}")
            continue
        allowed = max(TOLERANCE * abs(found), FLOOR)
        if found - value > allowed:
            faults.append(f"the D {edge} hold is {value:.4f} ns in Liberty and {found:.4f} ns measured, "
                          f"{(found - value) * 1e3:.1f} ps on the unsafe side, more than {allowed * 1e3:.1f} ps")
        elif value - found > allowed + RESOLVED:
            faults.append(f"the D {edge} hold is {value:.4f} ns in Liberty and {found:.4f} ns measured, "
                          f"{(value - found) * 1e3:.1f} ps on the safe side, more than {(allowed + RESOLVED) * 1e3:.1f} ps")
    return faults


def check(runs, liberty=bench.LIBERTY, netlists=bench.EXTRACTED, corner=bench.TYP):
    """Search both D holds at one corner and return (measured, faults)."""
    where = bench.corner(corner)
    given = stated(liberty, corner)

    def one(edge):
        def log(text):
            print(f"{NAME}: D {edge}: {text}", flush=True)

        return measure(where, edge, Path(runs) / edge, netlists, log)

    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        ends = dict(zip(EDGES, pool.map(one, EDGES)))

    measured = {edge: ends[edge][0] for edge in EDGES}
    for edge in EDGES:
        print(f"{NAME}: D {edge} hold at {corner}: Liberty {given[edge]:.4f} ns, passes at {ends[edge][0]:.4f} ns and "
              f"fails at {ends[edge][1]:.4f} ns", flush=True)
    return measured, compare(given, measured)


def main(argv=None):
    # Take --lib and --corner here and leave the rest to the shared command line
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--lib", default=str(bench.LIBERTY))
    parser.add_argument("--corner", default=bench.TYP, choices=bench.CORNERS)
    known, rest = parser.parse_known_args(argv)
    return bench.command(NAME, "Search wplatch's hold at both slews of 2.5 ns with a ramp on D, judging Q from the "
                         "start of either input's ramp, and compare it with Liberty (--lib: a Liberty file, or a folder "
                         "of them; lib by default; --corner: typical by default).",
                         lambda runs: check(runs, known.lib, corner=known.corner), rest)


if __name__ == "__main__":
    sys.exit(main())
