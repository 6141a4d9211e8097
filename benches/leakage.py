#!/usr/bin/env python3
# Leakage of inv_1 and wplatch

import sys
from pathlib import Path

import bench
from bench import BenchError

TOLERANCE = 0.10

# Input levels (1 = the pin's high level) and the stored value of a closed latch
STATES = {
    ("inv_1", "!A"): {"A": 0},
    ("inv_1", "A"): {"A": 1},
    ("wplatch", "!CLK&!D&Q"): {"CLK": 0, "D": 0, "Q": 1},
    ("wplatch", "!CLK&D&Q"): {"CLK": 0, "D": 1, "Q": 1},
}


def deck(where, states, folder=bench.EXTRACTED):
    """One copy of the cell per state, each on its own supplies, solved at one operating point."""
    cells = sorted({cell for cell, _ in states})
    lines = bench.header(f"inv_1 and wplatch leakage at {where.name}", where, cells, folder)
    control = [".control", "op"]

    # Set each closed latch's value with a nodeset, and read its output back to confirm it
    for index, (cell, when) in enumerate(states, 1):
        levels = states[cell, when]
        lines += [f"* {cell} {when}", f"VH{index} vddh{index} 0 {where.vddh:g}", f"VL{index} vddl{index} 0 {where.vddl:g}"]
        if cell == "inv_1":
            lines += [f"VA{index} a{index} 0 {levels['A'] * where.vddh:g}",
                      f"X{index} a{index} y{index} vddh{index} vddl{index} 0 inv_1"]
        else:
            lines += [f"VD{index} d{index} 0 {levels['D'] * where.vddh:g}", f"VC{index} clk{index} 0 {levels['CLK'] * where.vddl:g}",
                      f"X{index} d{index} clk{index} q{index} vddh{index} vddl{index} 0 wplatch",
                      f".nodeset v(x{index}.s)={levels['Q'] * where.vddh:g} v(x{index}.sb)={(1 - levels['Q']) * where.vddh:g}"]
        control += [f"let power{index} = -({where.vddh:g} * i(vh{index}) + {where.vddl:g} * i(vl{index}))",
                    f'echo "RESULT power{index} $&power{index}"', f"let level{index} = v({'y' if cell == 'inv_1' else 'q'}{index})",
                    f'echo "RESULT level{index} $&level{index}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def measure(where, folder, states=None, netlists=bench.EXTRACTED):
    """{(cell, when): leakage in pW}, refusing any state whose output settled at the wrong level."""
    states = states or STATES
    output = bench.simulate(deck(where, states, netlists), folder)
    found = bench.results(output, [f"{kind}{index}" for index in range(1, len(states) + 1) for kind in ("power", "level")])
    measured = {}
    for index, key in enumerate(states, 1):
        level = found[f"level{index}"]
        levels = states[key]
        expected = (1 - levels["A"] if key[0] == "inv_1" else levels["Q"]) * where.vddh
        if abs(level - expected) > 0.1 * where.vddh:
            raise BenchError(f"{key[0]} {key[1]} settles with its output at {level:.3f} V, not {expected:g} V")
        measured[key] = found[f"power{index}"] * 1e12
    return measured


def stated(library, keys):
    """Liberty's leakage_power value of each (cell, when)."""
    found = {}
    for cell, when in keys:
        groups = bench.one(library, "cell", cell).all("leakage_power")
        matching = [group for group in groups if group.attributes.get("when") == when]
        if len(matching) != 1:
            raise BenchError(f"{cell} holds {len(matching)} leakage_power groups when {when}, not one")
        found[cell, when] = bench.attribute(matching[0], "value")
    return found


def compare(liberty, measured, tolerance=TOLERANCE):
    """Faults where a Liberty leakage misses the measured one by more than the tolerance."""
    faults = []
    for key in sorted(liberty.keys() | measured.keys()):
        value, found = liberty.get(key), measured.get(key)
        if value is None or found is None:
            faults.append(f"{key[0]} leakage when {key[1]} is missing from {'Liberty' if value is None else 'the measurement'}")
        elif not bench.within(found, value, tolerance):
            faults.append(f"{key[0]} leakage when {key[1]} is {value:.4g} pW in Liberty and {found:.4g} pW measured, "
                          f"more than {tolerance * 100:g} % apart")
    return faults


def check(runs, liberty=None, netlists=bench.EXTRACTED):
    """Measure at the slow corner and return (measured, stated, faults)."""
    where = bench.corner(bench.SLOW)
    given = stated(bench.library(liberty or bench.SLOW), STATES)
    measured = measure(where, Path(runs) / where.name, netlists=netlists)
    for cell, when in STATES:
        print(f"leakage: {cell} {when}: Liberty {given[cell, when]:.4g} pW, measured {measured[cell, when]:.4g} pW", flush=True)
    return measured, given, compare(given, measured)


def main(argv=None):
    return bench.command("leakage", "Measure inv_1 and wplatch leakage at the slow corner and compare it with Liberty.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
