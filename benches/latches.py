#!/usr/bin/env python3
# Latches beside the kit's

import argparse
import datetime
import json
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import bench
import drivers
import toggle
from bench import BenchError

CELLS = bench.ROOT / "cells"
LEF = bench.ROOT / "lef"
TOGGLE = bench.ROOT / "build" / "toggle"
RECORD = bench.ROOT / "build" / "latches" / "latches.json"
RUNS = bench.ROOT / "build" / "latches" / "runs"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"

# Input slew in ns (20 to 80 %) and the load in pF of every Liberty figure
SLEW = 0.15
LOAD = 0.01

# Our sign-off corners and the kit's 1.2 V corners beside them
CORNERS = {"typ": (bench.TYP, "typ_1p20V_25C"), "slow": (bench.SLOW, "slow_1p08V_125C"),
           "fast": (bench.FAST, "fast_1p32V_m40C")}
DELAY_CORNERS = ("typ", "slow")

EDGES = drivers.EDGES
AXES = {"related_pin_transition": "clock", "constrained_pin_transition": "d"}


@dataclass(frozen=True)
class Latch:
    name: str
    cell: str
    clock: str

    # Take the clock's supply and the kit's latch from the toggle bench, which runs the same three
    @property
    def clock_supply(self):
        return toggle.LATCHES[self.name].clock_supply

    @property
    def kit(self):
        return toggle.LATCHES[self.name].kit


LATCHES = {
    "wplatch": Latch("wplatch", "wplatch", "CLK"),
    "pglatch": Latch("pglatch", "pglatch", "CLK"),
    "dlhq_1": Latch("dlhq_1", "sg13g2_dlhq_1", "GATE"),
}


# Views

def subcircuit(cell, path):
    """The lines of a subcircuit's body, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the netlist {path} can't be read: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", text)
    if not found:
        raise BenchError(f"{path} has no .subckt {cell} closed by .ends")
    return [line.strip() for line in found[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def transistors(cell, path):
    """The MOS devices of a subcircuit."""
    count = 0
    for line in subcircuit(cell, path):
        if line[0].upper() not in "XM":
            continue

        # Refuse any other instance, because the devices inside it would go uncounted
        if not re.search(r"\bsg13_(lv|hv)_(nmos|pmos)\b", line):
            raise BenchError(f"{cell} in {path} holds {line.split()[0]}, which is no MOS device")
        count += 1
    if not count:
        raise BenchError(f"{cell} in {path} holds no MOS device")
    return count


def netlist(latch):
    return drivers.kit_path(drivers.KIT_SPICE) if latch.kit else CELLS / f"{latch.cell}.spice"


def lef(latch):
    if latch.kit:
        return drivers.kit_path(drivers.KIT_LEF)
    path = LEF / f"{latch.cell}.lef"
    if not path.is_file():
        raise BenchError(f"the LEF {path} is missing; make cells writes it")
    return path


def liberty(latch, corner, folder):
    ours, kit = CORNERS[corner]
    if latch.kit:
        return drivers.kit_path(KIT_LIBERTY.format(kit))
    return Path(folder) / f"urlac_{ours}.lib"


def swing(latch):
    """The level of a high clock, in V."""
    if latch.kit:
        return toggle.KIT_CORNERS[CORNERS["typ"][1]][2]
    typical = bench.corner(bench.TYP)
    return typical.vddl if latch.clock_supply == "vddl" else typical.vddh


# Liberty figures

def worst(figures):
    """(edge, value) of the larger of the two edges."""
    edge = max(EDGES, key=lambda name: figures[name])
    return edge, figures[edge]


def d_to_q(library, latch, slew=SLEW, load=LOAD):
    """cell_rise and cell_fall of the D to Q arc at a point, in ns."""
    arc = bench.timing(library, latch.cell, "Q", "combinational")
    if arc.attributes.get("related_pin") != "D":
        raise BenchError(f"the combinational arc of {latch.cell} Q is related to {arc.attributes.get('related_pin')}, not D")
    return {edge: drivers.interpolate(*bench.indexed(library, arc, f"cell_{edge}", "lu_table_template"), slew, load)
            for edge in EDGES}


def nearest(index, value):
    """The value, or the nearer end of an index that does not hold it."""
    return min(max(value, index[0]), index[-1])


def setup(library, latch, slew=SLEW):
    """setup_falling of D for each edge at the clock and D slews, each slew moved to the nearer index
    end where the table does not reach it; {edge: {ns, clock_slew_ns, d_slew_ns}}."""
    arc = bench.timing(library, latch.cell, "D", "setup_falling")
    if arc.attributes.get("related_pin") != latch.clock:
        raise BenchError(f"the setup of {latch.cell} D is related to {arc.attributes.get('related_pin')}, not {latch.clock}")
    found = {}
    for edge in EDGES:
        kind = f"{edge}_constraint"
        index_1, index_2, values = bench.indexed(library, arc, kind, "lu_table_template")

        # Read the axes from the template, because the kit indexes D first and we index the clock first
        template = bench.one(library, "lu_table_template", bench.one(arc, kind).names[0])
        axes = [AXES.get(template.attributes.get(f"variable_{number}")) for number in (1, 2)]
        if sorted(axes, key=str) != ["clock", "d"]:
            raise BenchError(f"the template {template.names[0]} of {latch.cell} {kind} has axes "
                             f"{template.attributes.get('variable_1')} and {template.attributes.get('variable_2')}")
        used = {axis: nearest(index, slew) for axis, index in zip(axes, (index_1, index_2))}
        value = drivers.interpolate(index_1, index_2, values, *(used[axis] for axis in axes))
        found[edge] = {"ns": value, "clock_slew_ns": used["clock"], "d_slew_ns": used["d"]}
    return found


def capacitance(library, latch, pin):
    """A pin's capacitance, in fF."""
    return bench.attribute(bench.pin(library, latch.cell, pin), "capacitance") * 1e3


