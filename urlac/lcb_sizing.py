# Clock buffer sizing

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import rules as rule_table
from . import sizing
from .sizing import SizingError, number, table

CELLS = ("lcbso_4", "lcbcvsl_4")
INPUT, OUTPUT = "CLK", "Y"
SUPPLIES = {"VDDH": "vddh", "VDDL": "vddl", "VSS": "vss"}
SECTION_KEYS = ("load_pf", "clk_edge_ns", "objective", "corners", "cold_points", "drive", "clk_capacitance",
                "cvsl", "agreement", "full_swing", "devices", "model", "transient")
CURRENTS = ("nmos_vddl", "nmos_vddh", "pmos_vddh", "pmos_vddl")
CAPACITANCES = ("nmos_gate_vddl", "nmos_gate_vddh", "nmos_drain_vddh", "nmos_drain_vddl", "nmos_miller_vddl", "nmos_miller_vddh",
                "pmos_gate_vddh", "pmos_drain_vddh", "pmos_miller_vddh", "pmos_gate_vddl", "pmos_drain_vddl", "pmos_miller_vddl")

# Reference devices of the capacitance fits: width and fingers at the shortest length, and at the longest
REFERENCES = [(0.3, 1), (1.0, 1), (1.6, 1), (3.2, 2), (4.8, 3), (6.4, 4), (16.0, 10)]
LONG_REFERENCES = [(1.0, 1), (6.0, 4)]

# Diffusion lengths that the kit's hv model cards use when a schematic gives no areas
Z1, Z2 = 0.34, 0.38


# Search file

def points(found, buffer):
    """Every listed sign-off corner of the limits file and every cold point of wplatch, by name."""
    cold = table("wplatch.cold_points", (found.get("wplatch") or {}).get("cold_points"), ())
    known = sizing.sign_off_points(f"{buffer}.corners", table(buffer, found.get(buffer), ("corners",))["corners"])
    return known | {name: sizing.point(f"wplatch.cold_points.{name}", value) for name, value in cold.items()}


def names(where, value, known):
    if not isinstance(value, list) or not value or any(name not in known for name in value):
        raise SizingError(f"{where} is {value!r}, not a list drawn from {', '.join(known)}")
    return list(value)


def one(where, value, known):
    if not isinstance(value, str) or value not in known:
        raise SizingError(f"{where} is {value!r}, none of {', '.join(known)}")
    return value


def positive(where, value):
    value = number(where, value)
    if value <= 0:
        raise SizingError(f"{where} is {value:g}, not above 0")
    return value


def share(where, value):
    value = number(where, value)
    if not 0 < value < 1:
        raise SizingError(f"{where} is {value:g}, not a share of VDDH between 0 and 1")
    return value


def whole(where, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"{where} is {value!r}, not a whole number of at least {least}")
    return value


def load_search(path=sizing.SEARCH, buffer=CELLS[0]):
    """The search file's table of one clock buffer, checked for every key that the sizing reads."""
    if buffer not in CELLS:
        raise SizingError(f"{buffer} is none of the clock buffers {', '.join(CELLS)}")
    found = rule_table.read_yaml(path, "search file", SizingError)
    if not isinstance(found, dict):
        raise SizingError(f"the search file {path} holds no tables")
    known = points(found, buffer)
    cell = table(buffer, found.get(buffer), SECTION_KEYS)
    search = {"cell": buffer, "load_pf": positive(f"{buffer}.load_pf", cell["load_pf"]),
              "clk_edge_ns": positive(f"{buffer}.clk_edge_ns", cell["clk_edge_ns"])}

    # Points
    listed = names(f"{buffer}.corners", cell["corners"], known)
    cold = names(f"{buffer}.cold_points", cell["cold_points"], known)
    calibrated = listed + [name for name in cold if name not in listed]
    search["points"] = {name: known[name] for name in calibrated}
    search["cold_points"] = cold
    objective = table(f"{buffer}.objective", cell["objective"], ("points", "rise_to", "fall_to"))
    search["objective"] = {"points": names(f"{buffer}.objective.points", objective["points"], calibrated),
                           "rise_to": share(f"{buffer}.objective.rise_to", objective["rise_to"]),
                           "fall_to": share(f"{buffer}.objective.fall_to", objective["fall_to"])}

    # Drive, CLK capacitance, CVSL ratio, agreement and swing
    drive = table(f"{buffer}.drive", cell["drive"], ("reference", "strength", "corner", "devices"))
    if not isinstance(drive["reference"], str) or not (sizing.CELLS / f"{drive['reference']}.spice").is_file():
        raise SizingError(f"{buffer}.drive.reference is {drive['reference']!r}, no schematic in cells/")
    search["drive"] = {"reference": drive["reference"], "strength": positive(f"{buffer}.drive.strength", drive["strength"]),
                       "corner": one(f"{buffer}.drive.corner", drive["corner"], calibrated)}
    capacitance = table(f"{buffer}.clk_capacitance", cell["clk_capacitance"], ("corner", "most_ff"))
    search["clk_capacitance"] = {"corner": one(f"{buffer}.clk_capacitance.corner", capacitance["corner"], calibrated),
                                 "most_ff": positive(f"{buffer}.clk_capacitance.most_ff", capacitance["most_ff"])}
    cvsl = table(f"{buffer}.cvsl", cell["cvsl"], ("pairs", "least_ratio"))
    agreement = table(f"{buffer}.agreement", cell["agreement"], ("points", "tolerance"))
    search["agreement"] = {"points": names(f"{buffer}.agreement.points", agreement["points"], calibrated),
                           "tolerance": positive(f"{buffer}.agreement.tolerance", agreement["tolerance"])}
    swing = table(f"{buffer}.full_swing", cell["full_swing"], ("points", "within"))
    search["full_swing"] = {"points": names(f"{buffer}.full_swing.points", swing["points"], calibrated),
                            "within": positive(f"{buffer}.full_swing.within", swing["within"])}

    # Model and transient
    model = table(f"{buffer}.model", cell["model"], ("grid_steps", "charge_segments", "pmos_lengths", "step_ps", "span_ns", "snap_margin"))
    steps = whole(f"{buffer}.model.grid_steps", model["grid_steps"], 4)
    if steps % 4:
        raise SizingError(f"{buffer}.model.grid_steps is {steps}, not a multiple of 4, so VDDH / 2 and the grid's reach are no grid points")
    lengths = model["pmos_lengths"]
    if not isinstance(lengths, list) or len(lengths) < 2:
        raise SizingError(f"{buffer}.model.pmos_lengths is {lengths!r}, not a list of two lengths or more")
    lengths = [positive(f"{buffer}.model.pmos_lengths", value) for value in lengths]
    if any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise SizingError(f"{buffer}.model.pmos_lengths does not rise: {lengths}")
    search["model"] = {"grid_steps": steps, "pmos_lengths": lengths,
                       "charge_segments": whole(f"{buffer}.model.charge_segments", model["charge_segments"], 2),
                       "step_ps": positive(f"{buffer}.model.step_ps", model["step_ps"]),
                       "span_ns": positive(f"{buffer}.model.span_ns", model["span_ns"]),
                       "snap_margin": number(f"{buffer}.model.snap_margin", model["snap_margin"])}
    if not 0 <= search["model"]["snap_margin"] < 0.5:
        raise SizingError(f"{buffer}.model.snap_margin is {search['model']['snap_margin']:g}, not from 0 to under 0.5")
    transient = table(f"{buffer}.transient", cell["transient"], ("phase_ns", "step_ps"))
    search["transient"] = {key: positive(f"{buffer}.transient.{key}", transient[key]) for key in ("phase_ns", "step_ps")}

    # Devices
    devices = {}
    for name, given in table(f"{buffer}.devices", cell["devices"], ()).items():
        where = f"{buffer}.devices.{name}"
        given = table(where, given, ("l",))
        device = {"l": positive(f"{where}.l", given["l"])}
        if "w" in given or "most_fingers" in given:
            given = table(where, given, ("w", "most_fingers"))
            device["w"] = positive(f"{where}.w", given["w"])
            device["most_fingers"] = whole(f"{where}.most_fingers", given["most_fingers"])
        if "l_range" in given:
            span = given["l_range"]
            if not isinstance(span, list) or len(span) != 2:
                raise SizingError(f"{where}.l_range is {span!r}, not a pair [least, most]")
            span = [positive(f"{where}.l_range", value) for value in span]
            if not span[0] <= device["l"] <= span[1]:
                raise SizingError(f"{where}.l = {device['l']:g} lies outside its l_range {span}")
            if span[0] < lengths[0] - 1e-9 or span[1] > lengths[-1] + 1e-9:
                raise SizingError(f"{where}.l_range {span} reaches past the calibrated PMOS lengths {lengths[0]:g} to {lengths[-1]:g} um")
            device["l_range"] = span
        devices[name] = device
    if not devices:
        raise SizingError(f"{buffer}.devices holds no device")
    search["devices"] = devices
    search["drive"]["devices"] = names(f"{buffer}.drive.devices", drive["devices"], devices)
    if driven := [name for name in search["drive"]["devices"] if "w" in devices[name]]:
        raise SizingError(f"{buffer}.devices.{driven[0]} is set by the drive, so it takes no w")
    if unsized := [name for name in devices if name not in search["drive"]["devices"] and "w" not in devices[name]]:
        raise SizingError(f"{buffer}.devices.{unsized[0]}.w is missing")
    pairs = cvsl["pairs"]
    if not isinstance(pairs, list) or not pairs or any(not isinstance(pair, list) or len(pair) != 2 or any(
            name not in devices for name in pair) for pair in pairs):
        raise SizingError(f"{buffer}.cvsl.pairs is {pairs!r}, not a list of [NMOS, PMOS] pairs of listed devices")
    search["cvsl"] = {"pairs": [list(pair) for pair in pairs],
                      "least_ratio": positive(f"{buffer}.cvsl.least_ratio", cvsl["least_ratio"])}
    return search


