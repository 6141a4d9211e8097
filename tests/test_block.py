# Register bank tests: netlist, GDS stream and wiring figures

import os
import re
import shutil
import subprocess
from pathlib import Path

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
    models = ("inv_1", "inv_4", "buf_2", "tiehl", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4")
    sources = [CASES / "bank_tb.v", ROOT / "block" / "bank.v", *(ROOT / "cells" / f"{cell}.v" for cell in models)]
    subprocess.run(["iverilog", "-o", str(binary), *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    print(output)
    assert "bank_tb: 0 errors" in output
    assert f"bank_tb: id {bank.IDENTITY:0{bank.IDENTITY_BITS}b}" in output


# Mode group and output buffers

def instances(text):
    """[(cell, name, {port: net})] of a generated netlist."""
    found = re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.MULTILINE)
    return [(cell, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", connections))) for cell, name, connections in found]


def test_mode_group_hangs_on_one_inv_4_and_every_output_is_buffered():
    found = instances(bank.netlist(build.CELLS))
    outputs = {net: (cell, ports) for cell, _, ports in found for pin, net in ports.items() if pin in ("Y", "Q")}

    # Count the D pins on each driver's net
    pins = {}
    for cell, name, ports in found:
        if cell == "wplatch":
            driver = outputs[ports["D"]][0]
            pins.setdefault((driver, ports["D"]), []).append(name)
    print(pins)
    assert pins.pop(("inv_4", "mode_written")) == [f"mode_latch_{bit}" for bit in range(bank.GROUP)]
    assert sorted(pins) == sorted(("inv_1", f"written[{bit}]") for bit in range(bank.WIDTH))
    assert all(len(names) == 1 for names in pins.values())

    # Trace every output bit back through its buf_2 to a latch's Q
    bits = [f"q[{bit}]" for bit in range(bank.WIDTH)] + [f"mode_q[{bit}]" for bit in range(bank.GROUP)]
    references = [f"pg_q[{bit}]" for bit in range(bank.REFERENCE_WIDTH)] + [f"cv_q[{bit}]" for bit in range(bank.CONVERTED_WIDTH)]
    for bit in bits + references:
        cell, ports = outputs[bit]
        latch = "pglatch" if bit in references else "wplatch"
        assert cell == "buf_2", f"{bit} is driven by {cell}"
        assert outputs[ports["A"]][0] == latch, f"{bit}'s buf_2 is fed by {outputs[ports['A']][0]}"
    assert len([cell for cell, _, _ in found if cell == "buf_2"]) == len(bits) + len(references)


def test_reference_latches_hang_on_their_own_clock_and_one_inv_1_each():
    found = instances(bank.netlist(build.CELLS))
    outputs = {net: cell for cell, _, ports in found for pin, net in ports.items() if pin in ("Y", "Q")}
    references = [ports for cell, _, ports in found if cell == "pglatch" and ports["CLK"] == "clk_pg"]
    print(f"{len(references)} pglatch on clk_pg")
    assert len(references) == bank.REFERENCE_WIDTH
    assert all(outputs[ports["D"]] == "inv_1" for ports in references)
    assert len({ports["D"] for ports in references}) == bank.REFERENCE_WIDTH
    assert not [ports for cell, _, ports in found if cell == "wplatch" and ports["CLK"] == "clk_pg"]


def test_converted_latches_hang_on_lcbcvsl_4_from_clk():
    found = instances(bank.netlist(build.CELLS))
    outputs = {net: cell for cell, _, ports in found for pin, net in ports.items() if pin in ("Y", "Q")}
    converters = [ports for cell, _, ports in found if cell == "lcbcvsl_4"]
    assert converters == [{"CLK": "clk", "Y": "clk_cv"}]
    converted = [ports for cell, _, ports in found if ports.get("CLK") == "clk_cv"]
    cells = {cell for cell, _, ports in found if ports.get("CLK") == "clk_cv"}
    print(f"{len(converted)} {', '.join(sorted(cells))} on clk_cv")
    assert cells == {"pglatch"} and len(converted) == bank.CONVERTED_WIDTH
    assert all(outputs[ports["D"]] == "inv_1" for ports in converted)
    assert len({ports["D"] for ports in converted}) == bank.CONVERTED_WIDTH


def test_converter_without_the_reference_latch_fails(tmp_path, capsys):
    cells = [cell for cell in build.CELLS if cell != "pglatch"]
    status, out = generate(tmp_path, "--cells", *cells)
    assert status == 1 and not out.exists()
    assert "lcbcvsl_4 clocks latches on a VDDH-swing clock, so the bank needs a reference latch cell" in capsys.readouterr().err


def test_planted_records_sit_at_and_below_the_group():
    assert bank.d_pin_bound("inv_4", CASES / "d_bound_at_group.yaml") == bank.GROUP
    assert bank.d_pin_bound("inv_4", CASES / "d_bound_below_group.yaml") < bank.GROUP


def test_group_at_its_bound_passes(tmp_path):
    status, out = generate(tmp_path, "--bound", str(CASES / "d_bound_at_group.yaml"))
    assert status == 0
    text = out.read_text()
    assert len(re.findall(r"\(\.D\(mode_written\)", text)) == bank.GROUP
    assert f"output [{bank.GROUP - 1}:0] mode_q;" in text


# Each case: (planted record, group, message)
GROUPS = [
    ("d_bound_below_group.yaml", bank.GROUP, "a mode group of {group} latches is past inv_4's D-pin bound of 3 in {record}"),
    ("d_bound_without_inv_4.yaml", bank.GROUP, "{record} has no entry for inv_4, so the bank can't size its group"),
    ("d_bound_at_group.yaml", 1, "a mode group needs 2 latches or more, not 1"),
    ("none.yaml", bank.GROUP, "the D-pin bound {record} can't be read"),
]


@pytest.mark.parametrize("name, group, message", GROUPS)
def test_mode_group_outside_its_bound_fails(tmp_path, capsys, name, group, message):
    record = CASES / name
    status, out = generate(tmp_path, "--bound", str(record), "--group", str(group))
    assert status == 1
    assert message.format(group=group, record=record) in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cell", ["inv_4", "buf_2"])
def test_latch_helper_without_a_latch_fails(tmp_path, capsys, cell):
    status, out = generate(tmp_path, "--cells", "inv_1", cell, "tap")
    assert status == 1
    assert f"{cell} serves the latches, so the bank needs a latch cell" in capsys.readouterr().err
    assert not out.exists()


def test_list_without_inv_4_and_buf_2_builds_the_plain_bank(tmp_path):
    # Give a record that can't be read, because the bound is needed only for the mode group
    cells = [cell for cell in build.CELLS if cell not in ("inv_4", "buf_2")]
    status, out = generate(tmp_path, "--cells", *cells, "--bound", str(tmp_path / "none.yaml"))
    assert status == 0
    text = out.read_text()
    assert "module bank (clk, d, q, id, clk_h, clk_pg, pg_d, pg_q, cv_d, cv_q);" in text
    assert "mode" not in text and "buf_2" not in text
    assert "  wplatch latch_0 (.D(written[0]), .CLK(clk), .Q(q[0]));" in text
    assert "  pglatch pg_latch_0 (.D(pg_written[0]), .CLK(clk_pg), .Q(pg_q[0]));" in text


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
