# Liberty tables from the runs

import re

import numpy as np

from urlac.characterise import CharacteriseError
from urlac.characterise.decks import leakage_states
from urlac.characterise.grids import ROOT

LEF = ROOT / "lef"
SETTLED = 0.01


class Results:
    """The values of one corner's runs, by job name, refusing any that is missing."""

    def __init__(self, corner, values):
        self.corner, self.values = corner, values

    def get(self, job, *key):
        try:
            return self.values[job][tuple(key)]
        except KeyError:
            raise CharacteriseError(f"{' '.join(key)} of {job} is missing at corner {self.corner.name}") from None

    def grid(self, job, quantity, window, rows, columns):
        return np.array([[self.get(job, quantity, window, f"{i}.{j}") for j in range(columns)] for i in range(rows)])


def monotonic(name, table):
    """Refuse a delay or slew table that falls as the load grows."""
    for row, values in enumerate(table):
        if (np.diff(values) < 0).any():
            raise CharacteriseError(f"{name} falls as the load grows, in row {row}: " + ", ".join(f"{value:.4g}" for value in values))
    return table


def area(cell, folder=LEF):
    path = folder / f"{cell}.lef"
    try:
        found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text())
    except OSError as error:
        raise CharacteriseError(f"the LEF of {cell} can't be read: {error}") from None
    if not found:
        raise CharacteriseError(f"{path} states no SIZE")
    return float(found[1]) * float(found[2])


def crossing(loads, slews, limit):
    """The load at which the slowest output edge reaches the limit, within the table's loads."""
    worst = np.max(slews, axis=0)
    if worst[0] >= limit:
        raise CharacteriseError(f"the output slew is {worst[0]:.4g} ns at the lightest load, past max_transition {limit:g} ns")
    if worst[-1] <= limit:
        return loads[-1]
    at = int(np.argmax(worst > limit))
    return float(np.interp(limit, worst[at - 1:at + 1], loads[at - 1:at + 1]))


def settled(results, cell, job, window, edge):
    """Refuse a window that ends before its output has settled, since its energy would be cut short."""
    final = results.grid(job, "final", window, 5, 5) / results.corner.vddh
    away = 1 - final if edge == "rise" else final
    if (away > SETTLED).any():
        i, j = np.unravel_index(np.argmax(away), away.shape)
        raise CharacteriseError(f"{cell} {job} {window} at point {i}.{j} ends {100 * away[i, j]:.1f} % of VDDH short of its rail, "
                                f"more than {100 * SETTLED:g} %: give it a longer settle")


def energies(results, job, window, grids, cell, rises):
    """Internal energy of each point in pJ: the supplies' energy, less the load's CV2 on a rising output."""
    loads = np.array(grids["cells"][cell]["load"]) * 1e-12
    energy = results.grid(job, "energy", window, 5, 5)
    if rises:
        energy = energy - loads[None, :] * results.corner.vddh ** 2
    return energy * 1e12


def arc(results, grids, cell, job, windows, sense, kind):
    """One timing arc: 5 by 5 delay, slew and internal energy on each output edge."""
    found = {"sense": sense, "kind": kind}
    for edge, window in windows.items():
        settled(results, cell, job, window, edge)
        delay = monotonic(f"{cell} {job} cell_{edge}", results.grid(job, "delay", window, 5, 5) * 1e9)
        slew = monotonic(f"{cell} {job} {edge}_transition", results.grid(job, "slew", window, 5, 5) * 1e9)
        if (slew <= 0).any():
            raise CharacteriseError(f"{cell} {job} {edge}_transition holds a slew of zero or less")
        found[edge] = {"delay": delay, "slew": slew, "energy": energies(results, job, window, grids, cell, edge == "rise")}
    return found


def charge(results, job, window, swing):
    """Charge over swing at the first point, in pF."""
    return abs(results.get(job, "charge", window, "0.0")) / swing * 1e12


def pin_energy(results, job, pin):
    """The 1 by 5 internal energy of an input edge that leaves the output, in pJ."""
    return {edge: np.array([results.get(job, "energy", f"{pin}_{edge}", f"{i}.0") for i in range(5)]) * 1e12
            for edge in ("rise", "fall")}


