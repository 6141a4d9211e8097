# ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
ERRORS = re.compile(r"\berror\b|fatal|aborted|too small|no such vector|singular matrix|can't find|unknown subckt", re.I)


def run(deck, folder, error=RuntimeError):
    """Run one deck in its own folder with one ngspice thread; return its output, or raise error."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set, so the kit's models can't be found")
    try:
        kit = (Path(root) / SPICEINIT).read_text()
    except OSError as failure:
        raise error(f"the kit's .spiceinit can't be read: {failure}") from None

    # Keep ngspice to one thread: its model threads spin and stall parallel runs
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as failure:
        raise error(f"ngspice can't be run: {failure}") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)

    # Refuse any error line but the results' own
    errors = [line.strip() for line in output.splitlines() if ERRORS.search(line) and not line.startswith("RESULT")]
    if done.returncode or errors:
        raise error(f"ngspice failed in {folder}: " + (errors[0] if errors else f"exit {done.returncode}"))
    return output
