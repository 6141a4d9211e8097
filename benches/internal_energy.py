#!/usr/bin/env python3
# Internal energy of inv_1 and wplatch

import sys
from pathlib import Path

import numpy as np

import bench
from bench import BenchError

START = 1.0
SETTLE = 6.0
LEAD = 0.05

# Allow 10 % or 1 fJ, whichever is wider. A rise's internal energy is a small difference between the supply energy
# and C*VDDH^2, and a fall of a few fJ is gate charge handed back to VDDH less the crowbar energy.
TOLERANCE = 0.10
FLOOR = 1e-3

# Table points as (index_1, index_2): inv_1 Y against A, and wplatch Q rising against CLK
INVERTER_POINT = (1, 2)
LATCH_POINT = (1, 2)


def table_point(library, cell, pin, related, kind, point):
    """(input slew ns, load pF, energy pJ) of an internal_power table at a point."""
    group = bench.pin(library, cell, pin)
    powers = [power for power in group.all("internal_power") if power.attributes.get("related_pin") == related]
    if len(powers) != 1:
        raise BenchError(f"{cell} {pin} holds {len(powers)} internal_power groups related to {related}, not one")
    index_1, index_2, values = bench.indexed(library, powers[0], kind, "power_lut_template")
    i, j = point
    return index_1[i], index_2[j], float(values[i, j])


def deck(where, inverter, latch, folder=bench.EXTRACTED):
    """inv_1 with A rising then falling, and wplatch written from 0 by a CLK rise with D high, each on its own supplies.

    inverter and latch are (slew ns, load pF).
    """
    lines = bench.header(f"inv_1 and wplatch internal energy at {where.name}", where, ["inv_1", "wplatch"], folder)
    slew, load = inverter
    second = START + slew * bench.RAMP + SETTLE
    end = second + slew * bench.RAMP + SETTLE
    lines += ["* inv_1", f"VH1 vddh1 0 {where.vddh:g}", f"VL1 vddl1 0 {where.vddl:g}",
              f"VA a 0 {bench.ramp([0, where.vddh, 0], [START, second], slew)}",
              "X1 a y vddh1 vddl1 0 inv_1", f"C1 y 0 {load:g}p"]
    windows = {"inv_1 fall": (START - LEAD, second - LEAD), "inv_1 rise": (second - LEAD, end)}

    # Hold 0 with CLK low and D high, then open the latch
    slew, load = latch
    lines += ["* wplatch", f"VH2 vddh2 0 {where.vddh:g}", f"VL2 vddl2 0 {where.vddl:g}",
              f"VD d 0 {where.vddh:g}", f"VC clk 0 {bench.ramp([0, where.vddl], [START], slew)}",
              "X2 d clk q vddh2 vddl2 0 wplatch", f"C2 q 0 {load:g}p",
              f".ic v(x2.s)=0 v(x2.sb)={where.vddh:g}"]
    windows["wplatch rise"] = (START - LEAD, end)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g}n 0 20p",
              "wrdata waves.txt i(vh1) i(vl1) i(vh2) i(vl2) v(y) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def energy(time, power, window):
    """Supply energy over a window in J, refused if the last fifth still draws more than 0.5 % or 0.1 fJ."""
    start, stop = (value * 1e-9 for value in window)
    total = bench.integral(time, power, start, stop)
    tail = bench.integral(time, power, stop - (stop - start) / 5, stop)
    if abs(tail) > max(0.005 * abs(total), 1e-19):
        raise BenchError(f"the supplies still draw {tail:.3g} J of {total:.3g} J in the window's last fifth")
    return total


def measure(where, inverter, latch, folder, netlists=bench.EXTRACTED):
    """{name: internal energy in pJ}: inv_1 fall and rise, wplatch rise from CLK."""
    text, windows = deck(where, inverter, latch, netlists)
    bench.simulate(text, folder)
    found = bench.waves(Path(folder) / "waves.txt", ["i(vh1)", "i(vl1)", "i(vh2)", "i(vl2)", "v(y)", "v(q)"])
    time = found["time"]
    inverter_power = -(where.vddh * found["i(vh1)"] + where.vddl * found["i(vl1)"])
    latch_power = -(where.vddh * found["i(vh2)"] + where.vddl * found["i(vl2)"])

    # Check that each output made its edges
    low = float(np.interp(windows["inv_1 fall"][1] * 1e-9, time, found["v(y)"]))
    if low > 0.05 * where.vddh:
        raise BenchError(f"Y is still at {low:.3f} V when A falls again")
    for name, wave in (("Y", found["v(y)"]), ("Q", found["v(q)"])):
        if abs(wave[-1] - where.vddh) > 0.05 * where.vddh:
            raise BenchError(f"{name} ends at {wave[-1]:.3f} V, not at VDDH")
    measured = {
        "inv_1 fall": energy(time, inverter_power, windows["inv_1 fall"]) * 1e12,
        "inv_1 rise": (energy(time, inverter_power, windows["inv_1 rise"]) - inverter[1] * 1e-12 * where.vddh ** 2) * 1e12,
        "wplatch rise": (energy(time, latch_power, windows["wplatch rise"]) - latch[1] * 1e-12 * where.vddh ** 2) * 1e12,
    }
    return measured


def compare(liberty, measured, tolerance=TOLERANCE, floor=FLOOR):
    """Faults where a Liberty energy misses the measured one by more than the tolerance or the floor, whichever is wider."""
    faults = []
    for name in liberty.keys() | measured.keys():
        value, found = liberty.get(name), measured.get(name)
        if value is None or found is None:
            faults.append(f"{name} energy is missing from {'Liberty' if value is None else 'the measurement'}")
        elif not bench.within(found, value, tolerance, floor):
            faults.append(f"{name} energy is {value * 1e3:.2f} fJ in Liberty and {found * 1e3:.2f} fJ measured, "
                          f"more than {tolerance * 100:g} % or {floor * 1e3:g} fJ apart")
    return sorted(faults)


def check(runs, liberty=None, netlists=bench.EXTRACTED, inverter_point=INVERTER_POINT, latch_point=LATCH_POINT):
    """Measure at the typical corner at the given points and return (measured, stated, faults)."""
    where = bench.corner(bench.TYP)
    library = bench.library(liberty or bench.TYP)
    rise = table_point(library, "inv_1", "Y", "A", "rise_power", inverter_point)
    fall = table_point(library, "inv_1", "Y", "A", "fall_power", inverter_point)
    latch = table_point(library, "wplatch", "Q", "CLK", "rise_power", latch_point)
    if rise[:2] != fall[:2]:
        raise BenchError("inv_1 rise_power and fall_power index the point differently")
    print(f"internal_energy: inv_1 at {rise[0]:g} ns and {rise[1]:g} pF, wplatch at {latch[0]:g} ns and {latch[1]:g} pF", flush=True)
    measured = measure(where, rise[:2], latch[:2], Path(runs) / where.name, netlists)
    stated = {"inv_1 rise": rise[2], "inv_1 fall": fall[2], "wplatch rise": latch[2]}
    for name in stated:
        print(f"internal_energy: {name}: Liberty {stated[name] * 1e3:.2f} fJ, measured {measured[name] * 1e3:.2f} fJ", flush=True)
    return measured, stated, compare(stated, measured)


def main(argv=None):
    return bench.command("internal_energy", "Measure inv_1 and wplatch internal energy at one point and compare it with Liberty.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
