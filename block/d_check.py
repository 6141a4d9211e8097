# wplatch D-pin check of the register bank

import argparse
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from urlac.characterise import CharacteriseError  # noqa: E402
from urlac.characterise.read import read  # noqa: E402

RULES = ROOT / "rules" / "characterise.yaml"
ODB = ROOT / "build" / "block" / "bank.odb"
OUT = ROOT / "build" / "d_check"
RCX_RULES = Path("libs.tech") / "librelane" / "openrcx" / "IHP_rcx_patterns.rules"
LATCH, D_PIN = "wplatch", "D"
TIMEOUT = 300


class CheckError(Exception):
    pass


def say(text):
    print(f"d_check: {text}", flush=True)


# Liberty

def liberty_groups(path):
    """(library attributes, {cell: {pin: attributes}}) of a Liberty file, read by the characteriser's reader."""
    if not Path(path).is_file():
        raise CheckError(f"there is no Liberty {path}")
    try:
        library = read(path)
    except CharacteriseError as error:
        raise CheckError(f"{path} can't be read as Liberty: {error}") from None
    cells = {cell.names[0]: {pin.names[0]: pin.attributes for pin in cell.all("pin")} for cell in library.all("cell")}
    return library.attributes, cells


def number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{what} is {value!r}, not a number") from None


def check_liberty(path):
    """Make sure that a driver's fanout in this Liberty counts exactly its wplatch D pins."""
    library, cells = liberty_groups(path)
    if D_PIN not in cells.get(LATCH, {}):
        raise CheckError(f"{path} has no pin {D_PIN} of cell {LATCH}")
    default = library.get("default_fanout_load")
    for cell, pins in cells.items():
        for pin, attributes in pins.items():
            direction = attributes.get("direction")
            if direction == "input":
                load = attributes.get("fanout_load", default)
                where = "" if "fanout_load" in attributes else " (the library's default_fanout_load)"
                wanted = 1 if (cell, pin) == (LATCH, D_PIN) else 0
                if load is None:
                    raise CheckError(f"{path} gives {cell} {pin} no fanout_load and has no default_fanout_load")
                if number(load, f"fanout_load of {cell} {pin} in {path}") != wanted:
                    raise CheckError(f"{path}: {cell} {pin} has a fanout_load of {load}{where}, but must have {wanted}, "
                                     f"so that a driver's fanout counts only its {LATCH} {D_PIN} pins")
            elif direction == "output":
                if "max_fanout" not in attributes:
                    raise CheckError(f"{path} gives {cell} {pin} no max_fanout")
                number(attributes["max_fanout"], f"max_fanout of {cell} {pin} in {path}")
    return cells


def max_fanout(path, cell, pin):
    cells = liberty_groups(path)[1]
    value = cells.get(cell, {}).get(pin, {}).get("max_fanout")
    if value is None:
        raise CheckError(f"{path} gives {cell} {pin} no max_fanout")
    return number(value, f"max_fanout of {cell} {pin} in {path}")


def corner(path):
    found = re.match(r"^urlac_(.+)\.lib$", Path(path).name)
    return found.group(1) if found else Path(path).stem


def committed_liberty(rules):
    corners = load_rules(rules).get("corners")
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"{rules} lists no corners")
    return [ROOT / "lib" / f"urlac_{name}.lib" for name in corners]


# Rules

def load_rules(path):
    if not Path(path).is_file():
        raise CheckError(f"there is no rules file {path}")
    try:
        rules = yaml.safe_load(Path(path).read_text())
    except yaml.YAMLError as error:
        raise CheckError(f"{path} is not YAML: {error}") from None
    if not isinstance(rules, dict):
        raise CheckError(f"{path} holds no table of rules")
    return rules


def wire_bound(path):
    """d_bound.wire in pF."""
    bound = load_rules(path).get("d_bound")
    if not isinstance(bound, dict) or "wire" not in bound:
        raise CheckError(f"{path} has no d_bound.wire")
    wire = bound["wire"]
    if isinstance(wire, bool) or not isinstance(wire, (int, float)) or wire <= 0:
        raise CheckError(f"d_bound.wire in {path} is {wire!r}, not a capacitance in pF")
    return Decimal(str(wire))


# Tools