def constraint(results, cell, kind, edge, count):
    """A 3 by 3 constraint table of one edge from its table pair's search."""
    return np.array([[results.get(f"{cell}.constraints", kind, edge, f"{i}.{j}") for j in range(count)] for i in range(count)])


def d_slews(results, count, vddh):
    """{edge: D's slews in ns} with inv_1 at its bound, one at each constraint slew, refused where D did not settle."""
    found = {}
    for edge in ("rise", "fall"):
        for i in range(count):
            final = results.get("wplatch.D.slew", "final", f"D_{edge}", f"{i}") / vddh
            if (1 - final if edge == "rise" else final) > SETTLED:
                raise CharacteriseError(f"D of inv_1 at its bound ends its {edge} at {100 * final:.1f} % of VDDH at point {i}, "
                                        f"more than {100 * SETTLED:g} % short of its rail")
        found[edge] = [results.get("wplatch.D.slew", "dslew", f"D_{edge}", f"{i}") * 1e9 for i in range(count)]
        if any(later <= earlier for earlier, later in zip(found[edge], found[edge][1:])):
            raise CharacteriseError(f"D's {edge} slews with inv_1 at its bound do not rise with A's slew: "
                                    + ", ".join(f"{value:.4g}" for value in found[edge]))
    return found


def leakage(results, cell):
    """The supply power of each state in pW, refused where the operating point lost the state."""
    found, vddh = {}, results.corner.vddh
    for key, _, _, outputs in leakage_states(cell):
        for pin, level in outputs.items():
            volts = results.get(f"{cell}.leakage", "level", f"{key}.{pin}")
            if abs(volts - level * vddh) > 0.1 * vddh:
                raise CharacteriseError(f"{cell} in state {key} settles with {pin} at {volts:.3g} V, so its leakage would be another state's")
        found[key] = results.get(f"{cell}.leakage", "leakage", key) * 1e12
    return found


ARCS = {"inv_1.A": {"fall": "A_rise", "rise": "A_fall"},
        "inv_4.A": {"fall": "A_rise", "rise": "A_fall"},
        "buf_2.A": {"rise": "A_rise", "fall": "A_fall"},
        "lcbso_4.CLK": {"fall": "CLK_rise", "rise": "CLK_fall"},
        "lcbcvsl_4.CLK": {"fall": "CLK_rise", "rise": "CLK_fall"},
        "wplatch.D": {"rise": "D_rise", "fall": "D_fall"},
        "wplatch.CLK": {"rise": "CLK_rise_Q_rise", "fall": "CLK_rise_Q_fall"},
        "pglatch.D": {"rise": "D_rise", "fall": "D_fall"},
        "pglatch.CLK": {"rise": "CLK_rise_Q_rise", "fall": "CLK_rise_Q_fall"}}


def max_capacitances(slowest, grids):
    """{cell: the load at which its slowest output edge, over every arc, edge and input slew, reaches max_transition}."""
    found = {}
    for cell in ("inv_1", "inv_4", "buf_2", "wplatch", "pglatch", "lcbso_4", "lcbcvsl_4"):
        slews = [monotonic(f"{cell} {job} {edge}_transition", slowest.grid(job, "slew", window, 5, 5) * 1e9)
                 for job, windows in ARCS.items() if job.startswith(f"{cell}.") for edge, window in windows.items()]
        found[cell] = crossing(grids["cells"][cell]["load"], np.maximum.reduce(slews), grids["max_transition"])
    return found


def cells(results, grids, limits, bounds):
    """Every cell's Liberty data at one corner, with each output's max_capacitance from limits and max_fanout from bounds."""
    vddh = results.corner.vddh
    found = {cell: driver(results, grids, limits, cell, "A", "VDDH", bounds[cell], sense)
             for cell, sense in (("inv_1", "negative"), ("inv_4", "negative"), ("buf_2", "positive"))}

    # tiehl
    found["tiehl"] = {
        "area": area("tiehl"), "leakage": leakage(results, "tiehl"),
        "inputs": {}, "outputs": {"HI": {"power": "VDDH", "function": "1", "max_fanout": 0, "arcs": {}},
                    "LO": {"power": "VDDH", "function": "0", "max_fanout": 0, "arcs": {}}},
    }

    # Latches: D capacitance is the worst of both clock states, as D's driver must drive it while the latch is open.
    # wplatch's D is ratioed, so it counts toward a driver's D-pin bound, and its setup is indexed by D's own slews
    # with inv_1 at its bound; pglatch's D is a plain pass input, and its CLK swings to VDDH.
    found["wplatch"] = latch(results, grids, limits, "wplatch", "VDDL", 1, d_slews(results, 3, vddh))
    found["pglatch"] = latch(results, grids, limits, "pglatch", "VDDH", 0, None)

    # Clock buffers: CLK at VDDL swing in, Y at VDDH swing out
    for cell in ("lcbso_4", "lcbcvsl_4"):
        found[cell] = driver(results, grids, limits, cell, "CLK", "VDDL", bounds[cell], "negative")
    return found


