# Pending list against the configuration

import tomllib
from pathlib import Path

from urlac.layout import build

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "urlac.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "urlac.limits.toml").read_text())
DRAWN_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original", "routed")

# The faults of the specification, by the names used here
FAULTS = ["spacing_below_kit", "thickgateox_clock_nmos", "d_clk_swapped", "vddl_strap_cell", "vddl_strap_block"]


def rows():
    found = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


def test_every_row_has_a_reason():
    for key, reason in rows().items():
        assert len(reason.split()) >= 3, f"{key} has no reason"
        assert key.split(":")[0] in ("urlac", "plan"), f"{key} is under neither urlac nor plan"


def test_undrawn_cells_are_pending():
    listed, pending = CONFIG["library"]["cells"], rows()
    undrawn = [cell for cell in listed if cell not in build.CELLS]
    print(f"{len(undrawn)} of {len(listed)} cells are not drawn yet")
    for cell in undrawn:
        for check in DRAWN_CHECKS:
            assert f"urlac:{check}:{cell}" in pending, f"{cell} has no pending row for {check}"
        for check in ("logic", "liberty", "arcs"):
            assert f"urlac:{check}:{cell}/*" in pending, f"{cell} has no pending row for {check}"


def test_drawn_cells_are_not_pending():
    # A drawn cell stands only where signoff itself can't judge it, with the project's own check named
    for key, reason in rows().items():
        item = key.split(":", 2)[2] if key.count(":") >= 2 else ""
        if item.split("/")[0] in build.CELLS:
            assert reason.startswith("tool:") and "tests/" in reason, f"{key} names a drawn cell"


def test_every_spec_row_has_a_bench_or_a_row():
    benches = {bench["name"] for bench in CONFIG.get("bench", [])}
    pending = rows()
    for row in LIMITS["spec"]:
        if row["figure"].split(".")[0] in benches:
            continue
        key = f"{'plan' if row.get('stretch') else 'urlac'}:spec:{row['name']}"
        assert key in pending, f"{row['name']} has no bench and no row {key}"


def test_every_fault_is_planted_or_pending():
    planted = {fault["name"] for fault in CONFIG.get("fault", [])}
    pending = rows()
    for name in FAULTS:
        assert name in planted or f"plan:fault:{name}" in pending, f"the fault {name} is neither planted nor pending"
        assert not (name in planted and f"plan:fault:{name}" in pending), f"the fault {name} is planted and still pending"
