import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

MAX_POINTS = 200  # points per ngspice process, so that its memory stays bounded
MARK = "@@"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SIZE = re.compile(r"(?<=\s)(w|l|ad|as|pd|ps|m)=(\S+)", re.IGNORECASE)
SLOT_NAME = re.compile(r"\{q(\d+)\}")
DEVICES = "mMxX"  # MOSFET and subcircuit lines, which carry the sizes


class SpiceError(Exception):
    """An ngspice run that failed, or output that does not hold the expected results."""


class BenchEnvironmentError(SpiceError):
    """A command bench started without the variables that signoff sets."""


class MeasureError(SpiceError):
    """A run that ended but whose measures failed or fell outside the stimulus, which a longer window may mend."""


def number(text: str) -> float:
    """A SPICE number with an optional scale suffix (0.45u, 2.516e-13, 1meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    scale = SUFFIXES.get("meg" if suffix.startswith("meg") else suffix[:1])
    if scale is None:
        raise SpiceError(f"unknown scale suffix in {text!r}")
    return float(mantissa) * scale


def _format(value: float) -> str:
    return f"{value:.9g}"


# RUN FOLDERS
def prepare(folder) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kit.spiceinit()
    if not source.is_file():
        raise SpiceError(f"missing the kit's ngspice start-up file {source}")
    (folder / ".spiceinit").write_text(source.read_text().rstrip("\n") + "\nset num_threads=1\n")
    return folder


def environment() -> dict:
    # PDK must name the kit because the .spiceinit builds its model path from
    # it, and this machine's default PDK is another kit.
    env = dict(os.environ)
    env.update(PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    return env


def run(deck: str, folder, name: str = "deck") -> str:
    """Run one deck in batch mode in its own folder and return its log."""
    folder = prepare(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        result = subprocess.run([executable, "-b", path.name], cwd=folder, env=environment(),
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}:\n{tail}")
    return text


# RESULTS
def parse(text: str, count: int, names, source: str = "ngspice output") -> list[dict]:
    """Values of `names` for points 0 to count-1, from the deck's '@@ point name=value' lines."""
    points = {}
    for line in text.splitlines():
        if not line.startswith(MARK + " "):
            continue
        fields = line.split()[1:]
        if not fields or not fields[0].isdigit():
            raise SpiceError(f"{source}: unparsed result line {line!r}")
        index = int(fields[0])
        values = {}
        for field in fields[1:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise SpiceError(f"{source}: unparsed field {field!r} in {line!r}")
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"{source}: point {index} has no number for {key} ({value!r}), "
                                   f"so its measure failed") from None
            if not math.isfinite(values[key]):
                raise SpiceError(f"{source}: point {index} gives {key} = {value}")
        if index in points:
            raise SpiceError(f"{source}: point {index} is reported twice")
        points[index] = values
    results = []
    for index in range(count):
        if index not in points:
            raise SpiceError(f"{source}: no result for point {index} of {count}")
        missing = [name for name in names if name not in points[index]]
        if missing:
            raise SpiceError(f"{source}: point {index} lacks {', '.join(missing)}")
        results.append({name: points[index][name] for name in names})
    return results


# BATCHED DECKS
@dataclass(frozen=True)
class Bench:
    netlist: str  # circuit lines without models, temperature or control
    analysis: str  # e.g. "tran 5p 2n"
    measures: tuple[str, ...]  # control lines, each defining one of the names
    names: tuple[str, ...]  # vectors reported for each point
    variables: tuple[str, ...] = ()  # control variables reported, which outlive a reset

    @property
    def reported(self) -> tuple[str, ...]:
        return self.names + self.variables


def parameterise(netlists) -> tuple[str, list[list[float]]]:
    """One netlist whose device sizes that differ between the given netlists are parameters p0, p1, ...

    Only w, l, ad, as, pd, ps and m of device and instance lines are taken, so the netlists
    must otherwise be the same, finger counts included.
    """
    skeletons, table = [], []
    for text in netlists:
        found = []

        def slot(match):
            found.append(number(match.group(2)))
            return f"{match.group(1)}={{q{len(found) - 1}}}"

        lines = [SIZE.sub(slot, line) if line[:1] in DEVICES else line for line in text.splitlines()]
        skeletons.append("\n".join(lines))
        table.append(found)
    if any(skeleton != skeletons[0] for skeleton in skeletons):
        raise SpiceError("netlists of one batch differ in more than device sizes")

    columns = list(zip(*table))
    varying = [index for index, column in enumerate(columns) if len(set(column)) > 1]
    names = {index: f"p{position}" for position, index in enumerate(varying)}

    def fill(match):
        index = int(match.group(1))
        return f"{{{names[index]}}}" if index in names else _format(columns[index][0])

    skeleton = SLOT_NAME.sub(fill, skeletons[0])
    return skeleton, [[row[index] for index in varying] for row in table]