def latch(results, grids, limits, cell, clock_power, fanout_load, slews):
    """A latch transparent while CLK is high, with its CLK swinging to clock_power; slews indexes setup's D axis, or None."""
    swing = results.corner.vddl if clock_power == "VDDL" else results.corner.vddh
    vddh = results.corner.vddh
    data = arc(results, grids, cell, f"{cell}.D", ARCS[f"{cell}.D"], "positive_unate", "combinational")
    clock = arc(results, grids, cell, f"{cell}.CLK", ARCS[f"{cell}.CLK"], "non_unate", "rising_edge")
    pulse = np.maximum(constraint(results, cell, "pulse", "rise", 3), constraint(results, cell, "pulse", "fall", 3))
    setup = {edge: {"values": constraint(results, cell, "setup", edge, 3)} for edge in ("rise", "fall")}
    if slews is not None:
        for edge in setup:
            setup[edge]["index_2"] = slews[edge]
    return {
        "area": area(cell), "load": grids["cells"][cell]["load"],
        "leakage": leakage(results, cell),
        "latch": {"enable": "CLK", "data_in": "D"},
        "inputs": {
            "D": {"power": "VDDH", "fanout_load": fanout_load,
                  "rise": max(charge(results, job, "D_rise", vddh) for job in (f"{cell}.D.closed", f"{cell}.D")),
                  "fall": max(charge(results, job, "D_fall", vddh) for job in (f"{cell}.D.closed", f"{cell}.D")),
                  "power_when": {"!CLK": pin_energy(results, f"{cell}.D.closed", "D")},
                  "constraints": {"setup_falling": setup,
                                  "hold_falling": {edge: {"values": constraint(results, cell, "hold", edge, 3)} for edge in ("rise", "fall")}}},
            "CLK": {"power": clock_power, "clock": True, "fanout_load": 0,
                    "rise": max(charge(results, f"{cell}.CLK.D{level}", "CLK_rise", swing) for level in (0, 1)),
                    "fall": max(charge(results, f"{cell}.CLK.D{level}", "CLK_fall", swing) for level in (0, 1)),
                    "power_when": {"!D&!Q": pin_energy(results, f"{cell}.CLK.D0", "CLK"), "D&Q": pin_energy(results, f"{cell}.CLK.D1", "CLK")},
                    "pulse": pulse},
        },
        "outputs": {"Q": {"power": "VDDH", "function": "IQ", "max_capacitance": limits[cell], "max_fanout": 0,
                          "arcs": {"D": data, "CLK": clock}}},
    }


def driver(results, grids, limits, cell, pin, power, fanout, sense):
    """A cell whose output Y follows one input pin, or its inverse, with that pin swinging to power."""
    swing = results.corner.vddl if power == "VDDL" else results.corner.vddh
    job = f"{cell}.{pin}"
    return {
        "area": area(cell), "load": grids["cells"][cell]["load"],
        "leakage": leakage(results, cell),
        "inputs": {pin: {"power": power, "fanout_load": 0, "rise": charge(results, job, f"{pin}_rise", swing),
                         "fall": charge(results, job, f"{pin}_fall", swing)}},
        "outputs": {"Y": {"power": "VDDH", "function": pin if sense == "positive" else f"!{pin}", "max_capacitance": limits[cell],
                          "max_fanout": fanout, "arcs": {pin: arc(results, grids, cell, job, ARCS[job], f"{sense}_unate", "combinational")}}},
    }
