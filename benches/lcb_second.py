#!/usr/bin/env python3
# Clock buffer figures, simulated a second way

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

import bench
import lcb
import lcb_compare
import lcb_netlist
from bench import BenchError

TOLERANCE = 0.05
COMPARED = lcb_compare.NAMES
NODES = ("x", "xb", "y")
CVSL = ("x", "xb")
RECORD = lcb_compare.RUNS / "second.json"
GDS = bench.ROOT / "build" / "gds"

# Give each CLK edge HALF ns to settle, the first at BEGIN ns
BEGIN, HALF = 0.5, 12.0
LONGEST_STEP_PS = 10

# Charge CLK and each node through this resistor
SERIES_OHMS = 2000.0

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


# Netlists

def group(cell, node):
    """(pull-ups from VDDH, pull-downs to VSS) of a node, as devices."""
    up = [device for device in cell.devices if device.pmos and device.touches(node) and device.other(node).lower() == "vddh"]
    down = [device for device in cell.devices if not device.pmos and device.touches(node) and device.other(node).lower() == "vss"]
    if not up or not down:
        raise BenchError(f"{cell.name} has no {'pull-up from VDDH' if not up else 'pull-down to VSS'} on {node.upper()}")
    return up, down


def probed(cell):
    """A copy in which the pull-ups of each node take VDDH from a port of their own, NODE_up.

    The testbench feeds each such port from VDDH through a 0 V source, so that the source carries
    the charge which that node's pull-ups draw; the bodies stay on VDDH."""
    moved = {device.name: node for node in NODES for device in group(cell, node)[0]}
    devices = []
    for device in cell.devices:
        if device.name in moved:
            terminal = "source" if device.source.lower() == "vddh" else "drain"
            device = replace(device, **{terminal: f"{moved[device.name]}_up"})
        devices.append(device)
    return replace(cell, devices=tuple(devices), ports=(*cell.ports, *(f"{node}_up" for node in NODES)))


def held(cell, node):
    """A copy in which every device with a channel terminal on node has its gate on its other channel terminal."""
    devices = tuple(replace(device, gate=device.other(node)) if device.touches(node) else device for device in cell.devices)
    ports = cell.ports if node in (port.lower() for port in cell.ports) else (*cell.ports, node)
    return replace(cell, devices=devices, ports=ports)


def channel(device):
    """The model's own channel current of one device, as ngspice names it inside X1."""
    return f"@n.x1.{device.name.lower()}.n{device.model.lower()}[ids]"


# Decks

def pwl(low, high, slew):
    """CLK from low to high at BEGIN and back HALF later, with straight ramps whose 20-80 % time is slew."""
    ramp = slew / 0.6
    points = [(0, low), (BEGIN, low), (BEGIN + ramp, high), (BEGIN + HALF, high), (BEGIN + HALF + ramp, low)]
    return "pwl(" + " ".join(f"{time:.6g}n {level:g}" for time, level in points) + ")"


