#!/usr/bin/env python3
# Drivers beside the kit's

import argparse
import datetime
import json
import os
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import bench
from bench import BenchError

LEF = bench.ROOT / "lef"
RECORD = bench.ROOT / "build" / "drivers" / "drivers.json"
RUNS = bench.ROOT / "build" / "drivers" / "runs"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_CORNER = ("typ_1p20V_25C", "tt", 25.0, 1.2)

# Input slews in ns (20 to 80 %) and the load in pF
DELAY_SLEW = 0.15
CHARGE_SLEW = 0.05
LOAD = 0.01

# Edge timing in ns
START = 0.5
SETTLE = 3.0
LEAD = 0.05
TAIL = 1.0

# Count an edge settled when its output ends within 1 % of the rail and its last ns holds under 0.5 % of its charge
RAIL = 0.01
STILL = 0.005

EDGES = ("rise", "fall")
JOBS = 2


@dataclass(frozen=True)
class Driver:
    name: str
    kit: str
    inverting: bool


DRIVERS = {
    "inv_1": Driver("inv_1", "sg13g2_inv_1", True),
    "inv_4": Driver("inv_4", "sg13g2_inv_4", True),
    "buf_2": Driver("buf_2", "sg13g2_buf_2", False),
}


@dataclass(frozen=True)
class Supply:
    name: str
    process: str
    temp: float
    vdd: float
    vddl: float = None


@dataclass(frozen=True)
class Job:
    cell: str
    inverting: bool
    netlist: Path
    models: str
    supply: Supply


# Views

def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's files can't be found")
    path = Path(root) / relative
    if not path.is_file():
        raise BenchError(f"the kit's file {path} is missing")
    return path


def area(cell, path):
    """Width times height of a LEF macro, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the LEF {path} can't be read: {error}") from None
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise BenchError(f"{path} has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise BenchError(f"the macro {cell} in {path} states no SIZE")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise BenchError(f"the SIZE of {cell} in {path} is garbled: {size[0].strip()!r}") from None
    if width <= 0 or height <= 0:
        raise BenchError(f"the SIZE of {cell} in {path} is {width:g} by {height:g}")
    return width * height


def ports(cell, path):
    """The port names of a subcircuit, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the netlist {path} can't be read: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise BenchError(f"{path} has no .subckt {cell}")
    return [word for word in found[1].split() if "=" not in word]


def nets(cell, names, supply):
    """The deck's net for each port: A in, Y or X out, and the supplies."""
    known = {"A": "in", "Y": "out", "X": "out", "VDD": "vdd", "VDDH": "vdd", "VSS": "0"}
    if supply.vddl is not None:
        known["VDDL"] = "vddl"
    found = []
    for name in names:
        if name.upper() not in known:
            raise BenchError(f"{cell} has the port {name}, which the bench can't drive")
        found.append(known[name.upper()])
    for net in ("in", "out", "vdd", "0"):
        if found.count(net) != 1:
            raise BenchError(f"{cell} has {found.count(net)} ports on the bench's {net!r} net, not one: {' '.join(names)}")
    return found


# Deck

def edges():
    """(rising, slew ns, ramp start ns) of the four input edges, and the run's end in ns."""
    found, at = [], START
    for rising, slew in ((True, DELAY_SLEW), (False, DELAY_SLEW), (True, CHARGE_SLEW), (False, CHARGE_SLEW)):
        found.append((rising, slew, at))
        at += slew * bench.RAMP + SETTLE
    return found, at


def windows():
    """(start, stop) in ns of each input edge's window, from just before its ramp to just before the next."""
    found, end = edges()
    starts = [at - LEAD for _, _, at in found]
    return list(zip(starts, starts[1:] + [end]))


def seconds(value):
    return f"{value * 1e-9:.6g}"


