# Register bank netlist

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from urlac.layout import build  # noqa: E402
from urlac.rules import read_yaml  # noqa: E402

WIDTH = 16
GROUP = 4
REFERENCE_WIDTH = 4
CONVERTED_WIDTH = 8
IDENTITY = 0b01
IDENTITY_BITS = 2
BOUND = ROOT / "rules" / "d_bound.yaml"

# Place of each row cell in the bank; tap and fill cells are placed by block/flow.tcl
ROLES = {
    "inv_1": "driver",
    "inv_4": "group",
    "buf_2": "buffer",
    "tiehl": "tie",
    "wplatch": "latch",
    "pglatch": "reference",
    "lcbso_4": "clock",
    "lcbcvsl_4": "converter",
    "tap": "placed",
    "fill_1": "placed",
    "fill_2": "placed",
    "fill_4": "placed",
}
PORTS = {
    "driver": ("A", "Y"),
    "group": ("A", "Y"),
    "buffer": ("A", "Y"),
    "tie": ("HI", "LO"),
    "latch": ("D", "CLK", "Q"),
    "reference": ("D", "CLK", "Q"),
    "clock": ("CLK", "Y"),
    "converter": ("CLK", "Y"),
}
PLACED_CLASSES = ("CORE WELLTAP", "CORE SPACER")

# Roles that act only on the latches' D or Q pins
SERVES_LATCH = ("group", "buffer")


class BankError(Exception):
    pass


def view(cell, folder, suffix, kind):
    path = Path(folder) / f"{cell}{suffix}"
    if not path.is_file():
        raise BankError(f"{cell}: there is no {kind} {path}")
    return path, path.read_text()


def model_ports(cell, cells_dir):
    """The ports of a cell's Verilog model, in order."""
    path, text = view(cell, cells_dir, ".v", "Verilog model")
    found = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;", text, re.MULTILINE)
    if not found:
        raise BankError(f"{cell}: {path} has no 'module {cell} (...);' line")
    return [port.strip() for port in found.group(1).split(",") if port.strip()]


def lef_class(cell, lef_dir):
    """The CLASS of a cell's LEF macro."""
    path, text = view(cell, lef_dir, ".lef", "LEF abstract")
    found = re.search(r"^\s*CLASS\s+([A-Z ]+?)\s*;", text, re.MULTILINE)
    if not found:
        raise BankError(f"{cell}: {path} has no CLASS statement")
    return found.group(1)


def check(cells, cells_dir, lef_dir):
    """{role: cell} for the cells the netlist instantiates, after every cell's views are found."""
    chosen = {}
    for cell in cells:
        if cell not in ROLES:
            raise BankError(f"{cell} has no place in the bank; give it a role in block/bank.py")
        role, kind = ROLES[cell], lef_class(cell, lef_dir)
        if role == "placed":
            if kind not in PLACED_CLASSES:
                raise BankError(f"{cell} is placed by the flow, so its LEF CLASS must be one of {', '.join(PLACED_CLASSES)}, not {kind}")
            continue
        ports = model_ports(cell, cells_dir)
        if missing := [port for port in PORTS[role] if port not in ports]:
            raise BankError(f"{cell} has no port {missing[0]} in its Verilog model (ports {', '.join(ports)})")
        chosen[role] = cell
    if "driver" not in chosen:
        raise BankError("the bank needs a driver cell (inv_1) in the cell list")
    for role in SERVES_LATCH:
        if role in chosen and "latch" not in chosen:
            raise BankError(f"{chosen[role]} serves the latches, so the bank needs a latch cell (wplatch) in the cell list")
    if "converter" in chosen and "reference" not in chosen:
        raise BankError(f"{chosen['converter']} clocks latches on a VDDH-swing clock, so the bank needs a reference latch cell (pglatch) in the cell list")
    return chosen


def d_pin_bound(cell, path=BOUND):
    """The most wplatch D pins that one cell may write, from the committed record of the bound's search."""
    table = read_yaml(path, "D-pin bound", BankError)
    entry = table.get(cell) if isinstance(table, dict) else None
    if entry is None:
        raise BankError(f"{path} has no entry for {cell}, so the bank can't size its group; "
                        f"find {cell}'s bound with python3 -m urlac.characterise.bound first")
    bound = entry.get("bound") if isinstance(entry, dict) else None
    if isinstance(bound, bool) or not isinstance(bound, int) or bound < 1:
        raise BankError(f"{path} gives {cell} a bound of {bound!r}, not a count of one D pin or more")
    return bound