def timing_deck(cell, path, where, load, slew, channels):
    """The probed copy on an ideal CLK ramp: delays, transitions, node levels and pull-up charges by .meas."""
    end = BEGIN + 2 * HALF
    vddl, vddh = where.vddl, where.vddh
    nets = {"clk": "clk", "y": "n_y", "vddh": "vddh", "vddl": "vddl", "vss": "0"}
    nets.update({f"{node}_up": f"n_{node}_up" for node in NODES})
    lines = bench.preamble(f"{cell.name} second simulation at {where.name}", where, [path])
    lines += [f"VC clk 0 {pwl(0, vddl, slew)}", lcb_netlist.instance("X1", cell, cell.name, nets), f"CL n_y 0 {load:g}p"]
    lines += [f"VUP_{node} vddh n_{node}_up 0" for node in NODES]
    lines += [".control", "save " + " ".join(["v(clk)", "v(n_y)", "v(x1.x)", "v(x1.xb)", *(f"i(vup_{node})" for node in NODES), *channels]),
              f"tran 1p {end:.6g}n 0 {LONGEST_STEP_PS}p",
              f"meas tran delay_fall_ns trig v(clk) val={vddl / 2:g} rise=1 targ v(n_y) val={vddh / 2:g} fall=1",
              f"meas tran delay_rise_ns trig v(clk) val={vddl / 2:g} fall=1 targ v(n_y) val={vddh / 2:g} rise=1",
              f"meas tran fall_ns trig v(n_y) val={0.8 * vddh:g} fall=1 targ v(n_y) val={0.2 * vddh:g} fall=1",
              f"meas tran rise_ns trig v(n_y) val={0.2 * vddh:g} rise=1 targ v(n_y) val={0.8 * vddh:g} rise=1"]
    for node, probe in (("x", "v(x1.x)"), ("xb", "v(x1.xb)"), ("y", "v(n_y)")):
        lines += [f"meas tran {node}_with_clk_high find {probe} at={BEGIN + HALF - 0.05:.6g}n",
                  f"meas tran {node}_with_clk_low find {probe} at={end - 0.05:.6g}n",
                  f"meas tran q_{node} integ i(vup_{node}) from={BEGIN - 0.05:.6g}n to={end - 0.05:.6g}n"]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata channels.txt " + " ".join(channels), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(cell, paths, where, load, slew, levels):
    """CLK through a series resistor into one copy, and each node, in a held copy of its own, charged through one.

    levels gives the CLK level of each node's high phase, at which its copy holds CLK."""
    vddl, vddh = where.vddl, where.vddh
    end = BEGIN + 2 * HALF
    lines = bench.preamble(f"{cell.name} charges through {SERIES_OHMS:g} ohm at {where.name}", where, list(paths.values()))
    nets = {"clk": "clk", "y": "y", "vddh": "vddh", "vddl": "vddl", "vss": "0"}
    lines += [f"VC src 0 {pwl(0, vddl, slew)}", f"RS src clk {SERIES_OHMS:g}", lcb_netlist.instance("X1", cell, cell.name, nets),
              f"CL y 0 {load:g}p"]
    for index, node in enumerate(NODES):
        copy = held(cell, node)
        nets = {"clk": f"clk{index}", "y": f"y{index}", "vddh": "vddh", "vddl": "vddl", "vss": "0", node: f"n{index}"}
        lines += [f"VK{index} clk{index} 0 {levels[node]:g}", f"VN{index} m{index} 0 pwl(0 0 {BEGIN:g}n 0 {BEGIN + 0.01:g}n {vddh:g})",
                  f"RN{index} m{index} n{index} {SERIES_OHMS:g}", lcb_netlist.instance(f"X{index + 2}", copy, f"{cell.name}_{node}", nets)]
    lines += [".control", f"tran 1p {end:.6g}n 0 {LONGEST_STEP_PS}p",
              f"meas tran q_rise integ i(vc) from={BEGIN - 0.05:.6g}n to={BEGIN + HALF - 0.05:.6g}n",
              f"meas tran q_fall integ i(vc) from={BEGIN + HALF - 0.05:.6g}n to={end - 0.05:.6g}n",
              f"meas tran clk_settled find v(clk) at={BEGIN + HALF - 0.05:.6g}n"]
    for index, node in enumerate(NODES):
        lines += [f"meas tran q_node_{node} integ i(vn{index}) from=0 to={end:.6g}n",
                  f"meas tran {node}_settled find v(n{index}) at={end:.6g}n"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Reading

def measures(output, names):
    """The .meas results of a run, every name present and each a finite number."""
    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"the measure {match[1]} printed {match[2]!r}, not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"the measure {match[1]} is {value}")
            found[match[1].lower()] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the run printed no {missing[0]}, so that measure failed")
    return found


def high_levels(found, where):
    """The CLK level of the phase in which each node sits at VDDH, from the timing run's levels."""
    levels = {}
    for node in NODES:
        high, low = found[f"{node}_with_clk_high"], found[f"{node}_with_clk_low"]
        if high > 0.9 * where.vddh and low < 0.1 * where.vddh:
            levels[node] = where.vddl
        elif low > 0.9 * where.vddh and high < 0.1 * where.vddh:
            levels[node] = 0.0
        else:
            raise BenchError(f"{node.upper()} ends the phases at {high:.3f} V (CLK high) and {low:.3f} V (CLK low), "
                             f"not at VDDH in one and 0 in the other")
    return levels


def through(time, pull_up, pull_down):
    """Charge that passes from the pull-up channels to the pull-down channels at once: the integral of the lesser current."""
    return float(np.trapezoid(np.minimum(np.abs(pull_up), np.abs(pull_down)), time))


def gds_area(cell, folder=GDS):
    """Width times height of a drawn cell's prBoundary, in um2."""
    import klayout.db as db

    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        raise BenchError(f"the layout {path} is missing; make cells writes it")
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(189, 4)
    if index is None or not layout.has_cell(cell):
        raise BenchError(f"{path} has no prBoundary in a cell {cell}")
    box = db.Region(layout.cell(cell).begin_shapes_rec(index)).bbox()
    return box.width() * layout.dbu * box.height() * layout.dbu


# Runs

def measure(cell_name, corner, load, netlists, runs, slew=lcb.SLEW):
    """The second figures of one buffer at one corner and load, with the output stage's channel through-charge."""
    where = bench.corner(corner)
    folder = Path(runs) / cell_name / corner / f"{load * 1000:.2f}fF"
    cell = lcb_netlist.read(bench.netlist(cell_name, netlists), cell_name)
    copy = probed(cell)
    groups = {node: group(cell, node) for node in NODES}
    channels = {node: ([channel(device) for device in up], [channel(device) for device in down]) for node, (up, down) in groups.items()}
    listed = [probe for up, down in channels.values() for probe in up + down]

    # Time the edges and take each node's pull-up charge
    path = copy.write(folder / "netlists" / f"{cell_name}_probed.spice")
    output = bench.simulate(timing_deck(copy, path, where, load, slew, listed), folder / "timing")
    names = ["delay_fall_ns", "delay_rise_ns", "fall_ns", "rise_ns", *(f"q_{node}" for node in NODES),
             *(f"{node}_with_clk_{level}" for node in NODES for level in ("high", "low"))]
    found = measures(output, names)
    levels = high_levels(found, where)
    figures = {name: found[name] * 1e9 for name in ("delay_fall_ns", "delay_rise_ns", "fall_ns", "rise_ns")}
    figures["worst_delay_ns"] = max(figures["delay_fall_ns"], figures["delay_rise_ns"])
    figures["skew_ns"] = abs(figures["delay_rise_ns"] - figures["delay_fall_ns"])
    drawn = {node: found[f"q_{node}"] for node in NODES}

    # Take CLK's charge and each node's own through series resistors
    paths = {"plain": cell.write(folder / "netlists" / f"{cell_name}.spice")}
    paths.update({node: held(cell, node).write(folder / "netlists" / f"{cell_name}_{node}.spice", f"{cell_name}_{node}") for node in NODES})
    output = bench.simulate(charge_deck(cell, paths, where, load, slew, levels), folder / "charges")
    found = measures(output, ["q_rise", "q_fall", "clk_settled", *(f"q_node_{node}" for node in NODES), *(f"{node}_settled" for node in NODES)])
    if abs(found["clk_settled"] - where.vddl) > 0.001 * where.vddl:
        raise BenchError(f"CLK reaches only {found['clk_settled']:.4f} V of {where.vddl:g} V through the series resistor")
    if unsettled := [node for node in NODES if abs(found[f"{node}_settled"] - where.vddh) > 0.001 * where.vddh]:
        raise BenchError(f"{unsettled[0].upper()} reaches only {found[f'{unsettled[0]}_settled']:.4f} V of {where.vddh:g} V through the series resistor")
    figures["fanin_ff"] = max(abs(found["q_rise"]), abs(found["q_fall"])) / where.vddl * 1e15
    raised = {node: -found[f"q_node_{node}"] for node in NODES}

    # Charge beyond the CV of the nodes and the load
    beyond = {node: drawn[node] - raised[node] for node in NODES}
    figures["cvsl_energy_fj"] = where.vddh * sum(beyond[node] for node in CVSL) * 1e15
    figures["crowbar_fc"] = (sum(beyond.values()) - load * 1e-12 * where.vddh) * 1e15
    figures["area_um2"] = gds_area(cell_name)

    # Take each node's through-charge from the model's channel currents, for the output-stage view and as context
    currents = bench.waves(folder / "timing" / "channels.txt", listed)
    passed = {node: through(currents["time"], *(sum(currents[probe] for probe in side) for side in channels[node])) for node in NODES}
    context = {"output_through_fc": passed["y"] * 1e15, "cvsl_through_fj": where.vddh * sum(passed[node] for node in CVSL) * 1e15,
               "crowbar_through_output_fc": (passed["y"] + sum(beyond[node] for node in CVSL)) * 1e15}
    print(f"lcb_second: {cell_name} at {corner} into {load * 1000:.1f} fF measured", flush=True)
    return figures, context


# Comparison

def disagreements(first, second, tolerance=TOLERANCE, compared=COMPARED):
    """Every figure of the second simulation that lies further than tolerance from the comparison's, as sentences."""
    faults = []
    for key in sorted(second):
        if key not in first:
            faults.append(f"{' '.join(key)} is not in the comparison")
            continue
        for name in compared:
            value, reference = second[key].get(name), first[key].get(name)
            if value is None or reference is None:
                faults.append(f"{' '.join(key)}: {name} is missing from the {'second simulation' if value is None else 'comparison'}")
            elif reference == 0 or abs(value - reference) > tolerance * abs(reference):
                apart = math.inf if reference == 0 else (value - reference) / abs(reference) * 100
                faults.append(f"{' '.join(key)}: {name} is {reference:.4g} in the comparison and {value:.4g} in the second simulation "
                              f"({apart:+.1f} %, more than {tolerance * 100:g} %)")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate each buffer entry of the clock buffer comparison a second way and compare.")
    parser.add_argument("--table", default=str(lcb_compare.RECORD), help="the comparison's record")
    parser.add_argument("--netlists", default=str(bench.EXTRACTED))
    parser.add_argument("--runs", default=str(lcb_compare.RUNS / "second"))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--jobs", type=int, default=bench.JOBS)
    args = parser.parse_args(argv)

    # Remove the last record first, so that a failed run leaves none behind for the tests to read
    Path(args.record).unlink(missing_ok=True)
    try:
        first, loads = lcb_compare.read_record(args.table)
        keys = [key for key in first if key[0] in lcb_compare.BUFFERS]
        if not keys:
            raise BenchError(f"the comparison record {args.table} holds no entry of {' or '.join(lcb_compare.BUFFERS)}")
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            found = list(pool.map(lambda key: measure(key[0], key[1], loads[key[2]], args.netlists, args.runs), keys))
    except BenchError as error:
        print(f"lcb_second: {error}", file=sys.stderr)
        return 1
    second = {key: figures for key, (figures, _) in zip(keys, found)}
    context = {key: extra for key, (_, extra) in zip(keys, found)}

    # Print each entry beside the comparison's
    for key in keys:
        print(f"lcb_second: {' '.join(key)}: " + ", ".join(
            f"{name} {second[key][name]:.4g} ({(second[key][name] - first[key][name]) / abs(first[key][name]) * 100:+.1f} %)"
            if first[key][name] else f"{name} {second[key][name]:.4g}" for name in COMPARED))
        print(f"lcb_second: {' '.join(key)}: through both channels at once, CVSL stage {context[key]['cvsl_through_fj']:.4g} fJ "
              f"and output stage {context[key]['output_through_fc']:.4g} fC; the output stage's with the CVSL stage's contention "
              f"{context[key]['crowbar_through_output_fc']:.4g} fC against a crowbar of {first[key]['crowbar_fc']:.4g} fC")
    path = Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([{"cell": key[0], "corner": key[1], "load": key[2], "figures": second[key], "context": context[key]}
                                for key in keys], indent=1) + "\n")
    print(f"lcb_second: wrote {path}")
    if faults := disagreements({key: first[key] for key in keys}, second):
        print("lcb_second: FAIL " + "; ".join(faults), file=sys.stderr)
        return 1
    print(f"lcb_second: PASS, every figure of {len(keys)} entries within {TOLERANCE * 100:g} % of the comparison")
    return 0


if __name__ == "__main__":
    sys.exit(main())
