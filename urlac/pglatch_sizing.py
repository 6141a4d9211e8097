# pglatch sizing

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sizing
from .sizing import SizingError, number, table

CELL = "pglatch"
SECTION_KEYS = ("devices", "search", "corners", "objective", "edge_ns", "settle_ns")

# D and CLK of both latches while they are transparent: pglatch's CLK at VDDH, wplatch's at VDDL
SUPPLY_OF_CLOCK = {"pglatch": "vddh", "wplatch": "vddl"}


# Search file

def load(path=sizing.SEARCH):
    """The search file's pglatch table, checked for every key the sizing reads."""
    found = sizing.rule_table.read_yaml(path, "search file", SizingError)
    entry = table(CELL, found.get(CELL) if isinstance(found, dict) else None, SECTION_KEYS)
    devices = sizing.device_sizes(entry["devices"], f"{CELL}.devices")

    # Pass-gate widths tried, with MP2 at ratio times MN2
    search = table(f"{CELL}.search", entry["search"], ("nmos", "pmos", "ratio", "values"))
    for key in ("nmos", "pmos"):
        if search[key] not in devices:
            raise SizingError(f"{CELL}.search.{key} is {search[key]!r}, none of the listed devices")
    ratio = number(f"{CELL}.search.ratio", search["ratio"])
    if ratio <= 0:
        raise SizingError(f"{CELL}.search.ratio is {ratio:g}, not above 0")
    values = search["values"]
    if not isinstance(values, list) or not values:
        raise SizingError(f"{CELL}.search.values holds no width")
    values = [number(f"{CELL}.search.values", value) for value in values]
    if any(value <= 0 for value in values) or len(set(values)) != len(values):
        raise SizingError(f"{CELL}.search.values must be distinct widths above 0, and are {values}")

    # Corners of the D-capacitance limit and of the objective
    points = sizing.sign_off_points(f"{CELL}.corners", entry["corners"])
    objective = table(f"{CELL}.objective", entry["objective"], ("corner",))["corner"]
    if objective not in points:
        raise SizingError(f"{CELL}.objective.corner is {objective!r}, none of {', '.join(points)}")
    times = {}
    for key in ("edge_ns", "settle_ns"):
        times[key] = number(f"{CELL}.{key}", entry[key])
        if times[key] <= 0:
            raise SizingError(f"{CELL}.{key} is {times[key]:g}, not above 0")
    return {"devices": devices, "nmos": search["nmos"], "pmos": search["pmos"], "ratio": ratio, "values": values,
            "points": points, "objective": objective, **times}


def candidates(search):
    """{MN2 width: devices} of every pass gate tried."""
    found = {}
    for value in search["values"]:
        devices = {name: dict(size) for name, size in search["devices"].items()}
        devices[search["nmos"]]["w"] = value
        devices[search["pmos"]]["w"] = round(value * search["ratio"], 6)
        found[value] = devices
    return found


# Deck

def deck(search, topologies, sized, wplatch, corner):
    """Every candidate twice: D driven by an ideal ramp for its charge, and through inv_1 for its delay.
    wplatch's schematic stands beside them for its own D charge. Every latch is open and its Q
    drives one inv_1."""
    edge, settle = search["edge_ns"], search["settle_ns"]
    vddh = corner["vddh"]
    rise, fall = 1.0, 1.0 + edge + settle
    end = fall + edge + settle
    ramp = f"pwl(0 0 {rise:g}n 0 {rise + edge:g}n {vddh:g} {fall:g}n {vddh:g} {fall + edge:g}n 0)"
    inverse = f"pwl(0 {vddh:g} {rise:g}n {vddh:g} {rise + edge:g}n 0 {fall:g}n 0 {fall + edge:g}n {vddh:g})"
    lines = [sizing.header(corner, f"{CELL} pass-gate search")]
    lines += [sizing.subcircuit(topologies[CELL], devices, f"{CELL}_{index}") for index, devices in enumerate(sized.values())]
    lines.append(sizing.subcircuit(topologies["wplatch"], wplatch, "wplatch_sized"))
    lines += [f"VCH clkh 0 {vddh:g}", f"VCL clkl 0 {corner['vddl']:g}"]

    # Charge of D from an ideal ramp
    copies = [(f"{CELL}_{index}", "clkh") for index in range(len(sized))] + [("wplatch_sized", "clkl")]
    for index, (name, clock) in enumerate(copies):
        lines += [f"VD{index} d{index} 0 {ramp}", f"XL{index} d{index} {clock} q{index} vddh vddl 0 {name}",
                  f"XQ{index} q{index} y{index} vddh vddl 0 inv_1"]

    # Delay from inv_1's input, with inv_1 on D
    for index in range(len(sized)):
        lines += [f"VA{index} a{index} 0 {inverse}", f"XD{index} a{index} e{index} vddh vddl 0 inv_1",
                  f"XM{index} e{index} clkh p{index} vddh vddl 0 {CELL}_{index}", f"XP{index} p{index} z{index} vddh vddl 0 inv_1"]

    mid = f"{vddh / 2:g}"
    measures = []
    for index in range(len(copies)):
        measures += [f"meas tran charge_rise_{index} integ i(vd{index}) from={rise - 0.1:g}n to={fall - 0.1:g}n",
                     f"meas tran charge_fall_{index} integ i(vd{index}) from={fall - 0.1:g}n to={end - 0.1:g}n"]
    for index in range(len(sized)):
        measures += [f"meas tran delay_rise_{index} trig v(a{index}) val={mid} fall=1 targ v(p{index}) val={mid} rise=1",
                     f"meas tran delay_fall_{index} trig v(a{index}) val={mid} rise=1 targ v(p{index}) val={mid} fall=1"]
    lines += [".control", f"tran 5p {end:g}n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(search, topologies, sized, wplatch, name, folder):
    """{copy: {charge_rise, charge_fall[, delay_rise, delay_fall]}} in fF and ps at one corner."""
    corner = search["points"][name]
    output = sizing.run(deck(search, topologies, sized, wplatch, corner), Path(folder) / name)
    found = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)}
    results = {}
    for index, copy in enumerate([*sized, "wplatch"]):
        keys = ["charge_rise", "charge_fall"] + (["delay_rise", "delay_fall"] if copy != "wplatch" else [])
        if missing := [key for key in keys if f"{key}_{index}" not in found]:
            raise SizingError(f"the {CELL} run at {name} printed no {missing[0]}_{index}")
        results[copy] = {key: abs(found[f"{key}_{index}"]) / corner["vddh"] * 1e15 if key.startswith("charge")
                         else found[f"{key}_{index}"] * 1e12 for key in keys}
    return results


