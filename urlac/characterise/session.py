# Interactive ngspice session

import os
import pty
import select
import shutil
import subprocess
import termios
import time
from pathlib import Path

from urlac import ngspice
from urlac.characterise import CharacteriseError

# The longest wait for one batch of commands; a transient of the constraint decks takes seconds
PATIENCE = 900


class Session:
    """One ngspice process with one thread, loaded with a deck and fed commands one batch at a time.

    ngspice buffers its output on a pipe, so it writes to a pseudo-terminal, and each batch
    ends with an echo of a counter that only the echo's output holds, not the command line.
    """

    def __init__(self, deck, folder, patience=PATIENCE):
        self.folder = Path(folder)
        self.patience = patience
        self.transients = 0
        self.batches = 0
        self.pending = b""
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CharacteriseError("PDK_ROOT is not set, so the kit's models can't be found")
        try:
            kit = (Path(root) / ngspice.SPICEINIT).read_text()
        except OSError as failure:
            raise CharacteriseError(f"the kit's .spiceinit can't be read: {failure}") from None

        # Keep ngspice to one thread, as every other run
        (self.folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
        (self.folder / "deck.cir").write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        leader, follower = pty.openpty()
        attributes = termios.tcgetattr(follower)
        attributes[3] &= ~termios.ECHO
        termios.tcsetattr(follower, termios.TCSANOW, attributes)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=follower, stderr=follower, text=True, env=environment)
        except OSError as failure:
            os.close(leader)
            os.close(follower)
            self.log.close()
            raise CharacteriseError(f"ngspice can't be run: {failure}") from None
        os.close(follower)
        self.leader = leader
        self.send("")

    def send(self, commands):
        """Run a batch of commands and return what ngspice printed; refuse an error line."""
        self.batches += 1
        self.transients += sum(1 for line in commands.splitlines() if line.split()[:1] == ["tran"])
        mark = f"MARK {self.batches}"
        try:
            self.process.stdin.write(f"{commands}\nlet mark = {self.batches}\necho MARK $&mark\n")
            self.process.stdin.flush()
        except OSError:
            raise CharacteriseError(f"ngspice stopped in {self.folder}") from None
        output = self.read_until(mark)
        self.log.write(output)
        self.log.flush()
        errors = [line.strip() for line in output.splitlines() if ngspice.ERRORS.search(line) and "RESULT" not in line]
        if errors:
            raise CharacteriseError(f"ngspice failed in {self.folder}: {errors[0]}")
        return output

    def read_until(self, mark):
        """Output up to the line that holds mark alone."""
        token = f"\n{mark}\r".encode()
        end = time.monotonic() + self.patience
        while token not in self.pending:
            left = end - time.monotonic()
            ready, _, _ = select.select([self.leader], [], [], max(0.0, left))
            if not ready:
                raise CharacteriseError(f"ngspice gave no answer in {self.patience} s in {self.folder}")
            try:
                chunk = os.read(self.leader, 65536)
            except OSError:
                chunk = b""
            if not chunk:
                self.log.write(self.pending.decode(errors="replace"))
                raise CharacteriseError(f"ngspice stopped in {self.folder} (exit {self.process.poll()})")
            self.pending += chunk
        at = self.pending.index(token) + len(token)
        output, self.pending = self.pending[:at], self.pending[at:]
        return output.decode(errors="replace").replace("\r", "")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        os.close(self.leader)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