def source(vdd):
    """PWL of the input, with a flat point at every window's start, stop and tail."""
    found, end = edges()
    marks = {time for window in windows() for time in (window[0], window[1], window[1] - TAIL)}
    points = {0.0: 0.0, end: 0.0}
    level = 0.0
    for rising, slew, at in found:
        points[at] = level
        level = vdd if rising else 0.0
        points[at + slew * bench.RAMP] = level
    for mark in marks:
        before = max(time for time in points if time <= mark)
        if mark not in points:
            points[mark] = points[before]
    return "pwl(" + " ".join(f"{seconds(time)} {points[time]:g}" for time in sorted(points)) + ")"


def deck(job):
    """The cell with the input making a rise and a fall at each slew, into the load."""
    supply, half = job.supply, job.supply.vdd / 2
    found, end = edges()
    spans = windows()
    lines = [f"* {job.cell} delay and input charge at {supply.name}", f".lib {job.models} mos_{supply.process}",
             f".include {job.netlist}", f".temp {supply.temp:g}", f".option {bench.OPTIONS}", f"VDD vdd 0 {supply.vdd:g}"]
    if supply.vddl is not None:
        lines.append(f"VDDL vddl 0 {supply.vddl:g}")
    lines += [f"VIN in 0 {source(supply.vdd)}", f"X1 {' '.join(nets(job.cell, ports(job.cell, job.netlist), supply))} {job.cell}",
              f"CL out 0 {LOAD:g}p"]
    measures = []

    # Time each output edge from the input edge of the delay slew that makes it
    for index, (rising, _, _) in enumerate(found[:2]):
        output = "fall" if rising == job.inverting else "rise"
        start = seconds(spans[index][0])
        measures.append(f"meas tran delay_{output} trig v(in) val={half:g} td={start} {'rise' if rising else 'fall'}=1 "
                        f"targ v(out) val={half:g} td={start} {output}=1")

    # Integrate the charge into the input over each edge of the charge slew, and over its last ns
    measures.append("let feed = -i(vin)")
    for index, (rising, _, _) in enumerate(found[2:], 2):
        edge = "rise" if rising else "fall"
        start, stop = spans[index]
        measures += [f"meas tran charge_{edge} integ feed from={seconds(start)} to={seconds(stop)}",
                     f"meas tran tail_{edge} integ feed from={seconds(stop - TAIL)} to={seconds(stop)}"]
    measures += [f"meas tran final{index} find v(out) at={seconds(stop)}" for index, (_, stop) in enumerate(spans)]
    names = [line.split()[2] for line in measures if line.startswith("meas")]

    # Run a little past the last window, because a measure at the run's very end can fall outside it
    lines += [".control", f"tran 1p {seconds(end + LEAD)} 0 5p", *measures]
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    return "\n".join(lines + [".endc", ".end"]) + "\n", names


# Measurement

def results(output, names):
    """The RESULT lines of a run; a measure that ngspice reports as failed stops the bench by name."""
    for line in output.splitlines():
        words = line.replace("=", " ").split()
        if words[:1] == ["RESULT"] and "failed" in (word.lower() for word in words[2:]):
            raise BenchError(f"the measure {words[1] if len(words) > 1 else '?'} failed")
    return bench.results(output, names)


def judge(job, found):
    """Delays in ns and capacitances in fF of one run, refusing an unsettled or misread edge."""
    vdd = job.supply.vdd
    for index, (rising, _, _) in enumerate(edges()[0]):
        expected = vdd if rising != job.inverting else 0.0
        if abs(found[f"final{index}"] - expected) > RAIL * vdd:
            raise BenchError(f"{job.cell}: the output ends input edge {index + 1} at {found[f'final{index}']:.4g} V, "
                             f"more than {RAIL * 100:g} % of {vdd:g} V from {expected:g} V")
    for edge in EDGES:
        charge, tail = found[f"charge_{edge}"], found[f"tail_{edge}"]
        if abs(tail) > STILL * abs(charge):
            raise BenchError(f"{job.cell}: the {edge} charge has not settled, {tail:.3g} C of {charge:.3g} C in the last ns")
    signs(job.cell, {edge: found[f"charge_{edge}"] for edge in EDGES})
    delays = {edge: found[f"delay_{edge}"] * 1e9 for edge in EDGES}
    if bad := [edge for edge in EDGES if delays[edge] <= 0]:
        raise BenchError(f"{job.cell}: the {bad[0]} delay is {delays[bad[0]]:.4g} ns")
    return {"delay_ns": delays, "capacitance_ff": {edge: abs(found[f"charge_{edge}"]) / vdd * 1e15 for edge in EDGES},
            "charge_fc": {edge: found[f"charge_{edge}"] * 1e15 for edge in EDGES}}


