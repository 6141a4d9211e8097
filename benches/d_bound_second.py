#!/usr/bin/env python3
# D-pin bound of inv_1, simulated again

import sys
from pathlib import Path

import yaml

import bench
from bench import BenchError
from urlac.sizing import SizingError, load_search

# Clock edges as in the bound's search: 0.15 ns from 20 to 80 %
CLOCK_SLEW = 0.15
INPUT_SLEW = 0.1
LEAD = 1.0
SETTLE_D = 3.0
SETTLE = 20.0
LOAD = 0.001
MARGIN = 0.03


def where(name):
    """A cold write point of the sizing search, or a sign-off corner."""
    if name in bench.CORNERS:
        return bench.corner(name)
    try:
        table = load_search()["cold_points"][name]
    except (SizingError, KeyError):
        raise BenchError(f"{name} is neither a sign-off corner nor a cold point of rules/sizing_search.yaml") from None
    return bench.grids.Corner(name, table["process"], float(table["temp"]), float(table["vddh"]), float(table["vddl"]))


def deck(point, groups, wire, folder=bench.EXTRACTED):
    """One inv_1 for each (pins, pulse in ns) group, writing 0 and then 1 with its own clock."""
    clock = CLOCK_SLEW * bench.RAMP
    longest = max(width for _, width in groups)
    zero = LEAD
    opens = [zero + INPUT_SLEW * bench.RAMP + SETTLE_D]
    one = opens[0] + clock + longest + SETTLE
    opens.append(one + INPUT_SLEW * bench.RAMP + SETTLE_D)
    end = opens[1] + clock + longest + SETTLE
    checks = [one - 0.1, end - 0.1]
    lines = bench.header(f"inv_1 writing wplatch D pins at {point.name}", point, ["inv_1", "wplatch"], folder)
    lines.append(f"VA a 0 {bench.ramp([0, point.vddh, 0], [zero, one], INPUT_SLEW)}")

    # Give each group its own clock pulses, inv_1 and latches
    for index, (pins, width) in enumerate(groups):
        edges = []
        for start in opens:
            edges += [f"{start:.6g}n 0", f"{start + clock:.6g}n {point.vddl:g}", f"{start + width:.6g}n {point.vddl:g}", f"{start + width + clock:.6g}n 0"]
        lines += [f"VC{index} clk{index} 0 pwl(0 0 {' '.join(edges)})", f"XI{index} a d{index} vddh vddl 0 inv_1"]
        lines += bench.latches(index, f"d{index}", f"clk{index}", pins, wire, LOAD)
        lines += [f".ic v({bench.latch(index, copy).lower()}.s)={point.vddh:g} v({bench.latch(index, copy).lower()}.sb)=0" for copy in range(pins)]
    vectors = " ".join(f"v(clk{index}) " + " ".join(f"v(q{bench.latch(index, copy)[2:].lower()})" for copy in range(pins))
                       for index, (pins, _) in enumerate(groups))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {end:.6g}n 0 20p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", checks


def trial(point, groups, wire, folder, netlists=bench.EXTRACTED):
    """[(pulse in ns between the clock's 50 % crossings, written)] for each group; written means both values."""
    text, checks = deck(point, groups, wire, netlists)
    bench.simulate(text, folder)
    names = [f"v(clk{index})" for index in range(len(groups))]
    names += [f"v(q{bench.latch(index, copy)[2:].lower()})" for index, (pins, _) in enumerate(groups) for copy in range(pins)]
    found = bench.waves(Path(folder) / "waves.txt", names)
    time = found["time"]
    outcomes = []
    for index, (pins, _) in enumerate(groups):
        clock = found[f"v(clk{index})"]
        opened = bench.crossing(time, clock, point.vddl / 2, True)
        width = bench.crossing(time, clock, point.vddl / 2, False, opened) - opened
        written = True
        for copy in range(pins):
            q = found[f"v(q{bench.latch(index, copy)[2:].lower()})"]
            after_zero, after_one = (float(q[time <= check * 1e-9][-1]) for check in checks)
            written &= after_zero < 0.1 * point.vddh and after_one > 0.9 * point.vddh
        outcomes.append((width * 1e9, bool(written)))
    return outcomes


def record(path=bench.d_bound.RECORD, driver="inv_1"):
    """(bound, point that set it, the shortest pulse there in ns, the pulse limit in ns) from the committed record."""
    try:
        table = yaml.safe_load(Path(path).read_text())
        entry = table[driver]
        return int(entry["bound"]), entry["at"], float(entry["points"][entry["at"]]["pulse_ns"]), float(table["pulse_ns"])
    except (OSError, KeyError, TypeError, ValueError, yaml.YAMLError) as error:
        raise BenchError(f"the D-pin bound {path} can't be read for {driver}: {error!r}") from None


def expected(bound, pulse, limit):
    """(pins, pulse, whether it must write) of each group: the bound and one pin past it at the limit, and pulses either side."""
    return [(bound, limit, True), (bound + 1, limit, False), (bound, pulse + MARGIN, True), (bound, pulse - MARGIN, False)]


def compare(cases, outcomes):
    faults = []
    for (pins, pulse, must), (width, written) in zip(cases, outcomes, strict=True):
        if written != must:
            faults.append(f"{pins} pins with a {width:.3f} ns pulse {'fail' if must else 'write'}, where the bound's search says they {'write' if must else 'fail'}")
    return faults


def check(runs, path=bench.d_bound.RECORD, netlists=bench.EXTRACTED):
    bound, at, pulse, limit = record(path)
    _, wire = bench.at_bound()
    cases = expected(bound, pulse, limit)
    outcomes = trial(where(at), [(pins, width) for pins, width, _ in cases], wire, Path(runs), netlists)
    for (pins, _, must), (width, written) in zip(cases, outcomes):
        print(f"d_bound_second: {at}: {pins} pins, {width:.3f} ns: {'writes' if written else 'fails'} (the search: {'writes' if must else 'fails'})", flush=True)
    return outcomes, compare(cases, outcomes)


def main(argv=None):
    return bench.command("d_bound_second", "Simulate inv_1 at its D-pin bound and one pin past it again, and the shortest pulse either side.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