def run(command, environment, log):
    """The output of a tool run from the project's root, which must end without error."""
    if shutil.which(command[0]) is None:
        raise CheckError(f"{command[0]} is not on the PATH")
    try:
        done = subprocess.run(command, cwd=ROOT, env={**os.environ, **environment}, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} ran for more than {TIMEOUT} s") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    errors = [line for line in done.stdout.splitlines() if line.startswith(("Error", "[ERROR"))]
    if done.returncode != 0 or errors:
        first = f": {errors[0]}" if errors else ""
        raise CheckError(f"{command[0]} failed with exit status {done.returncode}{first} (see {log})")
    return done.stdout


def extract(odb, out):
    """(netlist, SPEF, wplatch D pins, their nets) of the routed bank, written by block/d_check.tcl."""
    for name in ("PDK", "PDK_ROOT"):
        if not os.environ.get(name):
            raise CheckError(f"{name} is not set")
    rules = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / RCX_RULES
    if not rules.is_file():
        raise CheckError(f"there is no OpenRCX rules file {rules}")
    if not Path(odb).is_file():
        raise CheckError(f"there is no routed bank {odb}; run make block")
    netlist, spef = Path(out) / "bank.v", Path(out) / "bank.spef"

    # Remove the last run's views, so that a stale one is never read
    for path in (netlist, spef):
        path.unlink(missing_ok=True)
    say(f"extracting {odb} into {out}")
    output = run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "d_check.tcl")],
                 {"D_CHECK_ODB": str(Path(odb).resolve()), "D_CHECK_DIR": str(Path(out).resolve())}, Path(out) / "extract.log")
    for line in output.splitlines():
        if line.startswith("[WARNING"):
            say(f"openroad: {line}")

    counted = re.search(r"^d_check: (\d+) wplatch D pins on (\d+) nets$", output, re.MULTILINE)
    if not counted:
        raise CheckError("block/d_check.tcl did not count the wplatch D pins")
    if not netlist.is_file() or not spef.is_file():
        raise CheckError(f"block/d_check.tcl wrote no {netlist.name} or no {spef.name} into {out}")
    say(f"wrote {netlist} and {spef}, {counted.group(1)} {LATCH} {D_PIN} pins on {counted.group(2)} nets")
    return netlist, spef, int(counted.group(1)), int(counted.group(2))


# Fanout

# Every line that sta may print around the report; anything else fails the check
QUIET = (
    re.compile(r"^$"),
)
FIGURE = r"-?\d+(?:\.\d+)?"
# OpenSTA leaves the slack blank when it is -1, so the slack is optional
VIOLATOR = re.compile(rf"^(\S+)\s+({FIGURE})\s+({FIGURE})\s+(?:{FIGURE}\s+)?\(VIOLATED\)$")
BEGIN, END = "fanout: violators of ", "fanout: end"


def fanout_report(liberty, netlist, log):
    return run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "fanout.tcl")],
               {"FANOUT_LIBERTY": str(Path(liberty).resolve()), "FANOUT_NETLIST": str(Path(netlist).resolve())}, log)


