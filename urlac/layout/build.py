# Cell build: GDS and LEF of every drawn cell

import argparse
import importlib
import os
import sys
import tempfile
from pathlib import Path

from .. import rules as rule_table
from . import fill, lef, template_check
from .draw import LayoutError

CELLS = ["inv_1", "inv_4", "buf_2", "tap", "tiehl", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4", *fill.SITES]


def draw(rules, names):
    """{name: (Cell, klayout Layout)}, drawn in memory."""
    drawn = {}
    for name in names:
        if name not in CELLS:
            raise LayoutError(f"no cell script for {name}; the drawn cells are {', '.join(CELLS)}")
        if name in fill.SITES:
            cell = fill.draw(rules, name)
        else:
            cell = importlib.import_module(f"urlac.layout.{name}").draw(rules)
        if faults := template_check.faults(cell):
            raise LayoutError(f"{name} leaves the template: " + "; ".join(faults))
        drawn[name] = (cell, cell.layout())
    return drawn


def replace(path, write):
    """Write a file beside its target and move it into place, so that no half-written file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        write(Path(temporary))
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m urlac.layout.build", description="Draw the cells and write their GDS and LEF.")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--table", default=str(rule_table.TABLE), help="the rule table")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default="lef", help="folder for CELL.lef and the site's LEF")
    args = parser.parse_args(argv)

    # Read the table and draw everything before any file is written
    try:
        rules = rule_table.load(args.table)
        drawn = draw(rules, args.cells)
        abstracts = {name: lef.write(cell, layout, rules.template["site"]) for name, (cell, layout) in drawn.items()}
    except (rule_table.RuleError, LayoutError, ValueError) as error:
        print(f"make cells: {error}", file=sys.stderr)
        return 1

    # Write the views
    gds, lefs = Path(args.gds), Path(args.lef)
    for name, (cell, layout) in drawn.items():
        replace(gds / f"{name}.gds", lambda path: layout.write(str(path)))
        replace(lefs / f"{name}.lef", lambda path: path.write_text(abstracts[name]))
        print(f"wrote {gds / name}.gds and {lefs / name}.lef, {cell.width:g} by {cell.height:g} um")
    site = rules.template["site"]
    replace(lefs / f"{site}.lef", lambda path: path.write_text(lef.site_text(rules)))
    print(f"wrote {lefs / site}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
