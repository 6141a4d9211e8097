# Latch toggle bench

import argparse
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from bench import EXTRACTED, BenchError, corner as sign_off_corner, waves  # noqa: E402
from urlac import ngspice  # noqa: E402

# Rates tried, and the one at which the lowest VDDL is searched
RATES_MHZ = (100, 125, 160, 200, 250, 320, 400, 500, 625, 800, 1000, 1250)
WRITE_RATE_MHZ = 100

# Clock pulses in ps, measured at half swing. Each edge takes 250 ps from 0 to 100 % (150 ps from
# 20 to 80 %). The shortest pulse keeps a flat top of 10 ps, because ngspice reads a flat top of 0
# as the whole run.
EDGE_PS = 250
COARSE_PS = 80
RESOLUTION_PS = 10
LEAST_WINDOW_PS = 20
DELAY_PS = 500

# Cycles of a run, and of the short run that rejects most failing pulses first
CYCLES = 20
SHORT_CYCLES = 3
VDDL_STEP_V = 0.02
VDDL_FLOOR_V = 0.4

# Most ngspice runs a corner may take
RUN_BOUND = 600

# Hold currents to 100 pA, because at the default 1 pA ngspice stalls on the clock source at some
# pulse edges. The window edges move by up to 20 ps between longest steps of 10 and 100 ps.
OPTIONS = "method=gear reltol=1e-4 abstol=1e-10"
LONGEST_STEP_PS = 50

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# The kit's 1.2 V corners for the context run
KIT_CORNERS = {
    "typ_1p20V_25C": ("tt", 25.0, 1.2),
    "slow_1p08V_125C": ("ss", 125.0, 1.08),
    "fast_1p32V_m40C": ("ff", -40.0, 1.32),
}


@dataclass(frozen=True)
class Latch:
    name: str
    netlists: tuple
    instance: str
    feedback: str
    initial: dict
    clock_supply: str
    kit: bool = False


LATCHES = {
    "wplatch": Latch("wplatch", ("wplatch", "inv_1"), "XL d clk q vddh vddl 0 wplatch", "XF q d vddh vddl 0 inv_1",
                     {"xl.s": "low", "xl.sb": "high", "q": "low", "d": "high"}, "vddl"),
    "pglatch": Latch("pglatch", ("pglatch", "inv_1"), "XL d clk q vddh vddl 0 pglatch", "XF q d vddh vddl 0 inv_1",
                     {"xl.x": "low", "xl.xb": "high", "q": "low", "d": "high"}, "vddh"),
    "dlhq_1": Latch("dlhq_1", (), "XL q d clk vddh 0 sg13g2_dlhq_1", "XF d q vddh 0 sg13g2_inv_1",
                    {"xl.qint": "low", "xl.qint_b": "high", "q": "low", "d": "high"}, "vddh", kit=True),
}


@dataclass(frozen=True)
class Where:
    name: str
    process: str
    temp: float
    vddh: float
    vddl: float


@dataclass(frozen=True)
class Clock:
    rate_mhz: float
    width_ps: int
    vddl: float
    cycles: int = CYCLES

    @property
    def period_ps(self):
        return round(1e6 / self.rate_mhz)

    def rising(self):
        """Start of each rising ramp, in seconds, closing the last cycle."""
        return [(DELAY_PS + cycle * self.period_ps) * 1e-12 for cycle in range(self.cycles + 1)]

    def source(self, level):
        flat = self.width_ps - EDGE_PS
        if flat <= 0:
            raise BenchError(f"a {self.width_ps} ps pulse has no flat top with {EDGE_PS} ps edges")
        return f"pulse(0 {level:g} {DELAY_PS}p {EDGE_PS}p {EDGE_PS}p {flat}p {self.period_ps}p)"


def shortest():
    return EDGE_PS + RESOLUTION_PS


def coarse(rate_mhz):
    """Pulse widths of the coarse scan at a rate, from the shortest to the longest the edges allow."""
    period = round(1e6 / rate_mhz)
    widths, width = [], shortest()
    while width <= period - shortest():
        widths.append(width)
        width += COARSE_PS
    return widths


