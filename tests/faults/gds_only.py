# GDS of the named cells without their LEF

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from urlac import rules as rule_table  # noqa: E402
from urlac.layout import build  # noqa: E402


def main(argv):
    # Write the GDS alone, because the LEF writer refuses a cell whose supply labels share a net,
    # and a fault that joins two supplies must still reach lvs
    rules = rule_table.load()
    for name, (cell, layout) in build.draw(rules, argv).items():
        path = ROOT / "build" / "gds" / f"{name}.gds"
        build.replace(path, lambda target: layout.write(str(target)))
        print(f"gds_only: wrote {path}, {cell.width:g} by {cell.height:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
