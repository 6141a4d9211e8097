# Cell build tests

import copy

import klayout.db as db
import pytest
import yaml

from urlac import rules as rule_table
from urlac import sizing
from urlac.layout import build, lef
from urlac.layout.draw import Cell, LayoutError, Pin


def bad_table(tmp_path):
    table = yaml.safe_load(rule_table.TABLE.read_text())
    table["rules"]["Gat.b"] = 0.175
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def test_build_writes_every_view(tmp_path):
    gds, lefs = tmp_path / "gds", tmp_path / "lef"
    assert build.main(["--gds", str(gds), "--lef", str(lefs)]) == 0
    assert sorted(path.name for path in gds.iterdir()) == [f"{name}.gds" for name in sorted(build.CELLS)]
    assert sorted(path.name for path in lefs.iterdir()) == sorted([f"{name}.lef" for name in build.CELLS] + ["urlac_hv.lef"])


def test_bad_table_writes_nothing(tmp_path, capsys):
    gds, lefs = tmp_path / "gds", tmp_path / "lef"
    assert build.main(["--table", str(bad_table(tmp_path)), "--gds", str(gds), "--lef", str(lefs)]) == 1
    assert "rules.Gat.b = 0.175 is below the kit's 0.18" in capsys.readouterr().err
    assert not gds.exists() and not lefs.exists()


def test_bad_table_keeps_earlier_views_whole(tmp_path):
    gds, lefs = tmp_path / "gds", tmp_path / "lef"
    build.main(["--gds", str(gds), "--lef", str(lefs)])
    before = {path.name: path.read_bytes() for path in gds.iterdir()}
    assert build.main(["--table", str(bad_table(tmp_path)), "--gds", str(gds), "--lef", str(lefs)]) == 1
    assert {path.name: path.read_bytes() for path in gds.iterdir()} == before


def test_unknown_cell(tmp_path, capsys):
    assert build.main(["nocell", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]) == 1
    assert "no cell script for nocell" in capsys.readouterr().err


def test_lef_pins_follow_the_schematic(drawn):
    for name, (cell, layout) in drawn.items():
        text = lef.write(cell, layout, "urlac_hv")
        pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
        ports = next(line for line in open(f"cells/{name}.spice") if line.startswith(".subckt")).split()[2:]
        assert pins == ports, f"{name}: LEF pins {pins}, schematic ports {ports}"


def test_lef_refuses_a_pin_without_metal(drawn):
    cell, layout = drawn["inv_1"]
    cell = copy.copy(cell)
    cell.pins = [*cell.pins, Pin("B", "INPUT", "SIGNAL", "Metal1", (0.48, 2.52))]
    with pytest.raises(ValueError, match="the pin B has no labelled metal"):
        lef.write(cell, layout, "urlac_hv")


def test_lef_refuses_a_slanted_shape():
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(0, 100)]))
    with pytest.raises(ValueError, match="not Manhattan"):
        lef.rects(region)


def test_lef_antenna_areas(drawn, rules):
    cell, layout = drawn["inv_1"]
    text = lef.write(cell, layout, "urlac_hv")
    devices = sizing.devices(sizing.SIZING, "inv_1")
    nmos, pmos = ({"width": devices[name]["w"], "length": devices[name]["l"]} for name in ("MN", "MP"))

    # A drives both gates
    gate_area = nmos["width"] * nmos["length"] + pmos["width"] * pmos["length"]
    assert f"ANTENNAGATEAREA {gate_area:.4f} ;" in text

    # Y is each drain's Activ, from the gate's edge to the end of the strip
    source, drain = cell.columns(2)
    end, centre = drain + rules["Cnt.a"] / 2 + rules["Cnt.c"], (source + drain) / 2
    area = sum((end - centre - device["length"] / 2) * device["width"] for device in (nmos, pmos))
    assert f"ANTENNADIFFAREA {area:.4f} ;" in text


@pytest.mark.parametrize("name, on_a", [("inv_4", ("MN", "MP")), ("buf_2", ("MN1", "MP1"))])
def test_lef_gate_area_of_a_follows_the_sizing(drawn, name, on_a):
    cell, layout = drawn[name]
    text = lef.write(cell, layout, "urlac_hv")
    devices = sizing.devices(sizing.SIZING, name)
    gate_area = sum(devices[device]["w"] * devices[device]["l"] for device in on_a)
    print(f"{name}: A drives {gate_area:.4f} um2 of gate")
    pin_a = text[text.index("  PIN A"):text.index("  END A")]
    assert f"ANTENNAGATEAREA {gate_area:.4f} ;" in pin_a


def test_short_gate_is_refused(rules):
    cell = Cell("probe", rules, sites=3)
    columns = cell.columns(2)
    with pytest.raises(LayoutError, match="under the 3.3 V device's 0.45 um"):
        cell.transistors("nmos", columns, width=0.75, length=0.445)
    with pytest.raises(LayoutError, match="under the 3.3 V device's 0.4 um"):
        cell.transistors("vddh_pmos", columns, width=0.75, length=0.395)