# Toggle records

def maker(latch, corner):
    if latch.kit:
        return "make toggle-kit"
    return f"python3 benches/toggle.py {latch.name} --corner {corner} (make toggle runs every corner)"


def toggle_record(folder, latch, corner):
    """fmax in MHz and its window in ns from a toggle record; a window of None where fmax is 0."""
    path = Path(folder) / latch.name / f"{corner}.json"
    if not path.is_file():
        raise BenchError(f"the toggle record {path} is missing; {maker(latch, corner)} writes it")
    try:
        record = json.loads(path.read_text())
        figures = record["figures"]
        fmax = figures["fmax_mhz"]
        windows = {int(rate): window for rate, window in record["windows_ps"].items()}
        rates = [int(rate) for rate in record["rates_mhz"]]
        cell, where = record["cell"], record["corner"]
        window = (figures["fmax_window_low_ns"], figures["fmax_window_high_ns"]) if fmax else None
        derived, top = toggle.unbroken(windows, rates) or 0, max(rates)
    except (OSError, ValueError, KeyError, TypeError, AttributeError, IndexError) as error:
        raise BenchError(f"the toggle record {path} is garbled ({error!r}); {maker(latch, corner)} writes it again") from None
    if (cell, where) != (latch.name, corner):
        raise BenchError(f"the toggle record {path} is of {cell} at {where}")
    numbers = [fmax, *(window or ())]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
        raise BenchError(f"the toggle record {path} gives fmax {fmax!r} and window {window!r}, not numbers")

    # Hold fmax and its window to the windows of the search
    if derived != fmax:
        raise BenchError(f"the toggle record {path} gives fmax {fmax} MHz, but its windows give {derived}")
    if window and [edge / 1000 for edge in windows[fmax]] != list(window):
        raise BenchError(f"the toggle record {path} gives the window {window} ns at fmax, "
                         f"but the search found {windows[fmax]} ps")
    return {"fmax_mhz": fmax, "window_ns": list(window) if window else None, "top_of_rates": fmax == top}


# Gathering

def gather(latch, folder, records):
    """Every figure of one latch."""
    found = {"cell": latch.cell, "transistors": transistors(latch.cell, netlist(latch)),
             "area_um2": drivers.area(latch.cell, lef(latch)), "clock_pin": latch.clock, "clock_swing_v": swing(latch)}
    print(f"latches: {latch.name}: {found['transistors']} transistors, {found['area_um2']:.2f} um2", flush=True)

    # Read each Liberty file once, because the kit's runs to 1.7 MB
    libraries = {corner: bench.library(liberty(latch, corner, folder)) for corner in DELAY_CORNERS}
    found["d_to_q_ns"] = {}
    for corner in DELAY_CORNERS:
        delays = d_to_q(libraries[corner], latch)
        found["d_to_q_ns"][corner] = {**delays, "worst": worst(delays)[0]}
        print(f"latches: {latch.name} at {corner}: D to Q rise {delays['rise']:.4f} ns, fall {delays['fall']:.4f} ns", flush=True)

    constraints = setup(libraries["typ"], latch)
    found["setup_ns"] = {**constraints, "worst": worst({edge: constraints[edge]["ns"] for edge in EDGES})[0]}
    for edge in EDGES:
        point = constraints[edge]
        print(f"latches: {latch.name} setup {edge} {point['ns']:.4f} ns at {latch.clock} slew {point['clock_slew_ns']:g} ns, "
              f"D slew {point['d_slew_ns']:g} ns", flush=True)
    found["clock_capacitance_ff"] = capacitance(libraries["typ"], latch, latch.clock)
    found["d_capacitance_ff"] = capacitance(libraries["typ"], latch, "D")

    found["toggle"] = {}
    for corner, names in CORNERS.items():
        name = names[1] if latch.kit else names[0]
        found["toggle"][corner] = {"corner": name, **toggle_record(records, latch, name)}
    rates = ", ".join(f"{corner} {figures['fmax_mhz'] or 'none'}" for corner, figures in found["toggle"].items())
    print(f"latches: {latch.name} fmax {rates} MHz", flush=True)
    return found


