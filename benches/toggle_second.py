# Second toggle simulation

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from bench import EXTRACTED, BenchError, corner  # noqa: E402
from urlac import ngspice  # noqa: E402

RECORDS = ROOT / "build" / "toggle"
RUNS = ROOT / "build" / "benches" / "toggle_second"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"

# Written apart from benches/toggle.py: a PWL clock, a shorter longest step, its own reading of Q
RAMP_PS = 250
FIRST_PS = 1000
STEP_PS = 20
CYCLES = 20
SHORT = 2
JOBS = max(2, (os.cpu_count() or 2) // 2)


@dataclass(frozen=True)
class Latch:
    netlist: str
    storage: tuple
    clock_supply: str


# Storage nodes, set low and high by .ic, and the supply that the clock swings to
LATCHES = {
    "wplatch": Latch("wplatch", ("s", "sb"), "vddl"),
    "pglatch": Latch("pglatch", ("x", "xb"), "vddh"),
}


def latch_named(name):
    if name not in LATCHES:
        raise BenchError(f"no latch {name} in the second simulation; it knows {', '.join(sorted(LATCHES))}")
    return LATCHES[name]


def same_latch(name, record):
    """Refuse the record of another latch, whose windows would be checked on the wrong netlist."""
    if record.get("cell") != name:
        raise BenchError(f"the record of {record.get('corner')} is of {record.get('cell')}, not {name}")


def clock_points(width, period, level, cycles):
    """PWL of a clock whose pulses are width ps wide at half swing, with 250 ps ramps."""
    points = ["0 0"]
    for cycle in range(cycles + 1):
        start = FIRST_PS + cycle * period
        points += [f"{start}p 0", f"{start + RAMP_PS}p {level:g}", f"{start + width}p {level:g}",
                   f"{start + width + RAMP_PS}p 0"]
    return "pwl(" + " ".join(points) + ")"


def netlist(name, where, width, period, vddl, cycles, folder):
    latch = latch_named(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(folder).resolve() / f"{cell}.spice" for cell in (latch.netlist, "inv_1")]
    if missing := [path for path in paths if not path.is_file()]:
        raise BenchError(f"{missing[0]} is missing")
    stop = FIRST_PS + cycles * period
    level = vddl if latch.clock_supply == "vddl" else where.vddh
    low, high = latch.storage
    return "\n".join([
        f"* second toggle run, {width} ps pulses every {period} ps",
        f".lib {root}/{MODELS} mos_{where.process}",
        *[f".include {path}" for path in paths],
        f".temp {where.temp:g}",
        ".option method=gear reltol=1e-4 abstol=1e-10",
        f"VDDH vddh 0 {where.vddh:g}", f"VDDL vddl 0 {vddl:g}",
        f"VCLK clk 0 {clock_points(width, period, level, cycles)}",
        f"XDUT d clk q vddh vddl 0 {latch.netlist}", "XINV q d vddh vddl 0 inv_1",
        f".ic v(xdut.{low})=0 v(xdut.{high})={where.vddh:g} v(q)=0 v(d)={where.vddh:g}",
        ".control", "set wr_singlescale", f"tran 5p {stop}p 0 {STEP_PS}p", "wrdata out.txt v(q)", ".endc", ".end", ""])


def cycles_pass(path, vddh, period, cycles):
    """Each cycle after the first: one crossing of half VDDH, and Q beyond 10 or 90 % at its end."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    time, q = data[:, 0] * 1e12, data[:, 1]
    ends = [FIRST_PS + cycle * period for cycle in range(cycles + 1)]
    if time[-1] < ends[-1] - 1:
        raise BenchError(f"{path} ends at {time[-1]:.0f} ps, short of {ends[-1]} ps")
    side = np.sign(q - vddh / 2)
    results = []
    for begin, end in zip(ends[1:], ends[2:]):
        inside = (time > begin) & (time <= end)
        before = np.interp(begin, time, q) - vddh / 2
        changes = np.count_nonzero(np.diff(np.concatenate(([np.sign(before)], side[inside]))) != 0)
        final = np.interp(end, time, q) / vddh
        results.append(changes == 1 and (final < 0.1 or final > 0.9))
    return all(results)


def toggles(name, where, rate, width, vddl, folder):
    """Whether the pulse toggles Q every cycle after the first: two cycles first, then all."""
    period = round(1e6 / rate)
    for cycles in (SHORT, CYCLES):
        run = Path(folder) / f"{rate:g}_{width}_{vddl:g}_{cycles}"
        ngspice.run(netlist(name, where, width, period, vddl, cycles, EXTRACTED), run, BenchError)
        if not cycles_pass(run / "out.txt", where.vddh, period, cycles):
            return False
    return True


def check(name, record, folder, jobs=JOBS):
    """Faults of the bench's record: the centre of the window at fmax, and the coarse pulses of the next listed rate."""
    same_latch(name, record)
    where = corner(record["corner"])
    windows = {int(rate): window for rate, window in record["windows_ps"].items()}
    fmax = record["figures"]["fmax_mhz"]
    if not fmax or fmax not in windows:
        raise BenchError(f"the record of {where.name} holds no window at fmax")
    low, high = windows[fmax]
    centre = int(round((low + high) / 20)) * 10
    if "rates_mhz" not in record:
        raise BenchError(f"the record of {where.name} holds no list of rates; run the toggle bench again")
    faster = sorted(int(rate) for rate in record["rates_mhz"] if int(rate) > fmax)
    faults = []
    toggled = toggles(name, where, fmax, centre, where.vddl, Path(folder) / "centre")
    print(f"toggle_second: {where.name}: {centre} ps at {fmax} MHz {'toggles' if toggled else 'does not toggle'}")
    if not toggled:
        faults.append(f"{centre} ps at {fmax} MHz, the window's centre, does not toggle")
    if faster:
        rate = faster[0]
        if str(rate) not in record["coarse_ps_at"]:
            raise BenchError(f"the record of {where.name} holds no scan at {rate} MHz, the next listed rate")
        pulses = record["coarse_ps_at"][str(rate)]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(lambda width: toggles(name, where, rate, width, where.vddl, Path(folder) / "faster"), pulses))
        faults += [f"{width} ps at {rate} MHz toggles" for width, hit in zip(pulses, found) if hit]
        print(f"toggle_second: {where.name}: {len(pulses)} coarse pulses at {rate} MHz, {sum(found)} toggle")
    return faults