# Deck and judgement

def deck(latch, where, clock, header, netlists, probes=("v(q)",)):
    level = clock.vddl if latch.clock_supply == "vddl" else where.vddh
    lines = [f"* {latch.name} toggle at {clock.rate_mhz:g} MHz, {clock.width_ps} ps pulse, VDDL {clock.vddl:g} V, {clock.cycles} cycles"]
    lines += header + [f".include {path}" for path in netlists]
    lines += [f".option {OPTIONS}", f"VH vddh 0 {where.vddh:g}", f"VL vddl 0 {clock.vddl:g}",
              f"VC clk 0 {clock.source(level)}", latch.instance, latch.feedback]
    levels = {"low": 0.0, "high": where.vddh}
    lines.append(".ic " + " ".join(f"v({node})={levels[state]:g}" for node, state in latch.initial.items()))
    stop = clock.rising()[-1]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {round(stop * 1e12)}p 0 {LONGEST_STEP_PS}p", f"wrdata q.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judged(time, q, vddh, clock):
    """Whether each cycle counts: Q crosses half of VDDH exactly once between two rising clock
    edges and sits under 10 % or over 90 % of VDDH just before the next."""
    if len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(q))) or np.any(np.diff(time) < 0):
        raise BenchError("the waveform of Q is garbled")
    starts = clock.rising()
    if time[-1] < starts[-1] - 0.5e-12:
        raise BenchError(f"the run ended at {time[-1] * 1e9:.4g} ns, before its last cycle closed at {starts[-1] * 1e9:.4g} ns")
    high = q > vddh / 2
    flips = time[1:][high[1:] != high[:-1]]
    counted = []
    for start, stop in zip(starts, starts[1:]):
        crossings = np.count_nonzero((flips > start) & (flips <= stop))
        level = float(np.interp(stop, time, q))
        counted.append(bool(crossings == 1 and (level < 0.1 * vddh or level > 0.9 * vddh)))
    return counted


def toggled(counted):
    """Every cycle after the first counts."""
    return all(counted[1:])


# Search

class Search:
    """Pulse-width searches on one latch at one corner, holding the run bound."""

    def __init__(self, simulate, bound=RUN_BOUND):
        self.simulate = simulate
        self.bound = bound
        self.runs = 0
        self.known = {}
        self.lock = threading.Lock()

    def spend(self):
        """Count one ngspice run, refusing any past the bound; return its number."""
        with self.lock:
            if self.runs >= self.bound:
                raise BenchError(f"the search needs more than its bound of {self.bound} runs")
            self.runs += 1
            return self.runs

    def toggles(self, rate_mhz, width_ps, vddl):
        key = (rate_mhz, width_ps, round(vddl, 4))
        with self.lock:
            if key in self.known:
                return self.known[key]
        result = bool(self.simulate(Clock(rate_mhz, width_ps, vddl), self.spend))
        with self.lock:
            self.known[key] = result
        return result

    def scan(self, rate_mhz, vddl, hint=None):
        """One pulse that toggles, or None: the hint first, then the coarse pulses nearest it."""
        widths = coarse(rate_mhz)
        if hint is not None:
            widths = [hint] + sorted((width for width in widths if width != hint), key=lambda width: (abs(width - hint), width))
        return next((width for width in widths if self.toggles(rate_mhz, width, vddl)), None)

    def edge(self, rate_mhz, vddl, inside, outside):
        """The pulse nearest outside that still toggles, bisected to the resolution."""
        while abs(outside - inside) > RESOLUTION_PS:
            middle = int(round((inside + outside) / 2 / 5.0)) * 5
            if self.toggles(rate_mhz, middle, vddl):
                inside = middle
            else:
                outside = middle
        return inside

    def window(self, rate_mhz, vddl, hit):
        """(shortest, longest) pulse of the window that holds the hit."""
        period = round(1e6 / rate_mhz)
        ends = []
        for step, limit in ((-COARSE_PS, shortest()), (COARSE_PS, period - shortest())):
            inside = hit
            while inside != limit:
                # Stop a step that passes the shortest or longest pulse at that pulse, because a hit
                # off the coarse grid would otherwise leave the pulses beyond it untried
                outside = inside + step
                if (outside - limit) * step > 0:
                    outside = limit
                if not self.toggles(rate_mhz, outside, vddl):
                    inside = self.edge(rate_mhz, vddl, inside, outside)
                    break
                inside = outside
            ends.append(inside)
        return tuple(ends)

    def rate(self, rate_mhz, vddl, hint=None):
        """The window at a rate, or None when no coarse pulse toggles."""
        hit = self.scan(rate_mhz, vddl, hint)
        return None if hit is None else self.window(rate_mhz, vddl, hit)

    def upward(self, rates, vddl):
        """Windows from the slowest rate up, each scan starting at the centre of the window below,
        until the first rate without a window at least 20 ps wide; no faster rate is run."""
        windows, hint = {}, None
        for rate_mhz in sorted(rates):
            windows[rate_mhz] = self.rate(rate_mhz, vddl, within(rate_mhz, hint))
            if not wide(windows[rate_mhz]):
                break
            hint = centre(windows[rate_mhz])
        return windows

    def beyond(self, rates, vddl, hint=None):
        """Windows at rates that no figure reads, each scanned once, starting from the hint."""
        return {rate_mhz: self.rate(rate_mhz, vddl, within(rate_mhz, hint)) for rate_mhz in sorted(rates)}

    def lowest(self, nominal, window):
        """Windows at the write rate for each VDDL stepped down from nominal, until none toggles;
        each scan starts at the centre of the window one step up."""
        windows, vddl = {nominal: window}, nominal
        while True:
            lower = round(vddl - VDDL_STEP_V, 3)
            if lower < VDDL_FLOOR_V - 1e-9:
                return windows
            window = self.rate(WRITE_RATE_MHZ, lower, centre(window))
            windows[lower] = window
            if window is None:
                return windows
            vddl = lower


