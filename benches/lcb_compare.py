#!/usr/bin/env python3
# Clock buffer comparison

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import bench
import lcb
import lcb_netlist
from bench import BenchError

sys.path.insert(0, str(bench.ROOT / "block"))
import d_check  # noqa: E402

BUFFERS = ("lcbso_4", "lcbcvsl_4")
KIT = "sg13g2_LevelUp"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"

# Rename the kit cell's nets to the bench's; lvld_n falls when the input rises, as lcbso_4's X does
KIT_PORTS = ("vdd", "iovdd", "vss", "i", "o")
KIT_NETS = {"vdd": "vddl", "iovdd": "vddh", "vss": "vss", "i": "clk", "o": "y", "lvld_n": "x", "lvld": "xb", "i_n": "clkb"}

# Take the kit cell's area from its Activ and Metal1, because it has no boundary layer
KIT_EXTENT = ((1, 0), (8, 0))

CORNERS = (bench.TYP, bench.SLOW)
LOAD_PF = 0.05
LOAD_NAMES = ("50fF", "bank")
RUNS = bench.RUNS / "lcb_compare"
RECORD = RUNS / "table.json"
SPEF = bench.ROOT / "build" / "d_check" / "bank.spef"
LEF = bench.ROOT / "lef"

NAMES = ("delay_fall_ns", "delay_rise_ns", "worst_delay_ns", "skew_ns", "fall_ns", "rise_ns", "fanin_ff", "area_um2",
         "cvsl_energy_fj", "crowbar_fc")
HEADINGS = {"delay_fall_ns": "to Y fall (ns)", "delay_rise_ns": "to Y rise (ns)", "worst_delay_ns": "worst (ns)",
            "skew_ns": "skew (ns)", "fall_ns": "Y fall (ns)", "rise_ns": "Y rise (ns)", "fanin_ff": "CLK (fF)",
            "area_um2": "area (um2)", "cvsl_energy_fj": "CVSL (fJ)", "crowbar_fc": "crowbar (fC)"}


@dataclass(frozen=True)
class Entry:
    cell: str
    corner: str
    load: str
    load_pf: float


def worst(rise, fall):
    """The later of the two edges' delays."""
    return max(rise, fall)


# Loads

def bank_load(spef=SPEF, liberty=bench.TYP, buffers=BUFFERS):
    """(net, load in pF) of the net with the largest load that a clock buffer drives in the routed bank.

    The load is the net's extracted wire and the larger of each input pin's rise and fall capacitance
    in the given Liberty."""
    try:
        nets = d_check.read_nets(spef)
    except d_check.CheckError as error:
        raise BenchError(f"the routed bank's parasitics can't be read: {error}; make check writes them with block/d_check.py") from None
    library = bench.library(liberty)
    found = {}
    for net, (wire, pins) in nets.items():
        if not any(cell in buffers and direction == "O" for cell, _, direction in pins):
            continue
        load = float(wire)
        for cell, pin, direction in pins:
            if direction == "I":
                group = bench.pin(library, cell, pin)
                load += max(bench.attribute(group, "rise_capacitance"), bench.attribute(group, "fall_capacitance"))
        found[net] = load
    if not found:
        raise BenchError(f"no net of {spef} is driven by {' or '.join(buffers)}")
    net = max(found, key=found.get)
    return net, found[net]


# Cells