def check_vddl(name, record, folder, jobs=JOBS):
    """Faults of the bench's lowest VDDL: the centre of its window there, and the coarse pulses one step lower."""
    same_latch(name, record)
    where = corner(record["corner"])
    lowest = record["figures"].get("vddl_min_v")
    windows = record.get("vddl_windows_ps", {})
    if lowest is None or f"{lowest:.3f}" not in windows:
        raise BenchError(f"the record of {where.name} holds no window at its lowest VDDL")
    low, high = windows[f"{lowest:.3f}"]
    centre = int(round((low + high) / 20)) * 10
    below = round(lowest - 0.02, 3)
    faults = []
    toggled = toggles(name, where, 100, centre, lowest, Path(folder) / "lowest")
    print(f"toggle_second: {where.name}: {centre} ps at 100 MHz and VDDL {lowest:g} V {'toggles' if toggled else 'does not toggle'}")
    if not toggled:
        faults.append(f"{centre} ps at VDDL {lowest:g} V, the window's centre, does not toggle")
    pulses = [centre] + record["coarse_ps_at"]["100"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda width: toggles(name, where, 100, width, below, Path(folder) / "below"), pulses))
    faults += [f"{width} ps at VDDL {below:g} V toggles" for width, hit in zip(pulses, found) if hit]
    print(f"toggle_second: {where.name}: {len(pulses)} pulses at 100 MHz and VDDL {below:g} V, {sum(found)} toggle")
    return faults


def check_no_window(name, record, folder, jobs=JOBS):
    """Faults of a record with fmax 0: the first, middle and last coarse pulses of the lowest listed rate."""
    same_latch(name, record)
    where = corner(record["corner"])
    if record["figures"]["fmax_mhz"]:
        raise BenchError(f"the record of {where.name} has a window at fmax, so its centre is checked instead")
    if "rates_mhz" not in record:
        raise BenchError(f"the record of {where.name} holds no list of rates; run the toggle bench again")
    rate = min(int(rate) for rate in record["rates_mhz"])
    coarse = record["coarse_ps_at"].get(str(rate))
    if not coarse:
        raise BenchError(f"the record of {where.name} holds no scan at {rate} MHz, the lowest listed rate")

    # Run the first, middle and last coarse pulses
    pulses = sorted({coarse[0], coarse[len(coarse) // 2], coarse[-1]})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda width: toggles(name, where, rate, width, where.vddl, Path(folder) / "lowest"), pulses))
    print(f"toggle_second: {where.name}: {', '.join(map(str, pulses))} ps at {rate} MHz, {sum(found)} toggle")
    return [f"{width} ps at {rate} MHz toggles, where the record has no window" for width, hit in zip(pulses, found) if hit]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the toggle bench's fmax again, apart from the bench")
    parser.add_argument("latch", choices=sorted(LATCHES))
    parser.add_argument("corner")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the toggle records, one folder a latch")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    try:
        path = Path(args.records) / args.latch / f"{args.corner}.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"the toggle record {path} can't be read: {error}") from None
        runs = Path(args.runs) / args.latch / args.corner

        # Check the lowest listed rate again where the record has no window at all
        if record["figures"]["fmax_mhz"]:
            faults = check(args.latch, record, runs)
        else:
            faults = check_no_window(args.latch, record, runs)
        if "vddl_min_v" in record["figures"]:
            faults += check_vddl(args.latch, record, runs)
    except BenchError as error:
        print(f"toggle_second: {error}", file=sys.stderr)
        return 1
    print("toggle_second: " + ("FAIL " + "; ".join(faults) if faults else "PASS"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
