# D-pin bound of each driver

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from urlac import ngspice
from urlac.characterise import CharacteriseError, grids
from urlac.characterise.decks import EXTRACTED, LONGEST_STEP, OPTIONS, environment, models, ports, seconds
from urlac.characterise.run import parse
from urlac.rules import read_yaml
from urlac.sizing import SizingError, load_search

ROOT = grids.ROOT
RECORD = ROOT / "rules" / "d_bound.yaml"

# Clock and input edges, 0 to 100 % (0.15 ns from 20 to 80 %), and the pulse at half swing
EDGE = 0.25e-9
LEAD = 0.5e-9
SETTLE_D = 2.0e-9
SETTLE = 15.0e-9
LOAD = 1e-15
STEP = "5e-12"

# The least pulse is bisected from just above a bare edge pair to the pulse limit, in ns
RESOLUTION = 0.01
SHORTEST = EDGE * 1e9 + RESOLUTION


@dataclass
class Trial:
    """One transient: pins latches on the driver, a pulse of width ns, both values written in turn."""
    driver: str
    point: str
    pins: int
    width: float
    written: bool = False
    d_close: dict = field(default_factory=dict)


def points(grid):
    """The slow corner and the cold write points, as corners."""
    slow = next(corner for corner in grid["corners"] if corner.name == grid["d_bound"]["corner"])
    try:
        cold = load_search()["cold_points"]
    except SizingError as error:
        raise CharacteriseError(f"the cold write points can't be read: {error}") from None
    return [slow] + [grids.Corner(name, value["process"], float(value["temp"]), float(value["vddh"]), float(value["vddl"]))
                     for name, value in cold.items()]


def bisections(given):
    """Bisection steps that bring the pulse bracket under the resolution."""
    return math.ceil(math.log2((given["pulse"] - SHORTEST) / RESOLUTION))


def count_steps(most):
    """Trials of the bisection over pin counts from none to most."""
    return math.ceil(math.log2(most + 1))


def planned(grid):
    """The most transients of the search, for its drivers and the planned cells' drivers: the pin counts, then the pulse."""
    given = grid["d_bound"]
    drivers = len(given["drivers"]) + sum(counts["drivers"] for counts in grid.get("planned", {}).values())
    return drivers * len(points(grid)) * (count_steps(given["most"]) + bisections(given))


def deck(driver, corner, pins, width, wire, netlists=EXTRACTED):
    """Write 0 then 1 into pins latches that start holding 1, each with the clock pulse width ns at half swing."""
    pin, supply, inverts = grids.DRIVERS[driver]
    high = corner.vddh if supply == "vddh" else corner.vddl
    width = width * 1e-9
    for name, order in ((driver, [pin, "Y", "VDDH", "VDDL", "VSS"]), ("wplatch", ["D", "CLK", "Q", "VDDH", "VDDL", "VSS"])):
        if (found := ports(name, Path(netlists) / f"{name}.spice")) != order:
            raise CharacteriseError(f"the extracted {name} has ports {' '.join(found)}, not {' '.join(order)}")

    # Move the input, let D settle with the latches closed, then open them for the pulse
    inputs, clocks, writes = [f"0 {0 if inverts else high:g}"], ["0 0"], []
    start = LEAD
    for value, (before, after) in ((0, (0, high)), (1, (high, 0))) if inverts else ((0, (high, 0)), (1, (0, high))):
        opens = start + EDGE + SETTLE_D
        closes = opens + EDGE / 2 + width + EDGE / 2
        check = closes + SETTLE
        inputs += [f"{seconds(start)} {before:g}", f"{seconds(start + EDGE)} {after:g}"]
        clocks += [f"{seconds(opens)} 0", f"{seconds(opens + EDGE)} {corner.vddl:g}",
                   f"{seconds(closes - EDGE)} {corner.vddl:g}", f"{seconds(closes)} 0"]
        writes.append({"value": value, "close": seconds(closes - EDGE), "check": seconds(check)})
        start = check + LEAD
    return environment.get_template("bound.cir.j2").render(
        title=f"{driver} writing {pins} wplatch D pins with a {width * 1e9:.3f} ns pulse at {corner.name}",
        models=models(), corner=corner, options=OPTIONS, netlists=[str(Path(netlists) / f"{name}.spice") for name in (driver, "wplatch")],
        input=" ".join(inputs), clock=" ".join(clocks), driver=driver, wire=seconds(pins * wire * 1e-12),
        copies=list(range(1, pins + 1)), load=seconds(LOAD), writes=writes, step=STEP, end=seconds(start), longest=LONGEST_STEP)


