# wplatch and lcbso_4 sizing

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from . import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "rules" / "sizing_search.yaml"
SIZING = ROOT / "rules" / "sizing.yaml"
CELLS = ROOT / "cells"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
POINT_KEYS = ("process", "temp", "vddh", "vddl")
PULSE_KEYS = ("first", "last", "step", "edge", "gap")


class SizingError(Exception):
    pass


@dataclass
class Outcome:
    value: float
    devices: dict
    margins: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    scans: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def holds(self):
        return not self.reason

    @property
    def least_window(self):
        widths = [high - low for low, high in self.windows.values() if low is not None]
        return min(widths) if widths and len(widths) == len(self.windows) else 0.0


# Inputs

def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is {value!r}, not a number")
    return float(value)


def table(where, value, keys):
    if not isinstance(value, dict):
        raise SizingError(f"{where} is missing or not a table")
    if missing := [key for key in keys if key not in value]:
        raise SizingError(f"{where}.{missing[0]} is missing")
    return value


def wplatch_table(path, kind, keys):
    """The wplatch table of a YAML file, with the keys that the caller reads."""
    found = rule_table.read_yaml(path, kind, SizingError)
    return table("wplatch", found.get("wplatch") if isinstance(found, dict) else None, keys)


def device_sizes(given, where="wplatch.devices"):
    """{device: {w, l, fingers}} from a devices table."""
    sizes = {}
    for name, size in table(where, given, ()).items():
        size = table(f"{where}.{name}", size, ("w", "l"))
        fingers = size.get("fingers", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{where}.{name}.fingers is {fingers!r}, not a whole number above 0")
        sizes[name] = {"w": number(f"{where}.{name}.w", size["w"]),
                       "l": number(f"{where}.{name}.l", size["l"]), "fingers": fingers}
    return sizes


def load_search(path=SEARCH):
    """The search file's wplatch table, checked for every key the sizing reads."""
    cell = wplatch_table(path, "search file", ("devices", "search", "limits", "cold_points", "window_corners", "pulse"))
    devices = device_sizes(cell["devices"])

    # Searched values
    search = table("wplatch.search", cell["search"], ("devices", "key", "values"))
    if not isinstance(search["devices"], list) or not search["devices"] or any(name not in devices for name in search["devices"]):
        raise SizingError(f"wplatch.search.devices {search['devices']!r} names no listed device")
    if search["key"] not in ("w", "l"):
        raise SizingError(f"wplatch.search.key is {search['key']!r}, not w or l")
    if not isinstance(search["values"], list) or not search["values"]:
        raise SizingError("wplatch.search.values holds no value")
    values = [number("wplatch.search.values", value) for value in search["values"]]

    # Limits, points and the pulse scan
    limits = table("wplatch.limits", cell["limits"], ("write_margin_v", "toggle_window_ns"))
    limits = {key: number(f"wplatch.limits.{key}", limits[key]) for key in ("write_margin_v", "toggle_window_ns")}
    points = {}
    for group in ("cold_points", "window_corners"):
        given = table(f"wplatch.{group}", cell[group], ())
        if not given:
            raise SizingError(f"wplatch.{group} holds no point")
        points[group] = {name: point(f"wplatch.{group}.{name}", value) for name, value in given.items()}
    pulse = table("wplatch.pulse", cell["pulse"], PULSE_KEYS)
    pulse = {key: number(f"wplatch.pulse.{key}", pulse[key]) for key in PULSE_KEYS}
    if pulse["step"] <= 0 or pulse["last"] <= pulse["first"] or pulse["first"] <= 0:
        raise SizingError(f"wplatch.pulse runs from {pulse['first']:g} to {pulse['last']:g} ns in steps of {pulse['step']:g}, which is no scan")
    return {"devices": devices, "search": {"devices": search["devices"], "key": search["key"], "values": values},
            "limits": limits, **points, "pulse": pulse}


def point(where, value):
    value = table(where, value, POINT_KEYS)
    if value["process"] not in ("tt", "ss", "ff", "sf", "fs"):
        raise SizingError(f"{where}.process is {value['process']!r}, no corner of the kit's cornerMOShv.lib")
    return {"process": value["process"], **{key: number(f"{where}.{key}", value[key]) for key in POINT_KEYS[1:]}}


def device_lines(path):
    """(line, words) of every transistor line of a hand-written schematic."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"the schematic {path} can't be read: {error}") from None
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            yield line, words


def read_schematic(path):
    """{device: (model, [drain, gate, source, bulk])} of the subcircuit in a hand-written schematic."""
    devices = {}
    for line, words in device_lines(path):
        if len(words) < 6 or words[5] not in MODELS:
            raise SizingError(f"{path}: can't read the device line '{line.strip()}'")
        devices[words[0][1:].upper()] = (words[5], words[1:5])
    if not devices:
        raise SizingError(f"{path} holds no transistor")
    return devices


def devices(path=SIZING, cell="wplatch"):
    """{device: {w, l, fingers}} of a cell from the committed sizing."""
    found = rule_table.read_yaml(path, "sizing", SizingError)
    entry = table(cell, found.get(cell) if isinstance(found, dict) else None, ("devices",))
    return device_sizes(entry["devices"], f"{cell}.devices")


def pulses(scan):
    count = round((scan["last"] - scan["first"]) / scan["step"])
    return [round(scan["first"] + index * scan["step"], 4) for index in range(count + 1)]


# Rule table

def width_faults(devices, topology, rules):
    """Every device size that the row template can't draw, as sentences."""
    r, t = rules.rules, rules.template
    contacted = round(r["Cnt.a"] + 2 * r["Cnt.c"], 6)
    found = []
    for name, size in devices.items():
        kind = MODELS[topology[name][0]]
        finger = size["w"] / size["fingers"]
        low, high = t["nmos"] if kind == "nmos" else t["vddh_pmos"]
        shortest = r["Gat.a3"] if kind == "nmos" else r["Gat.a4"]
        if finger < contacted - 1e-9:
            found.append(f"{name} has {finger:g} um fingers, under the contacted finger width Cnt.a + 2 Cnt.c = {contacted:g} um")
        if finger > high - low + 1e-9:
            found.append(f"{name} has {finger:g} um fingers, wider than its {high - low:g} um band")
        if size["l"] < shortest - 1e-9:
            found.append(f"{name} is {size['l']:g} um long, under the 3.3 V device's {shortest:g} um")
        for key in ("w", "l"):
            if not rule_table.on_grid(size[key] / (size["fingers"] if key == "w" else 1)):
                found.append(f"{name} has {key} = {size[key]:g} um, off the {rule_table.GRID:g} um grid")
    return found


# Decks

def device_line(name, nets, model, size):
    return (f"X{name} {' '.join(nets)} {model} w={size['w']:g}u l={size['l']:g}u "
            f"ng={size['fingers']} m=1")


def subcircuit(topology, devices, name="wplatch_sized"):
    lines = [f".subckt {name} D CLK Q VDDH VDDL VSS"]
    lines += [device_line(device, nets, model, devices[device]) for device, (model, nets) in topology.items()]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def renamed(topology, devices, chosen, nets, suffix):
    """Some devices of the latch with their nets renamed, as a flat netlist fragment."""
    lines = []
    for device in chosen:
        model, terminals = topology[device]
        lines.append(device_line(f"{device}_{suffix}", [nets.get(net, f"{net}_{suffix}") for net in terminals], model, devices[device]))
    return "\n".join(lines) + "\n"


def connected(topology, starts, held):
    """Devices joined to the start nets through their channels, stopping at the supplies, Q and the held net."""
    found, nets, stops = [], list(starts), {"VDDH", "VSS", "VDDL", "Q", held}
    while nets:
        net = nets.pop()
        for name, (_, terminals) in topology.items():
            if name in found or net not in (terminals[0], terminals[2]):
                continue
            found.append(name)
            nets += [other for other in (terminals[0], terminals[2]) if other not in stops and other not in nets]
    return sorted(found, key=list(topology).index)


def header(corner, title):
    return (f"{title}\n.lib cornerMOShv.lib mos_{corner['process']}\n.include {CELLS / 'inv_1.spice'}\n"
            f".temp {corner['temp']:g}\nVH vddh 0 {corner['vddh']:g}\nVL vddl 0 {corner['vddl']:g}\n")


def margin_deck(topology, devices, corner):
    """DC write of both values with the storage loop broken at the old state, and both trip points.

    Write 0: the devices gated by SB see the old SB (0 V), MN3 pulls S from D, and D comes
    from inv_1. Write 1: the devices gated by S see the old S (0 V), MN4 and MN5 pull SB.
    Each write node must lie below the trip point of the inverter that it drives."""
    gated_by = lambda net: [name for name, (_, nets) in topology.items() if nets[1] == net]
    rails = {"VDDH": "vddh", "VSS": "0", "CLK": "clk"}
    write_0 = connected(topology, ["S", "D"], "SB")
    write_1 = connected(topology, ["SB", "D"], "S")
    deck = header(corner, "wplatch write margin")
    deck += f"VC clk 0 {corner['vddl']:g}\nVA0 a0 0 {corner['vddh']:g}\nVA1 a1 0 0\n"
    deck += "XD0 a0 d0 vddh vddl 0 inv_1\nXD1 a1 d1 vddh vddl 0 inv_1\n"
    deck += renamed(topology, devices, write_0, {**rails, "D": "d0", "S": "s0", "SB": "0"}, "w0")
    deck += renamed(topology, devices, write_1, {**rails, "D": "d1", "S": "0", "SB": "sb1"}, "w1")
    deck += renamed(topology, devices, [name for name in gated_by("S") if name in write_1], {**rails, "S": "t1", "SB": "t1"}, "t1")
    deck += renamed(topology, devices, [name for name in gated_by("SB") if name in write_0], {**rails, "S": "t2", "SB": "t2"}, "t2")
    deck += ".control\nop\nprint v(s0) v(t1) v(sb1) v(t2)\n.endc\n.end\n"
    return deck


def toggle_deck(topology, devices, corner, scan):
    """Q fed back through inv_1 to D; each pulse width gets one run of two pulses, from Q = 0 and Q = 1."""
    deck = header(corner, "wplatch toggle window") + subcircuit(topology, devices)
    period = scan["gap"]
    deck += (f".param width=1n\nVC clk 0 pulse(0 {corner['vddl']:g} 1n {scan['edge']:g}n {scan['edge']:g}n {{width}} {period:g}n)\n"
             "XL d clk q vddh vddl 0 wplatch_sized\nXF q d vddh vddl 0 inv_1\n"
             f".ic v(xl.s)=0 v(xl.sb)={corner['vddh']:g} v(q)=0 v(d)={corner['vddh']:g}\n"
             ".control\nset wr_singlescale\n")
    for index, width in enumerate(pulses(scan)):
        deck += f"alterparam width={width:g}n\nreset\ntran 5p {1 + 2 * period:g}n\nwrdata q{index}.txt v(q)\n"
    return deck + ".endc\n.end\n"


# Runs

def run(deck, folder):
    """Run one deck in its own folder with one ngspice thread; return its output."""
    return ngspice.run(deck, folder, SizingError)


def margins(topology, devices, corner, folder):
    output = run(margin_deck(topology, devices, corner), folder)
    found = {name: float(value) for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", output, re.M)}
    if missing := [name for name in ("s0", "t1", "sb1", "t2") if name not in found]:
        raise SizingError(f"the write-margin run in {folder} printed no v({missing[0]})")
    return {"write_0": round(found["t1"] - found["s0"], 3), "write_1": round(found["t2"] - found["sb1"], 3)}


def toggles(topology, devices, corner, scan, folder):
    """(pulse width, toggled exactly once from each state) for every pulse of the scan."""
    folder = Path(folder)
    run(toggle_deck(topology, devices, corner, scan), folder)
    half, period, found = corner["vddh"] / 2, scan["gap"], []
    for index, width in enumerate(pulses(scan)):
        try:
            data = np.loadtxt(folder / f"q{index}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise SizingError(f"the toggle run in {folder} left no readable q{index}.txt: {error}") from None
        if data.shape[1] < 2 or len(data) < 10:
            raise SizingError(f"the toggle run in {folder} wrote too little in q{index}.txt")
        found.append((width, toggled_once(data[:, 0] * 1e9, data[:, 1], half * 2, 1 + period)))
    return found


def toggled_once(time, q, vddh, middle):
    """Q crosses half of VDDH exactly once in each half of the run and settles past 90 % and under 10 %."""
    high = q > vddh / 2
    crossings = time[1:][high[1:] != high[:-1]]
    before = crossings[crossings < middle]
    after = crossings[crossings >= middle]
    settled_high = q[np.searchsorted(time, middle) - 1] > 0.9 * vddh
    return bool(len(before) == 1 and len(after) == 1 and settled_high and q[-1] < 0.1 * vddh)


def window(scan):
    """(shortest, longest) pulse of the run of passing pulses that starts at the shortest pass, or (None, None).

    Pass or fail is not monotonic in the width, so the whole scan is read; a pass beyond a
    failing pulse is not counted, because a window with a hole in it can't be used."""
    if not scan:
        raise SizingError("the toggle scan is empty")
    passing = [index for index, (_, passes) in enumerate(scan) if passes]
    if not passing:
        return None, None
    last = passing[0]
    while last + 1 < len(scan) and scan[last + 1][1]:
        last += 1
    if last == len(scan) - 1:
        raise SizingError(f"the toggle window reaches the scan's longest pulse ({scan[-1][0]:g} ns), so its end is not known")
    return scan[passing[0]][0], scan[last][0]


# Search

def evaluate(search, topology, rules, folder, jobs):
    """Every candidate of the search, judged against the limits in the cheapest order."""
    outcomes = []
    for value in search["search"]["values"]:
        devices = {name: dict(size) for name, size in search["devices"].items()}
        for name in search["search"]["devices"]:
            devices[name][search["search"]["key"]] = value
        outcomes.append(Outcome(value, devices))

    # Check the widths
    for outcome in outcomes:
        if faults := width_faults(outcome.devices, topology, rules):
            outcome.reason = faults[0]

    # Write at the cold points
    limit = search["limits"]["write_margin_v"]
    tasks = [(outcome, name, corner) for outcome in outcomes if outcome.holds for name, corner in search["cold_points"].items()]
    print(f"sizing: {len(tasks)} write-margin runs on {jobs} jobs", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: margins(topology, task[0].devices, task[2], folder / f"{task[0].value:g}" / task[1]), tasks))
    for (outcome, name, _), result in zip(tasks, results):
        outcome.margins[name] = result
    for outcome in outcomes:
        for name, result in outcome.margins.items():
            for value, margin in result.items():
                if margin < limit and outcome.holds:
                    outcome.reason = f"{value.replace('_', ' ')} at {name} has a margin of {margin:.3f} V, under {limit:g} V"

    # Toggle at the window corners
    limit = search["limits"]["toggle_window_ns"]
    tasks = [(outcome, name, corner) for outcome in outcomes if outcome.holds for name, corner in search["window_corners"].items()]
    print(f"sizing: {len(tasks)} toggle scans of {len(pulses(search['pulse']))} pulses on {jobs} jobs", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: toggles(topology, task[0].devices, task[2], search["pulse"],
                                                     folder / f"{task[0].value:g}" / task[1]), tasks))
    for (outcome, name, _), result in zip(tasks, results):
        outcome.scans[name] = result
        outcome.windows[name] = window(result)
    for outcome in outcomes:
        for name, (low, high) in outcome.windows.items():
            if not outcome.holds:
                break
            if low is None:
                outcome.reason = f"no pulse toggles the latch exactly once at {name}"
            elif high - low < limit - 1e-9:
                outcome.reason = f"the toggle window at {name} is {high - low:.2f} ns ({low:g} to {high:g}), under {limit:g} ns"
    return outcomes


def choose(outcomes):
    """The candidate with the widest least window; the first of equals, which is the shortest."""
    passing = [outcome for outcome in outcomes if outcome.holds]
    if not passing:
        raise SizingError("no candidate holds every limit: " + "; ".join(f"{o.value:g}: {o.reason}" for o in outcomes))
    return max(passing, key=lambda outcome: (round(outcome.least_window, 6), -outcomes.index(outcome)))


def text(search, chosen, outcomes):
    key = search["search"]["key"]
    lines = ["# wplatch and lcbso_4 sizing, generated by python3 -m urlac.sizing from rules/sizing_search.yaml; do not edit",
             "wplatch:", "  devices:"]
    for name, size in chosen.devices.items():
        fingers = f", fingers: {size['fingers']}" if size["fingers"] > 1 else ""
        lines.append(f"    {name}: {{w: {size['w']:g}, l: {size['l']:g}{fingers}}}")
    lines.append("  write_margin_v:")
    for name, result in chosen.margins.items():
        lines.append(f"    {name}: {{write_0: {result['write_0']:.3f}, write_1: {result['write_1']:.3f}}}")
    lines.append("  toggle_window_ns:")
    for name, (low, high) in chosen.windows.items():
        lines.append(f"    {name}: [{low:g}, {high:g}]")
    lines.append(f"  rejected:  # {', '.join(search['search']['devices'])} {key} in um, and why")
    for outcome in outcomes:
        if not outcome.holds:
            lines.append(f"    - {{{key}: {outcome.value:g}, reason: \"{outcome.reason}\"}}")
    if not any(not outcome.holds for outcome in outcomes):
        lines[-1] = "  rejected: []"
    return "\n".join(lines) + "\n"


def report(search, outcomes):
    key = " and ".join(search["search"]["devices"]) + f" {search['search']['key']}"
    for outcome in outcomes:
        print(f"sizing: {key} = {outcome.value:g} um")
        for name, result in outcome.margins.items():
            print(f"sizing:   write margin at {name}: {result['write_0']:.3f} V writing 0, {result['write_1']:.3f} V writing 1")
        for name, (low, high) in outcome.windows.items():
            shown = "empty" if low is None else f"{low:g} to {high:g} ns ({high - low:.2f} ns)"
            print(f"sizing:   toggle window at {name}: {shown}")
        print(f"sizing:   {'holds' if outcome.holds else 'rejected: ' + outcome.reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m urlac.sizing",
                                     description="Size wplatch and lcbso_4 on their schematics and write rules/sizing.yaml.")
    parser.add_argument("--search", default=str(SEARCH), help="the search file")
    parser.add_argument("--schematic", default=str(CELLS / "wplatch.spice"))
    parser.add_argument("--lcb-schematic", default=str(CELLS / "lcbso_4.spice"))
    parser.add_argument("--out", default=str(SIZING), help="where the sizing is written")
    parser.add_argument("--runs", default="build/sizing", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        search = load_search(args.search)
        topology = read_schematic(args.schematic)
        if set(topology) != set(search["devices"]):
            raise SizingError(f"the search sizes {sorted(search['devices'])} but the schematic holds {sorted(topology)}")
        rules = rule_table.load()
        outcomes = evaluate(search, topology, rules, Path(args.runs), max(1, args.jobs))
        report(search, outcomes)
        chosen = choose(outcomes)
        print(f"sizing: chose {chosen.value:g} um for wplatch")
        for name, size in chosen.devices.items():
            print(f"sizing:   {name} w = {size['w']:g} um, l = {size['l']:g} um, {size['fingers']} finger(s)")

        # Size lcbso_4 after wplatch, so that a wplatch rejection is reported first; lcb_sizing imports this module, so it is imported here
        from . import lcb_sizing
        buffer = lcb_sizing.size(args.search, args.lcb_schematic, rules, Path(args.runs) / "lcbso_4", max(1, args.jobs))
    except (SizingError, rule_table.RuleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # Write the sizing
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(search, chosen, outcomes) + buffer)
    print(f"sizing: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