# Choice

def judge(search, measured):
    """(chosen width, {width: reason}) from {corner: measurements}: every width whose D capacitance
    passes wplatch's worst at a corner is rejected, and the least worst delay at the objective corner wins;
    the narrower of equals."""
    rejected = {}
    for value in search["values"]:
        for name, results in measured.items():
            limit = max(results["wplatch"]["charge_rise"], results["wplatch"]["charge_fall"])
            worst = max(results[value]["charge_rise"], results[value]["charge_fall"])
            if worst > limit:
                rejected[value] = f"D takes {worst:.2f} fF at {name}, more than wplatch's {limit:.2f} fF"
                break
    passing = [value for value in search["values"] if value not in rejected]
    if not passing:
        raise SizingError("no pass gate holds the D-capacitance limit: "
                          + "; ".join(f"{value:g}: {reason}" for value, reason in rejected.items()))
    at = measured[search["objective"]]
    return min(passing, key=lambda value: (round(max(at[value]["delay_rise"], at[value]["delay_fall"]), 3), value)), rejected


def text(search, chosen, devices, measured, rejected):
    lines = [f"{CELL}:", "  devices:"]
    for name, size in devices.items():
        fingers = f", fingers: {size['fingers']}" if size["fingers"] > 1 else ""
        lines.append(f"    {name}: {{w: {size['w']:g}, l: {size['l']:g}{fingers}}}")
    lines.append("  d_capacitance_ff:  # D of the open latch from an ideal ramp, [rise, fall], beside wplatch's")
    for name, results in measured.items():
        ours, theirs = results[chosen], results["wplatch"]
        lines.append(f"    {name}: {{{CELL}: [{ours['charge_rise']:.2f}, {ours['charge_fall']:.2f}], "
                     f"wplatch: [{theirs['charge_rise']:.2f}, {theirs['charge_fall']:.2f}]}}")
    lines.append(f"  delay_ps:  # {search['nmos']} w in um: [rise, fall] from inv_1's input to Q into one inv_1, "
                 f"at {search['objective']}")
    for value in search["values"]:
        found = measured[search["objective"]][value]
        lines.append(f"    {value:g}: [{found['delay_rise']:.0f}, {found['delay_fall']:.0f}]")
    if rejected:
        lines.append(f"  rejected:  # {search['nmos']} w in um, and why")
        lines += [f"    - {{w: {value:g}, reason: \"{reason}\"}}" for value, reason in rejected.items()]
    else:
        lines.append("  rejected: []")
    return "\n".join(lines) + "\n"


def size(path, schematic, wplatch, wplatch_topology, rules, folder, jobs):
    """Size pglatch beside the chosen wplatch; return its text for the sizing file."""
    search = load(path)
    topology = sizing.read_schematic(schematic)
    if set(topology) != set(search["devices"]):
        raise SizingError(f"the search sizes {CELL}'s {sorted(search['devices'])} but {Path(schematic).name} holds {sorted(topology)}")
    sized = candidates(search)
    for value, devices in sized.items():
        if faults := sizing.width_faults(devices, topology, rules):
            raise SizingError(f"{CELL} with {search['nmos']} {value:g} um: {faults[0]}")

    # Measure every candidate at every corner, one run a corner
    topologies = {CELL: topology, "wplatch": wplatch_topology}
    print(f"sizing: {CELL}, {len(sized)} pass gates at {len(search['points'])} corners", flush=True)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        runs = {name: pool.submit(measure, search, topologies, sized, wplatch, name, folder) for name in search["points"]}
        measured = {name: result.result() for name, result in runs.items()}
    for name, results in measured.items():
        print(f"sizing:   {name}: wplatch's D takes {results['wplatch']['charge_rise']:.2f} / {results['wplatch']['charge_fall']:.2f} fF", flush=True)
        for value in search["values"]:
            found = results[value]
            print(f"sizing:   {search['nmos']} {value:g} um: D {found['charge_rise']:.2f} / {found['charge_fall']:.2f} fF, "
                  f"delay {found['delay_rise']:.0f} / {found['delay_fall']:.0f} ps", flush=True)

    chosen, rejected = judge(search, measured)
    print(f"sizing: chose {search['nmos']} {chosen:g} um for {CELL}", flush=True)
    return text(search, chosen, sized[chosen], measured, rejected)
