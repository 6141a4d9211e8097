# pglatch layout tests

import pytest

from urlac.layout import lef, pglatch, template_check
from urlac.layout.draw import LayoutError

# MN2 widths that the sizing may pick, each with MP2 twice as wide
PASS_WIDTHS = [0.4, 0.5, 0.6, 0.75]


def test_committed_sizing_draws(rules, gate_counts):
    cell = pglatch.draw(rules)
    print(f"pglatch: {cell.sites} sites, {cell.width:g} by {cell.height:g} um, {gate_counts(cell)} gates")
    assert cell.sites == 16
    assert gate_counts(cell) == (6, 6)
    assert [pin.name for pin in cell.pins if pin.use == "SIGNAL"] == ["D", "CLK", "Q"]


@pytest.mark.parametrize("width", PASS_WIDTHS)
def test_every_pass_gate_width_draws(rules, resized, gate_counts, width):
    def change(devices):
        devices["MN2"].update(w=width)
        devices["MP2"].update(w=2 * width)

    cell = pglatch.draw(rules, resized(lambda table: change(table["pglatch"]["devices"])))
    faults = template_check.faults(cell)
    print(f"MN2 {width:g} um, MP2 {2 * width:g} um: {cell.sites} sites, {len(faults)} template faults")
    assert not faults
    assert cell.sites == 16
    assert gate_counts(cell) == (6, 6)
    # Writing the LEF traces the nets, and refuses two labels on one net
    assert "MACRO pglatch" in lef.write(cell, cell.layout(), rules.template["site"])


def test_layout_refuses_a_missing_or_garbled_sizing(rules, tmp_path, resized):
    with pytest.raises(LayoutError, match="pglatch: the sizing .* can't be read"):
        pglatch.draw(rules, tmp_path / "absent.yaml")
    with pytest.raises(LayoutError, match="pglatch: pglatch is missing or not a table"):
        pglatch.draw(rules, resized(lambda table: table.pop("pglatch")))
    with pytest.raises(LayoutError, match="pglatch: pglatch.devices.MN2.w is 'wide', not a number"):
        pglatch.draw(rules, resized(lambda table: table["pglatch"]["devices"]["MN2"].update(w="wide")))


@pytest.mark.parametrize("change, says", [
    (lambda devices: devices.pop("MP5"), "pglatch: the sizing has no MP5"),
    (lambda devices: devices["MN2"].update(w=1.2, fingers=2), "MN2 is drawn as one finger"),
    (lambda devices: devices["MN2"].update(w=1.8), "MN2's 1.8 um finger is wider than the nmos band"),
    (lambda devices: devices["MN2"].update(w=1.2), "MN2 at 1.2 um reaches down onto the D track"),
    (lambda devices: devices["MN3"].update(w=0.6), "MN1 and MN3 share a strip"),
    (lambda devices: devices["MN6"].update(w=0.4), "MN6 shares its VSS column with MN4"),
])
def test_layout_refuses_a_sizing_it_can_not_draw(rules, resized, change, says):
    with pytest.raises(LayoutError, match=says):
        pglatch.draw(rules, resized(lambda table: change(table["pglatch"]["devices"])))
