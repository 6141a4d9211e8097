# Toggle window picture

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
from bench import BenchError  # noqa: E402

CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "fast_1p32V_3p60V_m40C")
RECORDS = ROOT / "build" / "toggle" / "wplatch"


def read(folder, name):
    """A corner's record, with the windows keyed by rate."""
    path = Path(folder) / f"{name}.json"
    try:
        record = json.loads(path.read_text())
        windows = {int(rate): window for rate, window in record["windows_ps"].items()}
        rates = [int(rate) for rate in record["rates_mhz"]]
        fmax = record["figures"]["fmax_mhz"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the toggle record {path} can't be read ({error!r}); make toggle writes it") from None
    if (toggle.unbroken(windows, rates) or 0) != fmax:
        raise BenchError(f"the toggle record {path} gives fmax {fmax} MHz, but its windows give {toggle.unbroken(windows, rates) or 0}")
    return record, windows, rates


def draw(axis, name, record, windows, rates):
    fmax = record["figures"]["fmax_mhz"]
    gap = toggle.first_gap(windows, rates)
    lone = toggle.isolated(windows, rates)

    # Shade the unbroken run of windows up to fmax
    run = [rate for rate in sorted(windows) if fmax and rate <= fmax]
    if run:
        axis.fill_between(run, [windows[rate][0] / 1000 for rate in run], [windows[rate][1] / 1000 for rate in run],
                          color="tab:blue", alpha=0.25, linewidth=0)
        for side in (0, 1):
            axis.plot(run, [windows[rate][side] / 1000 for rate in run], "o-", color="tab:blue", markersize=4,
                      label="window edges" if side == 0 else None)
        axis.axvline(fmax, color="tab:blue", linestyle="--", linewidth=0.8)
        axis.annotate(f"fmax {fmax} MHz", (fmax, 0.97), xycoords=("data", "axes fraction"), xytext=(-4, 0),
                      textcoords="offset points", rotation=90, fontsize=8, ha="right", va="top", color="tab:blue")

    # Mark the windows above the first gap, and every rate tried without one
    for rate, (low, high) in lone.items():
        axis.plot([rate, rate], [low / 1000, high / 1000], "s-", color="tab:red", markersize=4,
                  label="isolated window" if rate == min(lone) else None)
    empty = [rate for rate in sorted(windows) if not toggle.wide(windows[rate])]
    axis.plot(empty, [0.1] * len(empty), "x", color="0.3", label="no window")
    if gap:
        axis.annotate(f"first gap {gap} MHz", (gap, 0.13), fontsize=8, ha="center", va="bottom", color="0.3")

    # Show the longest pulse that each period allows
    longest = [(rate, (round(1e6 / rate) - toggle.shortest()) / 1000) for rate in rates]
    axis.plot(*zip(*longest), ":", color="0.6", linewidth=0.8, label="longest pulse of the period")

    axis.set_xscale("log")
    axis.set_xticks(rates)
    axis.set_xticklabels([str(rate) for rate in rates], fontsize=7)
    axis.minorticks_off()
    axis.set_ylim(0, 2.5)
    axis.set_ylabel("pulse width (ns)")
    axis.set_title(f"{name}: fmax {fmax or 'none'} MHz, {record['runs']} runs", fontsize=10)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw wplatch's toggle windows against rate from the bench's records")
    parser.add_argument("--records", default=str(RECORDS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "toggle_wplatch.png"))
    args = parser.parse_args(argv)
    try:
        found = {name: read(args.records, name) for name in CORNERS}
    except BenchError as error:
        print(f"toggle_picture: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(8, 9), sharex=True)
    for axis, name in zip(axes, CORNERS):
        print(f"toggle_picture: drawing {name}", flush=True)
        draw(axis, name, *found[name])
    axes[0].legend(fontsize=8, loc="upper right")
    axes[-1].set_xlabel("clock rate (MHz)")
    figure.suptitle("wplatch toggle windows against rate, extracted, Q fed back through inv_1", fontsize=11)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90, metadata={"Software": "benches/toggle_picture.py (make toggle-picture)"})
    print(f"toggle_picture: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
