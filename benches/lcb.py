#!/usr/bin/env python3
# LCB delay, fanin and crowbar

import argparse
import inspect
import math
import sys
from pathlib import Path

import numpy as np

import bench
import lcb_netlist
from bench import BenchError

NETLIST = bench.EXTRACTED / "lcbso_4.spice"
RUNS = bench.RUNS / "lcb"

SLEW = 0.15
LOAD = 0.05
START = 1.0
PHASE = 10.0
LEAD = 0.05
NODE_SLEW = 0.3
CVSL = ("x", "xb")
SENSED = "vddh_cvsl"

# Share of a window's charge that may still flow in its last fifth
SETTLED = 0.005

# Crowbar against the hand estimate
TOLERANCE = 0.35

# Keep the CVSL bound under a third, so that twice or half of any passing figure fails
CVSL_TOLERANCE = 0.30

# CVSL PMOS that each CLK edge's pulling NMOS fights, as (drain, gate); each stays on until its gate rises
FIGHTS = {"MP2": ("x", "xb"), "MP3": ("xb", "x")}

# Liberty tables of Y against CLK for each timing figure, and how far each figure may lie from Liberty
TABLES = {"delay_rise_ns": "cell_rise", "delay_fall_ns": "cell_fall", "rise_ns": "rise_transition", "fall_ns": "fall_transition"}
LIBERTY_BOUNDS = {"fanin_ff": 0.05, "delay_rise_ns": 0.10, "delay_fall_ns": 0.10, "rise_ns": 0.10, "fall_ns": 0.10}

NAMES = ("delay_fall_ns", "delay_rise_ns", "skew_ns", "fall_ns", "rise_ns", "fanin_ff", "cvsl_energy_fj", "crowbar_fc")