def check_group(cell, group, bound_path):
    """Refuse a group of fewer than two latches, or more than its driver's D-pin bound."""
    if group < 2:
        raise BankError(f"a mode group needs 2 latches or more, not {group}")
    bound = d_pin_bound(cell, bound_path)
    if group > bound:
        raise BankError(f"a mode group of {group} latches is past {cell}'s D-pin bound of {bound} in {bound_path}")
    return bound


def latched_bits(driver, latch, buffer, prefix, clock, width):
    """Instance lines of width bits, each driven from the input bus {prefix}d into a latch on clock, and through the buffer onto {prefix}q where there is one."""
    lines = []
    for bit in range(width):
        lines.append(f"  {driver} {prefix}drive_{bit} (.A({prefix}d[{bit}]), .Y({prefix}written[{bit}]));")
        if buffer:
            lines.append(f"  {latch} {prefix}latch_{bit} (.D({prefix}written[{bit}]), .CLK({clock}), .Q({prefix}latched[{bit}]));")
            lines.append(f"  {buffer} {prefix}buffer_{bit} (.A({prefix}latched[{bit}]), .Y({prefix}q[{bit}]));")
        else:
            lines.append(f"  {latch} {prefix}latch_{bit} (.D({prefix}written[{bit}]), .CLK({clock}), .Q({prefix}q[{bit}]));")
    return lines


