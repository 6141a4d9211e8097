#!/usr/bin/env python3
# wplatch cold write bench

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from urlac.sizing import SizingError, load_search, run  # noqa: E402

HOLD_NS = 20.0


def deck(netlist, point):
    """Set the old value with a full-swing clock, then hold CLK at VDDL with inv_1 on D and wait."""
    vddh, vddl = point["vddh"], point["vddl"]
    lines = [f"wplatch cold write at {point['process']} {point['temp']:g} C",
             f".lib cornerMOShv.lib mos_{point['process']}",
             f".include {netlist}",
             f".include {ROOT / 'cells' / 'inv_1.spice'}",
             f".temp {point['temp']:g}",
             f"VH vddh 0 {vddh:g}", f"VL vddl 0 {vddl:g}"]

    # Clock: 3 ns at VDDH to set the old value, 2 ns low, then VDDL for the hold
    end = 5 + HOLD_NS
    lines.append(f"VC clk 0 pwl(0 0 0.1n {vddh:g} 3n {vddh:g} 3.1n 0 5n 0 5.1n {vddl:g} {end:g}n {vddl:g})")

    # Each value: inv_1 input first at the old value's complement, then at the new one's
    for value in (0, 1):
        old_input, new_input = (0, vddh) if value == 0 else (vddh, 0)
        lines.append(f"VA{value} a{value} 0 pwl(0 {old_input:g} 3.5n {old_input:g} 3.6n {new_input:g})")
        lines.append(f"XD{value} a{value} d{value} vddh vddl 0 inv_1")
        lines.append(f"XL{value} d{value} clk q{value} vddh vddl 0 wplatch")
    lines += [".control", f"tran 10p {end:g}n",
              "meas tran old0 find v(q0) at=4.5n", "meas tran old1 find v(q1) at=4.5n",
              f"meas tran new0 find v(q0) at={end - 0.1:g}n", f"meas tran new1 find v(q1) at={end - 0.1:g}n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("old0", "old1", "new0", "new1") and words[1] == "=":
            found[words[0]] = float(words[2])
    if missing := [name for name in ("old0", "old1", "new0", "new1") if name not in found]:
        raise SizingError(f"the bench printed no {missing[0]}")
    return found


def judge(found, vddh):
    """Sentences for every write that failed; the old value must have been set first."""
    faults = []
    for value in (0, 1):
        old, new = found[f"old{value}"], found[f"new{value}"]
        if (old > 0.9 * vddh) if value == 1 else (old < 0.1 * vddh):
            faults.append(f"the old value for writing {value} was not set (Q = {old:.3f} V)")
        elif not ((new > 0.9 * vddh) if value == 1 else (new < 0.1 * vddh)):
            faults.append(f"writing {value} leaves Q at {new:.3f} V")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write both values into wplatch at the cold write-margin points.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "wplatch.spice"))
    parser.add_argument("--points", default=str(ROOT / "rules" / "sizing_search.yaml"), help="file holding wplatch.cold_points")
    parser.add_argument("--runs", default=str(ROOT / "build" / "benches" / "wplatch_write"))
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    failed = []
    try:
        if not netlist.is_file():
            raise SizingError(f"the netlist {netlist} is missing; run signoff extract first")
        points = load_search(args.points)["cold_points"]
        for name, point in points.items():
            found = figures(run(deck(netlist, point), Path(args.runs) / name))
            faults = judge(found, point["vddh"])
            print(f"write: {name}: Q = {found['new0']:.3f} V after writing 0, {found['new1']:.3f} V after writing 1"
                  f" ({'both written' if not faults else '; '.join(faults)})")
            failed += [f"{name}: {fault}" for fault in faults]
    except (SizingError, OSError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    if failed:
        print("write: FAIL " + "; ".join(failed))
        return 1
    print("write: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