def signs(cell, charges):
    """Refuse charges whose signs do not match their edges: a rising input takes charge, a falling one returns it."""
    if not (charges["rise"] > 0 > charges["fall"]):
        raise BenchError(f"{cell}: the input charge is {charges['rise']:.3g} C rising and {charges['fall']:.3g} C falling, "
                         "so the edges are swapped or the input is not driven")


def measure(job, runs):
    """Run one cell in its own ngspice process and return its figures."""
    text, names = deck(job)
    output = bench.simulate(text, Path(runs) / job.cell)
    figures = judge(job, results(output, names))
    print(f"drivers: {job.cell} at {job.supply.name}: delay rise {figures['delay_ns']['rise'] * 1e3:.1f} ps, "
          f"fall {figures['delay_ns']['fall'] * 1e3:.1f} ps; capacitance rise {figures['capacitance_ff']['rise']:.3f} fF, "
          f"fall {figures['capacitance_ff']['fall']:.3f} fF", flush=True)
    return figures


def jobs(cells, netlists=bench.EXTRACTED):
    """(job, area) of each cell and of its kit counterpart, every view found before any run starts."""
    typical = bench.corner(bench.TYP)
    ours = Supply(typical.name, typical.process, typical.temp, typical.vddh, typical.vddl)
    kit = Supply(*KIT_CORNER)
    kit_spice, kit_lef = kit_path(KIT_SPICE), kit_path(KIT_LEF)
    root = os.environ["PDK_ROOT"]
    found = []
    for cell in cells:
        driver = DRIVERS[cell]
        netlist = (Path(netlists) / f"{cell}.spice").resolve()
        if not netlist.is_file():
            raise BenchError(f"the extracted netlist {netlist} is missing; signoff extract signoff/urlac.toml {cell} writes it")
        lef = LEF / f"{cell}.lef"
        if not lef.is_file():
            raise BenchError(f"the LEF {lef} is missing; make cells writes it")
        found.append((Job(cell, driver.inverting, netlist, f"{root}/{bench.MODELS}", ours), area(cell, lef)))
        found.append((Job(driver.kit, driver.inverting, kit_spice, f"{root}/{KIT_MODELS}", kit), area(driver.kit, kit_lef)))
    return found


def run(cells, runs, netlists=bench.EXTRACTED):
    """{cell: figures} of every cell and its kit counterpart, on at most two workers."""
    planned = jobs(cells, netlists)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        measured = list(pool.map(lambda entry: measure(entry[0], runs), planned))
    found = {}
    for (job, size), figures in zip(planned, measured):
        found[job.cell] = {"supply_v": job.supply.vdd, "corner": job.supply.name, "area_um2": size, **figures}
    return found


# Comparison with Liberty

def interpolate(index_1, index_2, values, first, second):
    """A table's value at (first, second), linear between its neighbouring indices in each."""
    def between(index, value, name):
        index = np.asarray(index, dtype=float)
        if not index[0] <= value <= index[-1]:
            raise BenchError(f"{value:g} lies outside the {name} index {index[0]:g} to {index[-1]:g}")
        upper = min(int(np.searchsorted(index, value, side="right")), len(index) - 1)
        return upper - 1, upper, (value - index[upper - 1]) / (index[upper] - index[upper - 1])

    row, next_row, down = between(index_1, first, "slew")
    column, next_column, across = between(index_2, second, "load")
    top = values[row, column] * (1 - across) + values[row, next_column] * across
    bottom = values[next_row, column] * (1 - across) + values[next_row, next_column] * across
    return float(top * (1 - down) + bottom * down)