def lef_area(cell, folder=LEF):
    """Width times height of a cell's LEF macro, in um2."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise BenchError(f"the LEF {path} is missing; make cells writes it")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if len(sizes) != 1:
        raise BenchError(f"{path} states {len(sizes)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise BenchError(f"{path} states a SIZE that is not a number: {' BY '.join(sizes[0])}") from None
    return width * height


def kit_area(cell=KIT):
    """The extent of the kit cell's Activ and Metal1 in the kit's GDS, in um2."""
    import klayout.db as db

    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_GDS
    if not path.is_file():
        raise BenchError(f"the kit's GDS {path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise BenchError(f"{path} holds no cell {cell}")
    top = layout.cell(cell)
    extent = db.Box()
    for number, datatype in KIT_EXTENT:
        index = layout.find_layer(number, datatype)
        if index is not None:
            extent += db.Region(top.begin_shapes_rec(index)).bbox()
    if extent.empty():
        raise BenchError(f"{cell} in {path} has no Activ or Metal1")
    return extent.width() * layout.dbu * extent.height() * layout.dbu


def kit_netlist(folder):
    """The kit cell's schematic under the bench's port and node names, written into folder."""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE
    cell = lcb_netlist.renamed(lcb_netlist.read(path, KIT, KIT_PORTS), KIT_NETS)
    return cell.write(Path(folder) / f"{KIT}.spice")


# Runs

def measure(entry, cells, runs):
    """The figures of one entry, with its cell's area; cells gives each cell's (netlist, inverting, thin, area)."""
    where = bench.corner(entry.corner)
    path, inverting, thin, area = cells[entry.cell]
    folder = Path(runs) / entry.cell / entry.corner / entry.load
    figures, _, _ = lcb.measure(path, entry.cell, where, folder, entry.load_pf, lcb.SLEW, inverting, thin)
    figures["worst_delay_ns"] = worst(figures["delay_rise_ns"], figures["delay_fall_ns"])
    figures["area_um2"] = area
    if bad := [name for name in NAMES if not math.isfinite(figures[name])]:
        raise BenchError(f"{entry.cell} at {entry.corner} into {entry.load} gives a {bad[0]} of {figures[bad[0]]}")
    print(f"lcb_compare: {entry.cell} at {entry.corner} into {entry.load_pf * 1000:.1f} fF measured", flush=True)
    return figures


def entries(cells, corners, loads):
    return [Entry(cell, corner, name, loads[name]) for cell in cells for corner in corners for name in loads]


def run(cells, corners, loads, netlists, runs, jobs):
    """[(entry, figures)] of every entry, in order; the first failure fails the whole run."""
    listed = entries(cells, corners, loads)

    # Find each cell's netlist and area once, before the runs that read them
    found = {}
    for cell in cells:
        if cell == KIT:
            found[cell] = (kit_netlist(Path(runs) / "netlists"), False, True, kit_area())
        else:
            found[cell] = (bench.netlist(cell, netlists), True, False, lef_area(cell))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        figures = list(pool.map(lambda entry: measure(entry, found, runs), listed))
    return list(zip(listed, figures))


# Table

def table(results, loads):
    """The comparison as text lines, one row for each cell, corner and load."""
    lines = ["| cell | corner | load (fF) | " + " | ".join(HEADINGS[name] for name in NAMES) + " |",
             "|" + "---|" * (3 + len(NAMES))]
    for entry, figures in results:
        cells = [entry.cell, entry.corner, f"{loads[entry.load] * 1000:.1f}"]
        cells += [f"{figures[name]:.2f}" if name == "area_um2" else f"{figures[name]:.4g}" for name in NAMES]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def record(results, loads, bank_net):
    return {"slew_ns": lcb.SLEW, "loads_pf": loads, "bank_net": bank_net,
            "entries": [{"cell": entry.cell, "corner": entry.corner, "load": entry.load, "figures": figures}
                        for entry, figures in results]}


def read_record(path=RECORD):
    """The entries of a written comparison, as {(cell, corner, load): figures}, with its loads in pF."""
    try:
        found = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"the comparison record can't be read: {error}; python3 benches/lcb_compare.py writes it") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"the comparison record {path} is garbled: {error}") from None
    try:
        loads = {name: float(value) for name, value in found["loads_pf"].items()}
        table_entries = {}
        for item in found["entries"]:
            key = (item["cell"], item["corner"], item["load"])
            if key in table_entries:
                raise BenchError(f"the comparison record {path} holds {key} twice")
            if item["load"] not in loads:
                raise BenchError(f"the comparison record {path} holds the load {item['load']!r}, which it does not state")
            figures = {name: float(item["figures"][name]) for name in NAMES}
            if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
                raise BenchError(f"the comparison record {path} holds a {bad[0]} of {figures[bad[0]]} for {key}")
            table_entries[key] = figures
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the comparison record {path} lacks a part or holds a word that is not a number: {error!r}") from None
    return table_entries, loads


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set lcbso_4, lcbcvsl_4 and the kit's sg13g2_LevelUp side by side at equal load.",
                                     epilog="The figures are those of benches/lcb.py, with the worse edge's delay and the cell's area beside them.")
    parser.add_argument("--cells", nargs="+", default=[*BUFFERS, KIT], choices=[*BUFFERS, KIT])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--loads", nargs="+", default=list(LOAD_NAMES), choices=LOAD_NAMES)
    parser.add_argument("--netlists", default=str(bench.EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--spef", default=str(SPEF), help="the routed bank's parasitics, for the bank's load")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--jobs", type=int, default=bench.JOBS)
    args = parser.parse_args(argv)

    # Remove the last record first, so that a failed run leaves none behind for the tests to read
    Path(args.record).unlink(missing_ok=True)
    try:
        for name in args.corners:
            bench.corner(name)

        # Find the loads before any run, so that a missing bank fails at once
        loads, bank_net = {}, None
        for name in args.loads:
            if name == "bank":
                bank_net, loads[name] = bank_load(args.spef)
                print(f"lcb_compare: the bank's largest buffered clock net is {bank_net}, {loads[name] * 1000:.2f} fF "
                      f"with its pins at {bench.TYP}", flush=True)
            else:
                loads[name] = LOAD_PF
        results = run(args.cells, args.corners, loads, args.netlists, args.runs, args.jobs)
    except BenchError as error:
        print(f"lcb_compare: {error}", file=sys.stderr)
        return 1

    # Print and record the table only when every entry was measured
    print(f"lcb_compare: CLK slew {lcb.SLEW:g} ns (20 to 80 %); delays from CLK at half VDDL to Y at half VDDH")
    for line in table(results, loads):
        print(line)
    path = Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(results, loads, bank_net), indent=1) + "\n")
    print(f"lcb_compare: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
