# Planted fault tests

import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from urlac import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "cnt_f_below_kit.patch"


def test_spacing_fault_reaches_the_layout(tmp_path):
    # signoff's faults check can't count this catch while undrawn cells break off drc, so this stands in.
    copy = tmp_path / "copy"
    copy.mkdir()
    for part in ("rules", "urlac"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    head = PATCH.read_text().split("\n")[:10]
    assert any("deliberate test bug" in line.lower() for line in head)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)

    print("building the faulted copy")
    done = subprocess.run(["python3", "-m", "urlac.layout.build", "--gds", "gds", "--lef", "lef", "inv_1"],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # Measure the least contact-to-gate space in the faulted inv_1 against the kit's Cnt.f
    layout = db.Layout()
    layout.read(str(copy / "gds" / "inv_1.gds"))
    top = layout.top_cell()

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    active = region(1)
    contacts, gates = region(6) & active, region(5) & active
    kit = round(rule_table.kit_rules()["Cnt_f"] * 1000)
    print(f"kit Cnt.f is {kit} nm")
    assert not contacts.separation_check(gates, kit).is_empty(), "the faulted copy draws no contact nearer its gate than the kit's Cnt.f"
    assert contacts.separation_check(gates, 90).is_empty(), "the faulted copy draws a contact nearer than its own table's 0.09 um"
