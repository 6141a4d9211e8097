# Characterisation decks

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from urlac.characterise import CharacteriseError, search
from urlac.characterise.grids import KINDS, ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = "noinit method=gear reltol=1e-3 trtol=0.15 abstol=1e-13 chgtol=1e-17"
LONGEST_STEP = "1e-10"
LEAD = 0.3e-9
MARGIN = 0.05e-9
QUICK_EDGE = 0.05e-9
SETTLE_D = 0.5e-9
LOAD_COPY = 1e-15

# Storage nodes of each latch, S then its complement, and the supply that its CLK swings to
LATCHES = {"wplatch": {"storage": ("s", "sb"), "clock": "vddl"}, "pglatch": {"storage": ("x", "xb"), "clock": "vddh"}}

environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True)


@dataclass
class Job:
    """One ngspice process: a table, or a search over a table's points."""
    name: str
    corner: object
    cell: str
    kind: str
    deck: str
    transients: int
    meta: dict = field(default_factory=dict)


def seconds(value):
    return f"{value:.6g}"


def ports(cell, netlist=None):
    """The port order of the extracted cell."""
    path = Path(netlist or EXTRACTED / f"{cell}.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"the extracted netlist of {cell} can't be read ({error}); run make extracted") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise CharacteriseError(f"{path} has no .subckt {cell}")
    return found[1].split()


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's models can't be found")
    return f"{root}/{MODELS}"


def common(corner, cell, title, netlists):
    return {"title": title, "models": models(), "corner": corner, "options": OPTIONS, "cell": cell,
            "netlists": [str(path) for path in netlists]}


def levels(corner, pin, cell=None):
    """(low, high) of an input: CLK swings to VDDL but on a latch clocked at VDDH, every other pin to VDDH."""
    clocked_high = cell in LATCHES and LATCHES[cell]["clock"] == "vddh"
    return (0.0, corner.vddl) if pin == "CLK" and not clocked_high else (0.0, corner.vddh)


def stored(cell, value, vddh):
    """Start voltages of a latch's storage nodes holding value."""
    node, complement = LATCHES[cell]["storage"]
    return {node: f"{value * vddh:g}", complement: f"{(1 - value) * vddh:g}"}


def ramp(low, high, times, half, edge, marks, slew="slew"):
    """PWL text of a pin whose edges are centred at times, each lasting the slew over the slew span.

    Each mark, a window's start or stop, is a flat point of its own. ngspice's integral starts
    late inside a long time step, so every window must begin on a breakpoint.
    """
    level, points, marks = [low, high], [f"0 {low:g}"], sorted(marks)
    for count, at in enumerate(times):
        while marks and marks[0] < at - edge:
            points.append(f"{seconds(marks.pop(0))} {level[count % 2]:g}")
        points.append(f"'{seconds(at)}-{slew}*{half:.6g}' {level[count % 2]:g}")
        points.append(f"'{seconds(at)}+{slew}*{half:.6g}' {level[(count + 1) % 2]:g}")
    points += [f"{seconds(mark)} {level[len(times) % 2]:g}" for mark in marks]
    return " ".join(points)


def boundaries(windows):
    return sorted({float(window[key]) for window in windows for key in ("start", "stop")})


def step(slew):
    return seconds(min(max(slew * 1e-9 / 10, 2e-12), 20e-12))


def grid_points(grids, cell, loads=None, slews=None):
    slews = grids["slew"] if slews is None else slews
    loads = grids["cells"][cell]["load"] if loads is None else loads
    return [{"key": f"{i}.{j}", "slew": seconds(slew * 1e-9), "load": seconds(load * 1e-12), "step": step(slew)}
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def edges_job(grids, corner, cell, name, pin, held, out, sense, points, start=None, charge=False):
    """A deck in which pin makes a rising then a falling edge at every point."""
    span = grids["thresholds"]["slew_upper"] - grids["thresholds"]["slew_lower"]
    half = 0.5 / span
    slowest = max(float(point["slew"]) for point in points)
    edge = slowest / span / 2
    settle = grids["cells"][cell]["settle"][corner.name] * 1e-9
    first = LEAD + edge
    second = first + 2 * edge + settle
    end = second + edge + settle
    low, high = levels(corner, pin, cell)
    order = ports(cell)
    vddh = corner.vddh
    windows = []
    for at, stop, way in ((first, second, "rise"), (second, end, "fall")):
        window = {"name": f"{pin}_{way}", "at": seconds(at), "start": seconds(at - edge - MARGIN), "stop": seconds(stop - edge - MARGIN if stop != end else end - MARGIN),
                  "out": None, "charge": pin if charge else None}
        if sense:
            moves = way if sense == "positive" else {"rise": "fall", "fall": "rise"}[way]
            lower, upper = (grids["thresholds"][key] * vddh for key in ("slew_lower", "slew_upper"))
            window |= {"out": moves, "slew_from": f"{lower:.6g}" if moves == "rise" else f"{upper:.6g}",
                       "slew_to": f"{upper:.6g}" if moves == "rise" else f"{lower:.6g}"}
        windows.append(window)
    sources = [{"pin": pin, "pwl": ramp(low, high, [first, second], half, edge, boundaries(windows))}]
    sources += [{"pin": other, "pwl": f"0 {volts:g} 1 {volts:g}"} for other, volts in held.items()]
    nets = {port: port.lower() for port in order}
    deck = environment.get_template("edges.cir.j2").render(
        **common(corner, cell, f"{cell} {name} at {corner.name}", [EXTRACTED / f"{cell}.spice"]),
        sources=sources, ports=" ".join(nets[port] for port in order), out=out, out_mid=f"{grids['thresholds']['output'] * vddh:.6g}",
        points=points, windows=windows, start=start or {}, end=seconds(end), longest=LONGEST_STEP)
    return Job(f"{cell}.{name}", corner, cell, "edges", deck, len(points),
               {"windows": windows, "pin": pin, "out": out, "vddh": vddh, "swing": high - low})


def clock_job(grids, corner, cell="wplatch"):
    """CLK to Q of a latch: CLK rises with D high, falls, D falls, and CLK rises again."""
    span = grids["thresholds"]["slew_upper"] - grids["thresholds"]["slew_lower"]
    points = grid_points(grids, cell)
    edge = max(grids["slew"]) * 1e-9 / span / 2
    settle = grids["cells"][cell]["settle"][corner.name] * 1e-9
    rise1 = LEAD + edge
    fall1 = rise1 + 2 * edge + settle
    data = fall1 + edge + SETTLE_D
    rise2 = data + SETTLE_D + edge
    end = rise2 + edge + settle
    vddh, top = corner.vddh, levels(corner, "CLK", cell)[1]
    lower, upper = (grids["thresholds"][key] * vddh for key in ("slew_lower", "slew_upper"))
    windows = [
        {"name": "CLK_rise_Q_rise", "at": seconds(rise1), "start": seconds(rise1 - edge - MARGIN), "stop": seconds(fall1 - edge - MARGIN),
         "out": "rise", "slew_from": f"{lower:.6g}", "slew_to": f"{upper:.6g}", "charge": None},
        {"name": "CLK_fall", "at": seconds(fall1), "start": seconds(fall1 - edge - MARGIN), "stop": seconds(data - 2 * QUICK_EDGE),
         "out": None, "charge": None},
        {"name": "CLK_rise_Q_fall", "at": seconds(rise2), "start": seconds(rise2 - edge - MARGIN), "stop": seconds(end - MARGIN),
         "out": "fall", "slew_from": f"{upper:.6g}", "slew_to": f"{lower:.6g}", "charge": None}]
    half = 0.5 / span
    sources = [{"pin": "CLK", "pwl": ramp(0, top, [rise1, fall1, rise2], half, edge, boundaries(windows))},
               {"pin": "D", "pwl": ramp(vddh, 0, [data], 0.5, QUICK_EDGE / 2, boundaries(windows), seconds(QUICK_EDGE))}]
    order = ports(cell)
    deck = environment.get_template("edges.cir.j2").render(
        **common(corner, cell, f"{cell} CLK to Q at {corner.name}", [EXTRACTED / f"{cell}.spice"]),
        sources=sources, ports=" ".join(port.lower() for port in order), out="Q", out_mid=f"{grids['thresholds']['output'] * vddh:.6g}",
        points=points, windows=windows, start=stored(cell, 0, vddh), end=seconds(end), longest=LONGEST_STEP)
    return Job(f"{cell}.CLK", corner, cell, "edges", deck, len(points), {"windows": windows, "pin": "CLK", "out": "Q", "vddh": vddh, "swing": top})


def at_bound(pins, wire, vddh=None, old=None):
    """Instance lines of the latches that inv_1 drives beside X1 at its bound, the D-net wire, and their start."""
    lines = [f"X{copy} d clk q{copy} vddh vddl vss wplatch\nCq{copy} q{copy} 0 {seconds(LOAD_COPY)}" for copy in range(2, pins + 1)]
    lines.append(f"Cwire d 0 {seconds(pins * wire * 1e-12)}")
    start = {} if old is None else {f"x{copy}.{node}": f"{level * vddh:g}" for copy in range(1, pins + 1)
                                    for node, level in (("s", old), ("sb", 1 - old))}
    return lines, start


def pair_job(grids, corner, kind, pins=1, cell="wplatch"):
    """A search at each point of a 3 by 3 setup, hold or pulse-width table of a latch, both edges in one analysis.

    Each analysis writes a 1 (the rise table) and then a 0 (the fall table), each at its own
    trial value, xr and xf. wplatch's setup and pulse width are taken with inv_1 driving D at
    its D-pin bound, and every other search with a ramp on D.
    """
    search = grids["search"]
    span = grids["thresholds"]["slew_upper"] - grids["thresholds"]["slew_lower"]
    half = f"{0.5 / span:.6g}"
    slews = grids["constraint_slew"]
    longest = max(slews) * 1e-9 / span
    settle = grids["cells"][cell]["settle"][corner.name] * 1e-9
    vddh, top = corner.vddh, levels(corner, "CLK", cell)[1]
    low, high = (end * 1e-9 for end in search["reach"][kind])
    mid = grids["thresholds"]["input"] * vddh
    driven = cell == "wplatch" and kind != "hold"

    def edge(at, trial, slew, before, after):
        return (f"'{seconds(at)}+{trial}*1e-9-{slew}*{half}' {before:g} "
                f"'{seconds(at)}+{trial}*1e-9+{slew}*{half}' {after:g}")

    def clock(at, before, after, slew="rslew"):
        return f"'{seconds(at)}-{slew}*{half}' {before:g} '{seconds(at)}+{slew}*{half}' {after:g}"

    netlists = [EXTRACTED / f"{cell}.spice"] + ([EXTRACTED / "inv_1.spice"] if driven else [])
    instances = [f"X1 d clk q vddh vddl vss {cell}"]
    start = {}
    if kind == "setup":
        # Close the latch at each clock, D arriving xr and then xf earlier (through inv_1 on
        # wplatch); reopen it in between with D high, so that Q holds 1 before D falls
        first = LEAD + high + longest
        check1 = first + longest / 2 + settle
        second = check1 + QUICK_EDGE + settle + high + longest
        end = second + longest / 2 + settle
        sources = [{"pin": "CLK", "value": f"pwl(0 {top:g} {clock(first, top, 0)} {seconds(check1)} 0 "
                                           f"{seconds(check1 + QUICK_EDGE)} {top:g} {clock(second, top, 0)})"}]
        if driven:
            sources.append({"pin": "A", "value": f"pwl(0 {vddh:g} {edge(first, '-xr', 'cslew', vddh, 0)} {edge(second, '-xf', 'cslew', 0, vddh)})"})
            instances.append("XD a d vddh vddl vss inv_1")
            instances += at_bound(pins, grids["d_bound"]["wire"])[0]
        else:
            sources.append({"pin": "D", "value": f"pwl(0 0 {edge(first, '-xr', 'cslew', 0, vddh)} {edge(second, '-xf', 'cslew', vddh, 0)})"})
        measures = [f"meas tran arrival_rise when v(d)={mid:.6g} rise=1", f"meas tran arrival_fall when v(d)={mid:.6g} fall=1",
                    f"meas tran q_rise find v(q) at={seconds(check1 - MARGIN)}", f"meas tran q_fall find v(q) at={seconds(end - MARGIN)}"]
        results = ["arrival_rise", "arrival_fall", "q_rise", "q_fall"]
    elif kind == "hold":
        # Close the latch at each clock and move D from a ramp xr and then xf later;
        # reopen it in between with D high, so that Q holds 1 before the second close
        first = LEAD + longest - low
        check1 = first + high + longest + settle
        second = check1 + QUICK_EDGE + settle + longest - low
        end = second + high + longest + settle
        sources = [{"pin": "CLK", "value": f"pwl(0 {top:g} {clock(first, top, 0)} {seconds(check1)} 0 "
                                           f"{seconds(check1 + QUICK_EDGE)} {top:g} {clock(second, top, 0)})"},
                   {"pin": "D", "value": f"pwl(0 0 {edge(first, 'xr', 'cslew', 0, vddh)} {edge(second, 'xf', 'cslew', vddh, 0)})"}]
        # Leave each window's start to the trial, the earlier of D's ramp and the clock's, because
        # at slow slews a passing D moves before the clock's midpoint and the runt on Q comes first
        measures = [f"meas tran worst_rise max v(q) from={{rise}} to={seconds(check1 - MARGIN)}",
                    f"meas tran q_rise find v(q) at={seconds(check1 - MARGIN)}",
                    f"meas tran worst_fall min v(q) from={{fall}} to={seconds(end - MARGIN)}",
                    f"meas tran q_fall find v(q) at={seconds(end - MARGIN)}"]
        results = ["worst_rise", "q_rise", "worst_fall", "q_fall"]
    else:
        # Open the latches holding 0 for xr with D high (through inv_1 on wplatch); then write 1
        # into all of them with a long pulse, drop D, and open them for xf
        first = LEAD + longest
        check1 = first + high + longest + settle
        reset = check1 + QUICK_EDGE + grids["d_bound"]["pulse"] * 1e-9
        drop = reset + QUICK_EDGE + SETTLE_D
        second = drop + QUICK_EDGE + settle + longest / 2
        end = second + high + longest + settle
        sources = [{"pin": "CLK", "value": f"pwl(0 0 {clock(first, 0, top, 'cslew')} {edge(first, 'xr', 'rslew', top, 0)} "
                                           f"{seconds(check1)} 0 {seconds(check1 + QUICK_EDGE)} {top:g} {seconds(reset)} {top:g} "
                                           f"{seconds(reset + QUICK_EDGE)} 0 {clock(second, 0, top, 'cslew')} {edge(second, 'xf', 'rslew', top, 0)})"}]
        if driven:
            sources.append({"pin": "A", "value": f"pwl(0 0 {seconds(drop)} 0 {seconds(drop + QUICK_EDGE)} {vddh:g})"})
            instances.append("XD a d vddh vddl vss inv_1")
            copies, start = at_bound(pins, grids["d_bound"]["wire"], vddh, 0)
            instances += copies
        else:
            sources.append({"pin": "D", "value": f"pwl(0 {vddh:g} {seconds(drop)} {vddh:g} {seconds(drop + QUICK_EDGE)} 0)"})
            start = {f"x1.{node}": volts for node, volts in stored(cell, 0, vddh).items()}
        measures = [f"meas tran q_rise find v(q) at={seconds(check1 - MARGIN)}", f"meas tran q_fall find v(q) at={seconds(end - MARGIN)}"]
        results = ["q_rise", "q_fall"]

    # Start each row from the first bracket, and each later point from its neighbours
    points = [{"point": (i, j), "key": f"{i}.{j}", "related": seconds(related * 1e-9), "constrained": seconds(constrained * 1e-9),
               "floor": (related + constrained) / span / 2 + 0.01 if kind == "pulse" else None}
              for i, related in enumerate(slews) for j, constrained in enumerate(slews)]
    load = grids["cells"][cell]["load"][0] * 1e-12
    deck = environment.get_template("pair.cir.j2").render(
        **common(corner, cell, f"{cell} {kind} of D rising and falling at {corner.name}", netlists),
        sources=sources, instances=instances, load=seconds(load), start=start, first=points[0],
        reach=search["reach"][kind])
    analysis = "\n".join(["reset", f"tran {step(min(slews))} {seconds(end)} 0 {LONGEST_STEP}", *measures,
                           *(f"echo RESULT {name} = $&{name}" for name in results)])
    return Job(f"{cell}.{kind}", corner, cell, "search", deck, pair_plan(search),
               {"kind": kind, "points": points, "analysis": analysis, "results": results, "vddh": vddh,
                "clocks": {"rise": first, "fall": second}, "search": search, "slews": slews, "half": 0.5 / span})


def analysis(job, point, trial):
    """The analysis of one trial; a hold search judges Q from the earlier of D's ramp and the clock's."""
    if job.meta["kind"] != "hold":
        return job.meta["analysis"]
    half = job.meta["half"]
    related, constrained = (float(point[key]) for key in ("related", "constrained"))
    starts = {way: min(at + trial[way] * 1e-9 - constrained * half, at - related * half) for way, at in job.meta["clocks"].items()}
    return job.meta["analysis"].format(**{way: seconds(start) for way, start in starts.items()})


def constraints_job(grids, corner, cell, pins):
    """The setup, hold and pulse-width searches of a latch at one corner, run one after another on one count.

    A table pair that needs more analyses than its own plan takes them from what the pairs
    before it left: pglatch's setup and hold need more where both slews are slowest, and its
    pulse width lies at the floor that the clock ramps set, which each point tries first.
    """
    pairs = [pair_job(grids, corner, kind, pins if cell == "wplatch" and kind != "hold" else 1, cell) for kind in KINDS]
    return Job(f"{cell}.constraints", corner, cell, "searches", "", sum(pair.transients for pair in pairs), {"pairs": pairs})


def pair_plan(given):
    """The most analyses of one 3 by 3 table pair: each point's bisection steps, and the spares for ends and widenings."""
    edge, inner = (search.steps(given[key], given["resolution"]) for key in ("edge_half", "inner_half"))
    return given["first_steps"] + 4 * edge + 4 * inner + given["spare"]


def judge(job, values):
    """{edge: (passed, reported value or None)} of one analysis of a search job."""
    kind, vddh = job.meta["kind"], job.meta["vddh"]
    if kind == "hold":
        return {"rise": (values["worst_rise"] < 0.1 * vddh and values["q_rise"] < 0.1 * vddh, None),
                "fall": (values["worst_fall"] > 0.9 * vddh and values["q_fall"] > 0.9 * vddh, None)}
    found = {"rise": [values["q_rise"] > 0.9 * vddh, None], "fall": [values["q_fall"] < 0.1 * vddh, None]}
    if kind == "setup":
        for way in ("rise", "fall"):
            found[way][1] = (job.meta["clocks"][way] - values[f"arrival_{way}"]) * 1e9
    return {way: tuple(entry) for way, entry in found.items()}


def slew_job(grids, corner, pins):
    """D's own slews with inv_1 at its bound into open latches, at each constraint slew on A."""
    span = grids["thresholds"]["slew_upper"] - grids["thresholds"]["slew_lower"]
    slews = grids["constraint_slew"]
    edge = max(slews) * 1e-9 / span / 2
    settle = grids["cells"]["wplatch"]["settle"][corner.name] * 1e-9
    first = LEAD + edge
    second = first + 2 * edge + settle
    end = second + edge + settle
    vddh = corner.vddh
    lower, upper = (grids["thresholds"][key] * vddh for key in ("slew_lower", "slew_upper"))
    copies, _ = at_bound(pins, grids["d_bound"]["wire"])
    points = [{"key": f"{i}", "slew": seconds(slew * 1e-9), "step": step(slew)} for i, slew in enumerate(slews)]
    windows = [{"name": "D_fall", "start": seconds(first - edge - MARGIN), "stop": seconds(second - edge - MARGIN), "way": "fall",
                "from": f"{upper:.6g}", "to": f"{lower:.6g}"},
               {"name": "D_rise", "start": seconds(second - edge - MARGIN), "stop": seconds(end - MARGIN), "way": "rise",
                "from": f"{lower:.6g}", "to": f"{upper:.6g}"}]
    deck = environment.get_template("slew.cir.j2").render(
        **common(corner, "wplatch", f"D slew of inv_1 on {pins} open wplatch at {corner.name}", [EXTRACTED / "inv_1.spice", EXTRACTED / "wplatch.spice"]),
        input=ramp(0, vddh, [first, second], 0.5 / span, edge, []), copies=copies, load=seconds(LOAD_COPY), points=points,
        windows=windows, end=seconds(end), longest=LONGEST_STEP)
    return Job("wplatch.D.slew", corner, "wplatch", "slew", deck, len(points), {"windows": windows})


def leakage_states(cell):
    """[(when, {input: level}, stored value or None, {output: level})] of each settled state of a cell."""
    if cell in ("inv_1", "inv_4"):
        return [("!A", {"A": 0}, None, {"Y": 1}), ("A", {"A": 1}, None, {"Y": 0})]
    if cell == "buf_2":
        return [("!A", {"A": 0}, None, {"Y": 0}), ("A", {"A": 1}, None, {"Y": 1})]
    if cell == "tiehl":
        return [("1", {}, None, {"HI": 1, "LO": 0})]
    if cell in ("lcbso_4", "lcbcvsl_4"):
        return [("!CLK", {"CLK": 0}, None, {"Y": 1}), ("CLK", {"CLK": 1}, None, {"Y": 0})]
    return [(f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}Q", {"CLK": clock, "D": data}, stored, {"Q": stored})
            for clock in (0, 1) for data in (0, 1) for stored in (0, 1) if not clock or stored == data]


def leakage_job(grids, corner, cell):
    """The supply power of each settled state, one copy of the cell for each."""
    order = ports(cell)
    found = []
    for index, (key, inputs, value, outputs) in enumerate(leakage_states(cell), 1):
        start = {} if value is None else stored(cell, value, corner.vddh)
        volts = {pin: levels(corner, pin, cell)[1] * level for pin, level in inputs.items()}
        nets = {port: "0" if port == "VSS" else f"{port.lower()}{index}" for port in order}
        found.append({"index": index, "key": key, "inputs": volts, "start": start, "outputs": list(outputs),
                      "ports": " ".join(nets[port] for port in order)})
    deck = environment.get_template("leakage.cir.j2").render(
        **common(corner, cell, f"{cell} leakage at {corner.name}", [EXTRACTED / f"{cell}.spice"]), states=found)
    return Job(f"{cell}.leakage", corner, cell, "leakage", deck, 0, {"states": found})


# Each driver's arc: its input pin, and the sense of Y
DRIVEN = {"inv_1": ("A", "negative"), "inv_4": ("A", "negative"), "buf_2": ("A", "positive"), "lcbso_4": ("CLK", "negative"),
          "lcbcvsl_4": ("CLK", "negative")}


def plan(grids, bounds):
    """Every job of every corner, longest first, in a fixed order; bounds gives each driver's D-pin bound."""
    pins = bounds["inv_1"]
    jobs = []
    for corner in grids["corners"]:
        vddh = corner.vddh
        for cell in LATCHES:
            jobs.append(constraints_job(grids, corner, cell, pins))
        jobs.append(slew_job(grids, corner, pins))
        for cell in LATCHES:
            jobs.append(clock_job(grids, corner, cell))

        # Arcs; each input's charge is read at the first slew and load of its arc
        for cell in LATCHES:
            jobs.append(edges_job(grids, corner, cell, "D", "D", {"CLK": levels(corner, "CLK", cell)[1]}, "Q", "positive",
                                  grid_points(grids, cell), charge=True))
        for cell, (pin, sense) in DRIVEN.items():
            jobs.append(edges_job(grids, corner, cell, pin, pin, {}, "Y", sense, grid_points(grids, cell), charge=True))

        # Inputs that leave the output still: energy, and charge at the first slew
        for cell in LATCHES:
            light = [grids["cells"][cell]["load"][0]]
            jobs.append(edges_job(grids, corner, cell, "D.closed", "D", {"CLK": 0}, "Q", None,
                                  grid_points(grids, cell, light), stored(cell, 0, vddh), charge=True))
            for level in (0, 1):
                jobs.append(edges_job(grids, corner, cell, f"CLK.D{level}", "CLK", {"D": level * vddh}, "Q", None,
                                      grid_points(grids, cell, light), stored(cell, level, vddh), charge=True))
        for cell in ("inv_1", "inv_4", "buf_2", "tiehl", *LATCHES, "lcbso_4", "lcbcvsl_4"):
            jobs.append(leakage_job(grids, corner, cell))
    return jobs


def estimate(grids):
    """The most analyses of the cells not drawn yet, at every corner, counted as the drawn cells' jobs are."""
    slews, per_pair = len(grids["slew"]), pair_plan(grids["search"])
    each = sum(counts["arcs"] * slews * slews + counts["still"] * slews + counts["pairs"] * per_pair
               for counts in grids["planned"].values())
    return each * len(grids["corners"])


def transients(jobs):
    """The most transients that the jobs can run."""
    return sum(job.transients for job in jobs)