# Schematic

def sizes_of(path):
    """{device: {w, l, fingers}} as a hand-written schematic gives them."""
    found = {}
    for line, words in sizing.device_lines(path):
        given = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            found[words[0][1:].upper()] = {"w": float(given["w"].rstrip("u")), "l": float(given["l"].rstrip("u")),
                                            "fingers": int(given.get("ng", "1"))}
        except (KeyError, ValueError):
            raise SizingError(f"{path}: can't read the sizes of '{line.strip()}'") from None
    return found


def circuit(topology):
    """The cell's nodes, the rail of each, and its devices with their calibration groups."""
    nodes = []
    for _, terminals in topology.values():
        for net in terminals[:3]:
            if net not in SUPPLIES and net != INPUT and net not in nodes:
                nodes.append(net)
    if OUTPUT not in nodes:
        raise SizingError(f"the schematic has no {OUTPUT} node")

    # Find each node's rail from the PMOS that pulls it up
    level = {INPUT: "vddl"}
    for name, (model, (drain, gate, source, bulk)) in topology.items():
        if source not in SUPPLIES:
            raise SizingError(f"{name}'s source is on {source}, but the model needs every source on a supply")
        if gate in SUPPLIES:
            raise SizingError(f"{name}'s gate is tied to {gate}, which the model does not take")
        if sizing.MODELS[model] == "pmos" and drain in nodes:
            level[drain] = SUPPLIES[source]
    if floating := [node for node in nodes if node not in level]:
        raise SizingError(f"no PMOS pulls {floating[0]} up, so its rail is not known")

    devices = {}
    for name, (model, (drain, gate, source, bulk)) in topology.items():
        kind = sizing.MODELS[model]
        current = "pmos_vddl" if kind == "pmos" and bulk == "VDDL" else f"{kind}_{level[gate]}"
        if kind == "pmos" and (current == "pmos_vddh") != (bulk == "VDDH") or current == "pmos_vddl" and level[gate] != "vddl":
            raise SizingError(f"{name} is a PMOS with its body on {bulk} and its gate swinging to {level[gate].upper()}, which no grid covers")
        devices[name] = {"kind": kind, "drain": drain, "gate": gate, "source": source, "current": current,
                         "drain_cap": f"{kind}_drain_{level[drain]}" if drain in nodes else None,
                         "gate_cap": f"{kind}_gate_{level[gate]}",
                         "miller": f"{kind}_miller_{current.split('_')[1]}"}
    return {"nodes": nodes, "level": level, "devices": devices}


def logic(circuit, clock):
    """Each node's settled value, 0 or 1, with CLK at the given value."""
    values = {INPUT: clock, "VDDH": 1, "VDDL": 1, "VSS": 0}
    for _ in range(len(circuit["nodes"]) + 1):
        changed = False
        for node in circuit["nodes"]:
            pulls = {values[device["source"]] for device in circuit["devices"].values()
                     if device["drain"] == node and values.get(device["gate"]) == (1 if device["kind"] == "nmos" else 0)}
            if len(pulls) > 1:
                raise SizingError(f"{node} is pulled both ways with CLK at {clock}")
            if pulls and values.get(node) != min(pulls):
                values[node] = min(pulls)
                changed = True
        if not changed:
            break
    if unset := [node for node in circuit["nodes"] if node not in values]:
        raise SizingError(f"nothing drives {unset[0]} with CLK at {clock}")
    return {node: values[node] for node in circuit["nodes"]}


# Row limits

def bands(circuit, rules):
    """Widest finger of each device's row, from the template's bands."""
    found = {}
    for name, device in circuit["devices"].items():
        band = "nmos" if device["kind"] == "nmos" else ("vddl_pmos" if device["current"] == "pmos_vddl" else "vddh_pmos")
        low, high = rules.template[band]
        found[name] = round(high - low, 6)
    return found


def least_finger(rules):
    """The contacted finger width, Cnt.a + 2 Cnt.c."""
    return round(rules.rules["Cnt.a"] + 2 * rules.rules["Cnt.c"], 6)


def shortest(rules):
    return {"nmos": rules.rules["Gat.a3"], "pmos": rules.rules["Gat.a4"]}


def limit_faults(devices, search, circuit, rules):
    """Every size that the row can't draw or the search does not allow, as sentences."""
    widest, least, kit = bands(circuit, rules), least_finger(rules), shortest(rules)
    found = []
    for name, size in devices.items():
        finger = size["w"] / size["fingers"]
        rule = search["devices"][name]
        kind = circuit["devices"][name]["kind"]
        if finger < least - 1e-9:
            found.append(f"{name} has {finger:g} um fingers, under the contacted finger width of {least:g} um")
        if finger > widest[name] + 1e-9:
            found.append(f"{name} has {finger:g} um fingers, wider than its row's {widest[name]:g} um")
        if not rule_table.on_grid(finger) or not rule_table.on_grid(size["l"]):
            found.append(f"{name} is {size['w']:g}/{size['l']:g} um in {size['fingers']} fingers, off the {rule_table.GRID:g} um grid")
        if "most_fingers" in rule and size["fingers"] > rule["most_fingers"]:
            found.append(f"{name} has {size['fingers']} fingers, more than {rule['most_fingers']}")
        low, high = rule.get("l_range", [rule["l"]] * 2)
        if not low - 1e-9 <= size["l"] <= high + 1e-9:
            found.append(f"{name} is {size['l']:g} um long, outside {low:g} to {high:g} um")
        if size["l"] < kit[kind] - 1e-9:
            found.append(f"{name} is {size['l']:g} um long, under the 3.3 V device's {kit[kind]:g} um")
    return found


# Calibration

def corner_header(point, title):
    return (f"{title}\n.lib cornerMOShv.lib mos_{point['process']}\n.temp {point['temp']:g}\n"
            f"VH vddh 0 {point['vddh']:g}\nVL vddl 0 {point['vddl']:g}\n")


def beyond(steps):
    """Last grid index: the grids reach a quarter past each level, for nodes that overshoot their rails."""
    return steps + steps // 4


