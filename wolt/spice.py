import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .library import Cell

MAX_POINTS = 200  # points per ngspice process, so that its memory stays bounded
MARK = "@@"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Balance bench timing in units of the corner's FO4 delay. The side inputs
# change at the start of a slot and settle before the pin's edges. A delay
# longer than half the spacing of the edges is refused, because the output
# may not have settled before the next edge.
SLOT = 30
RISE_AT = 6
FALL_AT = 18
SETTLE = 3
LONGEST = (FALL_AT - RISE_AT) / 2

# Tight truncation-error control lets the time step grow between edges. With a
# largest step of a quarter unit, delay ratios stay within about 0.2 % of a run
# at 1/60 of a unit.
OPTIONS = ".options reltol=1e-4 trtol=1"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SIZE = re.compile(r"(?<=\s)(w|l|ad|as|pd|ps|m)=(\S+)", re.IGNORECASE)
SLOT_NAME = re.compile(r"\{q(\d+)\}")
DEVICES = "mMxX"  # MOSFET and subcircuit lines, which carry the sizes


class SpiceError(Exception):
    """An ngspice run that failed, or output that does not hold the expected results."""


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
                raise SpiceError(f"{source}: point {index} has no number for {key} ({value!r}), "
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
    names: tuple[str, ...]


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


def deck(benches, process: str, temp: float, title: str = "wolt batch", probe: str = "") -> str:
    """One ngspice deck that runs every bench in turn, changing only device sizes between them.

    probe is a control line run after every point, such as a memory reading.
    """
    benches = list(benches)
    if not benches:
        raise SpiceError("a batch needs at least one bench")
    if len(benches) > MAX_POINTS:
        raise SpiceError(f"{len(benches)} points in one process, more than {MAX_POINTS}")
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    first = benches[0]
    if any((b.analysis, b.measures, b.names) != (first.analysis, first.measures, first.names) for b in benches):
        raise SpiceError("benches of one batch differ in analysis or measures")
    skeleton, values = parameterise(b.netlist for b in benches)

    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}", f".temp {_format(temp)}"]
    lines += [f".param p{index}={_format(value)}" for index, value in enumerate(values[0])]
    lines += [skeleton, "", ".control"]
    report = " ".join(f"{name}=$&{name}" for name in first.names)
    for index, row in enumerate(values):
        lines += [f"alterparam p{position}={_format(value)}" for position, value in enumerate(row)]
        if row:
            lines.append("reset")
        lines.append(first.analysis)
        lines += list(first.measures)
        lines += [f'echo "{MARK} {index} {report}"', "destroy all"] + ([probe] if probe else [])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(benches, process: str, temp: float, folder, name: str = "batch") -> list[dict]:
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
            text = run(deck([benches[i] for i in chunk], process, temp, title=label), folder, label)
            parsed = parse(text, len(chunk), benches[chunk[0]].names, source=str(Path(folder) / f"{label}.log"))
            for index, values in zip(chunk, parsed):
                results[index] = values
            part += 1
    return results


# CELL LOGIC
def evaluate(cell: Cell, levels: dict) -> int:
    if len(cell.outputs) != 1:
        raise SpiceError(f"{cell.name} has {len(cell.outputs)} outputs; the balance bench takes one")
    expression = cell.function[cell.outputs[0]]
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, {pin: bool(levels[pin]) for pin in cell.inputs})))


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple  # (pin, level) pairs of the other inputs
    inverting: bool  # the output falls when the pin rises

    @property
    def state(self) -> str:
        return "".join(str(level) for _, level in self.side)


def arcs(cell: Cell) -> list[Arc]:
    """Every input-to-output arc in every side state that sensitises it."""
    found = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for code in range(2 ** len(others)):
            side = tuple((p, (code >> (len(others) - 1 - k)) & 1) for k, p in enumerate(others))
            low = evaluate(cell, dict(side, **{pin: 0}))
            high = evaluate(cell, dict(side, **{pin: 1}))
            if low != high:
                found.append(Arc(pin, side, inverting=high < low))
    return found


