# Characterisation grids and corners

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from urlac.characterise import CharacteriseError
from urlac.characterise.search import steps as search_steps
from urlac.rules import read_yaml

ROOT = Path(__file__).resolve().parent.parent.parent
GRIDS = ROOT / "rules" / "characterise.yaml"
LIMITS = ROOT / "signoff" / "urlac.limits.toml"
CELLS = ("inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4")
KINDS = ("setup", "hold", "pulse")
PLANNED = ("arcs", "still", "pairs", "drivers")

# Each driver that may write wplatch D pins: its input, the supply that input swings to, and whether it inverts
DRIVERS = {"inv_1": ("A", "vddh", True), "inv_4": ("A", "vddh", True), "buf_2": ("A", "vddh", False), "lcbso_4": ("CLK", "vddl", True),
           "lcbcvsl_4": ("CLK", "vddl", True)}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vddh: float
    vddl: float


def rising(where, values, count):
    """A list of count positive numbers that rise."""
    if not isinstance(values, list) or len(values) != count:
        raise CharacteriseError(f"{where} must list {count} numbers, and holds {values!r}")
    for value in values:
        positive(where, value)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharacteriseError(f"{where} does not rise: {values}")
    return [float(value) for value in values]


def positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharacteriseError(f"{where} is {value!r}, not a positive number")
    return float(value)


def section(table, key, kind=dict):
    if key not in table:
        raise CharacteriseError(f"the grids have no {key}")
    if not isinstance(table[key], kind):
        raise CharacteriseError(f"{key} in the grids is garbled: {table[key]!r}")
    return table[key]