def centre(window):
    """The middle of a window, on the 10 ps resolution."""
    return int(round((window[0] + window[1]) / 2 / RESOLUTION_PS)) * RESOLUTION_PS


def within(rate_mhz, hint):
    """A hint moved into the pulses that a rate's period allows, or None."""
    if hint is None:
        return None
    return max(shortest(), min(hint, round(1e6 / rate_mhz) - shortest()))


def wide(window):
    return window is not None and window[1] - window[0] >= LEAST_WINDOW_PS


def unbroken(windows, rates=RATES_MHZ):
    """fmax: the highest listed rate that has a window at least 20 ps wide, as has every lower listed
    rate; None when the lowest has none. A rate missing from the windows has none."""
    found = None
    for rate_mhz in sorted(rates):
        if not wide(windows.get(rate_mhz)):
            break
        found = rate_mhz
    return found


def first_gap(windows, rates=RATES_MHZ):
    """The lowest listed rate without a window at least 20 ps wide, or None."""
    return next((rate_mhz for rate_mhz in sorted(rates) if not wide(windows.get(rate_mhz))), None)


def isolated(windows, rates=RATES_MHZ):
    """Windows at least 20 ps wide above the first rate without one; no figure reads them."""
    gap = first_gap(windows, rates)
    if gap is None:
        return {}
    return {rate_mhz: windows[rate_mhz] for rate_mhz in sorted(windows) if rate_mhz > gap and wide(windows[rate_mhz])}


def least(passes):
    """The lowest VDDL of the unbroken run of passes stepping down from the highest, or None."""
    found = None
    for vddl in sorted(passes, reverse=True):
        if not passes[vddl]:
            break
        found = vddl
    return found


# Runs

def header_lines(latch, where):
    """Models and temperature, for runs outside signoff."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's models can't be found")
    kind = "lv" if latch.kit else "hv"
    return [f".lib {root}/{MODELS}/cornerMOS{kind}.lib mos_{where.process}", f".temp {where.temp:g}"]


def netlist_paths(latch, folder):
    """The extracted netlists of the latch and its feedback, or the kit's own."""
    if latch.kit:
        path = Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE
        if not path.is_file():
            raise BenchError(f"the kit's cell netlist {path} is missing")
        return [path]
    paths = [Path(folder).resolve() / f"{name}.spice" for name in latch.netlists]
    if missing := [path for path in paths if not path.is_file()]:
        raise BenchError(f"the extracted netlist {missing[0]} is missing; make extracted writes it")
    return paths


