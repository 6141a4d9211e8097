# Verilog specify blocks from the Liberty files

import argparse
import re
import sys
from pathlib import Path

from urlac.characterise import CharacteriseError
from urlac.characterise import grids as grid_file
from urlac.characterise.read import read

ROOT = grid_file.ROOT
LIBS = ROOT / "lib"
CELLS = ROOT / "cells"
POINT = (1, 1)
SINGLE = {"inv_1": "A", "inv_4": "A", "buf_2": "A", "lcbso_4": "CLK", "lcbcvsl_4": "CLK"}
BLOCK = re.compile(r"\n  // Delays and limits from .*?endspecify\n", re.S)


def library_path(folder, corner):
    return Path(folder) / f"urlac_{corner.name}.lib"


def values(libraries, cell, pin, related, kind, table):
    """The table's entry at POINT in each corner's library, typical first."""
    found = []
    for library in libraries:
        group = library.one("cell", cell).one("pin", pin)
        timing = [entry for entry in group.all("timing")
                  if entry.attributes.get("related_pin") == related and entry.attributes.get("timing_type") == kind]
        if len(timing) != 1:
            raise CharacteriseError(f"{cell} pin {pin} has {len(timing)} {kind} arcs from {related} in {library.names[0]}, not one")
        found.append(float(timing[0].table(table)[POINT]))
    return found


def triple(found):
    """min:typ:max, with the typical corner's value in the middle."""
    return f"{min(found):.3f}:{found[0]:.3f}:{max(found):.3f}"


def block(libraries, cell, names):
    lines = [f"  // Delays and limits from {names}, min:typ:max over the corners at the second slew and load of each table,",
             "  // written by python3 -m urlac.characterise.specify",
             "  specify"]
    if cell in SINGLE:
        pin = SINGLE[cell]
        lines.append(f"    ({pin} => Y) = ({triple(values(libraries, cell, 'Y', pin, 'combinational', 'cell_rise'))}, "
                     f"{triple(values(libraries, cell, 'Y', pin, 'combinational', 'cell_fall'))});")
    elif cell in ("wplatch", "pglatch"):
        lines.append(f"    (D => Q) = ({triple(values(libraries, cell, 'Q', 'D', 'combinational', 'cell_rise'))}, "
                     f"{triple(values(libraries, cell, 'Q', 'D', 'combinational', 'cell_fall'))});")
        lines.append(f"    (posedge CLK => (Q +: D)) = ({triple(values(libraries, cell, 'Q', 'CLK', 'rising_edge', 'cell_rise'))}, "
                     f"{triple(values(libraries, cell, 'Q', 'CLK', 'rising_edge', 'cell_fall'))});")
        setup = [max(pair) for pair in zip(*(values(libraries, cell, "D", "CLK", "setup_falling", f"{edge}_constraint") for edge in ("rise", "fall")))]
        hold = [max(pair) for pair in zip(*(values(libraries, cell, "D", "CLK", "hold_falling", f"{edge}_constraint") for edge in ("rise", "fall")))]
        lines.append(f"    $setuphold(negedge CLK, D, {triple(setup)}, {triple(hold)});")
        lines.append(f"    $width(posedge CLK, {triple(values(libraries, cell, 'CLK', 'CLK', 'min_pulse_width', 'rise_constraint'))});")
    else:
        return ""
    return "\n".join(["", *lines, "  endspecify", ""])


def rewrite(text, cell, libraries, names):
    """The model with its specify block replaced by one from the libraries."""
    text = BLOCK.sub("\n", text)
    added = block(libraries, cell, names)
    if not added:
        return text
    if text.count("endmodule") != 1:
        raise CharacteriseError(f"the model of {cell} must hold one endmodule")
    return text.replace("endmodule", added.lstrip("\n") + "endmodule") if text.split("endmodule")[0].endswith("\n\n") \
        else text.replace("endmodule", added + "endmodule")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write specify blocks into the Verilog models from the Liberty files")
    parser.add_argument("--lib", default=str(LIBS), help="folder of urlac_CORNER.lib")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the hand-written models")
    parser.add_argument("--out", required=True, help="folder for the models with their specify blocks")
    args = parser.parse_args(argv)
    try:
        corners = sorted(grid_file.load()["corners"], key=lambda corner: corner.process != "tt")
        libraries = [read(library_path(args.lib, corner)) for corner in corners]
        names = "lib/urlac_*.lib"
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for model in sorted(Path(args.cells).glob("*.v")):
            cell = model.stem
            (out / model.name).write_text(rewrite(model.read_text(), cell, libraries, names))
            print(f"specify: wrote {out / model.name}")
    except CharacteriseError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
