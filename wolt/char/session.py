import math
import re
import shutil
import subprocess
from pathlib import Path

from .. import spice
from ..spice import MAX_POINTS, SpiceError

MARK = "@@"
UNDECIDED = -1e30  # a measure's value until it succeeds, far outside any real one
# A crossing that never comes is reported as this pair of lines; ngspice words a garbled measure the
# same way but with another reason, which is an error of the deck and not an undecided point.
OUT_OF_INTERVAL = re.compile(r"^Error: measure\s+\S+\s+\S+ : out of interval$")
MEASURE_FAILED = re.compile(r"^meas(ure)? .* failed!$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|no such command|failed!$")


class Session:
    """One ngspice process in pipe mode, fed one point at a time.

    A search decides each point from the last one's result, so it cannot be written
    as one batch deck. The process is started afresh after MAX_POINTS points, and
    each point ends with `destroy all`, so its memory stays flat.
    """

    def __init__(self, deck: str, folder, name: str, limit: int = MAX_POINTS):
        self.deck, self.folder, self.name, self.limit = deck, spice.prepare(folder), name, limit
        self.process = None
        self.points = self.total = self.starts = 0
        self.log = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _start(self) -> None:
        executable = shutil.which("ngspice")
        if executable is None:
            raise SpiceError("ngspice is not on PATH")
        path = self.folder / f"{self.name}.sp"
        path.write_text(self.deck)
        if self.log is None:
            self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen([executable, "-p", path.name], cwd=self.folder, env=spice.environment(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.points = 0
        self.starts += 1

    def close(self) -> None:
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
            self.process = None
        if self.log is not None:
            self.log.close()
            self.log = None

    def _send(self, lines: list[str], marker: str) -> list[str]:
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice ended before point {self.total} of {self.name}") from None
        found = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                tail = "".join(found[-15:])
                raise SpiceError(f"ngspice ended with {self.process.returncode} in {self.name} "
                                 f"({self.folder}):\n{tail}")
            self.log.write(line)
            if line.strip() == marker:
                return found
            found.append(line)

    def point(self, params: dict, analysis: str, measures, names) -> dict[str, float | None]:
        """Values of names after one analysis; a measure that failed gives None."""
        if self.process is None or self.points >= self.limit:
            self.close_process()
            self._start()
        lines = [f"alterparam {key}={spice._format(value)}" for key, value in params.items()]
        lines += ["reset", analysis]
        lines += [f"let {name} = {UNDECIDED:g}" for name in names]
        lines += list(measures)
        lines += [f'echo "{MARK} {self.total} ' + " ".join(f"{name}=$&{name}" for name in names) + '"',
                  "destroy all"]
        output = self._send(lines, f"{MARK}end{self.total}")
        self.points += 1
        self.total += 1
        return self._parse(output, names)

    def close_process(self) -> None:
        if self.process is not None:
            log = self.log
            self.log = None  # keep the log open across a restart
            self.close()
            self.log = log

    def _parse(self, output: list[str], names) -> dict[str, float | None]:
        values = None
        lines = []
        for line in output:
            text = line.strip()
            if text.startswith("ngspice") and "->" in text:
                text = text.split("->", 1)[1].strip()
            lines.append(text)
        expected = False  # the line before was a crossing out of interval
        for text in lines:
            if OUT_OF_INTERVAL.match(text):
                expected = True
                continue
            if expected and MEASURE_FAILED.match(text):
                expected = False
                continue
            expected = False
            if ERROR.search(text):
                raise SpiceError(f"{self.name} point {self.total - 1}: {text}")
            if text.startswith(f"{MARK} {self.total - 1} "):
                values = {}
                for field in text.split()[2:]:
                    key, _, value = field.partition("=")
                    values[key] = value
        if values is None:
            raise SpiceError(f"{self.name} point {self.total - 1}: no result line")
        found = {}
        for name in names:
            if name not in values:
                raise SpiceError(f"{self.name} point {self.total - 1}: no value of {name}")
            try:
                value = float(values[name])
            except ValueError:
                raise SpiceError(f"{self.name} point {self.total - 1}: {name} = {values[name]!r}") from None
            found[name] = None if value == UNDECIDED or not math.isfinite(value) else value
        return found