# Direct simulation of the D to Q arc

# Start of the D ramp and the time each edge is given, in ns; wplatch's Q falls in over 2 ns at typ
START = 0.5
SETTLE = 10.0

PORTS = {"D": "d", "CLK": "clk", "GATE": "clk", "Q": "q", "VDDH": "vddh", "VDD": "vddh", "VDDL": "vddl", "VSS": "0"}


def place(latch, netlists=bench.EXTRACTED):
    """(netlist, models, corner) of a typical run: our extracted cell, or the kit's schematic on its lv models."""
    if latch.kit:
        name, process, temp, vdd = drivers.KIT_CORNER
        where = toggle.Where(name, process, temp, vdd, vdd)
        return drivers.kit_path(drivers.KIT_SPICE), drivers.kit_path(drivers.KIT_MODELS), where
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's models can't be found")
    return bench.netlist(latch.cell, netlists).resolve(), f"{root}/{bench.MODELS}", bench.corner(bench.TYP)


def deck(latch, path, models, where, slew=SLEW, load=LOAD):
    """The open latch with D rising and falling once, Q into the load."""
    nets = []
    for port in drivers.ports(latch.cell, path):
        if port.upper() not in PORTS:
            raise BenchError(f"{latch.cell} has the port {port}, which the deck can't drive")
        nets.append(PORTS[port.upper()])
    clock = where.vddl if latch.clock_supply == "vddl" else where.vddh
    fall = START + slew * bench.RAMP + SETTLE
    end = fall + slew * bench.RAMP + SETTLE
    half = where.vddh / 2
    lines = [f"* {latch.name} D to Q at {where.name}", f".lib {models} mos_{where.process}", f".include {path}",
             f".temp {where.temp:g}", f".option {bench.OPTIONS}", f"VH vddh 0 {where.vddh:g}", f"VL vddl 0 {where.vddl:g}",
             f"VC clk 0 {clock:g}", f"VD d 0 {bench.ramp([0, where.vddh, 0], [START, fall], slew)}",
             f"X1 {' '.join(nets)} {latch.cell}", f"CL q 0 {load:g}p"]
    measures = [f"meas tran delay_rise trig v(d) val={half:g} rise=1 targ v(q) val={half:g} rise=1",
                f"meas tran delay_fall trig v(d) val={half:g} td={drivers.seconds(fall)} fall=1 "
                f"targ v(q) val={half:g} td={drivers.seconds(fall)} fall=1",
                f"meas tran before find v(q) at={drivers.seconds(START)}",
                f"meas tran raised find v(q) at={drivers.seconds(fall)}",
                f"meas tran lowered find v(q) at={drivers.seconds(end)}"]
    names = [line.split()[2] for line in measures]
    lines += [".control", f"tran 1p {drivers.seconds(end + 0.1)} 0 5p", *measures]
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    return "\n".join(lines + [".endc", ".end"]) + "\n", names


def simulate(latch, runs=RUNS, netlists=bench.EXTRACTED):
    """D to Q rise and fall of one latch at the typical corner, in ns, from its own ngspice run."""
    path, models, where = place(latch, netlists)
    text, names = deck(latch, path, models, where)
    found = drivers.results(bench.simulate(text, Path(runs) / latch.name), names)

    # Refuse a run whose Q did not start low, follow D up and come back down
    vdd = where.vddh
    for name, expected in (("before", 0.0), ("raised", vdd), ("lowered", 0.0)):
        if abs(found[name] - expected) > drivers.RAIL * vdd:
            raise BenchError(f"{latch.name}: Q is {found[name]:.4g} V {name}, not {expected:g} V")
    delays = {edge: found[f"delay_{edge}"] * 1e9 for edge in EDGES}
    if bad := [edge for edge in EDGES if delays[edge] <= 0]:
        raise BenchError(f"{latch.name}: the {bad[0]} delay is {delays[bad[0]]:.4g} ns")
    print(f"latches: {latch.name} simulated at {where.name}: D to Q rise {delays['rise']:.4f} ns, fall {delays['fall']:.4f} ns",
          flush=True)
    return delays