def same_subcircuit(ours, theirs, name):
    """Refuse an extracted netlist that differs from the one signoff extracted in this run."""
    def body(path):
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise BenchError(f"the netlist {path} can't be read: {error}") from None
        return [line.strip() for line in lines if line.strip() and not line.startswith("*")]
    if body(ours) != body(theirs):
        raise BenchError(f"{ours} differs from the {name} that signoff extracted ({theirs}); run make extracted")


def simulator(latch, where, header, netlists, folder):
    """A function that runs one clock on the latch, each run in its own folder, and says whether it toggled."""
    folder = Path(folder)

    def cycles(clock, spend):
        number = spend()
        run = folder / f"run{number:03d}"
        ngspice.run(deck(latch, where, clock, header, netlists), run, BenchError)
        data = waves(run / "q.txt", ["v(q)"])
        counted = judged(data["time"], data["v(q)"], where.vddh, clock)
        (run / "q.txt").unlink()
        print(f"toggle: {where.name} run {number}: {clock.rate_mhz:g} MHz, {clock.width_ps} ps, VDDL {clock.vddl:g} V, "
              f"{sum(counted[1:])} of {clock.cycles - 1} cycles count", flush=True)
        return toggled(counted)

    # Reject a pulse in a short run first; only a pulse that passes it gets the full run
    def simulate(clock, spend):
        short = Clock(clock.rate_mhz, clock.width_ps, clock.vddl, SHORT_CYCLES)
        return cycles(short, spend) and cycles(clock, spend)

    return simulate


def measure(latch, where, simulate, bound=RUN_BOUND):
    """Search the windows and the lowest VDDL; return the figures and the search record."""
    search = Search(simulate, bound)

    # Find the write rate's window first, because the climb and the VDDL steps both start there
    nominal = search.rate(WRITE_RATE_MHZ, where.vddl)

    # Climb the rates and then scan those above the first gap once, beside the VDDL steps. A latch
    # with no window at the lowest rate has no window to start those scans from, so they would be
    # blind coarse scans of every rate for windows that no row reads, and they are not run.
    def climb():
        windows = search.upward(RATES_MHZ, where.vddl)
        fmax, gap = unbroken(windows), first_gap(windows)
        above = [rate for rate in RATES_MHZ if fmax and gap is not None and rate > gap]
        windows.update(search.beyond(above, where.vddl, centre(windows[fmax]) if fmax else None))
        return windows

    def steps():
        if nominal is None or latch.clock_supply != "vddl":
            return None
        return search.lowest(where.vddl, nominal)

    with ThreadPoolExecutor(max_workers=2) as pool:
        climbing, stepping = pool.submit(climb), pool.submit(steps)
        windows, vddl_windows = climbing.result(), stepping.result()

    fmax, gap, lone = unbroken(windows), first_gap(windows), isolated(windows)
    record = {"cell": latch.name, "corner": where.name, "vddh": where.vddh, "vddl": where.vddl,
              "edge_ps": EDGE_PS, "coarse_ps": COARSE_PS, "resolution_ps": RESOLUTION_PS, "cycles": CYCLES,
              "rates_mhz": list(RATES_MHZ), "least_window_ps": LEAST_WINDOW_PS,
              "windows_ps": {str(rate): windows[rate] for rate in sorted(windows)},
              "coarse_ps_at": {str(rate): coarse(rate) for rate in sorted(windows)},
              "no_window_mhz": gap, "isolated_ps": {str(rate): window for rate, window in lone.items()},
              "runs": search.runs, "run_bound": bound,
              "tried": [{"rate_mhz": rate, "width_ps": width, "vddl": vddl, "toggles": result}
                        for (rate, width, vddl), result in sorted(search.known.items())]}
    figures = {"fmax_mhz": fmax or 0}
    if fmax:
        figures["fmax_window_low_ns"], figures["fmax_window_high_ns"] = (edge / 1000 for edge in windows[fmax])
    if gap:
        figures["no_window_mhz"] = gap
    if nominal:
        figures["window_100mhz_low_ns"], figures["window_100mhz_high_ns"] = (edge / 1000 for edge in nominal)
    if vddl_windows:
        record["vddl_windows_ps"] = {f"{vddl:.3f}": window for vddl, window in sorted(vddl_windows.items())}
        lowest = least({vddl: window is not None for vddl, window in vddl_windows.items()})
        figures["vddl_min_v"] = lowest
        figures["vddl_min_window_low_ns"], figures["vddl_min_window_high_ns"] = (edge / 1000 for edge in vddl_windows[lowest])
    figures["runs"] = search.runs
    figures["run_bound"] = bound
    record["figures"] = figures
    return figures, record


