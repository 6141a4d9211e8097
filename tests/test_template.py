# Template tests on the drawn cells

import copy

import klayout.db as db
import pytest

from urlac.layout import template_check
from urlac.layout.draw import nm


def planted(drawn, name):
    cell = copy.deepcopy(drawn[name][0])
    cell.shapes = {layer: region.dup() for layer, region in drawn[name][0].shapes.items()}
    cell.holes = {layer: region.dup() for layer, region in drawn[name][0].holes.items()}
    return cell


def test_drawn_cells_keep_the_template(drawn):
    for name, (cell, _) in drawn.items():
        found = template_check.faults(cell)
        print(f"{name}: {len(found)} template faults")
        assert found == []


# Each planted case leaves the template by one grid step
CASES = [
    ("pin off the x grid", lambda cell: move_pin(cell, 0.005, 0), "is off the 0.48 by 0.42 um grid"),
    ("pin off the y grid", lambda cell: move_pin(cell, 0, -0.005), "is off the 0.48 by 0.42 um grid"),
    ("pin without a landing", lambda cell: cell.cut("Metal1", *around_pin(cell, 0.105)), "has no Metal1 for a Via1"),
    ("pin under the track", lambda cell: lower_pin(cell), "can't be reached by a Metal2 stub"),
    ("ThickGateOx short at the top", lambda cell: cell.cut("ThickGateOx", 0, 6.915, cell.width, 7), "ThickGateOx leaves part"),
    ("ThickGateOx short at the side", lambda cell: cell.cut("ThickGateOx", 0, 3, 0.005, 3.5), "ThickGateOx leaves part"),
    ("VDDH NWell edge low", lambda cell: cell.box("NWell", 0, 4.325, cell.width, 4.33), "NWell is not exactly"),
    ("VDDL NWell edge low", lambda cell: cell.cut("NWell", 0, 1.485, cell.width, 1.49), "NWell is not exactly"),
    ("pSD edge moved at a side", lambda cell: cell.cut("pSD", 0, 4.33, 0.005, 4.335), "pSD does not meet the side edges"),
    ("VSS rail narrow", lambda cell: cell.cut("Metal1", 0, 0.215, cell.width, 0.22), "the VSS rail is not Metal1"),
    ("VDDH rail wide", lambda cell: cell.box("Metal1", 0, 6.94, cell.width, 6.945), "the VDDH rail is not Metal1"),
    ("VDDL track broken", lambda cell: cell.cut("Metal2", 0.7, 0.6, 0.705, 1.1), "the VDDL track is not Metal2"),
    ("VDDL track narrow", lambda cell: cell.cut("Metal2", 0, 0.985, cell.width, 0.99), "the VDDL track is not Metal2"),
    ("boundary wide", lambda cell: cell.box("prBoundary", 0, 0, cell.width + 0.005, 1), "the boundary"),
    ("Metal2 missing", lambda cell: cell.shapes.pop("Metal2"), "has no Metal2"),
]


def move_pin(cell, dx, dy):
    pin = next(pin for pin in cell.pins if pin.use == "SIGNAL")
    pin.point = (round(pin.point[0] + dx, 6), round(pin.point[1] + dy, 6))


def around_pin(cell, half):
    x, y = next(pin for pin in cell.pins if pin.use == "SIGNAL").point
    return x - half, y - 0.2, x - half + 0.005, y + 0.2


def lower_pin(cell):
    pin = next(pin for pin in cell.pins if pin.use == "SIGNAL")
    pin.point = (pin.point[0], 1.26)
    cell.box("Metal1", pin.point[0] - 0.105, 1.26 - 0.145, pin.point[0] + 0.105, 1.26 + 0.145)


@pytest.mark.parametrize("what, plant, says", CASES, ids=[case[0] for case in CASES])
def test_planted_faults(drawn, what, plant, says):
    cell = planted(drawn, "inv_1")
    plant(cell)
    found = template_check.faults(cell)
    print(f"{what}: {found}")
    assert any(says in fault for fault in found)


def test_spacing_drawn_at_its_value(drawn, rules):
    # The spacing fault lowers Cnt.f, so the generator must draw exactly Cnt.f between a contact and its gate.
    for name in ("inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "lcbso_4", "lcbcvsl_4"):
        cell = drawn[name][0]
        active = cell.region("Activ")
        gates = cell.region("GatPoly") & active
        contacts = cell.region("Cont") & active
        space = nm(rules["Cnt.f"])
        assert contacts.separation_check(gates, space).is_empty(), f"{name}: a contact lies nearer its gate than Cnt.f"
        assert not contacts.separation_check(gates, space + 1).is_empty(), f"{name}: no contact lies at exactly Cnt.f"



def test_thickgateox_cut_over_a_clock_nmos_is_refused(drawn):
    # The ThickGateOx fault cuts the marker over MN4 and skips this guard in its copy; here the guard must refuse it.
    cell = planted(drawn, "wplatch")
    gates = [gate for gate in (cell.region("GatPoly") & cell.region("Activ")).each() if gate.bbox().top < nm(cell.t["nmos"][1]) + 1]
    clock = sorted(gates, key=lambda gate: gate.bbox().left)[1].bbox()
    cell.cut("ThickGateOx", clock.left / 1000 - 0.2, 1.81, clock.right / 1000 + 0.2, 4.01)
    found = template_check.faults(cell)
    print(f"MN4 at x = {clock.center().x / 1000:g} um: {found}")
    assert any("ThickGateOx leaves part" in fault for fault in found)
