# Second-simulation bench helpers

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from urlac.characterise import CharacteriseError  # noqa: E402
from urlac.characterise import bound as d_bound  # noqa: E402
from urlac.characterise import grids  # noqa: E402
from urlac.characterise.grids import corners  # noqa: E402
from urlac.characterise.read import read  # noqa: E402
from urlac.sizing import SizingError, run  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib"
LIMITS = ROOT / "signoff" / "urlac.limits.toml"
RUNS = ROOT / "build" / "benches"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
THIN_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
TYP, SLOW, FAST = "typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C"
CORNERS = (TYP, SLOW, FAST)

# Straight ramps whose 20-80 % time is the Liberty slew
RAMP = 1 / 0.6

# Solve tighter than the characteriser, so that a disagreement is not the solver's
OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18"

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
JOBS = 2


class BenchError(Exception):
    pass


def corner(name, path=LIMITS):
    """A sign-off corner as the limits file states it."""
    try:
        return corners([name], path)[0]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def command(name, description, check, argv=None):
    """Run a bench's check from the command line; its last result is the list of faults."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--runs", default=str(RUNS / name))
    args = parser.parse_args(argv)
    try:
        faults = check(args.runs)[-1]
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if faults:
        print(f"{name}: FAIL " + "; ".join(faults))
        return 1
    print(f"{name}: PASS")
    return 0


def at_bound(driver="inv_1", record=d_bound.RECORD, table=grids.GRIDS):
    """(pins, wire in pF on each pin) of a driver at its committed D-pin bound."""
    try:
        return d_bound.read(record, [driver])[driver], grids.load(table)["d_bound"]["wire"]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def latch(index, copy):
    """The name of a copy's latch: the first is XL{index}, its Q q{index}."""
    return f"XL{index}" if copy == 0 else f"XL{index}_{copy}"


def latches(index, d, clock, pins, wire, load):
    """Instance lines of pins wplatch on net d, with the D-net wire; the first latch's Q is q{index}."""
    lines = [f"CW{index} {d} 0 {pins * wire:.6g}p"]
    for copy in range(pins):
        q = "q" + latch(index, copy)[2:]
        lines += [f"{latch(index, copy)} {d} {clock} {q} vddh vddl 0 wplatch", f"C{latch(index, copy)[2:]} {q} 0 {load}p"]
    return lines


def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"the extracted netlist {path} is missing; make extracted writes it")
    return path


def header(title, where, cells, folder=EXTRACTED):
    """Title, models, extracted cells, temperature, options and the two supplies."""
    # Pass the netlists lazily, so that a missing PDK_ROOT is reported first
    return preamble(title, where, (netlist(cell, folder) for cell in cells))


def preamble(title, where, paths, thin=False):
    """Title, models, the given netlists, temperature, options and the two supplies; thin adds the 1.2 V devices' models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's models can't be found")
    lines = [title, f".lib {root}/{MODELS} mos_{where.process}"]
    if thin:
        lines.append(f".lib {root}/{THIN_MODELS} mos_{where.process}")
    lines += [f".include {path}" for path in paths]
    lines += [f".temp {where.temp:g}", f".option {OPTIONS}", f"VH vddh 0 {where.vddh:g}", f"VL vddl 0 {where.vddl:g}"]
    return lines


def ramp(levels, starts, slew):
    """PWL text for a source that starts at levels[0] and moves to each next level at each start, in ns."""
    if len(levels) != len(starts) + 1:
        raise BenchError("a ramp needs one level more than its starts")
    points = [f"0 {levels[0]:g}"]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [f"{start:.6g}n {before:g}", f"{start + slew * RAMP:.6g}n {after:g}"]
    return "pwl(" + " ".join(points) + ")"


def simulate(deck, folder):
    """Run a deck in its own folder; any ngspice error fails."""
    try:
        return run(deck, folder)
    except SizingError as error:
        raise BenchError(str(error)) from None


def results(output, names):
    """The RESULT lines of a run, each a finite number, and every name present."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise BenchError(f"can't read the line {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} is {value}")
        if match[1] in found:
            raise BenchError(f"the run printed {match[1]} twice")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the run printed no {missing[0]}")
    return found