def judge(values, pins, vddh):
    """(written, D at each close): every latch must end past 10 % of VDDH after the 0 and past 90 % after the 1."""
    written = True
    for value in (0, 1):
        for copy in range(1, pins + 1):
            key = ("q", str(value), str(copy))
            if key not in values:
                raise CharacteriseError(f"the run gave no Q of latch {copy} after the write of {value}")
            level = values[key]
            written &= level < 0.1 * vddh if value == 0 else level > 0.9 * vddh
    closes = {}
    for value in (0, 1):
        if ("d", str(value)) not in values:
            raise CharacteriseError(f"the run gave no D level at the close of the write of {value}")
        closes[value] = values[("d", str(value))]
    return bool(written), closes


def simulate(trial, corner, wire, folder, netlists=EXTRACTED):
    text = deck(trial.driver, corner, trial.pins, trial.width, wire, netlists)
    output = ngspice.run(text, folder, CharacteriseError)
    trial.written, trial.d_close = judge(parse(output, f"{trial.driver} at {corner.name} ({folder})"), trial.pins, corner.vddh)
    return trial


def most_pins(writes, most):
    """The most pins written, by bisection between none and one past the cap, which is never tried."""
    low, high = 0, most + 1
    while high - low > 1:
        middle = (low + high) // 2
        if writes(middle):
            low = middle
        else:
            high = middle
    return low


def least(found):
    """(bound, point) of {point: pins}: the least pins over the points, the first such point on a tie."""
    if not found:
        raise CharacteriseError("no point was searched, so there is no bound")
    point = min(found, key=lambda name: found[name])
    return found[point], point


def least_pulse(writes, shortest, longest, resolution):
    """The shortest passing pulse, in ns, by bisection from shortest to longest; the longest has passed."""
    low, high = shortest, longest
    while high - low > resolution:
        middle = round((low + high) / 2, 6)
        if writes(middle):
            high = middle
        else:
            low = middle
    return high


def search(grid, runs, jobs, netlists=EXTRACTED, log=print):
    """{driver: {"bound", "at", "points": {point: {...}}}} and the transients run; "at" is None where every point writes the most pins."""
    given = grid["d_bound"]
    where = {corner.name: corner for corner in points(grid)}
    tasks = [(driver, name) for driver in given["drivers"] for name in where]
    done_trials = []

    def trial(driver, name, pins, width):
        if len(done_trials) >= planned(grid):
            raise CharacteriseError(f"the search would run more than the {planned(grid)} transients planned")
        done = Trial(driver, name, pins, width)
        simulate(done, where[name], given["wire"], Path(runs) / driver / name / f"{pins}_{width:.3f}", netlists)
        done_trials.append(done)
        log(f"d_bound: {driver} at {name}: {pins} pins, {width:.3f} ns pulse: {'writes' if done.written else 'fails'} "
            f"(D at close {done.d_close[0]:.3f} V after 0, {done.d_close[1]:.3f} V after 1)")
        return done

    # Find the most pins each driver writes at each point
    def pins_at(task):
        driver, name = task
        tried = {}

        def writes(pins):
            tried[pins] = trial(driver, name, pins, given["pulse"])
            return tried[pins].written

        return most_pins(writes, given["most"]), tried

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(tasks, pool.map(pins_at, tasks)))

    # Take the least over the points, and find the shortest pulse that writes at it
    result = {}
    for driver in given["drivers"]:
        bound, at = least({name: found[(driver, name)][0] for name in where})
        if bound < 1:
            raise CharacteriseError(f"{driver} writes no wplatch D pin within {given['pulse']:g} ns at {at}")
        capped = all(found[(driver, name)][0] == given["most"] for name in where)
        result[driver] = {"bound": bound, "at": None if capped else at, "points": {}}
        for name in where:
            pins, tried = found[(driver, name)]
            entry = {"pins": pins}
            if pins + 1 in tried:
                entry["past"] = {"pins": pins + 1, "d_close": tried[pins + 1].d_close}
            result[driver]["points"][name] = entry

    def pulse_at(task):
        driver, name = task
        bound = result[driver]["bound"]
        return least_pulse(lambda width: trial(driver, name, bound, width).written, SHORTEST, given["pulse"], RESOLUTION)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (driver, name), pulse in zip(tasks, pool.map(pulse_at, tasks)):
            result[driver]["points"][name]["pulse"] = pulse
    return result, len(done_trials)


