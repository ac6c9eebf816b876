"""One ngspice process kept open for many analyses"""

import os
import re
import select
import subprocess
import time
from pathlib import Path

from heila import sim

# A failed dynamic or true gmin stepping is followed by the next method, and only a failed
# source stepping leaves the operating point to a transient, so that is the failure
FAILURE = re.compile(r"^\s*(Error|error)\b|fatal|source stepping failed"
                     r"|Transient op started|timestep too small|simulation\(s\) aborted"
                     r"|doAnalyses: ", re.M | re.I)


class Session:
    """ngspice in pipe mode: commands go in on stdin, every answer is read back to a marker."""

    def __init__(self, folder, timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.count = 0
        sim.write_spiceinit(self.folder)
        self.log = open(self.folder / "session.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as exc:
            raise sim.SimulationError("ngspice is not installed") from exc
        self.buffer = ""
        self.send(["set noaskquit"])

    def send(self, commands, timeout=None):
        """Run commands and return what ngspice printed; any failure message raises."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.log.write(f"### {self.count}\n{text}")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise sim.SimulationError(f"ngspice ended: {self._tail()}") from exc
        answer = self._read_to(marker, timeout or self.timeout)
        self.log.write(answer)
        self.log.flush()
        failure = FAILURE.search(answer)
        if failure:
            line = answer[failure.start():].splitlines()[0].strip()
            raise sim.SimulationError(f"ngspice: {line} (session {self.folder}, command {self.count})")
        return answer

    def _read_to(self, marker, timeout):
        deadline = time.monotonic() + timeout
        stream = self.process.stdout
        fd = stream.fileno()
        pattern = re.compile(rf"^{marker}\s*$", re.M)
        while not pattern.search(self.buffer):
            left = deadline - time.monotonic()
            if left <= 0:
                self.close(kill=True)
                raise sim.SimulationError(f"ngspice gave no answer in {timeout} s "
                                          f"(session {self.folder}, command {self.count})")
            ready, _, _ = select.select([fd], [], [], min(left, 1.0))
            if not ready:
                continue
            chunk = os.read(fd, 65536).decode(errors="replace")
            if not chunk:
                self.buffer += "\n"
                raise sim.SimulationError(f"ngspice ended: {self._tail()}")
            self.buffer += chunk
        found = pattern.search(self.buffer)
        answer, self.buffer = self.buffer[:found.start()], self.buffer[found.end():]
        return answer

    def _tail(self):
        return " | ".join(self.buffer.strip().splitlines()[-3:])

    def values(self, names, commands):
        """Run commands that echo 'name = number' lines and return those numbers."""
        found = sim.figures(self.send(commands))
        missing = [name for name in names if name not in found]
        if missing:
            raise sim.SimulationError(f"ngspice gave no {', '.join(missing)} "
                                      f"(session {self.folder}, command {self.count})")
        return {name: found[name] for name in names}

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                    self.process.wait(timeout=20)
                except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                    self.process.kill()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