# NETLIST HELPERS
def subckt_ports(text: str) -> tuple[str, list[str]]:
    """Name and ports of the first subcircuit in a netlist."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[1], [field for field in fields[2:] if "=" not in field]
    raise SpiceError("no .subckt line in the netlist")


def gate_widths(text: str) -> dict:
    """Gate width in um on each net of a subcircuit of four-terminal M or X devices.

    Each device counts w times m, and times l over the minimum length, so that a
    longer device counts by its gate area.
    """
    widths: dict[str, float] = {}
    for line in text.splitlines():
        if line[:1] not in DEVICES:
            continue
        fields = line.split()
        sizes = {key.lower(): number(value) for key, value in SIZE.findall(line)}
        if "w" not in sizes:
            raise SpiceError(f"device without a width: {line!r}")
        gate = fields[2]
        length = sizes["l"] * 1e6 / kit.L_GATE if "l" in sizes else 1.0
        widths[gate] = widths.get(gate, 0.0) + sizes["w"] * 1e6 * sizes.get("m", 1.0) * length
    return widths


def scaled(text: str, factor: float, name: str) -> str:
    """The subcircuit renamed, with every device's multiplier scaled by factor."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif line[:1] in DEVICES:
            match = re.search(r"(?<=\s)m=(\S+)", line, re.IGNORECASE)
            if match:
                line = line[:match.start()] + f"m={_format(number(match.group(1)) * factor)}" + line[match.end():]
            else:
                line += f" m={_format(factor)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# BALANCE BENCH
@dataclass(frozen=True)
class Balance:
    bench: Bench
    arcs: tuple  # (Arc, name of tpLH, name of tpHL)
    unit: float

    def skews(self, values: dict) -> list[tuple[Arc, float, float, float]]:
        """(arc, tpLH, tpHL, skew) of every arc and side state."""
        rows = []
        for arc, rise, fall in self.arcs:
            tplh, tphl = values[rise], values[fall]
            if tplh <= 0 or tphl <= 0:
                raise SpiceError(f"non-positive delay on {arc.pin} in state {arc.state}: "
                                 f"tpLH {tplh:.4g}, tpHL {tphl:.4g}")
            if max(tplh, tphl) > LONGEST * self.unit:
                raise SpiceError(f"delay on {arc.pin} in state {arc.state} is {max(tplh, tphl) / self.unit:.1f} "
                                 f"units, longer than the bench allows ({LONGEST:g}); use a longer unit")
            rows.append((arc, tplh, tphl, max(tplh, tphl) / min(tplh, tphl)))
        return rows

    def skew(self, values: dict) -> float:
        return max(row[3] for row in self.skews(values))


def _check_ports(name: str, ports, expected) -> None:
    have, want = {port.upper() for port in ports}, {port.upper() for port in expected}
    if have != want:
        raise SpiceError(f"{name} has ports {' '.join(ports)}, not {' '.join(expected)}")


def _connect(ports, **nets) -> str:
    """Nets in the order of a subcircuit's ports, by port name, with the supplies added."""
    table = {"VDD": "vdd", "VSS": "0"}
    table.update({port.upper(): net for port, net in nets.items()})
    return " ".join(table[port.upper()] for port in ports)


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{_format(t)} {_format(v)}" for t, v in points) + ")"