def corners(names, path=LIMITS):
    """The named corners, as the specification's limits file states them."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"the limits file {path} can't be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"the limits file {path} is garbled: {error}") from None
    stated = {entry.get("name"): entry for entry in table.get("corner", [])}
    found = []
    for name in names:
        if name not in stated:
            raise CharacteriseError(f"corner {name} is not in {Path(path).name}")
        entry = stated[name]
        try:
            found.append(Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), float(entry["params"]["vddl"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"corner {name} in {Path(path).name} lacks its process, temp, vdd or params.vddl") from None
    return found


def load(path=GRIDS, limits=LIMITS):
    """Read the grids and refuse any that the characteriser can't use."""
    table = read_yaml(path, "grids", CharacteriseError)
    if not isinstance(table, dict):
        raise CharacteriseError(f"the grids {path} hold no sections")
    names = section(table, "corners", list)
    if not names or len(set(names)) != len(names):
        raise CharacteriseError(f"corners in the grids is empty or repeats a name: {names}")
    grids = {"corners": corners(names, limits)}

    # Read the thresholds
    thresholds = section(table, "thresholds")
    for key in ("input", "output", "slew_lower", "slew_upper"):
        value = positive(f"thresholds.{key}", thresholds.get(key))
        if value >= 100:
            raise CharacteriseError(f"thresholds.{key} is {value}, not under 100 %")
    if thresholds["slew_upper"] <= thresholds["slew_lower"]:
        raise CharacteriseError("thresholds.slew_upper is not above slew_lower")
    grids["thresholds"] = {key: thresholds[key] / 100 for key in ("input", "output", "slew_lower", "slew_upper")}

    # Read the indices
    grids["slew"] = rising("slew", table.get("slew"), 5)
    grids["constraint_slew"] = rising("constraint_slew", table.get("constraint_slew"), 3)
    grids["max_transition"] = positive("max_transition", table.get("max_transition"))
    grids["max_transition_corner"] = table.get("max_transition_corner")
    if grids["max_transition_corner"] not in names:
        raise CharacteriseError(f"max_transition_corner is {grids['max_transition_corner']!r}, not one of the corners")

    # Read each cell's loads and settling times
    cells = section(table, "cells")
    if missing := [cell for cell in CELLS if cell not in cells]:
        raise CharacteriseError(f"cells in the grids lacks {missing[0]}")
    grids["cells"] = {}
    for name in CELLS:
        given = cells[name] or {}
        if name == "tiehl":
            grids["cells"][name] = {}
            continue
        settle = given.get("settle")
        if not isinstance(settle, dict):
            raise CharacteriseError(f"cells.{name}.settle is missing")
        for corner in grids["corners"]:
            if corner.name not in settle:
                raise CharacteriseError(f"cells.{name}.settle has no time for corner {corner.name}")
        grids["cells"][name] = {"load": rising(f"cells.{name}.load", given.get("load"), 5),
                                "settle": {corner.name: positive(f"cells.{name}.settle.{corner.name}", settle[corner.name])
                                           for corner in grids["corners"]}}

    # Read the search
    search = section(table, "search")
    first = search.get("first")
    if not isinstance(first, dict):
        raise CharacteriseError("search.first is missing")
    grids["search"] = {"first": {}}
    for kind in KINDS:
        pair = first.get(kind)
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(end, (int, float)) for end in pair) or pair[0] >= pair[1]:
            raise CharacteriseError(f"search.first.{kind} must be [low, high] with high above low, and is {pair!r}")
        grids["search"]["first"][kind] = [float(end) for end in pair]
    grids["search"]["reach"] = {}
    reach = search.get("reach")
    for kind in KINDS:
        pair = reach.get(kind) if isinstance(reach, dict) else None
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(end, (int, float)) for end in pair) \
                or not pair[0] <= first[kind][0] < first[kind][1] <= pair[1]:
            raise CharacteriseError(f"search.reach.{kind} must be [low, high] around search.first.{kind}, and is {pair!r}")
        grids["search"]["reach"][kind] = [float(end) for end in pair]
    for key in ("edge_half", "inner_half", "resolution"):
        grids["search"][key] = positive(f"search.{key}", search.get(key))
    for key in ("edge_half", "inner_half"):
        try:
            search_steps(grids["search"][key], grids["search"]["resolution"])
        except CharacteriseError:
            raise CharacteriseError(f"search.{key} must be half the resolution times a power of 2, at least 2, "
                                    f"and is {grids['search'][key]:g}") from None
    for key in ("first_steps", "widen", "spare"):
        value = search.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < (1 if key == "first_steps" else 0):
            raise CharacteriseError(f"search.{key} is {value!r}, not a whole number of steps")
        grids["search"][key] = value

    # Read the tables of the cells not drawn yet
    planned = section(table, "planned")
    grids["planned"] = {}
    for name, counts in planned.items():
        if name in CELLS:
            raise CharacteriseError(f"planned.{name} is a characterised cell, so its tables are counted from its jobs")
        if not isinstance(counts, dict) or sorted(counts) != sorted(PLANNED):
            raise CharacteriseError(f"planned.{name} must give {', '.join(PLANNED)}, and holds {counts!r}")
        for key, value in counts.items():
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise CharacteriseError(f"planned.{name}.{key} is {value!r}, not a whole number")
        grids["planned"][name] = dict(counts)

    # Read the D-pin bound's pulse, wire and drivers
    bound = section(table, "d_bound")
    if bound.get("corner") not in names:
        raise CharacteriseError(f"d_bound.corner is {bound.get('corner')!r}, not one of the corners")
    drivers = bound.get("drivers")
    if not isinstance(drivers, list) or not drivers or any(driver not in DRIVERS for driver in drivers) or len(set(drivers)) != len(drivers):
        raise CharacteriseError(f"d_bound.drivers must list drivers among {', '.join(DRIVERS)} once each, and holds {drivers!r}")
    most = bound.get("most")
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise CharacteriseError(f"d_bound.most is {most!r}, not a whole number of pins")
    grids["d_bound"] = {"corner": bound["corner"], "pulse": positive("d_bound.pulse", bound.get("pulse")),
                        "wire": positive("d_bound.wire", bound.get("wire")), "drivers": drivers, "most": most}
    return grids