def waves(path, names):
    """Columns of a wrdata file written with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"the waveform file can't be read: {error}") from None
    if not lines:
        raise BenchError(f"the waveform file {path} is empty")
    heading = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"the waveform file {path} holds a word that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(heading):
        raise BenchError(f"the waveform file {path} is garbled")
    if missing := [name for name in ("time", *names) if name.lower() not in heading]:
        raise BenchError(f"the waveform file {path} has no {missing[0]}")
    return {name: data[:, heading.index(name.lower())] for name in ("time", *names)}


def crossing(time, value, level, rising, after=0.0):
    """The first time after `after` at which value crosses level in that direction."""
    keep = time >= after
    time, value = time[keep], value[keep]
    above = value >= level
    at = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(at):
        raise BenchError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g} V after {after * 1e9:.3g} ns")
    i = at[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def transition(time, value, vddh, rising, after=0.0):
    """The 20-80 % time of the first output edge after `after`."""
    low, high = 0.2 * vddh, 0.8 * vddh
    if rising:
        start = crossing(time, value, low, True, after)
        return crossing(time, value, high, True, start) - start
    start = crossing(time, value, high, False, after)
    return crossing(time, value, low, False, start) - start


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, on the run's own points."""
    # Forgive the rounding of the stop time in the deck
    if time[-1] < stop <= time[-1] + 1e-12:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def library(name, folder=LIBERTY):
    """The library group of a corner's Liberty file, or of a Liberty file given by path."""
    path = Path(name) if str(name).endswith(".lib") else Path(folder) / f"urlac_{name}.lib"
    if not path.is_file():
        raise BenchError(f"the Liberty file {path} is missing")
    try:
        return read(path)
    except CharacteriseError as error:
        raise BenchError(f"{path}: {error}") from None


def one(group, kind, name=None):
    try:
        return group.one(kind, name)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def pin(group, cell, name):
    return one(one(group, "cell", cell), "pin", name)


def timing(library, cell, pin_name, kind):
    """The one timing group of a pin with that timing_type."""
    group = pin(library, cell, pin_name)
    found = [entry for entry in group.all("timing") if entry.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise BenchError(f"{cell} {pin_name} holds {len(found)} {kind} timing groups, not one")
    return found[0]


def table(group, kind):
    """The rows of a Liberty table group as a numpy array."""
    try:
        return group.table(kind)
    except (CharacteriseError, ValueError) as error:
        raise BenchError(f"{kind} in {group.kind} {' '.join(group.names)}: {error}") from None


def indexed(library, group, kind, templates):
    """(index_1, index_2, values) of a table group, its indices taken from the table or its template."""
    entry = one(group, kind)
    if len(entry.names) != 1:
        raise BenchError(f"{kind} names {len(entry.names)} templates, not one")
    template = one(library, templates, entry.names[0])
    values = table(group, kind)
    index_1 = numbers(entry.attributes.get("index_1", template.attributes.get("index_1", "")), f"{kind} index_1")
    index_2 = numbers(entry.attributes.get("index_2", template.attributes.get("index_2", "")), f"{kind} index_2")
    if values.shape != (len(index_1), len(index_2)):
        raise BenchError(f"{' '.join(group.names) or group.kind} {kind} holds {values.shape[0]} by {values.shape[1]} values "
                         f"for {len(index_1)} by {len(index_2)} indices")
    return index_1, index_2, values


def attribute(group, key):
    """A number that a Liberty group states."""
    if key not in group.attributes:
        raise BenchError(f"{group.kind} {' '.join(group.names)} states no {key}")
    try:
        value = float(group.attributes[key])
    except (TypeError, ValueError):
        raise BenchError(f"{key} of {group.kind} {' '.join(group.names)} is {group.attributes[key]!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{key} of {group.kind} {' '.join(group.names)} is {value}")
    return value


def numbers(text, where):
    """The numbers of a Liberty index or values string."""
    words = text[0] if isinstance(text, list) and len(text) == 1 else text
    try:
        return [float(word) for word in str(words).split(",")]
    except ValueError:
        raise BenchError(f"{where} is garbled: {words!r}") from None


def within(measured, stated, relative, floor=0.0):
    """Whether stated lies within relative of measured, or within floor, whichever is wider."""
    return abs(stated - measured) <= max(relative * abs(measured), floor)

