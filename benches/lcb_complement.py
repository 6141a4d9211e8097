#!/usr/bin/env python3
# LCB complement clock at low VDDL

import argparse
import sys
from pathlib import Path

import numpy as np

import bench
import lcb_netlist
from bench import BenchError
from urlac.characterise.grids import Corner

NETLIST = bench.EXTRACTED / "lcbso_4.spice"
RUNS = bench.RUNS / "lcb_complement"

# ss at 25 C with VDDL 15 % low and VDDH 15 % high, where a VDDL PMOS in the VDDH well passes femtoamperes
POINT = Corner("ss_25C_1p02V_3p795V", "ss", 25.0, 3.795, 1.02)

# 100 MHz: CLK low for 5 ns, then high for 5 ns, edges of 0.15 ns (20-80 %)
LOW = 5.0
HIGH = 5.0
SLEW = 0.15
START = 1.0
CYCLES = 2
REACH = 0.9
LEAVE = 0.1


def deck(cell, copy, where):
    """CLK starts high, so the inner VDDL nodes start low, and runs CYCLES cycles from START."""
    edges, levels = [], [where.vddl]
    for cycle in range(CYCLES):
        edges += [START + cycle * (LOW + HIGH), START + cycle * (LOW + HIGH) + LOW]
        levels += [0, where.vddl]
    end = edges[-1] + HIGH
    path = cell.write(copy, f"{cell.name}_copy")
    nodes = {node: f"v(x1.{node})" for node in inner_nodes(cell)}
    nets = {"clk": "clk", "y": "y", "vddh": "vddh", "vddl": "vddl", "vss": "0"}
    lines = bench.preamble(f"{cell.name} complement clock at {where.name}", where, [path])
    lines += [f"VC clk 0 {bench.ramp(levels, edges, SLEW)}", lcb_netlist.instance("X1", cell, f"{cell.name}_copy", nets)]
    probes = ["v(clk)", *nodes.values()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g}n 0 20p",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, nodes, end


def inner_nodes(cell):
    """Nodes that a PMOS pulls up from VDDL, other than the ports."""
    ports = {port.lower() for port in cell.ports}
    found = [node for node in cell.pulled_up("vddl") if node not in ports]
    if not found:
        raise BenchError(f"{cell.name} has no inner node that a PMOS pulls up from VDDL")
    return found


def phases(time, clk, where, end):
    """(kind, start, stop) of each CLK phase after the first edge, from one 50 % crossing to the next."""
    middle = where.vddl / 2
    above = clk >= middle
    crossings = []
    for index in range(len(time) - 1):
        if above[index] != above[index + 1]:
            fraction = (middle - clk[index]) / (clk[index + 1] - clk[index])
            crossings.append((bool(above[index + 1]), float(time[index] + fraction * (time[index + 1] - time[index]))))
    if len(crossings) != 2 * CYCLES:
        raise BenchError(f"CLK crossed 50 % of VDDL {len(crossings)} times, not {2 * CYCLES}")
    bounds = [moment for _, moment in crossings] + [end * 1e-9]
    return [("high" if rising else "low", bounds[index], bounds[index + 1]) for index, (rising, _) in enumerate(crossings)]


def first_past(time, wave, level, upward, start, stop):
    """Seconds from start until the wave is past level (above it when upward), or None if it is not by stop."""
    at_start = float(np.interp(start, time, wave))
    if (at_start >= level) if upward else (at_start <= level):
        return 0.0
    keep = time > start
    try:
        moment = bench.crossing(np.concatenate(([start], time[keep])), np.concatenate(([at_start], wave[keep])), level, upward)
    except BenchError:
        return None
    return moment - start if moment <= stop else None


def measure(netlist, cell_name, where, folder):
    """{(node, kind, number): (ns from the CLK edge until the node is past its level, or None; the node's extreme in the phase)}."""
    folder = Path(folder).resolve()
    cell = lcb_netlist.read(netlist, cell_name)
    text, probes, nodes, end = deck(cell, folder / "netlists" / "copy.spice", where)
    bench.simulate(text, folder / "run")
    waves = bench.waves(folder / "run" / "waves.txt", probes)
    time = waves["time"]
    found, count = {}, {"low": 0, "high": 0}
    for kind, start, stop in phases(time, waves["v(clk)"], where, end):
        count[kind] += 1
        inside = (time >= start) & (time <= stop)
        for node, probe in nodes.items():
            wave = waves[probe]
            upward = kind == "low"
            extreme = float(wave[inside].max() if upward else wave[inside].min())
            past = first_past(time, wave, (REACH if upward else LEAVE) * where.vddl, upward, start, stop)
            found[node, kind, count[kind]] = (None if past is None else past * 1e9, extreme)
    return found


def judge(found, where):
    """Sentences for every phase in which a node missed its level."""
    faults = []
    for (node, kind, number), (delay, extreme) in found.items():
        if delay is None:
            target = f"reach {REACH * 100:g} %" if kind == "low" else f"fall under {LEAVE * 100:g} %"
            faults.append(f"{node} does not {target} of VDDL in CLK-{kind} phase {number} "
                          f"({'highest' if kind == 'low' else 'lowest'} {extreme:.3f} V of {where.vddl:g} V)")
    return faults


def worst(found, kind):
    """The longest delay of a phase kind over every node and phase, or None where any phase missed."""
    delays = [delay for (_, moved, _), (delay, _) in found.items() if moved == kind]
    if not delays or any(delay is None for delay in delays):
        return None
    return max(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that the LCB's inner VDDL nodes swing within each phase of a 100 MHz clock at ss, 25 C, VDDL 1.02 V.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--cell", default="lcbso_4")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    try:
        print(f"complement: {args.cell} from {args.netlist} at {POINT.name}, CLK low {LOW:g} ns and high {HIGH:g} ns", flush=True)
        found = measure(args.netlist, args.cell, POINT, Path(args.runs) / args.cell)
    except BenchError as error:
        print(f"complement: {error}", file=sys.stderr)
        return 1
    for (node, kind, number), (delay, extreme) in found.items():
        edge = "falls" if kind == "low" else "rises"
        target = f"{REACH * 100:g} %" if kind == "low" else f"{LEAVE * 100:g} %"
        told = f"{delay:.3f} ns after CLK {edge}" if delay is not None else "not within the phase"
        print(f"complement: {node} CLK-{kind} phase {number}: {target} of VDDL {told} (extreme {extreme:.3f} V)")
    faults = judge(found, POINT)
    if faults:
        print("complement: FAIL " + "; ".join(faults))
        return 1
    print(f"complement: worst {REACH * 100:g} % rise {worst(found, 'low'):.3f} ns, worst {LEAVE * 100:g} % fall {worst(found, 'high'):.3f} ns")
    print("complement: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