def main_deck(cell, copy, where, load=LOAD, slew=SLEW, thin=False):
    """CLK rises at START and falls PHASE later, with the PMOS of X and XB on their own 0 V source.

    Returns the deck, the probes, the probe of each node pulled up from VDDH, and the two phase windows.
    """
    split = lcb_netlist.split(cell, CVSL, "vddh", SENSED)
    path = split.write(copy, f"{cell.name}_split")
    fall = START + PHASE
    end = fall + PHASE
    nets = {"clk": "clk", "y": "y", "vddh": "vddh", "vddl": "vddl", "vss": "0", SENSED: SENSED}
    nodes = {node: "v(y)" if node == "y" else f"v(x1.{node})" for node in cell.pulled_up("vddh")}
    lines = bench.preamble(f"{cell.name} LCB figures at {where.name}", where, [path], thin)
    lines += [f"VS vddh {SENSED} 0", f"VC clk 0 {bench.ramp([0, where.vddl, 0], [START, fall], slew)}",
              lcb_netlist.instance("X1", split, f"{cell.name}_split", nets), f"CL y 0 {load:g}p"]
    probes = sorted({"v(clk)", "v(y)", *nodes.values()}) + ["i(vh)", "i(vs)", "i(vc)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g}n 0 20p",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    windows = {"high": (START - LEAD, fall - LEAD), "low": (fall - LEAD, end)}
    return "\n".join(lines) + "\n", probes, nodes, windows


def charge_deck(cell, folder, where, levels, thin=False):
    """One tied-off copy for each node pulled up from VDDH, each node ramped by its own ideal source."""
    end = START + NODE_SLEW * bench.RAMP + PHASE
    copies, body = [], []
    for index, node in enumerate(levels):
        copy = lcb_netlist.tied_off(cell, node)
        name = f"{cell.name}_node{index}"
        copies.append(copy.write(Path(folder) / f"{name}.spice", name))
        nets = {"clk": f"clk{index}", "y": f"y{index}", "vddh": "vddh", "vddl": "vddl", "vss": "0", node: f"n{index}"}
        body += [f"* {node}", f"VN{index} n{index} 0 {bench.ramp([0, where.vddh], [START], NODE_SLEW)}",
                 f"VC{index} clk{index} 0 {levels[node]:g}", lcb_netlist.instance(f"X{index}", copy, name, nets)]
    lines = bench.preamble(f"{cell.name} node charges at {where.name}", where, copies, thin) + body
    probes = [f"i(vn{index})" for index in range(len(levels))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g}n 0 20p",
              "wrdata charges.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, (START - LEAD, end)


def on_deck(cell, where, groups=None):
    """Each group of PMOS from VDDH as the netlist draws them, with gate at 0 and drain on a 0 V source of its own.

    groups maps a name to (drain net, gate net), where a gate of None takes any gate; the default is every PMOS to Y.
    """
    groups = groups or {"current": ("y", None)}
    lines = bench.preamble(f"{cell.name} PMOS on-current at {where.name}", where, [])
    for index, (name, (drain, gate)) in enumerate(groups.items()):
        devices = [device for device in cell.devices if device.pmos and device.touches("vddh") and device.other("vddh").lower() == drain
                   and (gate is None or device.gate.lower() == gate)]
        if not devices:
            gated = f" gated by {gate.upper()}" if gate else ""
            raise BenchError(f"{cell.name} has no PMOS from VDDH to {drain.upper()}{gated}")
        lines.append(f"VD{index} d{index} 0 0")
        for number, device in enumerate(devices):
            if device.body.lower() != "vddh":
                raise BenchError(f"the PMOS {device.name} of {cell.name} has its body on {device.body}, not VDDH")
            terminals = ["vddh" if net.lower() == "vddh" else f"d{index}" for net in (device.drain, device.source)]
            lines.append(" ".join([f"XP{index}_{number}", terminals[0], "0", terminals[1], "vddh", device.model, *device.rest]))
    lines += [".control", "op"]
    for index, name in enumerate(groups):
        lines += [f"let {name} = i(vd{index})", f'echo "RESULT {name}_a $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_charge(time, current, window, what):
    """Charge over a window, refused if its last fifth still moves more than SETTLED of it."""
    start, stop = (value * 1e-9 for value in window)
    total = bench.integral(time, current, start, stop)
    tail = bench.integral(time, current, stop - (stop - start) / 5, stop)
    if abs(tail) > SETTLED * abs(total):
        raise BenchError(f"{what} has not settled: {tail:.3g} C of {total:.3g} C flows in the window's last fifth")
    return total


def phase_levels(waves, nodes, windows, where):
    """The CLK level (0 or VDDL) of the phase in which each node sits at VDDH, from the main run."""
    time, levels = waves["time"], {}
    for node, probe in nodes.items():
        ends = {phase: float(waves[probe][time <= windows[phase][1] * 1e-9][-1]) for phase in windows}
        high = [phase for phase, level in ends.items() if level > 0.9 * where.vddh]
        low = [phase for phase, level in ends.items() if level < 0.1 * where.vddh]
        if len(high) != 1 or len(low) != 1:
            raise BenchError(f"{node} ends the CLK-high phase at {ends['high']:.3f} V and the CLK-low phase at "
                             f"{ends['low']:.3f} V, not at VDDH in one and 0 in the other")
        levels[node] = where.vddl if high[0] == "high" else 0.0
    return levels


def fanin(rise, fall):
    """The larger of the two edges' fanin capacitance."""
    return max(rise, fall)


def skew(rise, fall):
    """How far apart the two edges' delays lie, whichever is the later."""
    return abs(rise - fall)


def measure(netlist, cell_name, where, folder, load=LOAD, slew=SLEW, inverting=True, thin=False):
    """(figures, main waves, node charges in C) of one cell at one corner.

    The figures are taken with CLK a ramp of slew ns (20-80 %) and load pF on Y. An inverting
    cell's Y falls when CLK rises, and a cell that does not invert (inverting False) has Y rise
    then; thin adds the models of the kit's 1.2 V devices.

    delay_fall_ns   the CLK edge that makes Y fall, through 50 % of VDDL, to Y falling through 50 % of VDDH
    delay_rise_ns   the CLK edge that makes Y rise, through 50 % of VDDL, to Y rising through 50 % of VDDH
    skew_ns         how far delay_rise_ns and delay_fall_ns lie apart, whichever is the later
    fall_ns         Y's 20-80 % fall time
    rise_ns         Y's 20-80 % rise time
    fanin_ff        charge into CLK over one edge divided by VDDL, the larger of the two edges
    cvsl_energy_fj  VDDH times the charge that the PMOS on X and XB draw over one clock cycle,
                    less the charge that X and XB need to rise once, which leaves their contention
    crowbar_fc      charge drawn from VDDH over one clock cycle, less the load's CV and the charge
                    that each node pulled up from VDDH needs to rise once

    A node's charge comes from a second run. In a copy of the cell, every device with a channel
    terminal on the node has its gate tied to its other channel terminal, so it can't conduct, and
    an ideal source ramps the node from 0 to VDDH with CLK at the level it has while the node is
    high. That charge holds the node's junctions, wiring and the gates it drives. Coupling to a
    node that moves at the same time is counted once, not as Miller charge.
    """
    folder = Path(folder).resolve()
    cell = lcb_netlist.read(netlist, cell_name)

    # Run the cycle; each run empties its own folder, so the netlist copies lie beside the runs
    text, probes, nodes, windows = main_deck(cell, folder / "netlists" / "split.spice", where, load, slew, thin)
    bench.simulate(text, folder / "main")
    waves = bench.waves(folder / "main" / "waves.txt", probes)
    time, clk, y = waves["time"], waves["v(clk)"], waves["v(y)"]

    # Time both edges; Y falls after CLK rises in an inverting cell, and after CLK falls otherwise
    falling = (START + PHASE) * 1e-9
    clk_rise = bench.crossing(time, clk, where.vddl / 2, True, START * 1e-9)
    clk_fall = bench.crossing(time, clk, where.vddl / 2, False, falling)
    if inverting:
        y_falls, fall_start, y_rises, rise_start = START * 1e-9, clk_rise, falling, clk_fall
    else:
        y_falls, fall_start, y_rises, rise_start = falling, clk_fall, START * 1e-9, clk_rise
    figures = {"delay_fall_ns": (bench.crossing(time, y, where.vddh / 2, False, y_falls) - fall_start) * 1e9,
               "delay_rise_ns": (bench.crossing(time, y, where.vddh / 2, True, y_rises) - rise_start) * 1e9}
    figures["skew_ns"] = skew(figures["delay_rise_ns"], figures["delay_fall_ns"])
    figures["fall_ns"] = bench.transition(time, y, where.vddh, False, y_falls) * 1e9
    figures["rise_ns"] = bench.transition(time, y, where.vddh, True, y_rises) * 1e9

    # Take CLK's charge on each edge; a source's current is positive into its plus node
    into_clk = -waves["i(vc)"]
    rise = settled_charge(time, into_clk, windows["high"], "CLK's charge")
    fall = -settled_charge(time, into_clk, windows["low"], "CLK's charge")
    figures["fanin_ff"] = fanin(rise, fall) / where.vddl * 1e15

    # Take each supply's charge over the cycle, refusing a phase that still draws at its end
    drawn = {}
    for name, probe, sign in (("VDDH", "i(vh)", -1), ("CVSL", "i(vs)", 1)):
        drawn[name] = sum(settled_charge(time, sign * waves[probe], windows[phase], f"the {name} charge") for phase in windows)

    # Take each node's charge to rise from a run of its own
    levels = phase_levels(waves, nodes, windows, where)
    if missing := [node for node in CVSL if node not in levels]:
        raise BenchError(f"{cell_name} has no node {missing[0]} pulled up from VDDH")
    text, charge_probes, window = charge_deck(cell, folder / "netlists", where, levels, thin)
    bench.simulate(text, folder / "nodes")
    found = bench.waves(folder / "nodes" / "charges.txt", charge_probes)
    charges = {node: settled_charge(found["time"], -found[probe], window, f"the charge of {node}")
               for node, probe in zip(levels, charge_probes)}

    figures["cvsl_energy_fj"] = where.vddh * (drawn["CVSL"] - sum(charges[node] for node in CVSL)) * 1e15
    figures["crowbar_fc"] = (drawn["VDDH"] - load * 1e-12 * where.vddh - sum(charges.values())) * 1e15
    return figures, waves, charges


def on_current(netlist, cell_name, where, folder):
    """Current in A of the PMOS between VDDH and Y with gate and drain at 0, from a DC run."""
    cell = lcb_netlist.read(netlist, cell_name)
    output = bench.simulate(on_deck(cell, where), folder)
    return bench.results(output, ["current_a"])["current_a"]


def cvsl_currents(netlist, cell_name, where, folder):
    """{name: current in A} of each PMOS in FIGHTS with gate and drain at 0, from one DC run."""
    cell = lcb_netlist.read(netlist, cell_name)
    output = bench.simulate(on_deck(cell, where, FIGHTS), folder)
    found = bench.results(output, [f"{name}_a" for name in FIGHTS])
    return {name: found[f"{name}_a"] for name in FIGHTS}


def cvsl_holds(waves, where):
    """How long in ns each PMOS in FIGHTS stays on against its NMOS, from the main run's waves.

    MP2 holds X up from CLK rising through 50 % of VDDL until XB rises through 50 % of VDDH.
    MP3 holds XB up from CLK falling through 50 % of VDDL until X rises through 50 % of VDDH.
    """
    time = waves["time"]
    clk_rise = bench.crossing(time, waves["v(clk)"], where.vddl / 2, True, START * 1e-9)
    clk_fall = bench.crossing(time, waves["v(clk)"], where.vddl / 2, False, (START + PHASE) * 1e-9)
    starts = {"MP2": clk_rise, "MP3": clk_fall}
    holds = {}
    for name, (_, gate) in FIGHTS.items():
        holds[name] = (bench.crossing(time, waves[f"v(x1.{gate})"], where.vddh / 2, True, starts[name]) - starts[name]) * 1e9
    return holds


def cvsl_delay(waves, where):
    """CLK rising through 50 % of VDDL to XB rising through 50 % of VDDH, in ns."""
    return cvsl_holds(waves, where)["MP2"]


def cvsl_estimate(currents, holds, vddh):
    """Hand estimate of cvsl_energy_fj, in fJ.

    Each CVSL PMOS that an NMOS pulls against is taken to carry its full on-current for as long as it stays on:

        E = VDDH * (I_MP2 * t_MP2 + I_MP3 * t_MP3)

    I is the PMOS's current with gate and drain at 0 (cvsl_currents), and t is its time from the CLK edge to its gate
    rising through 50 % (cvsl_holds). The PMOS carries less while its drain is still near VDDH, and it carries some
    current after its gate passes 50 %, so the two errors pull opposite ways.
    """
    if missing := [name for name in FIGHTS if name not in currents or name not in holds]:
        raise BenchError(f"the CVSL estimate has no current or time for {missing[0]}")
    return vddh * sum(currents[name] * holds[name] for name in FIGHTS) * 1e6


def judge(measured, estimate, tolerance=TOLERANCE, what="the crowbar charge", unit="fC"):
    """Faults where a measured figure lies more than tolerance away from its hand estimate."""
    if estimate <= 0:
        return [f"the hand estimate is {estimate:.4g} {unit}, not a positive figure"]
    apart = (measured - estimate) / estimate
    if abs(apart) > tolerance:
        return [f"{what} is {measured:.1f} {unit} against a hand estimate of {estimate:.1f} {unit} "
                f"({apart * 100:+.1f} %, more than {tolerance * 100:g} %)"]
    return []


def liberty_conditions(library, where):
    """Refuse a library in units other than ns and pF, or for a corner other than the bench's."""
    time_unit = library.attributes.get("time_unit")
    load_unit = library.attributes.get("capacitive_load_unit")
    if time_unit != "1ns":
        raise BenchError(f"the Liberty time_unit is {time_unit!r}, not 1ns")
    if not isinstance(load_unit, list) or [str(word).lower() for word in load_unit] != ["1", "pf"]:
        raise BenchError(f"the Liberty capacitive_load_unit is {load_unit!r}, not 1 pf")
    supplies = {items[0].upper(): items[1] for items in library.attributes.get("voltage_map", []) if len(items) == 2}
    stated = {"nom_temperature": (library.attributes.get("nom_temperature"), where.temp),
              "VDDH": (supplies.get("VDDH"), where.vddh), "VDDL": (supplies.get("VDDL"), where.vddl)}
    for name, (text, wanted) in stated.items():
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"the Liberty states {name} as {text!r}, not a number") from None
        if not math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-9):
            raise BenchError(f"the Liberty states {name} {value:g}, but the bench runs at {wanted:g} ({where.name})")


