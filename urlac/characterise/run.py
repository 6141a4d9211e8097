# ngspice runs of the characterisation

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from urlac import ngspice
from urlac.characterise import CharacteriseError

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
    output = ngspice.run(job.deck, folder, CharacteriseError)
    where = f"{job.name} at {job.corner.name} ({Path(folder) / 'ngspice.log'})"
    values = parse(output, where)
    count = sum(1 for line in output.splitlines() if line.strip() == "TRAN")
    if count > job.transients:
        raise CharacteriseError(f"{where} ran {count} transients, more than the {job.transients} planned")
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