def netlist(cells, width=WIDTH, cells_dir=ROOT / "cells", lef_dir=ROOT / "lef", group=GROUP, bound_path=BOUND):
    """Structural Verilog of the bank built from the listed row cells."""
    if width < 1:
        raise BankError(f"a bank of {width} bits has no data bit")
    chosen = check(cells, cells_dir, lef_dir)
    driver, tie, latch, clock = chosen["driver"], chosen.get("tie"), chosen.get("latch"), chosen.get("clock")
    reference, converter = chosen.get("reference"), chosen.get("converter")
    group_driver, buffer = chosen.get("group"), chosen.get("buffer")
    if group_driver:
        bound = check_group(group_driver, group, bound_path)
    placed = [cell for cell in cells if ROLES[cell] == "placed"]
    ports = ((["clk"] if latch or clock or converter else []) + ["d", "q"] + (["mode", "mode_q"] if group_driver else [])
             + (["id"] if tie else []) + (["clk_h"] if clock else []) + (["clk_pg", "pg_d", "pg_q"] if reference else [])
             + (["cv_d", "cv_q"] if converter else []))
    lines = [
        f"// Register bank, generated by block/bank.py from the row cells {', '.join(cells)}; do not edit",
        f"// {', '.join(placed)} are placed by block/flow.tcl" if placed else "// No cell is left for the flow to place",
        f"module bank ({', '.join(ports)});",
        f"  input [{width - 1}:0] d;",
        f"  output [{width - 1}:0] q;",
    ]
    if latch or clock or converter:
        lines.append("  input clk;")
    if latch:
        lines.append(f"  wire [{width - 1}:0] written;")
    if buffer:
        lines.append(f"  wire [{width - 1}:0] latched;")
    if group_driver:
        lines += ["  input mode;", f"  output [{group - 1}:0] mode_q;", "  wire mode_written;"]
        if buffer:
            lines.append(f"  wire [{group - 1}:0] mode_latched;")
    if clock:
        lines.append("  output clk_h;")
    if reference:
        lines += ["  input clk_pg;", f"  input [{REFERENCE_WIDTH - 1}:0] pg_d;", f"  output [{REFERENCE_WIDTH - 1}:0] pg_q;",
                  f"  wire [{REFERENCE_WIDTH - 1}:0] pg_written;"]
        if buffer:
            lines.append(f"  wire [{REFERENCE_WIDTH - 1}:0] pg_latched;")
    if converter:
        lines += [f"  input [{CONVERTED_WIDTH - 1}:0] cv_d;", f"  output [{CONVERTED_WIDTH - 1}:0] cv_q;", "  wire clk_cv;",
                  f"  wire [{CONVERTED_WIDTH - 1}:0] cv_written;"]
        if buffer:
            lines.append(f"  wire [{CONVERTED_WIDTH - 1}:0] cv_latched;")
    if tie:
        lines += [f"  output [{IDENTITY_BITS - 1}:0] id;", "", "  wire tie_hi, tie_lo;"]

    # Drive each bit, into a latch on the 1.2 V clock where there is one
    if latch:
        onto = f", and {buffer} drives each Q onto q" if buffer else ""
        lines += ["", f"  // Data bits, each driven by {driver} into {latch}, which is transparent while clk is high{onto}"]
        lines += latched_bits(driver, latch, buffer, "", "clk", width)
    else:
        lines += ["", f"  // Data bits, each driven by {driver}"]
        lines += [f"  {driver} drive_{bit} (.A(d[{bit}]), .Y(q[{bit}]));" for bit in range(width)]

    # Write the mode group's D pins from one driver, within its bound
    if group_driver:
        onto = f", and {buffer} drives each Q onto mode_q" if buffer else ""
        lines += ["", f"  // Mode group, {group} {latch} D pins on one {group_driver} (D-pin bound {bound}){onto}"]
        lines.append(f"  {group_driver} mode_drive (.A(mode), .Y(mode_written));")
        for bit in range(group):
            if buffer:
                lines.append(f"  {latch} mode_latch_{bit} (.D(mode_written), .CLK(clk), .Q(mode_latched[{bit}]));")
                lines.append(f"  {buffer} mode_buffer_{bit} (.A(mode_latched[{bit}]), .Y(mode_q[{bit}]));")
            else:
                lines.append(f"  {latch} mode_latch_{bit} (.D(mode_written), .CLK(clk), .Q(mode_q[{bit}]));")

    # Latch the reference bits on a VDDH-swing clock of their own
    if reference:
        onto = f", and {buffer} drives each Q onto pg_q" if buffer else ""
        lines += ["", f"  // Reference bits, each driven by {driver} into {reference}, which is transparent while clk_pg is high{onto}"]
        lines += latched_bits(driver, reference, buffer, "pg_", "clk_pg", REFERENCE_WIDTH)

    # Latch the converted bits on clk through the conventional buffer, which opens them while clk is low
    if converter:
        onto = f", and {buffer} drives each Q onto cv_q" if buffer else ""
        lines += ["", f"  // Converted bits, each driven by {driver} into {reference}, which {converter} opens while clk is low{onto}"]
        lines.append(f"  {converter} converter (.CLK(clk), .Y(clk_cv));")
        lines += latched_bits(driver, reference, buffer, "cv_", "clk_cv", CONVERTED_WIDTH)

    # Hold the identity word on the tie cell through the driver
    if tie:
        lines += ["", f"  // Identity word {IDENTITY:0{IDENTITY_BITS}b}, from {tie} through {driver}"]
        lines.append(f"  {tie} tie (.HI(tie_hi), .LO(tie_lo));")
        for bit in range(IDENTITY_BITS):
            source = "tie_lo" if IDENTITY >> bit & 1 else "tie_hi"
            lines.append(f"  {driver} id_{bit} (.A({source}), .Y(id[{bit}]));")
    # Convert the clock to VDDH swing for the I/O domain; the buffer inverts
    if clock:
        lines += ["", f"  // Inverted clock at VDDH swing, from {clock}"]
        lines.append(f"  {clock} clock (.CLK(clk), .Y(clk_h));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/bank.py", description="Write the register bank's structural Verilog.")
    parser.add_argument("--cells", nargs="+", default=build.CELLS, help="row cells to build the bank from (default: every drawn cell)")
    parser.add_argument("--width", type=int, default=WIDTH)
    parser.add_argument("--group", type=int, default=GROUP, help="latches of the mode group on one inv_4 (default: %(default)s)")
    parser.add_argument("--bound", default=str(BOUND), help="record of each driver's D-pin bound (default: %(default)s)")
    parser.add_argument("--models", default=str(ROOT / "cells"), help="folder of the cells' Verilog models")
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="folder of the cells' LEF abstracts")
    parser.add_argument("--out", default=str(ROOT / "block" / "bank.v"))
    args = parser.parse_args(argv)
    try:
        text = netlist(args.cells, args.width, args.models, args.lef, args.group, args.bound)
    except BankError as error:
        print(f"bank: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"bank: wrote {out} from {', '.join(args.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
