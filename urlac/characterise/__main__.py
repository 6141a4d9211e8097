# Characterise the library at every corner

import argparse
import sys
import time
from pathlib import Path

from urlac.characterise import CharacteriseError, bound, decks, grids, liberty, run, tables

BUDGET = 2500


def budget(most):
    """Refuse grids that could run more transients than the library's bound."""
    if most > BUDGET:
        raise CharacteriseError(f"the grids plan up to {most} transients, more than the {BUDGET} allowed")
    return most


def planned(grid, bounds):
    """The most transients of the library: the drawn cells' jobs, the cells not drawn yet, and the D-pin bound's search."""
    return decks.transients(decks.plan(grid, bounds)) + decks.estimate(grid) + bound.planned(grid)


def write(grid, values, out, bounds):
    """One Liberty file a corner from {corner name: {job name: results}}, with each driver's D-pin bound."""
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
        cells = tables.cells(tables.Results(corner, values[corner.name]), grid, limits, bounds)
        path = out / f"urlac_{corner.name}.lib"
        path.write_text(liberty.text(corner, grid, cells))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the drawn cells at every corner and write Liberty")
    parser.add_argument("--out", required=True, help="folder for urlac_CORNER.lib")
    parser.add_argument("--runs", required=True, help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--grids", default=str(grids.GRIDS))
    parser.add_argument("--limits", default=str(grids.LIMITS))
    parser.add_argument("--bound", default=str(bound.RECORD), help="the committed D-pin bound of each driver")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        grid = grids.load(args.grids, args.limits)
        bounds = bound.read(args.bound, grid["d_bound"]["drivers"])
        jobs = decks.plan(grid, bounds)
        most = decks.transients(jobs)
        searched = bound.planned(grid)
        later = decks.estimate(grid)
        print(f"characterise: {len(jobs)} ngspice runs on {args.jobs} workers, at most {most} transients, "
              f"at most {searched} in the D-pin bound's search and {later} planned for {', '.join(grid['planned'])}")
        budget(most + searched + later)

        # Run every job, then gather its results by corner
        outcomes = run.run_all(jobs, args.runs, args.jobs)
        values = {}
        for outcome in outcomes:
            values.setdefault(outcome.job.corner.name, {})[outcome.job.name] = outcome.values
        count = sum(outcome.transients for outcome in outcomes)
        print(f"characterise: {count} transients run in {time.time() - start:.0f} s")
        for path in write(grid, values, args.out, bounds):
            print(f"characterise: wrote {path}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
