# Register bank tests: netlist, GDS stream and wiring figures

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from block import bank, stream
from urlac.layout import build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
TECH_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def views(tmp_path):
    """Copies of the cells' Verilog models and LEF abstracts, for damaging one of them."""
    models, lefs = tmp_path / "cells", tmp_path / "lef"
    shutil.copytree(ROOT / "cells", models)
    shutil.copytree(ROOT / "lef", lefs)
    return models, lefs


def generate(tmp_path, *arguments):
    out = tmp_path / "bank.v"
    status = bank.main([*arguments, "--out", str(out)])
    return status, out


# Netlist generator

def test_every_drawn_cell_appears():
    text = bank.netlist(build.CELLS)
    for cell in build.CELLS:
        role = bank.ROLES[cell]
        print(f"{cell}: {role}")
        if role == "placed":
            assert bank.lef_class(cell, ROOT / "lef") in bank.PLACED_CLASSES
            assert cell in text.splitlines()[1], f"{cell} is not named as placed by the flow"
        else:
            assert re.search(rf"^  {cell} \w+ \(", text, re.MULTILINE), f"{cell} is not instantiated"


def test_unknown_cell_fails(tmp_path, capsys):
    status, out = generate(tmp_path, "--cells", "inv_1", "tiehl", "nocell")
    assert status == 1
    assert "nocell has no place in the bank" in capsys.readouterr().err
    assert not out.exists()


# Each case damages one view in a copy: (file, text replaced, replacement or None to delete, message)
DAMAGED = [
    ("cells/tiehl.v", None, None, "tiehl: there is no Verilog model {root}/cells/tiehl.v"),
    ("lef/tap.lef", None, None, "tap: there is no LEF abstract {root}/lef/tap.lef"),
    ("cells/inv_1.v", "module inv_1 (A, Y);", "module inv_1 A, Y;", "has no 'module inv_1 (...);' line"),
    ("cells/tiehl.v", "module tiehl (HI, LO);", "module tiehl (HI, LOW);", "tiehl has no port LO in its Verilog model (ports HI, LOW)"),
    ("lef/fill_2.lef", "CLASS CORE SPACER ;", "CLASS CORE ;", "fill_2 is placed by the flow, so its LEF CLASS must be"),
    ("lef/tap.lef", "CLASS CORE WELLTAP ;", "CLAS CORE WELLTAP ;", "has no CLASS statement"),
]


@pytest.mark.parametrize("name, old, new, message", DAMAGED)
def test_damaged_view_fails(tmp_path, capsys, name, old, new, message):
    models, lefs = views(tmp_path)
    path = tmp_path / name
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    status, out = generate(tmp_path, "--models", str(models), "--lef", str(lefs))
    assert status == 1
    assert message.format(root=tmp_path) in capsys.readouterr().err
    assert not out.exists()


def test_list_without_a_driver_fails(tmp_path, capsys):
    status, _ = generate(tmp_path, "--cells", "tiehl", "tap")
    assert status == 1
    assert "the bank needs a driver cell" in capsys.readouterr().err


@pytest.mark.parametrize("width, fails", [(0, True), (1, False)])
def test_width_below_one_fails(tmp_path, width, fails):
    status, out = generate(tmp_path, "--width", str(width))
    assert (status == 1) == fails
    assert out.exists() != fails


def test_bank_latches_each_inverted_bit_and_holds_its_identity(tmp_path):
    binary = tmp_path / "bank_tb"
    sources = [CASES / "bank_tb.v", ROOT / "block" / "bank.v", *(ROOT / "cells" / f"{cell}.v" for cell in ("inv_1", "tiehl", "wplatch", "lcbso_4"))]
    subprocess.run(["iverilog", "-o", str(binary), *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    print(output)
    assert "bank_tb: 0 errors" in output
    assert f"bank_tb: id {bank.IDENTITY:0{bank.IDENTITY_BITS}b}" in output


# GDS stream

def stream_case(tmp_path, drawn, leave_out=()):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name, (_, layout) in drawn.items():
        if name not in leave_out:
            layout.write(str(gds / f"{name}.gds"))
    return gds


def test_flipped_cells_land_in_their_rows(tmp_path, drawn):
    # Give the LEF folder as make does, relative to the working folder and not to the DEF's
    lefs = os.path.relpath(ROOT / "lef")
    layout = stream.merge(CASES / "two_rows.def", "two_rows", lefs, stream_case(tmp_path, drawn))
    boundary = layout.layer(189, 4)
    rows = {}
    for instance in layout.top_cell().each_inst():
        box = instance.cell.bbox_per_layer(boundary).transformed(instance.trans)
        rows[instance.cell.name, instance.trans.is_mirror()] = (box.left, box.bottom, box.right, box.top)
    print(rows)
    assert rows[("inv_1", False)] == (4800, 6720, 6240, 13440)
    assert rows[("inv_1", True)] == (4800, 13440, 6240, 20160)
    assert rows[("tiehl", True)] == (6240, 13440, 8640, 20160)


def test_missing_cell_gds_fails(tmp_path, drawn, capsys):
    gds = stream_case(tmp_path, drawn, leave_out=("tiehl",))
    out = tmp_path / "two_rows.gds"
    status = stream.main(["--def", str(CASES / "two_rows.def"), "--top", "two_rows", "--gds", str(gds), "--out", str(out)])
    assert status == 1
    assert f"no GDS in {gds} for tiehl" in capsys.readouterr().err
    assert not out.exists()


def test_missing_def_fails(tmp_path, drawn, capsys):
    status = stream.main(["--def", str(tmp_path / "none.def"), "--gds", str(stream_case(tmp_path, drawn)), "--out", str(tmp_path / "x.gds")])
    assert status == 1
    assert "there is no file" in capsys.readouterr().err


def test_garbled_def_fails(tmp_path, drawn, capsys):
    garbled = tmp_path / "garbled.def"
    garbled.write_text((CASES / "two_rows.def").read_text().replace("COMPONENTS 3 ;", "COMPONENTS three"))
    status = stream.main(["--def", str(garbled), "--top", "two_rows", "--gds", str(stream_case(tmp_path, drawn)), "--out", str(tmp_path / "x.gds")])
    assert status == 1
    assert capsys.readouterr().err.startswith("stream: ")


# Wiring figures

def wiring(tmp_path, def_path):
    script = tmp_path / "wiring.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_def {def_path}\nsource block/figures.tcl\nputs \"wiring: [wiring [ord::get_db_block]]\"\n")
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=ROOT, capture_output=True, text=True)


def test_wiring_matches_a_hand_count(tmp_path):
    # Net a: 4.20 um on Metal2 and 3.84 on Metal3, one via. Net b: 5.60, 4.20 and 1.92 um,
    # a 1.68 um branch and two vias. The VDDH stripe and rail are special and not counted.
    run = wiring(tmp_path, CASES / "wiring.def")
    found = re.search(r"^wiring: (\S+) (\d+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout + run.stderr
    assert float(found.group(1)) == pytest.approx(4.20 + 3.84 + 5.60 + 4.20 + 1.92 + 1.68, abs=1e-6)
    assert int(found.group(2)) == 3


def test_wiring_of_a_missing_def_fails(tmp_path):
    run = wiring(tmp_path, tmp_path / "none.def")
    assert run.returncode != 0
    assert "wiring:" not in run.stdout