def text(grid, result):
    """The committed record: each driver's bound, and what set it at each point."""
    given = grid["d_bound"]
    lines = ["# D-pin bound of each driver, generated by python3 -m urlac.characterise.bound on the extracted cells; do not edit",
             f"pulse_ns: {given['pulse']:g}",
             f"wire_pf: {given['wire']:g}",
             f"most: {given['most']}"]
    for driver, found in result.items():
        lines += [f"{driver}:", f"  bound: {found['bound']}", f"  at: {found['at'] or 'every point writes the most pins tried'}",
                  "  points:  # pins written within pulse_ns, and the shortest pulse at the bound; past: D at each close with one pin more"]
        for name, entry in found["points"].items():
            line = f"    {name}: {{pins: {entry['pins']}, pulse_ns: {entry['pulse']:.2f}"
            if "past" in entry:
                closes = entry["past"]["d_close"]
                line += f", past: {{pins: {entry['past']['pins']}, d_close_v: [{closes[0]:.3f}, {closes[1]:.3f}]}}"
            lines.append(line + "}")
    return "\n".join(lines) + "\n"


def read(path=RECORD, drivers=None):
    """{driver: bound} from the committed record, refusing a missing, garbled or partial one."""
    table = read_yaml(path, "D-pin bound", CharacteriseError)
    if not isinstance(table, dict):
        raise CharacteriseError(f"the D-pin bound {path} holds no drivers")
    found = {}
    for driver in drivers if drivers is not None else grids.DRIVERS:
        entry = table.get(driver)
        bound = entry.get("bound") if isinstance(entry, dict) else None
        if isinstance(bound, bool) or not isinstance(bound, int) or bound < 1:
            raise CharacteriseError(f"the D-pin bound {path} gives {driver} no bound of one pin or more (it holds {bound!r})")
        found[driver] = bound
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="find the most wplatch D pins that each driver writes within the pulse limit")
    parser.add_argument("--out", required=True, help="the record to write, rules/d_bound.yaml to commit it")
    parser.add_argument("--runs", required=True, help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--grids", default=str(grids.GRIDS))
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted cells")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        grid = grids.load(args.grids)
        print(f"d_bound: {', '.join(grid['d_bound']['drivers'])} at {', '.join(corner.name for corner in points(grid))}, "
              f"at most {planned(grid)} transients", flush=True)
        result, count = search(grid, args.runs, args.jobs, args.netlists, log=lambda line: print(line, flush=True))
    except CharacteriseError as error:
        print(f"d_bound: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(grid, result))
    for driver, found in result.items():
        print(f"d_bound: {driver} writes at most {found['bound']} D pins, set at {found['at'] or 'none of the points, the most tried'}")
    print(f"d_bound: {count} transients in {time.time() - start:.0f} s; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