def iv_deck(point, model):
    """I-V grids of each gating, 1 um wide: the gate at a share of its level, the drain at a share of its supply."""
    steps, lengths, kit = model["grid_steps"], model["pmos_lengths"], model["shortest"]
    reach = beyond(steps) / steps
    vddh, vddl = point["vddh"], point["vddl"]
    lines = [corner_header(point, f"Clock buffer I-V grids at {point['process']} {point['temp']:g} C").rstrip(), "VX x 0 0", "VY y 0 0"]
    for name, gate in (("nmos_vddl", vddl), ("nmos_vddh", vddh)):
        lines += [f"EG_{name} g_{name} 0 y 0 {gate:g}", f"ED_{name} d_{name} 0 x 0 {vddh:g}", f"VI_{name} d_{name} m_{name} 0",
                  f"XI_{name} m_{name} g_{name} 0 0 sg13_hv_nmos w=1u l={kit['nmos']:g}u ng=1"]

    # One VDDH PMOS for each calibrated length; the VDDL PMOS has its body on VDDL
    pmos = [(f"pmos_vddh_{index}", "vddh", vddh, length) for index, length in enumerate(lengths)]
    pmos.append(("pmos_vddl", "vddl", vddl, kit["pmos"]))
    for name, rail, level, length in pmos:
        lines += [f"EG_{name} g_{name} {rail} y 0 {-level:g}", f"ED_{name} d_{name} {rail} x 0 {-level:g}",
                  f"VI_{name} {rail} s_{name} 0", f"XI_{name} d_{name} g_{name} s_{name} s_{name} sg13_hv_pmos w=1u l={length:g}u ng=1"]
    currents = ["nmos_vddl", "nmos_vddh", *[name for name, *_ in pmos]]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vx 0 {reach:.10g} {1 / steps:.10g} vy 0 {reach:.10g} {1 / steps:.10g}",
              "wrdata iv.txt v(y) " + " ".join(f"i(vi_{name})" for name in currents), ".endc", ".end"]
    return "\n".join(lines) + "\n", currents


def ramped(group):
    """Rail of the swing that a capacitance group ramps: a Miller group ramps the drain of an on device."""
    kind, terminal, rail = group.split("_")
    if terminal == "miller":
        return "vddl" if kind == "pmos" and rail == "vddl" else "vddh"
    return rail


def references(kind, model):
    return ([(width, fingers, model["shortest"][kind]) for width, fingers in REFERENCES]
            + [(width, fingers, model["pmos_lengths"][-1]) for width, fingers in LONG_REFERENCES])


def charge_deck(point, model):
    """Reference devices, each with one terminal ramped over 1 ns, and the current of every ramp.

    A gate group ramps the gate with the other terminals at rest, a drain group the
    drain of an off device, and a Miller group the drain of a device whose gate is
    held at its level, so that the gate current carries the gate-drain coupling."""
    lines = [corner_header(point, f"Clock buffer capacitances at {point['process']} {point['temp']:g} C").rstrip()]
    probes = []
    for group in CAPACITANCES:
        kind, terminal, rail = group.split("_")
        level = point[ramped(group)]
        rest = "0" if kind == "nmos" else rail
        off, on = (0, level) if kind == "nmos" else (level, 0)
        ramp = f"pwl(0 {off:g} 1n {on:g})"
        held = {"nmos": point[rail] if terminal == "miller" else 0, "pmos": 0 if terminal == "miller" else point[rail]}[kind]
        for index, (width, fingers, length) in enumerate(references(kind, model)):
            tag = f"{group}_{index}"
            device = f"sg13_hv_{kind} w={width:g}u l={length:g}u ng={fingers}"
            lines.append(f"VR_{tag} r_{tag} 0 {ramp}")
            if terminal == "gate":
                lines.append(f"XC_{tag} {rest} r_{tag} {rest} {rest} {device}")
                probes.append(f"i(vr_{tag})")
            else:
                lines += [f"VO_{tag} o_{tag} 0 {held:g}", f"XC_{tag} r_{tag} o_{tag} {rest} {rest} {device}"]
                probes += [f"i(vo_{tag})"] + ([f"i(vr_{tag})"] if terminal == "drain" else [])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 5p 1n 0 5p",
              "wrdata charge.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diffusion(width, fingers):
    """Drain area and perimeter as the kit's model card computes them for a schematic device."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
    else:
        area = finger * Z2 / 2 * fingers
        perimeter = (finger + Z2) * fingers
    return area, perimeter


def basis(terminal, width, length, fingers):
    """Terms of the capacitance fits: a gate (or a Miller coupling), a drain or an overlap."""
    if terminal == "drain":
        return [*diffusion(width, fingers), width, width / fingers]
    if terminal == "overlap":
        return [width, width / fingers]
    return [width, width * length, width / fingers, fingers]


def calibrate(point, model, folder):
    """I-V grids in uA per um and fitted capacitances in fF at one point, from one DC run and one short transient."""
    folder = Path(folder)
    deck, currents = iv_deck(point, model)
    sizing.run(deck, folder / "iv")
    sizing.run(charge_deck(point, model), folder / "charge")
    return read_calibration(folder, point, model, currents)


def read_calibration(folder, point, model, currents):
    folder = Path(folder)
    steps = model["grid_steps"]
    size = beyond(steps) + 1
    path = folder / "iv" / "iv.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"the calibration run left no readable {path}: {error}") from None
    if data.shape != (size * size, len(currents) + 2):
        raise SizingError(f"the calibration run wrote {data.shape[0]} rows of {data.shape[1]} columns "
                          f"in {path}, not {size * size} of {len(currents) + 2}")
    expected_x = np.tile(np.arange(size) / steps, size)
    expected_y = np.repeat(np.arange(size) / steps, size)
    if not (np.allclose(data[:, 0], expected_x, atol=1e-6) and np.allclose(data[:, 1], expected_y, atol=1e-6)):
        raise SizingError(f"the calibration run swept another grid than {size} by {size} in {path}")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"the calibration run wrote a value that is not a number in {path}")
    grids = {name: data[:, 2 + index].reshape(size, size) * 1e6 for index, name in enumerate(currents)}

    # Fit each capacitance group, one fit for each share of its swing
    segments = model["charge_segments"]
    charges = read_charges(folder / "charge" / "charge.txt", segments)
    capacitances = {}
    for group in CAPACITANCES:
        kind, terminal, _ = group.split("_")
        level = point[ramped(group)]
        refs = references(kind, model)
        probed = {"gate": [("vr", group)], "drain": [("vr", group), ("vo", group.replace("drain", "overlap"))],
                  "miller": [("vo", group)]}[terminal]
        for prefix, name in probed:
            values = []
            for index in range(len(refs)):
                probe = f"i({prefix}_{group}_{index})"
                if probe not in charges:
                    raise SizingError(f"the calibration run wrote no {probe} in {folder / 'charge' / 'charge.txt'}")
                values.append(np.abs(charges[probe]) / (level / segments) * 1e15)
            values = np.array(values)
            if "overlap" in name:
                capacitances[name] = fit("overlap", refs, values.mean(axis=1))
            else:
                capacitances[name] = np.array([fit(terminal, refs, values[:, segment]) for segment in range(segments)])
    return {"point": point, "grids": grids, "capacitances": capacitances, "lengths": model["pmos_lengths"],
            "shortest": model["shortest"], "steps": steps, "last": size - 1}


def read_charges(path, segments):
    """Charge through each probe in each of equal shares of the 1 ns ramp, in C."""
    try:
        with open(path) as file:
            labels = file.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"the calibration run left no readable {path}: {error}") from None
    if len(labels) != data.shape[1] or len(data) < 4 * segments or not np.all(np.isfinite(data)):
        raise SizingError(f"the calibration run wrote a garbled {path}")
    moments = data[:, 0]
    if abs(moments[-1] - 1e-9) > 1e-12:
        raise SizingError(f"the calibration run in {path} ends at {moments[-1]:g} s, not 1 ns")
    ends = np.linspace(0, 1e-9, segments + 1)
    found = {}
    for column, label in enumerate(labels[1:], start=1):
        total = np.concatenate([[0.0], np.cumsum(np.diff(moments) * (data[1:, column] + data[:-1, column]) / 2)])
        found[label.lower()] = np.diff(np.interp(ends, moments, total))
    return found


def fit(terminal, refs, values):
    matrix = np.array([basis(terminal, width, length, fingers) for width, fingers, length in refs])
    coefficients, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    return coefficients


def on_currents(calibration):
    """Current per um of each gating at full and at half drain voltage, in uA, at the shortest length."""
    steps, grids = calibration["steps"], calibration["grids"]
    shortest_grids = {"nmos_vddl": grids["nmos_vddl"], "nmos_vddh": grids["nmos_vddh"],
                      "pmos_vddh": grids["pmos_vddh_0"], "pmos_vddl": grids["pmos_vddl"]}
    return {name: (float(grid[steps, steps]), float(grid[steps, steps // 2])) for name, grid in shortest_grids.items()}


def pmos_grid(calibration, length):
    """The VDDH PMOS grid at a length, linear in 1 / L between the calibrated lengths."""
    lengths = calibration["lengths"]
    inverse = [1 / value for value in reversed(lengths)]
    index = min(max(int(np.searchsorted(inverse, 1 / length)) - 1, 0), len(lengths) - 2)
    low, high = inverse[index], inverse[index + 1]
    share = (1 / length - low) / (high - low)
    longer = calibration["grids"][f"pmos_vddh_{len(lengths) - 1 - index}"]
    shorter = calibration["grids"][f"pmos_vddh_{len(lengths) - 2 - index}"]
    return (1 - share) * longer + share * shorter


def device_grid(calibration, device, length):
    if device["current"] == "pmos_vddh":
        return pmos_grid(calibration, length)
    calibrated = calibration["shortest"][device["kind"]]
    if abs(length - calibrated) > 1e-9:
        raise SizingError(f"the {device['current']} grid is calibrated at {calibrated:g} um only, not {length:g} um")
    return calibration["grids"][device["current"]]


def on_current(calibration, device, size):
    """Current of a sized device at full gate and drain voltage, in uA."""
    steps = calibration["steps"]
    return float(size["w"] * device_grid(calibration, device, size["l"])[steps, steps])


# Drive

def whole_fingers(width, widest, length):
    """The least whole number of the widest fingers that reaches a width."""
    fingers = max(1, math.ceil(round(width / widest, 6)))
    return {"w": round(fingers * widest, 6), "l": length, "fingers": fingers}


def drive(search, circuit, calibration, widest):
    """The drive devices at strength times the current of the reference cell's device of each kind.

    Each reference device is gated at VDDH, as in the reference cell, and each drive
    device at the level that drives its gate in this cell."""
    path = sizing.CELLS / f"{search['drive']['reference']}.spice"
    reference, reference_sizes = sizing.read_schematic(path), sizes_of(path)
    sizes, figures = {}, {}
    for name in search["drive"]["devices"]:
        device = circuit["devices"][name]
        matches = [other for other, (model, _) in reference.items() if sizing.MODELS[model] == device["kind"]]
        if len(matches) != 1:
            raise SizingError(f"{path.name} holds {len(matches)} {device['kind'].upper()}, so {name}'s drive is not defined")
        gated_high = {"kind": device["kind"], "current": f"{device['kind']}_vddh"}
        wanted = search["drive"]["strength"] * on_current(calibration, gated_high, reference_sizes[matches[0]])
        length = search["devices"][name]["l"]
        per_um = on_current(calibration, device, {"w": 1.0, "l": length})
        sizes[name] = whole_fingers(wanted / per_um, widest[name], length)
        figures[name] = {"wanted": wanted, "carried": on_current(calibration, device, sizes[name])}
    return sizes, figures


# Model

def threshold(grid, level, length, steps):
    """Gate voltage at which the grid's current at full drain voltage reaches 0.1 uA times W / L."""
    current = grid[:, steps]
    wanted = 0.1 / length
    above = np.nonzero(current >= wanted)[0]
    if not len(above):
        return level
    index = int(above[0])
    if index == 0:
        return 0.0
    low, high = current[index - 1], current[index]
    return level * (index - 1 + (wanted - low) / (high - low)) / steps


