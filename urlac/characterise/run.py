# ngspice runs of the characterisation

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from urlac import ngspice
from urlac.characterise import CharacteriseError, decks, search
from urlac.characterise.session import Session

RESULT = re.compile(r"^RESULT ((?:\S+ )+)=(.*)$")


@dataclass
class Outcome:
    job: object
    values: dict
    transients: int
    folder: Path


def parse(text, where):
    """{(quantity, name...): value} from RESULT lines; a line without a number is a failed measure."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        found = RESULT.match(line.strip() + (" " if line.strip().endswith("=") else ""))
        if not found:
            raise CharacteriseError(f"{where}: can't read the line {line.strip()!r}")
        key, value = tuple(found[1].split()), found[2].strip()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise CharacteriseError(f"{where}: measure {' '.join(key)} failed ({value or 'no value'})")
        values[key] = number
    if not values:
        raise CharacteriseError(f"{where}: ngspice printed no result")
    return values


def run(job, folder):
    """Run one job's deck in its own folder, and read its results."""
    if job.kind == "searches":
        return constraints(job, folder)
    if job.kind == "search":
        return searched(job, folder)
    output = ngspice.run(job.deck, folder, CharacteriseError)
    where = f"{job.name} at {job.corner.name} ({Path(folder) / 'ngspice.log'})"
    values = parse(output, where)
    count = sum(1 for line in output.splitlines() if line.strip() == "TRAN")
    if count > job.transients:
        raise CharacteriseError(f"{where} ran {count} transients, more than the {job.transients} planned")
    return Outcome(job, values, count, Path(folder))


def constraints(job, folder):
    """Run a latch's table-pair searches one after another, each taking what the ones before it left of the job's count."""
    values, count = {}, 0
    for pair in job.meta["pairs"]:
        outcome = searched(pair, Path(folder) / pair.meta["kind"], job.transients - count, job)
        values.update(outcome.values)
        count += outcome.transients
    return Outcome(job, values, count, Path(folder))


def searched(job, folder, limit=None, whole=None):
    """Search every point of a table pair in one ngspice session, both edges in each analysis.

    limit is the most analyses it may run, by default its own plan; whole is the job whose count it shares."""
    given, slews = job.meta["search"], job.meta["slews"]
    limit = job.transients if limit is None else limit
    reach = given["reach"][job.meta["kind"]]
    where = f"{job.name} at {job.corner.name} ({Path(folder) / 'ngspice.log'})"
    found = {way: [[None] * len(slews) for _ in slews] for way in ("rise", "fall")}
    values = {}
    with Session(job.deck, folder) as session:
        session.send("save v(q) v(d) v(clk)")
        for point in job.meta["points"]:
            # Start both edges' searches from their own neighbours
            searches = {}
            for way in ("rise", "fall"):
                trials = search.least(search.bracket(point["point"], found[way], (slews, slews), given, job.meta["kind"]), given["widen"], point["floor"])
                searches[way] = {"trials": trials, "trial": next(trials), "result": None, "reported": {}}

            # Run both trials in one analysis until both searches end
            while any(entry["result"] is None for entry in searches.values()):
                if session.transients >= limit:
                    planned = f"the {limit} analyses left of the {whole.transients} planned for {whole.name}" if whole \
                        else f"the {limit} analyses planned"
                    raise CharacteriseError(f"{where} needs more than {planned}, at point {point['key']}")
                trial = {way: entry["trial"] if entry["result"] is None else entry["result"] for way, entry in searches.items()}
                for way, value in trial.items():
                    if not reach[0] <= value <= reach[1]:
                        raise CharacteriseError(f"{where}: the {way} search at point {point['key']} asks for {value:.4g} ns, "
                                                f"outside the deck's reach of {reach[0]:g} to {reach[1]:g} ns")
                output = session.send("\n".join([f"alterparam rslew={point['related']}", f"alterparam cslew={point['constrained']}",
                                                 f"alterparam xr={trial['rise']:.6g}", f"alterparam xf={trial['fall']:.6g}",
                                                 decks.analysis(job, point, trial)]))
                measured = {key[0]: value for key, value in parse(output, where).items()}
                if missing := [name for name in job.meta["results"] if name not in measured]:
                    raise CharacteriseError(f"{where}: the analysis at point {point['key']} gave no {missing[0]}")
                for way, (passed, reported) in decks.judge(job, measured).items():
                    entry = searches[way]
                    if entry["result"] is not None:
                        continue
                    entry["reported"][trial[way]] = trial[way] if reported is None else reported
                    try:
                        entry["trial"] = entry["trials"].send(passed)
                    except StopIteration as stop:
                        entry["result"] = stop.value
                    except CharacteriseError as error:
                        raise CharacteriseError(f"{where}: the {way} search at point {point['key']}: {error}") from None

            # Keep each edge's least passing trial, and report it as measured
            i, j = point["point"]
            for way, entry in searches.items():
                found[way][i][j] = entry["result"]
                values[(job.meta["kind"], way, point["key"])] = entry["reported"][entry["result"]]
        count = session.transients
    return Outcome(job, values, count, Path(folder))


def run_all(jobs, runs, workers):
    """Run the jobs on that many workers, in their fixed order; stop at the first failure."""
    runs = Path(runs)

    def one(job):
        return run(job, runs / job.corner.name / job.name)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
    return outcomes
