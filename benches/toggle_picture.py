# Toggle picture for the use-case page

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import toggle  # noqa: E402
from bench import EXTRACTED, BenchError, corner, waves  # noqa: E402
from urlac import ngspice  # noqa: E402

PROBES = ("v(clk)", "v(d)", "v(xl.s)", "v(xl.sb)", "v(q)")
NAMES = {"v(clk)": "CLK", "v(d)": "D", "v(xl.s)": "S", "v(xl.sb)": "SB", "v(q)": "Q"}
CYCLES = 4


def run(where, rate, width, folder):
    latch = toggle.LATCHES["wplatch"]
    clock = toggle.Clock(rate, width, where.vddl, CYCLES)
    text = toggle.deck(latch, where, clock, toggle.header_lines(latch, where), toggle.netlist_paths(latch, EXTRACTED), PROBES)
    ngspice.run(text, folder, BenchError)
    return clock, waves(Path(folder) / "q.txt", list(PROBES))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw wplatch's nodes at fmax and at the next faster rate")
    parser.add_argument("--corner", default="slow_1p08V_3p00V_125C")
    parser.add_argument("--record", help="the bench's record; default build/toggle/wplatch/CORNER.json")
    parser.add_argument("--out", default=str(ROOT / "doc" / "toggle_wplatch.png"))
    args = parser.parse_args(argv)
    found = corner(args.corner)
    where = toggle.Where(found.name, found.process, found.temp, found.vddh, found.vddl)
    record = json.loads(Path(args.record or ROOT / "build" / "toggle" / "wplatch" / f"{args.corner}.json").read_text())

    # Take the centre of the window at fmax, and the same pulse one listed rate faster
    fmax = record["figures"]["fmax_mhz"]
    low, high = record["windows_ps"][str(fmax)]
    width = int(round((low + high) / 20)) * 10
    faster = toggle.RATES_MHZ[toggle.RATES_MHZ.index(fmax) + 1]

    figure, axes = plt.subplots(2, 1, figsize=(9, 6.5), sharey=True)
    for axis, rate in zip(axes, (fmax, faster)):
        print(f"toggle_picture: {args.corner}, {rate} MHz, {width} ps", flush=True)
        clock, data = run(where, rate, width, ROOT / "build" / "toggle" / "picture" / f"{rate}")
        counted = toggle.judged(data["time"], data["v(q)"], where.vddh, clock)
        time = data["time"] * 1e9
        for probe in PROBES:
            axis.plot(time, data[probe], label=NAMES[probe], linewidth=1.4 if probe == "v(q)" else 1.0)
        for edge in clock.rising()[1:]:
            axis.axvline(edge * 1e9, color="0.75", linewidth=0.6, zorder=0)
        for fraction in (0.1, 0.9):
            axis.axhline(fraction * where.vddh, color="0.6", linestyle=":", linewidth=0.6)
        verdict = "every cycle after the first counts" if toggle.toggled(counted) else \
            f"{sum(counted[1:])} of {CYCLES - 1} cycles after the first count"
        axis.set_title(f"{rate} MHz, {width} ps pulse: {verdict}", fontsize=10)
        axis.set_ylabel("V")
        axis.set_xlim(0, time[-1])
    axes[0].legend(ncol=5, fontsize=8, loc="upper right")
    axes[-1].set_xlabel("ns")
    figure.suptitle(f"wplatch with Q fed back through inv_1, extracted, {args.corner}", fontsize=11)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90, metadata={"Software": "benches/toggle_picture.py (make toggle-picture)"})
    print(f"toggle_picture: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
