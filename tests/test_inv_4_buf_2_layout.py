# inv_4 and buf_2 layout tests

import pytest
import yaml

from urlac import sizing
from urlac.layout import buf_2, inv_1, inv_4, tiehl
from urlac.layout.draw import LayoutError

SCRIPTS = {"inv_1": inv_1, "inv_4": inv_4, "buf_2": buf_2, "tiehl": tiehl}


@pytest.mark.parametrize("name, sites, nmos, pmos", [("inv_4", 8, 4, 4), ("buf_2", 7, 3, 3)])
def test_committed_sizing_draws(rules, gate_counts, name, sites, nmos, pmos):
    cell = SCRIPTS[name].draw(rules)
    print(f"{name}: {cell.sites} sites, {cell.width:g} by {cell.height:g} um, {gate_counts(cell)} gates")
    assert cell.sites == sites
    assert gate_counts(cell) == (nmos, pmos)
    assert [pin.name for pin in cell.pins if pin.use == "SIGNAL"] == ["A", "Y"]


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_layout_refuses_a_missing_or_garbled_sizing(rules, tmp_path, resized, name):
    script = SCRIPTS[name]
    with pytest.raises(LayoutError, match=f"{name}: the sizing .* can't be read"):
        script.draw(rules, tmp_path / "absent.yaml")
    with pytest.raises(LayoutError, match=f"{name}: {name} is missing or not a table"):
        script.draw(rules, resized(lambda table: table.pop(name)))
    device = next(iter(yaml.safe_load(sizing.SIZING.read_text())[name]["devices"]))
    with pytest.raises(LayoutError, match=f"{name}: {name}.devices.{device}.w is 'wide', not a number"):
        script.draw(rules, resized(lambda table: table[name]["devices"][device].update(w="wide")))


@pytest.mark.parametrize("name, change, says", [
    ("inv_4", lambda devices: devices.pop("MP"), "inv_4: the sizing has no MP"),
    ("inv_4", lambda devices: devices["MN"].update(w=2.25, fingers=3), "MN and MP share their columns"),
    ("buf_2", lambda devices: devices["MN2"].update(w=2.0), "MN1 and MN2 share a strip, so their fingers must be equal"),
    ("buf_2", lambda devices: devices["MP1"].update(w=3.0, fingers=2), "MP1 is drawn as one finger"),
    ("inv_1", lambda devices: devices["MN"].update(w=1.5, fingers=2), "MN is drawn as one finger"),
    ("inv_4", lambda devices: devices["MN"].update(w=6.8), "a 1.7 um finger is wider than the nmos band"),
])
def test_layout_refuses_a_sizing_it_can_not_draw(rules, resized, name, change, says):
    with pytest.raises(LayoutError, match=says):
        SCRIPTS[name].draw(rules, resized(lambda table: change(table[name]["devices"])))