class Model:
    """CLK-to-Y delays of the cell from the calibrated device currents and node charges.

    Each device draws its current from the grid of its gating at its own terminal
    voltages. Each node carries the gate and drain capacitances fitted on the
    reference devices, each at the node's own voltage. Each device couples its gate
    to its drain by the coupling measured with its gate on, less as the gate falls
    toward threshold, so that CLK pushes every drain it gates and Y pushes back on
    XB through MP4. The node voltages are integrated by fourth-order Runge-Kutta at a
    fixed step from the settled state before each edge, so the delays are smooth in
    the sizes."""

    def __init__(self, circuit, calibration, search):
        self.circuit, self.calibration, self.search = circuit, calibration, search
        self.point = calibration["point"]
        self.nodes = circuit["nodes"]
        self.names = list(circuit["devices"])
        self.steps, self.last = calibration["steps"], calibration["last"]
        self.segments = search["model"]["charge_segments"]
        column = {net: index for index, net in enumerate(self.nodes + [INPUT, *SUPPLIES])}
        rails = {"vddh": self.point["vddh"], "vddl": self.point["vddl"], "vss": 0.0}
        self.rails = np.array([rails[SUPPLIES[net]] for net in SUPPLIES])
        devices = [circuit["devices"][name] for name in self.names]
        self.sign = np.array([1.0 if device["kind"] == "nmos" else -1.0 for device in devices])
        self.gate = np.array([column[device["gate"]] for device in devices])
        self.drain = np.array([column[device["drain"]] for device in devices])
        self.source = np.array([column[device["source"]] for device in devices])
        self.gate_node = [self.nodes.index(device["gate"]) if device["gate"] in self.nodes else -1 for device in devices]
        self.drain_node = [self.nodes.index(device["drain"]) if device["drain"] in self.nodes else -1 for device in devices]
        gate_level = {"nmos_vddl": "vddl", "nmos_vddh": "vddh", "pmos_vddh": "vddh", "pmos_vddl": "vddl"}
        drain_level = {"nmos_vddl": "vddh", "nmos_vddh": "vddh", "pmos_vddh": "vddh", "pmos_vddl": "vddl"}
        self.gate_scale = np.array([rails[gate_level[device["current"]]] for device in devices])
        self.drain_scale = np.array([rails[drain_level[device["current"]]] for device in devices])
        self.level = np.array([rails[circuit["level"][node]] for node in self.nodes])

        # Charge each device takes from its drain node
        count = len(self.nodes)
        self.into = np.zeros((len(devices), count))
        for index in range(len(devices)):
            if self.drain_node[index] >= 0:
                self.into[index, self.drain_node[index]] = -self.sign[index]

        # Coupling of each device: its drain to its gate node, or to CLK as a pushed charge
        self.pattern = np.zeros((len(devices), count * count))
        self.injection = np.zeros((len(devices), count))
        for index in range(len(devices)):
            drain, gate = self.drain_node[index], self.gate_node[index]
            if drain < 0:
                continue
            self.pattern[index, drain * count + drain] += 1
            if gate >= 0:
                self.pattern[index, gate * count + drain] -= 1
                self.pattern[index, drain * count + gate] -= 1
            else:
                self.injection[index, drain] = 1

    @staticmethod
    def fingers(size, widest):
        return float(size["fingers"]) if "fingers" in size else max(1.0, size["w"] / widest)

    def capacitance(self, group, terminal, width, length, fingers):
        """A fitted capacitance in fF (one for each share of the swing where the fit has shares), blended between whole finger counts."""
        coefficients = self.calibration["capacitances"][group]
        low = math.floor(fingers)
        share = fingers - low
        value = coefficients @ np.array(basis(terminal, width, length, low))
        if share > 1e-9:
            value = (1 - share) * value + share * (coefficients @ np.array(basis(terminal, width, length, low + 1)))
        return value

    def parts(self, devices, widest):
        """Gate, drain less overlap, overlap and on-state coupling of each device, in fF."""
        found = {"gate": [], "drain": [], "overlap": [], "miller": []}
        for name in self.names:
            device, size = self.circuit["devices"][name], devices[name]
            fingers = self.fingers(size, widest[name])
            overlap, drain = 0.0, np.zeros(self.segments)
            if device["drain_cap"]:
                overlap = self.capacitance(device["drain_cap"].replace("drain", "overlap"), "overlap", size["w"], size["l"], fingers)
                drain = self.capacitance(device["drain_cap"], "drain", size["w"], size["l"], fingers) - overlap
            found["gate"].append(self.capacitance(device["gate_cap"], "gate", size["w"], size["l"], fingers))
            found["drain"].append(drain)
            found["overlap"].append(overlap)
            found["miller"].append(self.capacitance(device["miller"], "gate", size["w"], size["l"], fingers))
        return {key: np.array(values) for key, values in found.items()}

    def input_capacitance(self, devices, widest):
        """CLK charge over VDDL in fF: the gates on CLK, and their overlaps times their drain's swing over VDDL."""
        parts = self.parts(devices, widest)
        total = 0.0
        for index, name in enumerate(self.names):
            device = self.circuit["devices"][name]
            if device["gate"] != INPUT:
                continue
            total += parts["gate"][index].mean()
            if device["drain"] in self.nodes:
                total += self.point[self.circuit["level"][device["drain"]]] / self.point["vddl"] * parts["overlap"][index]
        return float(total)

    def ratio(self, devices, nmos, pmos):
        """Current of a VDDL-gated NMOS over that of the fully-on VDDH PMOS, both drains at VDDH / 2."""
        steps, found = self.steps, self.circuit["devices"]
        pull_down = devices[nmos]["w"] * device_grid(self.calibration, found[nmos], devices[nmos]["l"])[steps, steps // 2]
        pull_up = devices[pmos]["w"] * device_grid(self.calibration, found[pmos], devices[pmos]["l"])[steps, steps // 2]
        return float(pull_down / pull_up)

    def delays(self, batch, widest, rise_to=0.5, fall_to=0.5):
        """(rise, fall) times in ns of each sizing of the batch, from CLK at half VDDL to Y rising through
        rise_to or falling through fall_to of VDDH; nan where Y never crosses."""
        count, members = len(batch), 2 * len(batch)
        size, segments = self.last + 1, self.segments
        edge, start = self.search["clk_edge_ns"], 0.05
        vddl, vddh = self.point["vddl"], self.point["vddh"]
        nodes, names = len(self.nodes), len(self.names)

        # Tables and capacitances of each sizing, the same for both edges
        tables, shared, thresholds = [], {}, []
        offsets = np.zeros((members, names), dtype=int)
        widths, threshold_of = np.zeros((members, names)), np.zeros((members, names))
        overlap, miller = np.zeros((members, names)), np.zeros((members, names, segments))
        grounded = np.zeros((members, nodes, segments))
        grounded[:, self.nodes.index(OUTPUT)] = self.search["load_pf"] * 1000
        for member, devices in enumerate(batch):
            parts = self.parts(devices, widest)
            both = [member, member + count]
            overlap[both] = parts["overlap"]
            miller[both] = parts["miller"]
            for index, name in enumerate(self.names):
                device = self.circuit["devices"][name]
                length = devices[name]["l"]
                key = (device["current"], round(length, 9))
                if key not in shared:
                    shared[key] = len(tables)
                    grid = device_grid(self.calibration, device, length)
                    tables.append(grid.ravel())
                    thresholds.append(threshold(grid, self.gate_scale[index], length, self.steps))
                offsets[both, index] = shared[key] * size * size
                threshold_of[both, index] = thresholds[shared[key]]
                widths[both, index] = devices[name]["w"] * 1e-6

                # A PMOS ramp runs down from its rail, so its shares are turned round to rising node voltage
                order = slice(None) if device["kind"] == "nmos" else slice(None, None, -1)
                if self.drain_node[index] >= 0:
                    grounded[both, self.drain_node[index]] += parts["drain"][index][order]
                if self.gate_node[index] >= 0:
                    grounded[both, self.gate_node[index]] += parts["gate"][index][order]
        grid = np.concatenate(tables)
        flat_grounded, flat_miller = grounded.ravel() * 1e-15, miller.ravel() * 1e-15
        overlap = overlap * 1e-15
        full = self.gate_scale - threshold_of
        node_rows = np.arange(members * nodes) * segments
        device_rows = np.arange(members * names).reshape(members, names) * segments
        diagonal = np.arange(nodes) * (nodes + 1)
        gate_step, drain_step = self.steps / self.gate_scale, self.steps / self.drain_scale
        drain_share, node_share = segments / self.drain_scale, segments / self.level

        # Start each edge from its settled state: CLK low before Y falls, high before it rises
        volts = np.zeros((members, nodes))
        for half, clock_level in ((slice(0, count), 0), (slice(count, members), 1)):
            settled = logic(self.circuit, clock_level)
            volts[half] = [settled[node] * level for node, level in zip(self.nodes, self.level)]
        rising = np.repeat([True, False], count)
        slope = np.where(rising, vddl, -vddl) / (edge * 1e-9)
        known = np.zeros((members, nodes + 1 + len(self.rails)))
        known[:, nodes + 1:] = self.rails

        def derivative(now, state):
            share = min(max((now * 1e9 - start) / edge, 0.0), 1.0)
            known[:, :nodes] = state
            known[:, nodes] = np.where(rising, share, 1 - share) * vddl
            gate_source = self.sign * (known[:, self.gate] - known[:, self.source])
            drain_source = self.sign * (known[:, self.drain] - known[:, self.source])
            reverse = drain_source < 0
            gate_source = np.where(reverse, gate_source - drain_source, gate_source)
            drain_source = np.abs(drain_source)

            # Currents from the grids
            gate_index = np.minimum(np.maximum(gate_source * gate_step, 0), self.last)
            drain_index = np.minimum(drain_source * drain_step, self.last)
            gate_low = np.minimum(gate_index.astype(int), self.last - 1)
            drain_low = np.minimum(drain_index.astype(int), self.last - 1)
            gate_share, drain_share_of = gate_index - gate_low, drain_index - drain_low
            corner = offsets + gate_low * size + drain_low
            current = ((1 - gate_share) * ((1 - drain_share_of) * grid[corner] + drain_share_of * grid[corner + 1])
                       + gate_share * ((1 - drain_share_of) * grid[corner + size] + drain_share_of * grid[corner + size + 1]))
            charge = (np.where(reverse, -current, current) * widths) @ self.into

            # Gate-drain coupling, its drain axis stretched as the gate falls toward threshold
            on = np.minimum(np.maximum((gate_source - threshold_of) / full, 0.0), 1.0)
            stretched = np.maximum(np.minimum(drain_source * drain_share / np.maximum(on, 1e-3) - 0.5, segments - 1), 0)
            low = np.minimum(stretched.astype(int), segments - 2)
            stretched = stretched - low
            coupled = (1 - stretched) * flat_miller[device_rows + low] + stretched * flat_miller[device_rows + low + 1]
            coupling = overlap + on * np.maximum(coupled - overlap, 0.0)
            if start <= now * 1e9 < start + edge:
                charge += (coupling @ self.injection) * slope[:, None]

            # Node capacitances at the node voltages, linear between the centres of the shares
            share_of = np.maximum(np.minimum(state * node_share - 0.5, segments - 1), 0).ravel()
            low = np.minimum(share_of.astype(int), segments - 2)
            share_of = share_of - low
            own = ((1 - share_of) * flat_grounded[node_rows + low] + share_of * flat_grounded[node_rows + low + 1]).reshape(members, nodes)
            matrix = coupling @ self.pattern
            matrix[:, diagonal] += own
            return np.linalg.solve(matrix.reshape(members, nodes, nodes), charge[:, :, None])[:, :, 0]

        # Integrate until every Y has crossed its threshold
        step = self.search["model"]["step_ps"] * 1e-12
        span = self.search["model"]["span_ns"] * 1e-9
        output = self.nodes.index(OUTPUT)
        target = np.where(rising, fall_to, rise_to) * vddh
        crossed = np.full(members, np.nan)
        now = 0.0
        while now < span and np.isnan(crossed).any():
            first = derivative(now, volts)
            second = derivative(now + step / 2, volts + step / 2 * first)
            third = derivative(now + step / 2, volts + step / 2 * second)
            fourth = derivative(now + step, volts + step * third)
            later = volts + step / 6 * (first + 2 * second + 2 * third + fourth)
            before, after = volts[:, output] - target, later[:, output] - target
            through = np.isnan(crossed) & np.where(rising, (before > 0) & (after <= 0), (before < 0) & (after >= 0))
            crossed[through] = now + step * before[through] / (before[through] - after[through])
            volts, now = later, now + step
        delay = (crossed - (start + edge / 2) * 1e-9) * 1e9
        return delay[count:], delay[:count]


# Search

def variables(search, fixed):
    """(device, w or l) of each searched size."""
    found = []
    for name, rule in search["devices"].items():
        if name not in fixed:
            found += [(name, "w")] + ([(name, "l")] if "l_range" in rule else [])
    return found


def sized(x, keys, fixed, search):
    devices = {name: dict(size) for name, size in fixed.items()}
    for name, rule in search["devices"].items():
        devices.setdefault(name, {"w": rule.get("w"), "l": rule["l"]})
    for value, (name, key) in zip(x, keys):
        devices[name][key] = float(value)
    return devices


def far_times(search, models, batch, widest):
    """{point: (rise, fall)} times of each sizing of the batch to Y's far thresholds, at every objective point."""
    objective = search["objective"]
    return {name: models[name].delays(batch, widest, objective["rise_to"], objective["fall_to"])
            for name in objective["points"]}


def latest(times):
    """The latest of each sizing's times over every point and both edges; inf where Y never crosses."""
    stacked = np.array([values for edges in times.values() for values in edges], dtype=float)
    return np.where(np.isnan(stacked), np.inf, stacked).max(axis=0)


def optimise(search, models, fixed, widest, least):
    """The continuous sizing with the least latest far-threshold time over the objective points, by SLSQP.

    The latest time is minimised as a bound t above every point's rise and fall
    times, so that the objective stays smooth where they swap places."""
    keys = variables(search, fixed)
    span = search["model"]["span_ns"]
    bounds = [(least, search["devices"][name]["most_fingers"] * widest[name]) if key == "w"
              else tuple(search["devices"][name]["l_range"]) for name, key in keys]
    start = [search["devices"][name][key] for name, key in keys]
    step, cache = 1e-3, {}

    # Times and their slopes from one batch: the sizing and a forward step in each size
    def delays(x):
        key = tuple(np.round(x[:-1], 12))
        if key not in cache:
            batch = [sized(x[:-1], keys, fixed, search)]
            for index in range(len(keys)):
                moved = np.array(x[:-1], dtype=float)
                moved[index] += step
                batch.append(sized(moved, keys, fixed, search))
            found = []
            for edges in far_times(search, models, batch, widest).values():
                for values in edges:
                    values = np.nan_to_num(values, nan=span)
                    found.append((values[0], (values[1:] - values[0]) / step))
            cache[key] = found
        return cache[key]

    def edge(which):
        return {"type": "ineq", "fun": lambda x: x[-1] - delays(x)[which][0],
                "jac": lambda x: np.concatenate([-delays(x)[which][1], [1.0]])}

    # Hold the capacitance and the ratio a margin inside their limits, so that a grid neighbour holds them too
    margin = search["model"]["snap_margin"]
    capacitance = models[search["clk_capacitance"]["corner"]]
    most = search["clk_capacitance"]["most_ff"] * (1 - margin)
    least_ratio = search["cvsl"]["least_ratio"] * (1 + margin)
    constraints = [edge(which) for which in range(2 * len(search["objective"]["points"]))]
    constraints += [{"type": "ineq", "fun": lambda x: 1 - capacitance.input_capacitance(sized(x[:-1], keys, fixed, search), widest) / most}]
    for point in search["cold_points"]:
        for nmos, pmos in search["cvsl"]["pairs"]:
            constraints.append({"type": "ineq", "fun": lambda x, model=models[point], nmos=nmos, pmos=pmos:
                                model.ratio(sized(x[:-1], keys, fixed, search), nmos, pmos) / least_ratio - 1})
    first = delays(np.array(start + [0.0]))
    x0 = np.array(start + [max(value for value, _ in first)])
    print(f"sizing: {search['cell']} SLSQP over {len(keys)} sizes from a latest far-threshold time of {x0[-1] * 1000:.0f} ps", flush=True)
    result = minimize(lambda x: x[-1], x0, jac=lambda x: np.eye(len(x))[-1], method="SLSQP",
                      bounds=bounds + [(0.0, span)], constraints=constraints, options={"maxiter": 60, "ftol": 1e-5})
    print(f"sizing: {search['cell']} SLSQP {'converged' if result.success else 'stopped'} after {result.nit} iterations "
          f"and {len(cache)} model batches, latest far-threshold time {result.x[-1] * 1000:.0f} ps "
          f"at {', '.join(search['objective']['points'])}", flush=True)
    if not result.success:
        raise SizingError(f"SLSQP found no {search['cell']} sizing: {result.message}")
    return sized(result.x[:-1], keys, fixed, search)


def candidates(continuous, search, fixed, widest, least):
    """Every grid neighbour of the continuous sizing, each searched device in whole fingers."""
    grid = rule_table.GRID

    def neighbours(value):
        return sorted({round(math.floor(round(value / grid, 6)) * grid, 6), round(math.ceil(round(value / grid, 6)) * grid, 6)})

    choices = []
    for name, size in continuous.items():
        if name in fixed:
            continue
        fingers = max(1, math.ceil(round(size["w"] / widest[name], 6)))
        widths = sorted({round(min(max(value, least), widest[name]) * fingers, 6) for value in neighbours(size["w"] / fingers)})
        lengths = neighbours(size["l"]) if "l_range" in search["devices"][name] else [search["devices"][name]["l"]]
        choices.append([(name, {"w": width, "l": length, "fingers": fingers}) for width in widths for length in lengths])
    found = [dict(fixed)]
    for options in choices:
        found = [{**partial, name: size} for partial in found for name, size in options]
    return found


def snap(continuous, search, models, circuit, rules, fixed):
    """The grid neighbour of the continuous sizing with the least latest far-threshold time that holds every constraint."""
    widest = bands(circuit, rules)
    tried = candidates(continuous, search, fixed, widest, least_finger(rules))
    capacitance = models[search["clk_capacitance"]["corner"]]
    holding = []
    for devices in tried:
        if limit_faults(devices, search, circuit, rules):
            continue
        if capacitance.input_capacitance(devices, widest) > search["clk_capacitance"]["most_ff"] + 1e-9:
            continue
        if any(models[point].ratio(devices, nmos, pmos) < search["cvsl"]["least_ratio"] - 1e-9
               for point in search["cold_points"] for nmos, pmos in search["cvsl"]["pairs"]):
            continue
        holding.append(devices)
    if not holding:
        raise SizingError(f"none of the {len(tried)} grid neighbours of the SLSQP sizing holds every constraint")
    worst = latest(far_times(search, models, holding, widest))
    if np.isinf(worst).all():
        raise SizingError("no grid neighbour of the SLSQP sizing switches Y in the model")
    best = int(np.argmin(worst))
    print(f"sizing: {search['cell']} snapped to the best of {len(holding)} grid neighbours that hold every constraint "
          f"({len(tried)} tried), latest far-threshold time {worst[best] * 1000:.0f} ps", flush=True)
    return {name: holding[best][name] for name in search["devices"]}


# ngspice check

def subcircuit(topology, devices, name):
    lines = [f".subckt {name} CLK Y VDDH VDDL VSS"]
    lines += [sizing.device_line(device, nets, model, devices[device]) for device, (model, nets) in topology.items()]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def transient_deck(topology, devices, point, search, circuit):
    """CLK low, high and low again for one phase each, into the stated load; VDDH's charge is taken over the last two."""
    vddh, vddl = point["vddh"], point["vddl"]
    edge, phase = search["clk_edge_ns"], search["transient"]["phase_ns"]
    rise_at, fall_at, end = phase, 2 * phase, 3 * phase
    rise_to, fall_to = search["objective"]["rise_to"], search["objective"]["fall_to"]
    sized = f"{search['cell']}_sized"
    deck = corner_header(point, f"{search['cell']} transient at {point['process']} {point['temp']:g} C") + subcircuit(topology, devices, sized)
    deck += (".options method=gear reltol=1e-4\n"
             f"VC clk 0 pwl(0 0 {rise_at:g}n 0 {rise_at + edge:g}n {vddl:g} {fall_at:g}n {vddl:g} {fall_at + edge:g}n 0)\n"
             f"X1 clk y vddh vddl 0 {sized}\nCL y 0 {search['load_pf']:g}p\n.control\n"
             f"tran {search['transient']['step_ps']:g}p {end:g}n\n"
             f"meas tran fall trig v(clk) val={vddl / 2:g} rise=1 targ v(y) val={vddh / 2:g} fall=1\n"
             f"meas tran rise trig v(clk) val={vddl / 2:g} fall=1 targ v(y) val={vddh / 2:g} rise=1\n"
             f"meas tran fall_far trig v(clk) val={vddl / 2:g} rise=1 targ v(y) val={fall_to * vddh:g} fall=1\n"
             f"meas tran rise_far trig v(clk) val={vddl / 2:g} fall=1 targ v(y) val={rise_to * vddh:g} rise=1\n"
             f"meas tran q_rise integ i(vc) from={rise_at:g}n to={fall_at:g}n\n"
             f"meas tran q_fall integ i(vc) from={fall_at:g}n to={end:g}n\n"
             f"meas tran q_vddh integ i(vh) from={rise_at:g}n to={end:g}n\n")
    for node in circuit["nodes"]:
        probe = "y" if node == OUTPUT else f"x1.{node.lower()}"
        deck += (f"meas tran high_{node.lower()} find v({probe}) at={fall_at - 0.05:g}n\n"
                 f"meas tran low_{node.lower()} find v({probe}) at={end - 0.05:g}n\n")
    return deck + ".endc\n.end\n"


def transient(topology, devices, point, search, circuit, folder):
    """ngspice delays and far-threshold times in ns, CLK capacitance and VDDH charge per cycle in fF and fC,
    and each node's level at the end of each phase."""
    output = sizing.run(transient_deck(topology, devices, point, search, circuit), folder)
    return read_transient(output, point, circuit, folder)


def read_transient(output, point, circuit, folder):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    wanted = ["rise", "fall", "rise_far", "fall_far", "q_rise", "q_fall", "q_vddh"] + [f"{phase}_{node.lower()}" for node in circuit["nodes"] for phase in ("high", "low")]
    if missing := [name for name in wanted if name not in found or not math.isfinite(found[name])]:
        raise SizingError(f"the transient in {folder} printed no {missing[0]}")
    return {"rise": found["rise"] * 1e9, "fall": found["fall"] * 1e9,
            "far": {"rise": found["rise_far"] * 1e9, "fall": found["fall_far"] * 1e9},
            "clk_ff": max(abs(found["q_rise"]), abs(found["q_fall"])) / point["vddl"] * 1e15,
            "vddh_fc": abs(found["q_vddh"]) * 1e15,
            "levels": {clock: {node: found[f"{phase}_{node.lower()}"] for node in circuit["nodes"]}
                       for clock, phase in ((1, "high"), (0, "low"))}}


def swing_faults(levels, circuit, point, within, name):
    """Every node that ends a clock phase further than within of its rail from the level that its logic value names."""
    faults = []
    for clock in (1, 0):
        expected = logic(circuit, clock)
        for node in circuit["nodes"]:
            rail = point[circuit["level"][node]]
            target = expected[node] * rail
            if abs(levels[clock][node] - target) > within * rail + 1e-9:
                faults.append(f"{node} ends at {levels[clock][node]:.3f} V with CLK at {clock} at {name}, "
                              f"more than {within:.0%} of {rail:g} V from {target:g} V")
    return faults


def agreement_faults(model, measured, tolerance, figure="delay"):
    """Every edge whose model figure is off ngspice's by more than the tolerance, the furthest first."""
    misses = []
    for name in model:
        for edge in ("rise", "fall"):
            ratio = model[name][edge] / measured[name][edge]
            if abs(ratio - 1) > tolerance + 1e-9:
                misses.append((abs(ratio - 1), f"the {edge} {figure} at {name} is {model[name][edge] * 1000:.0f} ps in the model "
                                               f"and {measured[name][edge] * 1000:.0f} ps in ngspice, a ratio of {ratio:.3f}"))
    return [text for _, text in sorted(misses, key=lambda miss: -miss[0])]


# Output

def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def text(search, result):
    lines = [f"{search['cell']}:", "  devices:"]
    for name, size in result["devices"].items():
        fingers = f", fingers: {size['fingers']}" if size["fingers"] > 1 else ""
        lines.append(f"    {name}: {{w: {size['w']:g}, l: {size['l']:g}{fingers}}}")
    lines.append("  on_current_ua_per_um:  # 1 um wide, shortest length, |Vgs| at the gate level, [Vds at the supply, at half of it]")
    for name, currents in result["currents"].items():
        shown = ", ".join(f"{key}: [{significant(currents[key][0]):g}, {significant(currents[key][1]):g}]" for key in CURRENTS)
        lines.append(f"    {name}: {{{shown}}}")
    lines.append("  gate_ff_per_um2:  # 1 um wide, shortest length, one finger, averaged over the gate's swing")
    for name, values in result["gate_capacitance"].items():
        lines.append(f"    {name}: {{{', '.join(f'{key}: {significant(value):g}' for key, value in values.items())}}}")
    lines.append(f"  drive_ua:  # {search['drive']['strength']:g} x {search['drive']['reference']} at {search['drive']['corner']}")
    for name, values in result["drive"].items():
        lines.append(f"    {name}: {{wanted: {significant(values['wanted']):g}, carried: {significant(values['carried']):g}}}")
    lines.append(f"  clk_capacitance_ff: {{model: {result['clk_ff']['model']:.1f}, ngspice: {result['clk_ff']['ngspice']:.1f}, "
                 f"most: {search['clk_capacitance']['most_ff']:g}}}  # at {search['clk_capacitance']['corner']}")
    lines.append(f"  cvsl_ratio:  # NMOS over PMOS current, drains at VDDH / 2, at least {search['cvsl']['least_ratio']:g}")
    for name, values in result["ratios"].items():
        lines.append(f"    {name}: {{{', '.join(f'{key}: {value:.2f}' for key, value in values.items())}}}")
    lines.append(f"  delay_ps:  # [rise, fall] from CLK at half VDDL to Y at half VDDH, {search['load_pf']:g} pF, "
                 f"{search['clk_edge_ns']:g} ns CLK edge")
    for name in result["model"]:
        model, measured = result["model"][name], result["ngspice"][name]
        lines.append(f"    {name}: {{model: [{model['rise'] * 1000:.0f}, {model['fall'] * 1000:.0f}], "
                     f"ngspice: [{measured['rise'] * 1000:.0f}, {measured['fall'] * 1000:.0f}], "
                     f"ratio: [{model['rise'] / measured['rise']:.3f}, {model['fall'] / measured['fall']:.3f}]}}")
    objective = search["objective"]
    lines.append(f"  far_ps:  # [rise, fall] from CLK at half VDDL to Y at {objective['rise_to']:.0%} of VDDH rising "
                 f"and {objective['fall_to']:.0%} falling, minimised at {', '.join(objective['points'])}")
    for name in result["model"]:
        model, measured = result["model"][name]["far"], result["ngspice"][name]["far"]
        lines.append(f"    {name}: {{model: [{model['rise'] * 1000:.0f}, {model['fall'] * 1000:.0f}], "
                     f"ngspice: [{measured['rise'] * 1000:.0f}, {measured['fall'] * 1000:.0f}], "
                     f"ratio: [{model['rise'] / measured['rise']:.3f}, {model['fall'] / measured['fall']:.3f}]}}")
    lines.append(f"  vddh_charge_fc:  # ngspice, one CLK cycle into {search['load_pf']:g} pF")
    for name in result["ngspice"]:
        lines.append(f"    {name}: {result['ngspice'][name]['vddh_fc']:.0f}")
    return "\n".join(lines) + "\n"


def gate_per_area(calibration, group):
    """Fitted gate capacitance of a 1 um wide, one-finger device of the shortest length, per um2, averaged over its swing."""
    length = calibration["shortest"][group.split("_")[0]]
    return float((calibration["capacitances"][group] @ np.array(basis("gate", 1.0, length, 1))).mean() / length)


# Run

def calibrate_points(search, folder, jobs, calibrated=None):
    """{point: calibration} of every point of a search; a point that calibrated holds at the same conditions and
    model grids is taken from it, and each new one is added to it."""
    calibrated = {} if calibrated is None else calibrated
    wanted = [name for name in search["points"] if name not in calibrated
              or calibrated[name]["point"] != search["points"][name] or calibrated[name]["model"] != search["model"]]
    print(f"sizing: {search['cell']} calibration at {len(wanted)} of {len(search['points'])} points on {jobs} jobs", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        for name, calibration in zip(wanted, pool.map(
                lambda name: calibrate(search["points"][name], search["model"], Path(folder) / "calibration" / name), wanted)):
            calibrated[name] = {"point": search["points"][name], "model": search["model"], "calibration": calibration}
    return {name: calibrated[name]["calibration"] for name in search["points"]}


def size(search_path, schematic, rules, folder, jobs, buffer=CELLS[0], calibrated=None):
    """Size a clock buffer and confirm it in ngspice; its section of the sizing, as text.

    calibrated holds the calibration of each point by name, shared between buffers: a point
    calibrated for an earlier buffer at the same conditions and model grids is not run again."""
    began = time.monotonic()
    search = load_search(search_path, buffer)
    search["model"]["shortest"] = shortest(rules)
    topology = sizing.read_schematic(schematic)
    if set(topology) != set(search["devices"]):
        raise SizingError(f"the {buffer} search sizes {sorted(search['devices'])} but the schematic holds {sorted(topology)}")
    found = circuit(topology)
    widest = bands(found, rules)
    folder = Path(folder)

    # Calibrate every point
    calibrations = calibrate_points(search, folder, jobs, calibrated)
    currents = {name: on_currents(calibration) for name, calibration in calibrations.items()}
    for name, values in currents.items():
        print(f"sizing:   {name}: " + ", ".join(f"{key} {significant(values[key][0]):g}" for key in CURRENTS) + " uA/um")

    # Set the drive, then search the other devices
    fixed, drive_figures = drive(search, found, calibrations[search["drive"]["corner"]], widest)
    for name, size_of in fixed.items():
        print(f"sizing: {buffer} {name} = {size_of['w']:g}/{size_of['l']:g} um in {size_of['fingers']} fingers "
              f"for {drive_figures[name]['wanted']:.0f} uA", flush=True)
    models = {name: Model(found, calibration, search) for name, calibration in calibrations.items()}
    continuous = optimise(search, models, fixed, widest, least_finger(rules))
    devices = snap(continuous, search, models, found, rules, fixed)

    # Simulate the sizing
    objective, agreement = search["objective"], search["agreement"]
    shown = list(dict.fromkeys([*objective["points"], *agreement["points"]]))
    checked = list(dict.fromkeys([*shown, *search["full_swing"]["points"], search["clk_capacitance"]["corner"]]))
    print(f"sizing: {buffer} ngspice transients at {len(checked)} points on {jobs} jobs", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        measured = dict(zip(checked, pool.map(lambda name: transient(topology, devices, search["points"][name], search, found,
                                                                     folder / "transient" / name), checked)))
    faults = [fault for name in search["full_swing"]["points"]
              for fault in swing_faults(measured[name]["levels"], found, search["points"][name], search["full_swing"]["within"], name)]
    if faults:
        raise SizingError(f"the sized {buffer} does not switch fully: {faults[0]}")

    # Compare the model with ngspice
    modelled = {}
    for name in shown:
        rise, fall = models[name].delays([devices], widest)
        far_rise, far_fall = models[name].delays([devices], widest, objective["rise_to"], objective["fall_to"])
        if math.isnan(rise[0]) or math.isnan(fall[0]) or math.isnan(far_rise[0]) or math.isnan(far_fall[0]):
            raise SizingError(f"Y never crosses half of VDDH or a far threshold in the model at {name}")
        modelled[name] = {"rise": float(rise[0]), "fall": float(fall[0]), "far": {"rise": float(far_rise[0]), "fall": float(far_fall[0])}}
        model, ngspice = modelled[name], measured[name]
        print(f"sizing:   {name}: model rise {model['rise'] * 1000:.0f} ps, fall {model['fall'] * 1000:.0f} ps, "
              f"to {objective['rise_to']:.0%} {model['far']['rise'] * 1000:.0f} ps, to {objective['fall_to']:.0%} "
              f"{model['far']['fall'] * 1000:.0f} ps; ngspice rise {ngspice['rise'] * 1000:.0f} ps, fall {ngspice['fall'] * 1000:.0f} ps, "
              f"to {objective['rise_to']:.0%} {ngspice['far']['rise'] * 1000:.0f} ps, to {objective['fall_to']:.0%} "
              f"{ngspice['far']['fall'] * 1000:.0f} ps; VDDH {ngspice['vddh_fc']:.0f} fC per cycle", flush=True)
    faults = agreement_faults({name: modelled[name] for name in agreement["points"]},
                              {name: measured[name] for name in agreement["points"]}, agreement["tolerance"])
    if faults:
        raise SizingError(f"model and ngspice disagree by more than {agreement['tolerance']:.0%}: " + "; ".join(faults))

    # Report far-threshold disagreements without failing, because only the 50 % delays are held to the tolerance
    for fault in agreement_faults({name: modelled[name]["far"] for name in objective["points"]},
                                  {name: measured[name]["far"] for name in objective["points"]},
                                  agreement["tolerance"], "far-threshold time"):
        print(f"sizing: {buffer} note: {fault}", flush=True)

    capacitance_corner = search["clk_capacitance"]["corner"]
    result = {"devices": devices, "currents": currents, "drive": drive_figures,
              "gate_capacitance": {name: {group: gate_per_area(calibration, group) for group in CAPACITANCES if "_gate_" in group}
                                   for name, calibration in calibrations.items()},
              "clk_ff": {"model": models[capacitance_corner].input_capacitance(devices, widest),
                         "ngspice": measured[capacitance_corner]["clk_ff"]},
              "ratios": {point: {f"{nmos}_{pmos}": models[point].ratio(devices, nmos, pmos) for nmos, pmos in search["cvsl"]["pairs"]}
                         for point in search["cold_points"]},
              "model": modelled, "ngspice": {name: measured[name] for name in shown}}
    print(f"sizing: {buffer} CLK capacitance {result['clk_ff']['model']:.1f} fF in the model and {result['clk_ff']['ngspice']:.1f} fF "
          f"in ngspice at {capacitance_corner}; sized in {time.monotonic() - began:.0f} s", flush=True)
    for name, size_of in devices.items():
        print(f"sizing:   {name} w = {size_of['w']:g} um, l = {size_of['l']:g} um, {size_of['fingers']} finger(s)")
    return text(search, result)