def stated_delays(path, cell, output, slew=DELAY_SLEW, load=LOAD):
    """Liberty's cell_rise and cell_fall from A at a point, in ns."""
    library = bench.library(path)
    arc = bench.timing(library, cell, output, "combinational")
    if arc.attributes.get("related_pin") != "A":
        raise BenchError(f"the timing arc of {cell} {output} is related to {arc.attributes.get('related_pin')}, not A")
    return {edge: interpolate(*bench.indexed(library, arc, f"cell_{edge}", "lu_table_template"), slew, load) for edge in EDGES}


def stated_capacitance(path, cell, pin="A"):
    """Liberty's rise_capacitance and fall_capacitance of a pin, in fF."""
    group = bench.pin(bench.library(path), cell, pin)
    return {edge: bench.attribute(group, f"{edge}_capacitance") * 1e3 for edge in EDGES}


def compare(name, measured, stated, tolerance):
    """Faults where a stated figure misses the measured one of the same edge by more than the tolerance."""
    faults = []
    for edge in EDGES:
        if edge not in measured or edge not in stated:
            faults.append(f"{name} {edge} is missing from {'the measurement' if edge not in measured else 'Liberty'}")
        elif not bench.within(measured[edge], stated[edge], tolerance):
            faults.append(f"{name} {edge} is {stated[edge]:.5g} in Liberty and {measured[edge]:.5g} measured "
                          f"({(stated[edge] / measured[edge] - 1) * 100:+.1f} %, more than {tolerance * 100:g} %)")
    return faults


# Table and record

COLUMNS = ("Cell", "Kit cell", "Area (um2)", "Delay rise (ps)", "Delay fall (ps)", "Capacitance rise (fF)", "Capacitance fall (fF)")


def rows(cells, found):
    """One row for each cell, each figure given as ours / the kit's."""
    def pair(cell, key, scale, form, edge=None):
        ours, kit = found[cell], found[DRIVERS[cell].kit]
        pick = (lambda figures: figures[key]) if edge is None else (lambda figures: figures[key][edge])
        return f"{pick(ours) * scale:{form}} / {pick(kit) * scale:{form}}"

    return [(cell, DRIVERS[cell].kit, pair(cell, "area_um2", 1, ".2f"),
             *(pair(cell, "delay_ns", 1e3, ".0f", edge) for edge in EDGES),
             *(pair(cell, "capacitance_ff", 1, ".2f", edge) for edge in EDGES)) for cell in cells]


def table(lines):
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(f"{str(word):<{width}}" for word, width in zip(line, widths)).rstrip() for line in lines)


def main(argv=None, netlists=bench.EXTRACTED, record=RECORD):
    parser = argparse.ArgumentParser(description="Time the library's drivers and the kit's thin-oxide ones at the typical corner.")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--cells", nargs="+", default=list(DRIVERS), choices=list(DRIVERS))
    args = parser.parse_args(argv)
    record = Path(record)

    # Drop the last record first, so that a failed run leaves none behind
    record.unlink(missing_ok=True)
    try:
        found = run(args.cells, args.runs, netlists)
    except BenchError as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 1

    typical = bench.corner(bench.TYP)
    print(f"\nurlac at {typical.name} ({typical.vddh:g} V) / the kit at {KIT_CORNER[0]} ({KIT_CORNER[3]:g} V), "
          f"{DELAY_SLEW:g} ns input slew into {LOAD * 1e3:g} fF, capacitance from a {CHARGE_SLEW:g} ns ramp")
    print(table([COLUMNS, *rows(args.cells, found)]))
    record.parent.mkdir(parents=True, exist_ok=True)
    command = "python3 benches/drivers.py" + "".join(f" {shlex.quote(word)}" for word in (argv if argv is not None else sys.argv[1:]))
    record.write_text(json.dumps({"command": command, "date": datetime.date.today().isoformat(),
                                  "delay_slew_ns": DELAY_SLEW, "charge_slew_ns": CHARGE_SLEW, "load_pf": LOAD,
                                  "cells": args.cells, "figures": found}, indent=1) + "\n")
    print(f"drivers: record written to {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
