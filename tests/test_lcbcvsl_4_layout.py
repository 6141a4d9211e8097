# lcbcvsl_4 layout tests

import pytest

from urlac.layout import lcbcvsl_4
from urlac.layout.draw import LayoutError


def test_committed_sizing_draws(rules):
    cell = lcbcvsl_4.draw(rules)
    print(f"lcbcvsl_4 is {cell.sites} sites, {cell.width:g} um wide")
    assert {pin.name for pin in cell.pins} == {"CLK", "Y", "VDDH", "VDDL", "VSS"}


def test_both_wells_are_tied_inside(rules, well_ties):
    assert well_ties(lcbcvsl_4.draw(rules)) == {"vddl_nwell": 1, "vddh_nwell": 1}


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices["MP3"].update(w=0.96, fingers=2), "MP3 is drawn as one finger"),
    (lambda devices: devices["MN4"].update(w=1.6, fingers=1), "MN4 needs 2 fingers or more"),
    (lambda devices: devices["MP4"].update(w=12.0, fingers=8), "MP4 reaches too near MP2"),
    (lambda devices: devices["MP1"].update(w=10.2, fingers=17), "leave no room for the CLK pin, even with MN4 moved right by one pin pitch"),
    (lambda devices: devices.pop("MN4"), "the sizing has no MN4"),
])
def test_sizing_the_row_cannot_draw_is_refused(rules, resized, change, message):
    with pytest.raises(LayoutError, match=message):
        lcbcvsl_4.draw(rules, resized(lambda table: change(table["lcbcvsl_4"]["devices"])))


def test_missing_sizing_is_refused(rules, tmp_path):
    with pytest.raises(LayoutError, match="lcbcvsl_4"):
        lcbcvsl_4.draw(rules, tmp_path / "absent.yaml")


def test_mn4_moves_right_until_the_clk_pin_finds_the_grid(rules, resized):
    # MP1 at 0.42 um puts the middle of the room under MN4 between two pin grid points, off both
    cell = lcbcvsl_4.draw(rules, resized(lambda table: table["lcbcvsl_4"]["devices"]["MP1"].update(l=0.42)))
    clk = next(pin for pin in cell.pins if pin.name == "CLK")
    print(f"{cell.sites} sites, CLK at x = {clk.point[0]:g} um")
    assert cell.sites == lcbcvsl_4.draw(rules).sites + 1
    assert round(clk.point[0] / cell.t["pin_pitch_x"], 6).is_integer()