def violators(text):
    """[(pin, fanout, limit)] from the output of block/fanout.tcl."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [index for index, line in enumerate(lines) if line == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise CheckError("the sta output has no section of max_fanout violators")
    for line in lines[:begins[0]] + lines[ends[0] + 1:]:
        if not any(pattern.match(line) for pattern in QUIET):
            raise CheckError(f"sta printed a line that the check does not understand: {line!r}")

    # Read the title, the column heads and the rule, then one row for each violator
    section = [line.rstrip() for line in lines[begins[0] + 1:ends[0]] if line.strip()]
    if not section:
        return []
    heads = [r"^max fanout$", r"^Pin\s+Limit\s+Fanout\s+Slack$", r"^-+$"]
    for pattern, line in zip(heads, section):
        if not re.match(pattern, line):
            raise CheckError(f"the violator report has {line!r} where {pattern} was expected")
    if len(section) <= len(heads):
        raise CheckError("the violator report has a title but no violator")
    found = []
    for line in section[len(heads):]:
        row = VIOLATOR.match(line)
        if not row:
            raise CheckError(f"the violator report has a line that the check does not understand: {line!r}")
        found.append((row.group(1), float(row.group(3)), float(row.group(2))))
    return found


def check_fanout(libraries, netlist, out):
    """Problems of a netlist's max_fanout check at every Liberty's corner."""
    if not Path(netlist).is_file():
        raise CheckError(f"there is no netlist {netlist}")
    problems = []
    for liberty in libraries:
        check_liberty(liberty)
        name = corner(liberty)
        found = violators(fanout_report(liberty, netlist, Path(out) / f"fanout_{name}.log"))
        for pin, fanout, limit in found:
            kind = "pin" if "/" in pin else "port"
            problem = f"{name}: {kind} {pin} has fanout {fanout:g}, past its limit {limit:g}"
            say(problem)
            problems.append(problem)
        say(f"{name}: {plural(len(found), 'max_fanout violator')} in {netlist}")
    return problems


# Wire

C_UNITS = {"FF": Decimal("0.001"), "PF": Decimal(1), "NF": Decimal(1000), "UF": Decimal(1000000)}
DIRECTIONS = ("I", "O", "B")
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")


def read_spef(path):
    """{net: (capacitance in pF, wplatch D pins)} of every net of a SPEF file that has a wplatch D pin."""
    found = {}
    for net, (total, pins) in read_nets(path).items():
        if count := sum(1 for cell, pin, _ in pins if (cell, pin) == (LATCH, D_PIN)):
            found[net] = (total, count)
    return found


def read_nets(path):
    """{net: (capacitance in pF, [(cell, pin, direction) of each instance pin])} of every net of a SPEF file."""
    if not Path(path).is_file():
        raise CheckError(f"there is no SPEF {path}")
    names, nets = {}, {}
    scale, delimiter, section, net = None, ":", "header", None

    def fail(number, text):
        raise CheckError(f"{path} line {number}: {text}")

    def value(number, token):
        try:
            return Decimal(token)
        except InvalidOperation:
            fail(number, f"{token!r} is not a number")

    def name(number, token):
        if not token.startswith("*"):
            return token.replace("\\", "")
        if token[1:] not in names:
            fail(number, f"{token} is not in the name map")
        return names[token[1:]]

    def node(number, token):
        base, _, pin = token.rpartition(delimiter) if delimiter in token else (token, "", "")
        return name(number, base), pin

    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("//")[0].split()
        if not fields:
            continue
        keyword = fields[0]

        # Header and name map
        if section == "header" and keyword in HEADER:
            if keyword == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in C_UNITS:
                    fail(number, f"the capacitance unit {' '.join(fields[1:])!r} is not understood")
                scale = value(number, fields[1]) * C_UNITS[fields[2].upper()]
            elif keyword == "*DELIMITER" and len(fields) == 2:
                delimiter = fields[1]
        elif keyword in ("*NAME_MAP", "*PORTS") and section in ("header", "*NAME_MAP"):
            section = keyword
        elif section == "*NAME_MAP" and re.match(r"^\*\d+$", keyword) and len(fields) == 2:
            names[keyword[1:]] = fields[1].replace("\\", "")
        elif section == "*PORTS" and not keyword.startswith("*") and len(fields) >= 2 and fields[1] in DIRECTIONS:
            pass

        # Nets
        elif keyword == "*D_NET" and section in ("header", "*NAME_MAP", "*PORTS", "*END"):
            if len(fields) != 3:
                fail(number, "a *D_NET line needs a net and its total capacitance")
            net = {"name": name(number, fields[1]), "total": value(number, fields[2]), "pins": []}
            section = "*D_NET"
        elif keyword == "*CONN" and section == "*D_NET":
            section = "*CONN"
        elif keyword == "*P" and section == "*CONN" and len(fields) >= 3 and fields[2] in DIRECTIONS:
            name(number, fields[1])
        elif keyword == "*I" and section == "*CONN" and len(fields) >= 3 and fields[2] in DIRECTIONS:
            _, pin = node(number, fields[1])
            cell = fields[fields.index("*D") + 1] if "*D" in fields[:-1] else None
            if cell is None:
                fail(number, f"{fields[1]} names no cell (*D)")
            net["pins"].append((cell, pin, fields[2]))
        elif keyword == "*CAP" and section == "*CONN" or keyword == "*RES" and section in ("*CONN", "*CAP"):
            section = keyword
        elif section == "*CAP" and keyword.isdigit() and len(fields) in (3, 4):
            for token in fields[1:-1]:
                node(number, token)
            value(number, fields[-1])
        elif section == "*RES" and keyword.isdigit() and len(fields) == 4:
            node(number, fields[1])
            node(number, fields[2])
            value(number, fields[3])
        elif keyword == "*END" and section in ("*CONN", "*CAP", "*RES"):
            if net["name"] in nets:
                fail(number, f"net {net['name']} is extracted twice")
            nets[net["name"]] = (net["total"], net["pins"])
            section = "*END"
        else:
            fail(number, f"{line.strip()!r} is not understood here")

    if section != "*END":
        raise CheckError(f"{path} ends inside its {section} section")
    if scale is None:
        raise CheckError(f"{path} has no *C_UNIT")
    return {net: (total * scale, pins) for net, (total, pins) in nets.items()}


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def femtofarads(value):
    return f"{value * 1000:.3f} fF"


def check_wire(spef, bound, pins=None, nets=None):
    """Problems of the wire per wplatch D pin of every D net in a SPEF file."""
    found = read_spef(spef)
    held = sum(count for _, count in found.values())
    say(f"{plural(held, f'{LATCH} {D_PIN} pin')} on {plural(len(found), 'net')} in {spef}")
    if not found:
        raise CheckError(f"{spef} has no net with a {LATCH} {D_PIN} pin")
    if pins is not None and (held, len(found)) != (pins, nets):
        raise CheckError(f"the routed bank has {pins} {LATCH} {D_PIN} pins on {nets} nets, "
                         f"but {spef} holds {held} on {len(found)}")

    # Find the largest wire per D pin, and every net past the bound
    per_pin = {net: total / count for net, (total, count) in found.items()}
    worst = max(per_pin, key=per_pin.get)
    say(f"largest wire per {D_PIN} pin: {femtofarads(per_pin[worst])} on {worst} "
        f"({plural(found[worst][1], f'{D_PIN} pin')}), bound {femtofarads(bound)}")
    problems = []
    for net in sorted(per_pin, key=per_pin.get, reverse=True):
        if per_pin[net] > bound:
            problem = (f"{net} has {femtofarads(per_pin[net])} of wire per {D_PIN} pin ({plural(found[net][1], f'{D_PIN} pin')}), "
                       f"past d_bound.wire of {femtofarads(bound)}")
            say(problem)
            problems.append(problem)
    return problems, worst, per_pin[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/d_check.py",
                                     description="Check the wplatch D pins of the routed register bank.")
    parser.add_argument("--odb", default=str(ODB), help="routed bank to extract (default: %(default)s)")
    parser.add_argument("--netlist", help="check this Verilog netlist's fanout instead of the routed bank")
    parser.add_argument("--spef", help="check this SPEF file's D-net wire instead of the routed bank")
    parser.add_argument("--liberty", nargs="+", help="Liberty files to check against (default: lib/ at every corner)")
    parser.add_argument("--rules", default=str(RULES), help="rules with the corners and d_bound (default: %(default)s)")
    parser.add_argument("--out", default=str(OUT), help="folder for the netlist, SPEF and logs (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        netlist, spef, pins, nets = args.netlist, args.spef, None, None
        if not (netlist or spef):
            netlist, spef, pins, nets = extract(args.odb, args.out)
        problems, summary = [], []
        if netlist:
            libraries = [Path(path) for path in args.liberty] if args.liberty else committed_liberty(args.rules)
            problems += check_fanout(libraries, netlist, args.out)
            summary.append(f"no max_fanout violator at {plural(len(libraries), 'corner')}")
        if spef:
            wire, worst, largest = check_wire(spef, wire_bound(args.rules), pins, nets)
            problems += wire
            summary.append(f"largest wire {femtofarads(largest)} per {D_PIN} pin on {worst}")
    except CheckError as error:
        print(f"d_check: FAIL {error}", flush=True)
        return 1
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        print(f"d_check: FAIL {problems[0]}{more}", flush=True)
        return 1
    print(f"d_check: PASS {', '.join(summary)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