def table_at(library, timing, kind, slew, load):
    """A Liberty table of a timing group at the row of slew, linear in load between the columns around it."""
    index_1, index_2, values = bench.indexed(library, timing, kind, "lu_table_template")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{kind} holds a value that is not finite")
    rows = [row for row, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-6)]
    if len(rows) != 1:
        raise BenchError(f"{kind} has {len(rows)} rows at {slew:g} ns, not one")
    if any(after <= before for before, after in zip(index_2, index_2[1:])):
        raise BenchError(f"{kind} index_2 does not rise: {index_2}")
    if not index_2[0] <= load <= index_2[-1]:
        raise BenchError(f"{load:g} pF lies outside {kind} index_2, {index_2[0]:g} to {index_2[-1]:g} pF")
    return float(np.interp(load, index_2, values[rows[0]]))


def liberty_figures(library, where, cell="lcbso_4", slew=SLEW, load=LOAD):
    """The bench's fanin, delays and transitions as Liberty states them at slew ns on CLK and load pF on Y."""
    liberty_conditions(library, where)
    clk = bench.pin(library, cell, "CLK")
    figures = {"fanin_ff": fanin(bench.attribute(clk, "rise_capacitance"), bench.attribute(clk, "fall_capacitance")) * 1e3}

    # Take the one arc from CLK, which must invert as the bench drives it
    timings = [group for group in bench.pin(library, cell, "Y").all("timing") if group.attributes.get("related_pin") == "CLK"]
    if len(timings) != 1:
        raise BenchError(f"{cell} Y holds {len(timings)} timing groups related to CLK, not one")
    sense = timings[0].attributes.get("timing_sense")
    if sense != "negative_unate":
        raise BenchError(f"{cell} Y is {sense or 'of no stated sense'} to CLK, but the bench takes Y rising from CLK falling")
    for name, kind in TABLES.items():
        figures[name] = table_at(library, timings[0], kind, slew, load)
    if bad := [name for name, value in figures.items() if value <= 0]:
        raise BenchError(f"{cell} has a {bad[0]} of {figures[bad[0]]:g} in Liberty, not a positive figure")
    return figures


