# Rule table loader

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "template.yaml"
KIT_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID = 0.005

# Keys that the generator reads
RULES = ["NW.b1", "NW.c1", "NW.d1", "NW.e1", "NW.f1", "Act.a", "Act.b", "TGO.a", "TGO.c", "Gat.a3", "Gat.a4",
         "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
         "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d1", "pSD.i1", "pSD.j1", "M1.a", "M1.b", "M1.c1",
         "V1.a", "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1"]
AREAS = ["M1.d", "M2.d", "pSD.l"]
MAXIMA = ["LU.a", "LU.b"]
BANDS = ["vddl_pmos", "nmos", "vddh_pmos", "vddl_nwell", "vddh_nwell", "psd_low", "psd_high", "thickgateox", "vddl_track"]
LENGTHS = ["site_width", "track", "height", "rail_width", "pin_pitch_x", "pin_pitch_y", "edge_clearance",
           "side_clearance", "gate_row_vddh", "gate_row_vddl", "tap_width", "tap_pitch"]
TEMPLATE = ["site", "tracks", *LENGTHS, *BANDS]


class RuleError(Exception):
    pass


@dataclass
class Rules:
    rules: dict
    areas: dict
    maxima: dict
    template: dict

    def __getitem__(self, name):
        for table in (self.rules, self.areas, self.maxima, self.template):
            if name in table:
                return table[name]
        raise KeyError(name)


def kit_key(rule):
    """The kit file's key for a rule: NW.b1 is NW_b1, and M2 to M5 share Mn_."""
    group, _, item = rule.partition(".")
    if group in ("M2", "M3", "M4", "M5"):
        group = "Mn"
    elif group in ("V2", "V3", "V4"):
        group = "Vn"
    return f"{group}_{item.replace('.', '_')}"


def kit_rules(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's rule values can't be read")
        path = Path(root) / KIT_JSON
    try:
        return json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"the kit's rule file {path} can't be read: {error}") from None


def on_grid(value):
    return math.isclose(value / GRID, round(value / GRID), abs_tol=1e-6)