# Command line

def place(latch, args):
    """The corner, the header lines and the netlists of this run."""
    if latch.kit:
        if args.corner not in KIT_CORNERS:
            raise BenchError(f"give the kit corner with --corner, one of {', '.join(KIT_CORNERS)}")
        process, temp, vdd = KIT_CORNERS[args.corner]
        where = Where(args.corner, process, temp, vdd, vdd)
        return where, header_lines(latch, where), netlist_paths(latch, args.netlists)
    netlists = netlist_paths(latch, args.netlists)
    if args.corner:
        found = sign_off_corner(args.corner)
        where = Where(found.name, found.process, found.temp, found.vddh, found.vddl)
        return where, header_lines(latch, where), netlists

    # Under signoff: its header, and its own extraction of the latch compared with ours
    try:
        where = Where(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]))
        header, theirs = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError):
        raise BenchError("give --corner, or run under signoff, which sets SIGNOFF_CORNER and the rest") from None
    same_subcircuit(netlists[0], theirs, latch.name)
    return where, [f".include {header}"], netlists


def main(argv=None):
    global EDGE_PS
    parser = argparse.ArgumentParser(description="Toggle a latch with Q fed back through one inverter to D")
    parser.add_argument("latch", choices=sorted(LATCHES))
    parser.add_argument("--corner", help="a sign-off corner, or a kit corner for dlhq_1; default: signoff's")
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--runs", help="run folder; default: signoff's, or build/toggle/LATCH/CORNER")
    parser.add_argument("--out", default=str(ROOT / "build" / "toggle"), help="folder for the search record")
    parser.add_argument("--bound", type=int, default=RUN_BOUND)
    parser.add_argument("--edge-ps", type=int, default=EDGE_PS, help="clock ramp from 0 to 100 %%, for studies only")
    args = parser.parse_args(argv)
    latch = LATCHES[args.latch]

    # Widen or sharpen the clock ramps of a study; signoff's runs keep the stated 250 ps
    EDGE_PS = args.edge_ps
    try:
        where, header, netlists = place(latch, args)
        folder = Path(args.runs or os.environ.get("SIGNOFF_DIR") or Path(args.out) / latch.name / where.name) / "runs"
        figures, record = measure(latch, where, simulator(latch, where, header, netlists, folder), args.bound)
    except BenchError as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1

    # Keep the record where the tests and the use-case page read it
    out = Path(args.out) / latch.name
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{where.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    if figures["fmax_mhz"] == max(RATES_MHZ):
        print("toggle: fmax is the top of the list of rates, so the latch may toggle faster")
    elif not figures["fmax_mhz"]:
        print(f"toggle: no window at {min(RATES_MHZ)} MHz, the lowest listed rate, so fmax is printed as 0")
    for name, value in figures.items():
        print(f"{name} = {value:g}")

    # Print the windows above the first gap apart from the figures, because no row reads them
    for rate, (low, high) in ((int(rate), window) for rate, window in record["isolated_ps"].items()):
        print(f"isolated window at {rate} MHz: {low / 1000:g} to {high / 1000:g} ns, "
              f"above the gap at {record['no_window_mhz']} MHz; no row reads it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