def against_liberty(measured, stated, bounds=LIBERTY_BOUNDS):
    """Faults where a bench figure lies further from the same figure in Liberty than its bound."""
    faults = []
    for name, bound in bounds.items():
        value, reference = measured.get(name), stated.get(name)
        if value is None or reference is None:
            faults.append(f"{name} is missing from {'the bench' if value is None else 'Liberty'}")
        elif reference <= 0:
            faults.append(f"{name} is {reference:g} in Liberty, not a positive figure")
        elif not bench.within(reference, value, bound):
            faults.append(f"{name} is {value:.4g} on the bench and {reference:.4g} in Liberty "
                          f"({(value - reference) / reference * 100:+.1f} %, more than {bound * 100:g} %)")
    return faults


def parse(output, names=NAMES):
    """The figures of a run's RESULT lines: every name once, each a finite number, and no other name."""
    seen = [line.split()[1] for line in output.splitlines() if line.startswith("RESULT") and len(line.split()) > 1]
    if repeated := sorted({name for name in seen if seen.count(name) > 1}):
        raise BenchError(f"the run printed {repeated[0]} more than once")
    if unknown := [name for name in seen if name not in names]:
        raise BenchError(f"the run printed an unknown figure {unknown[0]}")
    return bench.results(output, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time an LCB and measure its fanin, CVSL energy and crowbar charge.",
                                     epilog=inspect.cleandoc(measure.__doc__), formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--cell", default="lcbso_4")
    parser.add_argument("--corner", default=bench.SLOW)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--liberty", help="compare fanin, delays and transitions with this Liberty file, or with lib/urlac_CORNER.lib for a corner name")
    args = parser.parse_args(argv)
    try:
        where = bench.corner(args.corner)

        # Read Liberty before the runs, so that a bad file fails at once
        stated = liberty_figures(bench.library(args.liberty), where, args.cell) if args.liberty else None
        print(f"lcb: {args.cell} from {args.netlist} at {where.name}, CLK slew {SLEW:g} ns, load {LOAD:g} pF", flush=True)
        figures, _, charges = measure(args.netlist, args.cell, where, Path(args.runs) / args.cell / where.name)
        print("lcb: charge to raise " + ", ".join(f"{node} {charge * 1e15:.2f} fC" for node, charge in charges.items()), flush=True)
        if bad := [name for name in NAMES if not math.isfinite(figures[name])]:
            raise BenchError(f"{bad[0]} is {figures[bad[0]]}")
    except BenchError as error:
        print(f"lcb: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"RESULT {name} {figures[name]:.6g}")
    if stated is None:
        return 0

    # Compare with Liberty figure by figure
    for name in LIBERTY_BOUNDS:
        print(f"lcb: {name} {figures[name]:.5g} against Liberty {stated[name]:.5g} "
              f"({(figures[name] - stated[name]) / stated[name] * 100:+.1f} %, bound {LIBERTY_BOUNDS[name] * 100:g} %)", flush=True)
    if faults := against_liberty(figures, stated):
        print("lcb: FAIL " + "; ".join(faults), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