# Table

COLUMNS = ("Cell", "Transistors", "Area (um2)", "D to Q typ (ns)", "D to Q slow (ns)", "Setup typ (ns)",
           "CLK swing (V)", "CLK cap (fF)", "D cap (fF)", "fmax typ (MHz)", "fmax slow (MHz)", "fmax fast (MHz)")


def rows(found):
    def worse(values, edge):
        return f"{values[edge]:.3f} {edge}"

    def rate(figures):
        if not figures["fmax_mhz"]:
            return "none"
        low, high = figures["window_ns"]
        return f"{figures['fmax_mhz']} ({low:.2f} to {high:.2f} ns)"

    lines = []
    for name, figures in found.items():
        delays, constraints = figures["d_to_q_ns"], figures["setup_ns"]
        setups = {edge: constraints[edge]["ns"] for edge in EDGES}
        lines.append((f"{figures['cell']} (kit)" if LATCHES[name].kit else name, str(figures["transistors"]),
                      f"{figures['area_um2']:.2f}",
                      *(worse(delays[corner], delays[corner]["worst"]) for corner in DELAY_CORNERS),
                      worse(setups, constraints["worst"]), f"{figures['clock_swing_v']:g}",
                      f"{figures['clock_capacitance_ff']:.2f}", f"{figures['d_capacitance_ff']:.2f}",
                      *(rate(figures["toggle"][corner]) for corner in CORNERS)))
    return lines


def notes(found):
    """Lines under the table for each figure read away from its stated point."""
    lines = []
    for name, figures in found.items():
        for edge in EDGES:
            point = figures["setup_ns"][edge]
            pins = ((figures["clock_pin"], "clock_slew_ns"), ("D", "d_slew_ns"))
            moved = [f"{label} slew {point[key]:g} ns" for label, key in pins if point[key] != SLEW]
            if moved:
                lines.append(f"{name} setup {edge} is read at {' and '.join(moved)}, the nearest end of its index")
        for corner, record in figures["toggle"].items():
            if record["top_of_rates"]:
                lines.append(f"{name} toggles at {record['fmax_mhz']} MHz at {corner}, the top of the rates tried, "
                             "so it may toggle faster")
    return lines + ["fmax none: no window at 100 MHz, the lowest rate tried"]


def list_table(lines, title):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in lines:
        text += [f"   * - {line[0]}", *(f"     - {word}" for word in line[1:])]
    return "\n".join(text)


def main(argv=None, record=RECORD):
    parser = argparse.ArgumentParser(description="Compare wplatch and pglatch with the kit's sg13g2_dlhq_1 "
                                                 "from Liberty, LEF and the toggle records.")
    parser.add_argument("--lib", default=str(bench.LIBERTY), help="folder of our Liberty files")
    parser.add_argument("--toggle", default=str(TOGGLE), help="folder of the toggle records")
    args = parser.parse_args(argv)
    record = Path(record)

    # Drop the last record first, so that a failed run leaves none behind
    record.unlink(missing_ok=True)
    try:
        found = {name: gather(latch, args.lib, args.toggle) for name, latch in LATCHES.items()}
    except BenchError as error:
        print(f"latches: {error}", file=sys.stderr)
        return 1

    lines = [COLUMNS, *rows(found)]
    corners = ", ".join(f"{corner} {ours} / {kit}" for corner, (ours, kit) in CORNERS.items())
    print(f"\nLatches beside the kit's, D to Q at {SLEW:g} ns into {LOAD * 1e3:g} fF, setup at {SLEW:g} ns on both pins "
          f"(corners ours / kit's: {corners})")
    print(drivers.table(lines))
    print("\n".join(notes(found)))
    print()
    print(list_table(lines, "Latches beside the kit's (``make latches``)"))

    record.parent.mkdir(parents=True, exist_ok=True)
    words = argv if argv is not None else sys.argv[1:]
    command = "python3 benches/latches.py" + "".join(f" {shlex.quote(word)}" for word in words)
    record.write_text(json.dumps({"command": command, "date": datetime.date.today().isoformat(), "slew_ns": SLEW,
                                  "load_pf": LOAD, "liberty": str(args.lib), "toggle": str(args.toggle),
                                  "corners": CORNERS, "latches": found, "notes": notes(found)}, indent=1) + "\n")
    print(f"\nlatches: record written to {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
