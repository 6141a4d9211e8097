# ngspice runs of the characterisation

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from urlac.characterise import CharacteriseError

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
ERRORS = re.compile(r"\berror\b|fatal|aborted|too small|no such vector|singular matrix|can't find|unknown subckt", re.I)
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
    """Run one job's deck in its own folder with one ngspice thread."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's models can't be found")
    try:
        kit = (Path(root) / SPICEINIT).read_text()
    except OSError as error:
        raise CharacteriseError(f"the kit's .spiceinit can't be read: {error}") from None

    # Keep ngspice to one thread: its model threads spin and stall parallel runs
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(job.deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise CharacteriseError(f"ngspice can't be run: {error}") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)

    # Refuse any error, then read the results
    where = f"{job.name} at {job.corner.name} ({folder / 'ngspice.log'})"
    errors = [line.strip() for line in output.splitlines() if ERRORS.search(line) and not line.startswith("RESULT")]
    if done.returncode or errors:
        raise CharacteriseError(f"ngspice failed in {where}: " + (errors[0] if errors else f"exit {done.returncode}"))
    values = parse(output, where)
    count = sum(1 for line in output.splitlines() if line.strip() == "TRAN")
    if count > job.transients:
        raise CharacteriseError(f"{where} ran {count} transients, more than the {job.transients} planned")
    return Outcome(job, values, count, folder)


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
