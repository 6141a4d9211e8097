# lcbso_4 layout tests

import pytest

from urlac.layout import lcbso_4, lef
from urlac.layout.draw import LayoutError


def test_committed_sizing_draws(rules):
    cell = lcbso_4.draw(rules)
    print(f"lcbso_4 is {cell.sites} sites, {cell.width:g} um wide")
    assert {pin.name for pin in cell.pins} == {"CLK", "Y", "VDDH", "VDDL", "VSS"}


def test_both_wells_are_tied_inside(rules, well_ties):
    assert well_ties(lcbso_4.draw(rules)) == {"vddl_nwell": 1, "vddh_nwell": 1}


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices["MN2"].update(l=0.5), "every NMOS is drawn at 0.45 um"),
    (lambda devices: devices["MP3"].update(w=2.0, fingers=2), "MP3 has more"),
    (lambda devices: devices["MP1"].update(w=15.0, fingers=25), "MP1 has more fingers than MN4 has gates"),
    (lambda devices: devices.pop("MN4"), "the sizing has no MN4"),
])
def test_sizing_the_row_cannot_draw_is_refused(rules, resized, change, message):
    with pytest.raises(LayoutError, match=message):
        lcbso_4.draw(rules, resized(lambda table: change(table["lcbso_4"]["devices"])))


def test_missing_sizing_is_refused(rules, tmp_path):
    with pytest.raises(LayoutError, match="lcbso_4"):
        lcbso_4.draw(rules, tmp_path / "absent.yaml")


def test_lef_refuses_vddl_joined_to_vddh(rules):
    # The same strap as the fault vddl_strap_cell: Metal2 from the VDDL track up to a Via1 on the VDDH rail
    cell = lcbso_4.draw(rules)
    lef.write(cell, cell.layout(), "urlac_hv")
    x = round(cell.width - 4 * cell.t["pin_pitch_x"], 6)
    cell.box("Metal2", x - rules["M2.a"] / 2, cell.t["vddl_track"][0], x + rules["M2.a"] / 2, cell.height)
    cell.via1(x, cell.height)
    with pytest.raises(ValueError, match="names no pin"):
        lef.write(cell, cell.layout(), "urlac_hv")
