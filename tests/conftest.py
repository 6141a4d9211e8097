# Shared test set-up

import os
import sys
from pathlib import Path

import pytest

# Test this checkout's package, whichever checkout pip last installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def rules():
    from urlac import rules as rule_table

    return rule_table.load()


@pytest.fixture
def resized(tmp_path):
    """A function that writes a copy of the committed sizing with one change to its table, and gives its path."""
    import yaml

    from urlac import sizing

    def write(change):
        table = yaml.safe_load(sizing.SIZING.read_text())
        change(table)
        path = tmp_path / "sizing.yaml"
        path.write_text(yaml.safe_dump(table, sort_keys=False))
        return path
    return write


@pytest.fixture(scope="session")
def gate_counts(rules):
    """A function that counts a drawn cell's gates in the NMOS and the VDDH PMOS band, from the gate poly over Activ."""
    def count(cell):
        found = cell.region("GatPoly") & cell.region("Activ")
        middle = rules.template["gate_row_vddh"] * 1000
        return (sum(1 for gate in found.each() if gate.bbox().top < middle),
                sum(1 for gate in found.each() if gate.bbox().bottom > middle))
    return count


@pytest.fixture(scope="session")
def drawn(rules):
    from urlac.layout import build

    return build.draw(rules, build.CELLS)


@pytest.fixture(scope="session")
def well_ties():
    """A function that counts a drawn cell's NWell ties (N+ Activ outside pSD) in each NWell band, by band."""
    import klayout.db as db

    from urlac.layout.draw import nm

    def count(cell):
        ties = cell.region("Activ") - cell.region("pSD")
        found = {}
        for name in ("vddl_nwell", "vddh_nwell"):
            band = db.Region(db.Box(0, nm(cell.t[name][0]), nm(cell.width), nm(cell.t[name][1])))
            found[name] = (ties & band & cell.region("NWell")).count()
            print(f"{cell.name} {name}: {found[name]} tie")
        return found
    return count
