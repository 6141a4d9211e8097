#!/usr/bin/env python3
# Output slew at max_capacitance

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
from bench import BenchError

START = 1.0
SETTLE = 30.0
TOLERANCE = 0.10
DOUBLE = 1.5

# Settle lcbso_4 for 15 ns rather than 30 ns in a run of its own, because its extracted netlist makes it the slowest deck.
# Its slews at max_capacitance and twice it at the slow corner came out the same with 30 ns.
BUFFER_SETTLE = 15.0

# Output edges of each copy as (edge, rising) in the order they happen
EDGES = {
    "inv_1 A": (("Y fall", False), ("Y rise", True)),
    "wplatch D": (("Q rise", True), ("Q fall", False)),
    "wplatch CLK Q rise": (("Q rise", True),),
    "wplatch CLK Q fall": (("Q fall", False),),
    "lcbso_4 CLK": (("Y fall", False), ("Y rise", True)),
}

CELLS = {"inv_1": "Y", "wplatch": "Q", "lcbso_4": "Y"}


def deck(where, slew, loads, folder=bench.EXTRACTED):
    """Every arc to inv_1 Y and wplatch Q, driven with slew, at each load named in loads.

    loads maps a label to (inv_1 load, wplatch load) in pF.
    """
    second = START + slew * bench.RAMP + SETTLE
    end = second + slew * bench.RAMP + SETTLE
    both = [0, where.vddh, 0]
    lines = bench.header(f"inv_1 and wplatch output slew at {where.name}", where, ["inv_1", "wplatch"], folder)
    lines += [f"VA a 0 {bench.ramp(both, [START, second], slew)}", f"VD d 0 {bench.ramp(both, [START, second], slew)}",
              f"VC clk 0 {bench.ramp([0, where.vddl], [START], slew)}", f"VO open 0 {where.vddl:g}"]
    # Drive D with the latch open, and CLK with D held against each stored value
    nodes = []
    for label, (inverter, latch) in loads.items():
        lines += [f"* {label}", f"XI{label} a y{label} vddh vddl 0 inv_1", f"CI{label} y{label} 0 {inverter:g}p",
                  f"XD{label} d open qd{label} vddh vddl 0 wplatch", f"CD{label} qd{label} 0 {latch:g}p",
                  f"XR{label} vddh clk qr{label} vddh vddl 0 wplatch", f"CR{label} qr{label} 0 {latch:g}p",
                  f"XF{label} 0 clk qf{label} vddh vddl 0 wplatch", f"CF{label} qf{label} 0 {latch:g}p",
                  f".ic v(xr{label}.s)=0 v(xr{label}.sb)={where.vddh:g} v(xf{label}.s)={where.vddh:g} v(xf{label}.sb)=0"]
        nodes += [f"y{label}", f"qd{label}", f"qr{label}", f"qf{label}"]
    vectors = " ".join(f"v({node})" for node in nodes)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {end:.6g}n 0 50p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", second


def buffer_deck(where, slew, loads, folder=bench.EXTRACTED):
    """lcbso_4 with CLK rising and falling between 0 and VDDL with slew, at each load in pF named in loads."""
    second = START + slew * bench.RAMP + BUFFER_SETTLE
    end = second + slew * bench.RAMP + BUFFER_SETTLE
    lines = bench.header(f"lcbso_4 output slew at {where.name}", where, ["lcbso_4"], folder)
    lines.append(f"VK clk 0 {bench.ramp([0, where.vddl, 0], [START, second], slew)}")
    for label, load in loads.items():
        lines += [f"* {label}", f"XL{label} clk yl{label} vddh vddl 0 lcbso_4", f"CL{label} yl{label} 0 {load:g}p"]
    vectors = " ".join(f"v(yl{label})" for label in loads)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {end:.6g}n 0 50p",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", second