def balance_bench(cell: Cell, dut: str, inverter: str, vdd: float, unit: float,
                  effort: float = 4.0, max_step: float = 0.25) -> Balance:
    """Every arc of a cell, each input pin on its own copy of the cell.

    The pin is driven through two copies of the inverter scaled for an electrical
    effort of `effort` each, and the output is loaded by the inverter scaled to
    `effort` times the pin's gate width. The cell and the inverter are subcircuits
    whose ports carry the library's pin names (Y, A, VDD and VSS for the inverter)
    in any order, so that an extracted netlist can stand in for the schematic. `unit` is the corner's
    FO4 delay in seconds and sets the stimulus, and max_step is the largest time
    step in units.
    """
    dut_name, dut_ports = subckt_ports(dut)
    _, inverter_ports = subckt_ports(inverter)
    _check_ports(dut_name, dut_ports, cell.ports)
    _check_ports("the bench inverter", inverter_ports, ("Y", "A", "VDD", "VSS"))
    pins = {net.upper(): width for net, width in gate_widths(dut).items()}
    inverter_width = sum(gate_widths(inverter).values())
    all_arcs = arcs(cell)
    slots = max(sum(1 for arc in all_arcs if arc.pin == pin) for pin in cell.inputs)
    half = _format(vdd / 2)

    lines = [OPTIONS, dut.strip(), ""]
    for pin in cell.inputs:
        if pin.upper() not in pins:
            raise SpiceError(f"{dut_name} has no gate on pin {pin}")
        ratio = pins[pin.upper()] / inverter_width
        for role, factor in (("first", ratio / effort ** 2), ("second", ratio / effort), ("load", ratio * effort)):
            lines.append(scaled(inverter, factor, f"bench_{role}_{pin.lower()}").strip())
    lines += ["", f"vsupply vdd 0 {_format(vdd)}"]

    measures, named, measured = [], [], []
    for pin in cell.inputs:
        tag = pin.lower()
        states = [arc for arc in all_arcs if arc.pin == pin]
        drive = [(0.0, 0.0)]
        side = {other: [] for other in cell.inputs if other != pin}
        for slot, arc in enumerate(states):
            start = slot * SLOT * unit
            for other, level in arc.side:
                value = level * vdd
                if side[other]:
                    side[other] += [(start, side[other][-1][1]), (start + unit / 2, value)]
                else:
                    side[other].append((0.0, value))
            rise, fall = start + RISE_AT * unit, start + FALL_AT * unit
            drive += [(rise, 0.0), (rise + unit, vdd), (fall, vdd), (fall + unit, 0.0)]

            name_up, name_down = f"d_{tag}_{slot}_up", f"d_{tag}_{slot}_down"
            out_up = "fall" if arc.inverting else "rise"
            out_down = "rise" if arc.inverting else "fall"
            after_rise = _format(start + SETTLE * unit)
            after_fall = _format(start + (FALL_AT - SETTLE) * unit)
            measures.append(f"meas tran {name_up} trig v(in_{tag}) val={half} rise=1 td={after_rise} "
                            f"targ v(y_{tag}) val={half} {out_up}=1 td={after_rise}")
            measures.append(f"meas tran {name_down} trig v(in_{tag}) val={half} fall=1 td={after_fall} "
                            f"targ v(y_{tag}) val={half} {out_down}=1 td={after_fall}")
            named += [name_up, name_down]
            rise_name, fall_name = (name_down, name_up) if arc.inverting else (name_up, name_down)
            measured.append((arc, rise_name, fall_name))

        lines.append(f"vsource_{tag} source_{tag} 0 {_pwl(drive)}")
        lines.append(f"xfirst_{tag} {_connect(inverter_ports, Y=f'mid_{tag}', A=f'source_{tag}')} "
                     f"bench_first_{tag}")
        lines.append(f"xsecond_{tag} {_connect(inverter_ports, Y=f'in_{tag}', A=f'mid_{tag}')} bench_second_{tag}")
        nets = {output: f"y_{tag}" for output in cell.outputs}
        nets[pin] = f"in_{tag}"
        for other, points in side.items():
            nets[other] = f"side_{tag}_{other.lower()}"
            lines.append(f"vside_{tag}_{other.lower()} {nets[other]} 0 {_pwl(points)}")
        lines.append(f"xdut_{tag} {_connect(dut_ports, **nets)} {dut_name}")
        lines.append(f"xload_{tag} {_connect(inverter_ports, Y=f'load_{tag}', A=f'y_{tag}')} bench_load_{tag}")

    stop = slots * SLOT * unit
    step = unit * min(max_step, 1 / 15)
    analysis = f"tran {_format(step)} {_format(stop)} 0 {_format(unit * max_step)}"
    bench = Bench("\n".join(lines) + "\n", analysis, tuple(measures), tuple(named))
    return Balance(bench, tuple(measured), unit)