def number(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{section}.{key} is {value!r}, not a number")
    return float(value)


def length(section, key, value):
    value = number(section, key, value)
    if not on_grid(value):
        raise RuleError(f"{section}.{key} = {value:g} is off the {GRID:g} um grid")
    return value


def section(table, name, keys):
    found = table.get(name)
    if not isinstance(found, dict):
        raise RuleError(f"the section {name} is missing")
    missing = [key for key in keys if key not in found]
    if missing:
        raise RuleError(f"{name}.{missing[0]} is missing" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return found


def read_yaml(path, kind, error=RuleError):
    """A YAML file's contents, or the error class raised with what went wrong."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except OSError as failure:
        raise error(f"the {kind} {path} can't be read: {failure}") from None
    except yaml.YAMLError as failure:
        raise error(f"the {kind} {path} is garbled YAML: {failure}") from None


def load(path=TABLE, kit=None):
    """Read the rule table and refuse anything that the generator must not draw from."""
    path = Path(path)
    table = read_yaml(path, "rule table")
    if not isinstance(table, dict):
        raise RuleError(f"the rule table {path} holds no sections")
    kit = kit_rules() if kit is None else kit

    # Read each section
    rules = {key: length("rules", key, value) for key, value in section(table, "rules", RULES).items()}
    areas = {key: number("areas", key, value) for key, value in section(table, "areas", AREAS).items()}
    maxima = {key: length("maxima", key, value) for key, value in section(table, "maxima", MAXIMA).items()}
    given = section(table, "template", TEMPLATE)
    if unknown := sorted(set(given) - set(TEMPLATE)):
        raise RuleError(f"template.{unknown[0]} is no key of the template")
    template = {"site": str(given["site"]), "tracks": given["tracks"]}
    if isinstance(template["tracks"], bool) or not isinstance(template["tracks"], int):
        raise RuleError(f"template.tracks is {given['tracks']!r}, not a whole number")
    template |= {key: length("template", key, given[key]) for key in LENGTHS}
    for key in BANDS:
        band = given[key]
        if not isinstance(band, list) or len(band) != 2:
            raise RuleError(f"template.{key} is {band!r}, not a pair [low, high]")
        template[key] = tuple(length("template", key, value) for value in band)
        if template[key][0] >= template[key][1]:
            raise RuleError(f"template.{key} runs from {band[0]} to {band[1]}, which is empty")

    # Compare with the kit
    for name, table_of, stricter in (("rules", rules, 1), ("areas", areas, 1), ("maxima", maxima, -1)):
        for key, value in table_of.items():
            theirs = kit.get(kit_key(key))
            if isinstance(theirs, (int, float)) and stricter * (value - theirs) < -1e-9:
                relation = "below" if stricter > 0 else "above"
                raise RuleError(f"{name}.{key} = {value:g} is {relation} the kit's {theirs:g}")

    found = Rules(rules, areas, maxima, template)
    check_template(found)
    return found


def unmet(rules):
    """The template's own constraints as (what is checked, its keys, slack); a negative slack is a fault."""
    r, t = rules.rules, rules.template
    low, high = 0, 1
    return [
        ("height is tracks times track", "height", -abs(t["height"] - t["tracks"] * t["track"])),
        ("tap_width is a whole number of sites", "tap_width", -abs(math.remainder(t["tap_width"], t["site_width"]))),
        ("a gate end cap clears its mirror across the rail", "edge_clearance", t["edge_clearance"] - r["Gat.c"] - r["Gat.b"] / 2),
        ("Activ clears its neighbour's across the side", "side_clearance", t["side_clearance"] - r["Act.b"] / 2),
        ("the VDDL PMOS band clears the VSS edge", "vddl_pmos", t["vddl_pmos"][low] - t["edge_clearance"]),
        ("the VDDH PMOS band clears the VDDH edge", "vddh_pmos", t["height"] - t["edge_clearance"] - t["vddh_pmos"][high]),
        ("NW.c1 below the VDDL PMOS", "vddl_nwell", t["vddl_pmos"][low] - t["vddl_nwell"][low] - r["NW.c1"]),
        ("NW.c1 above the VDDL PMOS", "vddl_nwell", t["vddl_nwell"][high] - t["vddl_pmos"][high] - r["NW.c1"]),
        ("NW.d1 below the NMOS", "nmos", t["nmos"][low] - t["vddl_nwell"][high] - r["NW.d1"]),
        ("NW.d1 above the NMOS", "vddh_nwell", t["vddh_nwell"][low] - t["nmos"][high] - r["NW.d1"]),
        ("NW.b1 between the NWell bands", "vddh_nwell", t["vddh_nwell"][low] - t["vddl_nwell"][high] - r["NW.b1"]),
        ("NW.c1 below the VDDH PMOS", "vddh_pmos", t["vddh_pmos"][low] - t["vddh_nwell"][low] - r["NW.c1"]),
        ("NW.c1 above the VDDH PMOS", "vddh_nwell", t["vddh_nwell"][high] - t["vddh_pmos"][high] - r["NW.c1"]),
        ("the VDDH NWell overhang stays in the flipped row's band", "vddh_nwell",
         (t["height"] - t["vddh_nwell"][low]) - (t["vddh_nwell"][high] - t["height"])),
        ("the VDDL NWell overhang stays in the flipped row's band", "vddl_nwell", t["vddl_nwell"][high] + t["vddl_nwell"][low]),
        ("pSD.i1 below the VDDL PMOS", "psd_low", t["vddl_pmos"][low] - t["psd_low"][low] - r["pSD.i1"]),
        ("pSD.i1 above the VDDL PMOS", "psd_low", t["psd_low"][high] - t["vddl_pmos"][high] - r["pSD.i1"]),
        ("pSD.j1 below the NMOS", "psd_low", t["nmos"][low] - t["psd_low"][high] - r["pSD.j1"]),
        ("pSD.j1 above the NMOS", "psd_high", t["psd_high"][low] - t["nmos"][high] - r["pSD.j1"]),
        ("pSD.i1 below the VDDH PMOS", "psd_high", t["vddh_pmos"][low] - t["psd_high"][low] - r["pSD.i1"]),
        ("pSD.i1 above the VDDH PMOS", "psd_high", t["psd_high"][high] - t["vddh_pmos"][high] - r["pSD.i1"]),
        ("TGO.c below the VDDL PMOS", "thickgateox", t["vddl_pmos"][low] - t["thickgateox"][low] - r["TGO.c"]),
        ("TGO.c above the VDDH PMOS", "thickgateox", t["thickgateox"][high] - t["vddh_pmos"][high] - r["TGO.c"]),
        ("M2.a across the VDDL track", "vddl_track", t["vddl_track"][high] - t["vddl_track"][low] - r["M2.a"]),
        ("M2.b between the VDDL tracks of flipped rows", "vddl_track", 2 * t["vddl_track"][low] - r["M2.b"]),
        ("M1.a across a rail", "rail_width", t["rail_width"] - r["M1.a"]),
        ("Cnt.e from the VDDH gate row to the NMOS", "gate_row_vddh", t["gate_row_vddh"] - r["Cnt.a"] / 2 - t["nmos"][high] - r["Cnt.e"]),
        ("Cnt.e from the VDDH gate row to the VDDH PMOS", "gate_row_vddh", t["vddh_pmos"][low] - t["gate_row_vddh"] - r["Cnt.a"] / 2 - r["Cnt.e"]),
        ("Cnt.e from the VDDL gate row to the VDDL PMOS", "gate_row_vddl", t["gate_row_vddl"] - r["Cnt.a"] / 2 - t["vddl_pmos"][high] - r["Cnt.e"]),
        ("Cnt.e from the VDDL gate row to the NMOS", "gate_row_vddl", t["nmos"][low] - t["gate_row_vddl"] - r["Cnt.a"] / 2 - r["Cnt.e"]),
        ("LU.a and LU.b at half the tap pitch", "tap_pitch",
         min(rules.maxima["LU.a"], rules.maxima["LU.b"]) - t["tap_pitch"] / 2 - t["tap_width"]),
    ]


def check_template(rules):
    for what, key, slack in unmet(rules):
        if slack < -1e-9:
            raise RuleError(f"template.{key} fails '{what}' by {-slack:.3f} um")