def measure(where, slew, loads, folder, netlists=bench.EXTRACTED):
    """{label: {(copy, edge): 20-80 % output time in ns}} for each load label.

    loads maps a label to {cell: load in pF}, with a load for each of CELLS.
    """
    for label, load in loads.items():
        if missing := [cell for cell in CELLS if cell not in load]:
            raise BenchError(f"the {label} loads give no load for {missing[0]}")
    latch_text, latch_second = deck(where, slew, {label: (load["inv_1"], load["wplatch"]) for label, load in loads.items()}, netlists)
    buffer_text, buffer_second = buffer_deck(where, slew, {label: load["lcbso_4"] for label, load in loads.items()}, netlists)
    runs = {"latch": (latch_text, latch_second, {"inv_1 A": "y", "wplatch D": "qd", "wplatch CLK Q rise": "qr", "wplatch CLK Q fall": "qf"}),
            "buffer": (buffer_text, buffer_second, {"lcbso_4 CLK": "yl"})}

    # Run both decks at once, each in its own folder
    with ThreadPoolExecutor(max_workers=bench.JOBS) as pool:
        list(pool.map(lambda name: bench.simulate(runs[name][0], Path(folder) / name), runs))

    # Time every edge of every copy
    measured = {label: {} for label in loads}
    for name, (_, second, nodes) in runs.items():
        found = bench.waves(Path(folder) / name / "waves.txt", [f"v({node}{label})" for label in loads for node in nodes.values()])
        time = found["time"]
        for label in loads:
            for copy, node in nodes.items():
                for (edge, rising), after in zip(EDGES[copy], (0.0, (second - 0.1) * 1e-9)):
                    measured[label][copy, edge] = bench.transition(time, found[f"v({node}{label})"], where.vddh, rising, after) * 1e9
    return measured


def worst(measured, cell):
    """The slowest output edge of a cell, over every arc and edge."""
    values = [value for (copy, _), value in measured.items() if copy.startswith(cell + " ")]
    if not values:
        raise BenchError(f"no output edge of {cell} was measured")
    return max(values)


def compare(limit, at_max, at_double, tolerance=TOLERANCE, double=DOUBLE):
    """Faults unless the slowest edge is within tolerance of limit at max_capacitance, and past double times it at twice the load."""
    faults = []
    if at_max is None or at_double is None or limit is None:
        return ["a slew or the limit is missing"]
    if not bench.within(limit, at_max, tolerance):
        faults.append(f"the slowest edge takes {at_max:.4g} ns at max_capacitance, not within {tolerance * 100:g} % of {limit:g} ns")
    if not at_double > double * limit:
        faults.append(f"the slowest edge takes {at_double:.4g} ns at twice max_capacitance, not over {double:g} times {limit:g} ns")
    return faults


def stated(library):
    """(max_transition, slowest table slew, {cell: max_capacitance}) from a Liberty library."""
    limit = bench.attribute(library, "default_max_transition")
    template = bench.one(library, "lu_table_template", "delay_5x5")
    slew = max(bench.numbers(template.attributes.get("index_1", ""), "delay_5x5 index_1"))
    loads = {cell: bench.attribute(bench.pin(library, cell, pin), "max_capacitance") for cell, pin in CELLS.items()}
    return limit, slew, loads


def check(runs, liberty=None, netlists=bench.EXTRACTED):
    """Run every cell at max_capacitance and twice it at the slow corner; return (slews, faults)."""
    where = bench.corner(bench.SLOW)
    limit, slew, loads = stated(bench.library(liberty or bench.SLOW))
    print("max_capacitance: " + ", ".join(f"{cell} {pin} {loads[cell]:.5g} pF" for cell, pin in CELLS.items())
          + f", input slew {slew:g} ns", flush=True)
    measured = measure(where, slew, {"max": loads, "double": {cell: 2 * load for cell, load in loads.items()}},
                       Path(runs) / where.name, netlists)
    slews, faults = {}, []
    for cell in CELLS:
        slews[cell] = (worst(measured["max"], cell), worst(measured["double"], cell))
        print(f"max_capacitance: {cell}: slowest edge {slews[cell][0]:.4g} ns at max_capacitance, {slews[cell][1]:.4g} ns at twice it, "
              f"limit {limit:g} ns", flush=True)
        faults += [f"{cell}: {fault}" for fault in compare(limit, *slews[cell])]
    return slews, faults


def main(argv=None):
    return bench.command("max_capacitance", "Check the output slew of inv_1, wplatch and lcbso_4 at their max_capacitance at the slow corner.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