def deck(benches, process: str, temp: float, title: str = "wolt batch", probe: str = "",
         header: str | None = None) -> str:
    """One ngspice deck that runs every bench in turn, changing only device sizes between them.

    probe is a control line run after every point, such as a memory reading. header is a
    file of model and temperature lines to include in place of the deck's own.
    """
    benches = list(benches)
    if not benches:
        raise SpiceError("a batch needs at least one bench")
    if len(benches) > MAX_POINTS:
        raise SpiceError(f"{len(benches)} points in one process, more than {MAX_POINTS}")
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    first = benches[0]
    if any((b.analysis, b.measures, b.reported) != (first.analysis, first.measures, first.reported) for b in benches):
        raise SpiceError("benches of one batch differ in analysis or measures")
    skeleton, values = parameterise(b.netlist for b in benches)

    if header is None:
        lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}", f".temp {_format(temp)}"]
    else:
        lines = [f"* {title}", f".include {header}"]
    lines += [f".param p{index}={_format(value)}" for index, value in enumerate(values[0])]
    lines += [skeleton, "", ".control"]
    report = " ".join([f"{name}=$&{name}" for name in first.names] + [f"{name}=${name}" for name in first.variables])
    for index, row in enumerate(values):
        lines += [f"alterparam p{position}={_format(value)}" for position, value in enumerate(row)]
        if row:
            lines.append("reset")
        lines.append(first.analysis)
        lines += list(first.measures)
        lines += [f'echo "{MARK} {index} {report}"', "destroy all"] + ([probe] if probe else [])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(benches, process: str, temp: float, folder, name: str = "batch", header: str | None = None) -> list[dict]:
    """Results of every bench, in order, from as few ngspice processes as the batch rules allow."""
    benches = list(benches)
    groups: dict[str, list[int]] = {}
    for index, bench in enumerate(benches):
        skeleton = SIZE.sub(lambda match: match.group(1) + "=", bench.netlist)
        groups.setdefault(skeleton + bench.analysis + "\n".join(bench.measures), []).append(index)

    results: list[dict | None] = [None] * len(benches)
    part = 0
    for members in groups.values():
        for start in range(0, len(members), MAX_POINTS):
            chunk = members[start:start + MAX_POINTS]
            label = f"{name}_{part}"
            text = run(deck([benches[i] for i in chunk], process, temp, title=label, header=header), folder, label)
            parsed = parse(text, len(chunk), benches[chunk[0]].reported, source=str(Path(folder) / f"{label}.log"))
            for index, values in zip(chunk, parsed):
                results[index] = values
            part += 1
    return results


# SIGNOFF COMMAND BENCHES
SIGNOFF_NEEDED = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
                  "SIGNOFF_CORNER")


@dataclass(frozen=True)
class SignoffRun:
    """What signoff gives a command bench: the extracted netlist, its model header, a run folder and the corner."""

    netlist: Path
    header: str
    folder: Path
    corner: kit.Corner

    def simulate(self, bench: "Bench", name: str) -> dict:
        return simulate([bench], self.corner.process, self.corner.temp, self.folder, name, header=self.header)[0]


def signoff_run(environ=None) -> SignoffRun:
    environ = os.environ if environ is None else environ
    missing = [name for name in SIGNOFF_NEEDED if not environ.get(name)]
    if missing:
        raise BenchEnvironmentError(f"{', '.join(missing)} not set; signoff runs this bench")
    corner = kit.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                        float(environ["SIGNOFF_TEMP"]))
    return SignoffRun(Path(environ["SIGNOFF_NETLIST"]), environ["SIGNOFF_HEADER"],
                      Path(environ["SIGNOFF_DIR"]) / "ngspice", corner)
