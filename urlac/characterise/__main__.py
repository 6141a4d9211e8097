# Characterise the library at every corner

import argparse
import sys
import time
from pathlib import Path

from urlac.characterise import CharacteriseError, decks, grids, liberty, run, tables

BUDGET = 2500


def budget(most):
    """Refuse grids that could run more transients than the library's bound."""
    if most > BUDGET:
        raise CharacteriseError(f"the grids plan up to {most} transients, more than the {BUDGET} allowed")
    return most


def write(grid, values, out):
    """One Liberty file a corner from {corner name: {job name: results}}."""
    for corner in grid["corners"]:
        if not values.get(corner.name):
            raise CharacteriseError(f"corner {corner.name} has no results, so its Liberty file can't be written")
    slowest = tables.Results(next(corner for corner in grid["corners"] if corner.name == grid["max_transition_corner"]),
                             values[grid["max_transition_corner"]])
    limits = tables.max_capacitances(slowest, grid)
    written = []
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in grid["corners"]:
        cells = tables.cells(tables.Results(corner, values[corner.name]), grid, limits)
        path = out / f"urlac_{corner.name}.lib"
        path.write_text(liberty.text(corner, grid, cells))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise inv_1, tiehl and wplatch at every corner and write Liberty")
    parser.add_argument("--out", required=True, help="folder for urlac_CORNER.lib")
    parser.add_argument("--runs", required=True, help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--grids", default=str(grids.GRIDS))
    parser.add_argument("--limits", default=str(grids.LIMITS))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        grid = grids.load(args.grids, args.limits)
        jobs = decks.plan(grid)
        most = decks.transients(jobs)
        print(f"characterise: {len(jobs)} ngspice runs on {args.jobs} workers, at most {most} transients")
        budget(most)

        # Run every job, then gather its results by corner
        outcomes = run.run_all(jobs, args.runs, args.jobs)
        values = {}
        for outcome in outcomes:
            values.setdefault(outcome.job.corner.name, {})[outcome.job.name] = outcome.values
        count = sum(outcome.transients for outcome in outcomes)
        print(f"characterise: {count} transients run in {time.time() - start:.0f} s")
        for path in write(grid, values, args.out):
            print(f"characterise: wrote {path}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
