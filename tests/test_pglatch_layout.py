# pglatch layout tests

import pytest
import yaml

from urlac import sizing
from urlac.layout import lef, pglatch, template_check
from urlac.layout.draw import LayoutError

# MN2 widths that the sizing may pick, each with MP2 twice as wide
PASS_WIDTHS = [0.4, 0.5, 0.6, 0.75]


def sized(tmp_path, change):
    """A copy of the committed sizing with one change to pglatch's devices."""
    table = yaml.safe_load(sizing.SIZING.read_text())
    change(table["pglatch"]["devices"])
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def gates(cell):
    """Gate count of each band, from the gate poly over Activ."""
    found = cell.region("GatPoly") & cell.region("Activ")
    middle = cell.t["gate_row_vddh"] * 1000
    return (sum(1 for gate in found.each() if gate.bbox().top < middle),
            sum(1 for gate in found.each() if gate.bbox().bottom > middle))


def test_committed_sizing_draws(rules):
    cell = pglatch.draw(rules)
    print(f"pglatch: {cell.sites} sites, {cell.width:g} by {cell.height:g} um, {gates(cell)} gates")
    assert cell.sites == 16
    assert gates(cell) == (6, 6)
    assert [pin.name for pin in cell.pins if pin.use == "SIGNAL"] == ["D", "CLK", "Q"]


@pytest.mark.parametrize("width", PASS_WIDTHS)
def test_every_pass_gate_width_draws(rules, tmp_path, width):
    def change(devices):
        devices["MN2"].update(w=width)
        devices["MP2"].update(w=2 * width)

    cell = pglatch.draw(rules, sized(tmp_path, change))
    faults = template_check.faults(cell)
    print(f"MN2 {width:g} um, MP2 {2 * width:g} um: {cell.sites} sites, {len(faults)} template faults")
    assert not faults
    assert cell.sites == 16
    assert gates(cell) == (6, 6)
    # Writing the LEF traces the nets, and refuses two labels on one net
    assert "MACRO pglatch" in lef.write(cell, cell.layout(), rules.template["site"])


def test_layout_refuses_a_missing_or_garbled_sizing(rules, tmp_path):
    with pytest.raises(LayoutError, match="pglatch: the sizing .* can't be read"):
        pglatch.draw(rules, tmp_path / "absent.yaml")
    with pytest.raises(LayoutError, match="pglatch: pglatch is missing or not a table"):
        table = yaml.safe_load(sizing.SIZING.read_text())
        table.pop("pglatch")
        path = tmp_path / "without.yaml"
        path.write_text(yaml.safe_dump(table, sort_keys=False))
        pglatch.draw(rules, path)
    with pytest.raises(LayoutError, match="pglatch: pglatch.devices.MN2.w is 'wide', not a number"):
        pglatch.draw(rules, sized(tmp_path, lambda devices: devices["MN2"].update(w="wide")))


@pytest.mark.parametrize("change, says", [
    (lambda devices: devices.pop("MP5"), "pglatch: the sizing has no MP5"),
    (lambda devices: devices["MN2"].update(w=1.2, fingers=2), "MN2 is drawn as one finger"),
    (lambda devices: devices["MN2"].update(w=1.8), "MN2's 1.8 um finger is wider than the nmos band"),
    (lambda devices: devices["MN2"].update(w=1.2), "MN2 at 1.2 um reaches down onto the D track"),
    (lambda devices: devices["MN3"].update(w=0.6), "MN1 and MN3 share a strip"),
    (lambda devices: devices["MN6"].update(w=0.4), "MN6 shares its VSS column with MN4"),
])
def test_layout_refuses_a_sizing_it_can_not_draw(rules, tmp_path, change, says):
    with pytest.raises(LayoutError, match=says):
        pglatch.draw(rules, sized(tmp_path, change))
