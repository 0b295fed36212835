import math
import time
from concurrent.futures import as_completed
from dataclasses import dataclass
from pathlib import Path

from . import benches, kit, pool, spice
from .benches import Arc, Stimulus, _connect, _source
from .library import CELLS, Cell
from .spice import _format, number

RUN = Path("build/effort")
EXTRACTED = Path("build/extracted")
TEMPLATE_CELL = "inv_1"

RC_LOADS = (2, 6)  # the RC fit's lumped loads, times the pin capacitance
FANOUTS = tuple(range(1, 9))  # copies of the cell's own input load in the fanout fit
STEP_SHARE = 50  # the step column's edge is this many times shorter than the FO4 delay
EDGES = ("rise", "fall")  # of the output

# The C_in copy's pin current charges an ideal capacitor, so that the simulator's own step
# control follows the charge; a measure that integrates the current afterwards is about 1 %
# low at the balance bench's time step. One volt on the capacitor is one fC, and the
# capacitor is held at zero for the operating point, which it has no other path to.
CHARGE_SCALE = 1e-15  # F


class EffortError(spice.SpiceError):
    """A fit or an effort figure that cannot be formed from what was measured."""


# STRAIGHT-LINE FIT
@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    residual: float  # largest distance of a point from the line, as a share of its delay


def fit(loads, delays, label: str) -> Line:
    """Least-squares line of 50 % delay against load, refused unless the delay grows with the load."""
    loads, delays = list(loads), list(delays)
    if len(loads) != len(delays):
        raise EffortError(f"{label}: {len(loads)} loads but {len(delays)} delays")
    if len(loads) < 2:
        raise EffortError(f"{label}: a fit needs at least two loads, not {len(loads)}")
    for load, delay in zip(loads, delays):
        if not (math.isfinite(load) and load >= 0):
            raise EffortError(f"{label}: load {load!r} is not a finite non-negative number")
        if not (math.isfinite(delay) and delay > 0):
            raise EffortError(f"{label}: delay {delay!r} at load {load:.4g} is not a positive number")
    points = sorted(zip(loads, delays))
    for (first, early), (second, late) in zip(points, points[1:]):
        if second == first:
            raise EffortError(f"{label}: two loads of {first:.4g} differ by zero, so they give no slope")
        if not late > early:
            raise EffortError(f"{label}: the delay does not grow with the load ({early:.4g} s at {first:.4g}, "
                              f"{late:.4g} s at {second:.4g})")
    count = len(points)
    mean_load = sum(load for load, _ in points) / count
    mean_delay = sum(delay for _, delay in points) / count
    spread = sum((load - mean_load) ** 2 for load, _ in points)
    slope = sum((load - mean_load) * (delay - mean_delay) for load, delay in points) / spread
    intercept = mean_delay - slope * mean_load
    residual = max(abs(delay - (intercept + slope * load)) / delay for load, delay in points)
    return Line(slope, intercept, residual)


# INPUT
@dataclass(frozen=True)
class Drive:
    """The inputs of one corner's effort decks."""

    chain: benches.Chain  # the in-context FO4 chain, whose ramp drives the balance bench
    fits: Stimulus  # the input of both fits
    effort: float | None = None  # stage effort of the uniform chain that fits was recorded in, None for the ramp
    uniform: benches.Chain | None = None  # that chain's measured stage


def ramp_drive(chain: benches.Chain, vdd: float) -> Drive:
    """Both fits on the balance bench's ramp."""
    return Drive(chain, chain.stimulus(vdd))


def recorded_drive(chain: benches.Chain, inverter: str, include: str | None, vdd: float, stage_effort: float,
                   simulate) -> Drive:
    """Both fits on the template inverter's own output edges in a uniform chain at a stage effort."""
    uniform = benches.record_chain(lambda bench: simulate(bench, f"uniform_{stage_effort:g}"), inverter, vdd,
                                   stage_effort, include)
    return Drive(chain, uniform.stimulus(), stage_effort, uniform.chain)


def describe(drive: Drive) -> str:
    fits = drive.fits
    if drive.effort is None:
        return f"ramp {fits.transition * 1e12:.4g} ps (20 % to 80 %)"
    return (f"edges recorded at stage effort {drive.effort:g}, {fits.rising.transition * 1e12:.4g} ps rising and "
            f"{fits.falling.transition * 1e12:.4g} ps falling (20 % to 80 %)")


# DELAY UNIT
@dataclass(frozen=True)
class Unit:
    """The delay unit of one corner, from the template inverter's RC fit on the fits' input."""

    corner: str
    tau: float  # s, change of 50 % delay per C_in of the template inverter, mean of both edges
    step: float  # s, the same from the step into one capacitor, for the study column
    capacitance: float  # F, the template inverter's C_in
    fo4: float  # s, in-context FO4 delay
    drive: Drive


@dataclass(frozen=True)
class Pin:
    """What the effort decks measured for one input pin in its side state, delays by output edge."""

    corner: str
    arc: Arc
    pin_capacitance: float  # F, charge over both full edges, from the balance bench
    capacitance: float  # F, C_in: charge to the 50 % point over half the swing
    loads: tuple  # F, the RC fit's lumped loads
    rc: dict  # {edge: delays at the lumped loads}
    fanout: dict  # {edge: delays at FANOUTS}
    step_load: float  # F
    step: dict  # {edge: delay}


def unit(inverter: Pin, drive: Drive) -> Unit:
    slopes = [fit(inverter.loads, inverter.rc[edge], f"template inverter, output {edge}").slope for edge in EDGES]
    steps = [inverter.step[edge] / inverter.step_load for edge in EDGES]
    return Unit(inverter.corner, inverter.capacitance * sum(slopes) / 2, inverter.capacitance * sum(steps) / 2,
                inverter.capacitance, drive.chain.unit, drive)


# EFFORT
@dataclass(frozen=True)
class Edge:
    """g and p of one output edge, from each method, in units of tau."""

    g_rc: float
    p_rc: float
    g_fanout: float
    p_fanout: float
    residual: float  # share, the fanout fit's
    g_step: float  # study
    g_estimate: float | None  # study, the lecture's hand estimate
    p_estimate: float | None

    @property
    def g_gap(self) -> float:
        """Percent, relative to the RC fit."""
        return 100 * abs(self.g_fanout - self.g_rc) / abs(self.g_rc)

    @property
    def p_gap(self) -> float:
        return 100 * abs(self.p_fanout - self.p_rc) / abs(self.p_rc)


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    state: str  # side inputs, as pin=level
    corner: str
    capacitance: float  # F, C_in
    edges: dict  # {edge: Edge}


def edge(pin: Pin, unit: Unit, output: str, estimate: tuple[float, float]) -> Edge:
    label = f"{pin.arc.pin}, output {output}"
    rc = fit(pin.loads, pin.rc[output], f"RC fit of {label}")
    fanout = fit(FANOUTS, pin.fanout[output], f"fanout fit of {label}")
    for name, line in (("RC", rc), ("fanout", fanout)):
        if not line.intercept > 0:
            raise EffortError(f"{name} fit of {label}: the delay at zero load extrapolates to {line.intercept:.4g} s, "
                              f"so p has no positive value to compare")
    resistance = rc.slope / math.log(2)
    step = pin.step[output] / pin.step_load
    return Edge(math.log(2) * resistance * pin.capacitance / unit.tau, rc.intercept / unit.tau,
                fanout.slope / unit.tau, fanout.intercept / unit.tau, fanout.residual,
                step * pin.capacitance / unit.step, *estimate)


def efforts(cell: Cell, pins: list[Pin], unit: Unit, estimates: dict | None) -> list[Row]:
    """Rows of g and p for every pin; estimates is {pin: {edge: (g, p)}}, or None to leave them out."""
    rows = []
    for pin in pins:
        if pin.corner != unit.corner:
            raise EffortError(f"{cell.name} pin {pin.arc.pin} was measured at {pin.corner} and cannot take the "
                              f"delay unit of {unit.corner}")
        found = {output: edge(pin, unit, output, estimates[pin.arc.pin][output] if estimates else (None, None))
                 for output in EDGES}
        rows.append(Row(cell.name, pin.arc.pin, side_text(pin.arc), pin.corner, pin.capacitance, found))
    return rows


def gaps(rows: list[Row]) -> tuple[float, float]:
    """Largest difference of g and of p between the fits, in percent of the RC fit, over pins and edges."""
    edges = [row.edges[output] for row in rows for output in EDGES]
    if not edges:
        raise EffortError("no pins to take the effort gaps of")
    return max(item.g_gap for item in edges), max(item.p_gap for item in edges)


def side_text(arc: Arc) -> str:
    return " ".join(f"{pin}={level}" for pin, level in arc.side) or "-"


# SIDE STATE
def slowest(rows) -> dict[str, Arc]:
    """The side state of each pin whose mean of tpLH and tpHL is largest, from the balance bench's rows."""
    chosen: dict[str, tuple[Arc, float]] = {}
    for arc, tplh, tphl, _ in rows:
        total = tplh + tphl
        if arc.pin not in chosen or total > chosen[arc.pin][1]:
            chosen[arc.pin] = (arc, total)
    if not chosen:
        raise EffortError("the balance bench gave no arcs to choose side states from")
    return {pin: arc for pin, (arc, _) in chosen.items()}


# BENCHES
def _nets(cell: Cell, arc: Arc, pin_net: str, output_net: str) -> dict:
    nets = {other: "vdd" if level else "0" for other, level in arc.side}
    nets[arc.pin] = pin_net
    nets[cell.outputs[0]] = output_net
    return nets


@dataclass(frozen=True)
class EffortBench:
    bench: spice.Bench
    stimulus: Stimulus
    chosen: tuple  # (Arc, pin capacitance in F, tag)


def effort_bench(cell: Cell, dut: str, stimulus: Stimulus, chosen: dict, include: str | None = None) -> EffortBench:
    """Every pin in its side state: a copy for C_in, the RC fit's lumped loads and the fanout fit.

    chosen is {pin: (arc, pin capacitance in F)}. Every copy is driven by the same input, a
    ramp or recorded edges. The C_in copy and each fanout copy drive FANOUT times the pin
    capacitance, so that their outputs switch as they would in a circuit. C_in is the charge
    into the pin from the start of the edge until it reaches 50 %, over half the swing, mean
    of both edges.
    """
    dut_name, ports = benches.subckt_ports(dut)
    benches._check_ports(dut_name, ports, cell.ports)
    if len(cell.outputs) != 1:
        raise EffortError(f"{cell.name} has {len(cell.outputs)} outputs; the effort bench takes one")
    vdd, half = stimulus.vdd, _format(stimulus.vdd / 2)
    lines = [benches.OPTIONS, _source(dut, include), "", f"vsupply vdd 0 {_format(vdd)}",
             stimulus.source("vramp", "ramp")]
    measures, names, tagged = [], [], []
    rise_half, fall_half = stimulus.rise_half, stimulus.fall_half
    settle_rise, settle_fall = _format(stimulus.fall_at), _format(stimulus.stop * 0.9999)

    def instance(name, arc, pin_net, output_net):
        lines.append(f"x{name} {_connect(ports, **_nets(cell, arc, pin_net, output_net))} {dut_name}")

    def timed(name, arc, output_net):
        up, down = ("fall", "rise") if arc.inverting else ("rise", "fall")
        measures.append(f"meas tran up_{name} trig v(ramp) val={half} rise=1 targ v({output_net}) val={half} {up}=1")
        measures.append(f"meas tran down_{name} trig v(ramp) val={half} fall=1 targ v({output_net}) val={half} "
                        f"{down}=1")
        settled(name, output_net)
        names.extend([f"up_{name}", f"down_{name}"])

    def settled(name, output_net):
        measures.append(f"meas tran after_up_{name} find v({output_net}) at={settle_rise}")
        measures.append(f"meas tran after_down_{name} find v({output_net}) at={settle_fall}")
        names.extend([f"after_up_{name}", f"after_down_{name}"])

    for pin, (arc, capacitance) in chosen.items():
        tag = pin.lower()
        load = _format(benches.FANOUT * capacitance)
        tagged.append((arc, capacitance, tag))

        # C_in copy
        lines.append(f"vsense_{tag} ramp in_{tag} 0")
        instance(f"cin_{tag}", arc, f"in_{tag}", f"cy_{tag}")
        lines.append(f"ccin_{tag} cy_{tag} 0 {load}")
        lines.append(f"fcharge_{tag} 0 q_{tag} vsense_{tag} 1")
        lines.append(f"ccharge_{tag} q_{tag} 0 {_format(CHARGE_SCALE)}")
        lines.append(f".ic v(q_{tag})=0")
        for name, when in (("qr0", stimulus.rise_at), ("qr1", rise_half), ("qf0", stimulus.fall_at),
                           ("qf1", fall_half)):
            measures.append(f"meas tran {name}_{tag} find v(q_{tag}) at={_format(when)}")
        measures.append(f"let cin_{tag} = (qr1_{tag} - qr0_{tag} - qf1_{tag} + qf0_{tag}) * "
                        f"{_format(CHARGE_SCALE / vdd)}")
        names.append(f"cin_{tag}")
        settled(f"cin_{tag}", f"cy_{tag}")

        # RC fit
        for index, multiple in enumerate(RC_LOADS):
            name = f"rc{index}_{tag}"
            instance(name, arc, "ramp", f"ry{index}_{tag}")
            lines.append(f"c{name} ry{index}_{tag} 0 {_format(multiple * capacitance)}")
            timed(name, arc, f"ry{index}_{tag}")

        # fanout fit
        for copies in FANOUTS:
            name = f"fan{copies}_{tag}"
            instance(name, arc, "ramp", f"fy{copies}_{tag}")
            for copy in range(copies):
                instance(f"{name}_{copy}", arc, f"fy{copies}_{tag}", f"fz{copies}_{copy}_{tag}")
                lines.append(f"c{name}_{copy} fz{copies}_{copy}_{tag} 0 {load}")
            timed(name, arc, f"fy{copies}_{tag}")
            settled(f"{name}_0", f"fz{copies}_0_{tag}")

    bench = spice.Bench("\n".join(lines) + "\n", stimulus.analysis(), tuple(measures), tuple(names))
    return EffortBench(bench, stimulus, tuple(tagged))


def step_bench(cell: Cell, dut: str, stimulus: Stimulus, chosen: dict, include: str | None = None) -> EffortBench:
    """The lecture's step into one capacitor of FANOUT times the pin capacitance, every pin in its side state."""
    dut_name, ports = benches.subckt_ports(dut)
    benches._check_ports(dut_name, ports, cell.ports)
    half = _format(stimulus.vdd / 2)
    lines = [benches.OPTIONS, _source(dut, include), "", f"vsupply vdd 0 {_format(stimulus.vdd)}",
             stimulus.source("vstep", "step")]
    measures, names, tagged = [], [], []
    for pin, (arc, capacitance) in chosen.items():
        tag = pin.lower()
        tagged.append((arc, capacitance, tag))
        nets = _nets(cell, arc, "step", f"sy_{tag}")
        lines.append(f"xstep_{tag} {_connect(ports, **nets)} {dut_name}")
        lines.append(f"cstep_{tag} sy_{tag} 0 {_format(benches.FANOUT * capacitance)}")
        up, down = ("fall", "rise") if arc.inverting else ("rise", "fall")
        measures.append(f"meas tran up_step_{tag} trig v(step) val={half} rise=1 targ v(sy_{tag}) val={half} {up}=1")
        measures.append(f"meas tran down_step_{tag} trig v(step) val={half} fall=1 targ v(sy_{tag}) val={half} "
                        f"{down}=1")
        measures.append(f"meas tran after_up_step_{tag} find v(sy_{tag}) at={_format(stimulus.fall_at)}")
        measures.append(f"meas tran after_down_step_{tag} find v(sy_{tag}) at={_format(stimulus.stop * 0.9999)}")
        names += [f"up_step_{tag}", f"down_step_{tag}", f"after_up_step_{tag}", f"after_down_step_{tag}"]
    bench = spice.Bench("\n".join(lines) + "\n", stimulus.analysis(), tuple(measures), tuple(names))
    return EffortBench(bench, stimulus, tuple(tagged))


def _edges(effort: EffortBench, values: dict, arc: Arc, name: str) -> dict:
    """{output edge: delay} of one timed copy, refused if unsettled, non-positive or past the window."""
    stimulus = effort.stimulus
    label = f"{name} ({arc.pin}, side {side_text(arc)})"
    stimulus.settled(label, values[f"after_up_{name}"], values[f"after_down_{name}"],
                     high_after_rise=not arc.inverting)
    up, down = values[f"up_{name}"], values[f"down_{name}"]
    for delay in (up, down):
        if not delay > 0:
            raise EffortError(f"{label}: non-positive delay {delay:.4g} s")
        if delay > stimulus.longest:
            raise spice.MeasureError(f"{label}: delay {delay:.4g} s is longer than the bench allows "
                                     f"({stimulus.longest:.4g} s)")
    return {"fall": up, "rise": down} if arc.inverting else {"rise": up, "fall": down}


def pins(corner: str, effort: EffortBench, values: dict, step: EffortBench, step_values: dict) -> list[Pin]:
    found, stimulus = [], effort.stimulus
    for (arc, capacitance, tag), (_, _, step_tag) in zip(effort.chosen, step.chosen):
        stimulus.settled(f"C_in copy of {arc.pin}", values[f"after_up_cin_{tag}"], values[f"after_down_cin_{tag}"],
                         high_after_rise=not arc.inverting)
        for copies in FANOUTS:
            # high after the rising ramp, as the ramp passes through two inversions or none
            stimulus.settled(f"first fanout copy of {arc.pin} at {copies}", values[f"after_up_fan{copies}_{tag}_0"],
                             values[f"after_down_fan{copies}_{tag}_0"], high_after_rise=True)
        c_in = values[f"cin_{tag}"]
        if not (math.isfinite(c_in) and c_in > 0):
            raise EffortError(f"pin {arc.pin} takes a charge to the 50 % point of {c_in!r} F times half the swing, "
                              f"not a positive one")
        rc = [_edges(effort, values, arc, f"rc{index}_{tag}") for index in range(len(RC_LOADS))]
        fanout = [_edges(effort, values, arc, f"fan{copies}_{tag}") for copies in FANOUTS]
        stepped = _edges(step, step_values, arc, f"step_{step_tag}")
        found.append(Pin(corner, arc, capacitance, c_in, tuple(multiple * capacitance for multiple in RC_LOADS),
                         {output: tuple(item[output] for item in rc) for output in EDGES},
                         {output: tuple(item[output] for item in fanout) for output in EDGES},
                         benches.FANOUT * capacitance, stepped))
    return found


def stimuli(vdd: float, chain: benches.Chain) -> tuple[Stimulus, Stimulus]:
    """The balance bench's ramp and window, and the step column's edge.

    The window matters beyond settling the outputs. An inner node that a stack leaves at a
    threshold from the rail, such as aoi21_1's PMOS midpoint after a rising A1, creeps on
    for many FO4 delays, and the next edge starts from where it stands.
    """
    return chain.stimulus(vdd), Stimulus(vdd, chain.unit / STEP_SHARE, chain.unit)


def measure(cell: Cell, text: str, include: str | None, drive: Drive, vdd: float, corner: str,
            simulate) -> list[Pin]:
    """Balance bench for the side states and pin capacitances, then the effort and step decks.

    simulate(bench, name) runs one bench and returns its values.
    """
    ramp, edge_step = stimuli(vdd, drive.chain)
    balance = benches.balance_bench(cell, text, ramp, include=include)
    values = simulate(balance.bench, f"balance_{cell.short}")
    capacitance = balance.capacitance(values)
    chosen = {pin: (arc, capacitance[pin]) for pin, arc in slowest(balance.skews(values)).items()}
    effort = effort_bench(cell, text, drive.fits, chosen, include)
    step = step_bench(cell, text, edge_step, chosen, include)
    return pins(corner, effort, simulate(effort.bench, f"effort_{cell.short}"), step,
                simulate(step.bench, f"step_{cell.short}"))


# THE LECTURE'S ESTIMATE
@dataclass(frozen=True)
class Device:
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    width: float  # m
    length: float  # m


def devices(text: str) -> list[Device]:
    """MOS devices of the first subcircuit of a netlist, with upper-case net names."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, inside = [], False
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword.startswith(".ends"):
            break
        if not inside or fields[0][:1] not in "mMxX":
            continue
        positional = [field for field in fields if "=" not in field]
        model = positional[5].lower() if len(positional) > 5 else ""
        kind = "n" if model.endswith("nmos") else "p" if model.endswith("pmos") else ""
        if not kind:
            raise EffortError(f"device {fields[0]} is no MOS device ({' '.join(positional[5:]) or 'no model'})")
        sizes = {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}
        if "w" not in sizes or "l" not in sizes:
            raise EffortError(f"device {fields[0]} has no w or l")
        multiple = number(sizes.get("m", "1"))
        drain, gate, source = (net.upper() for net in positional[1:4])
        found.append(Device(kind, drain, gate, source, number(sizes["w"]) * multiple, number(sizes["l"])))
    if not found:
        raise EffortError("no MOS devices in the netlist")
    return found


RAILS = {"VDD": 1, "VSS": 0}


def _conducting(device: Device, levels: dict) -> bool:
    level = levels.get(device.gate)
    return level is not None and level == (1 if device.kind == "n" else 0)


def levels(parts: list[Device], inputs: dict) -> dict:
    """Logic level of every net that a conducting path ties to a rail, from the input levels."""
    known = dict(RAILS, **{pin.upper(): level for pin, level in inputs.items()})
    nets = {net for device in parts for net in (device.drain, device.source)} - set(known)
    changed = True
    while changed:
        changed = False
        for net in sorted(nets - set(known)):
            reached = _reach(parts, known, net)
            if "VDD" in reached and "VSS" in reached:
                raise EffortError(f"net {net} is tied to both rails")
            for rail, level in RAILS.items():
                if rail in reached:
                    known[net] = level
                    changed = True
    return known


def _reach(parts, known, start) -> set:
    seen, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for device in parts:
            if not _conducting(device, known) or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other not in seen:
                seen.add(other)
                if other not in RAILS:
                    todo.append(other)
    return seen


def _resistance(parts, known, net, rail, conductance) -> float:
    """Resistance from net to rail through the conducting devices, by nodal analysis."""
    region = _reach(parts, known, net)
    if rail not in region:
        raise EffortError(f"net {net} has no conducting path to {rail}")
    inner = sorted(region - set(RAILS))
    index = {name: position for position, name in enumerate(inner)}
    size = len(inner)
    matrix = [[0.0] * size for _ in range(size)]
    for device in parts:
        ends = [index.get(device.drain), index.get(device.source)]
        if not _conducting(device, known) or ends == [None, None]:
            continue
        value = conductance(device)
        for end in ends:
            if end is not None:
                matrix[end][end] += value
        if None not in ends:
            matrix[ends[0]][ends[1]] -= value
            matrix[ends[1]][ends[0]] -= value
    current = [0.0] * size
    current[index[net]] = 1.0
    return _solve(matrix, current)[index[net]]


def _solve(matrix, vector) -> list[float]:
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise EffortError("a net floats in the conducting network")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                scale = rows[row][column] / rows[column][column]
                rows[row] = [a - scale * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def estimate(cell: Cell, text: str, arc: Arc, s_bal: float, wn: float, ln: float, lp: float) -> dict:
    """The lecture's hand estimate of g and p for each output edge, {edge: (g, p)}, sizes in m.

    Resistance goes as length over width, with a PMOS s_bal times as resistive as an NMOS of the
    same size, and every gate, drain and source counts its width as capacitance. The reference is
    an inverter of an NMOS of width wn and length ln and a PMOS s_bal times as wide, and a stage
    counts the drains and sources on its output as its parasitic load. For wolt_inv_1 this gives
    the lecture's (1 + s) / (1 + s_bal) for the falling output and s_bal (1 + s) / (s (1 + s_bal))
    for the rising one, with p equal to g. A cell of several stages adds the inner stages' delays
    to p, each into its own parasitic load and the next stage's gates. ln and lp are the
    template inverter's lengths, which the lecture's per-width resistance stands for.
    """
    parts = devices(text)
    output = cell.outputs[0].upper()
    reference = 1 + s_bal

    def conductance(device):
        scale = ln if device.kind == "n" else lp
        return (device.width / wn) * (scale / device.length) / (1 if device.kind == "n" else s_bal)

    def width(nets, role):
        return sum(device.width for device in parts for net in nets
                   if net in ((device.gate,) if role == "gate" else (device.drain, device.source))) / wn

    side = dict(arc.side)
    inputs = {pin.upper() for pin in cell.inputs}
    found = {}
    for start in (0, 1):
        before = levels(parts, dict(side, **{arc.pin: start}))
        after = levels(parts, dict(side, **{arc.pin: 1 - start}))
        toggled = [net for net in after if net not in RAILS and net not in inputs and before.get(net) != after[net]]
        path, current = [], arc.pin.upper()
        while current != output:
            gated = {device.drain for device in parts if device.gate == current} | \
                    {device.source for device in parts if device.gate == current}
            following = [net for net in toggled if net in _stage(parts, gated)
                         and (net == output or any(device.gate == net for device in parts))]
            if len(following) != 1:
                raise EffortError(f"{cell.name}: no single stage follows net {current}")
            current = following[0]
            path.append(current)
        resistances = [_resistance(parts, after, net, "VDD" if after[net] else "VSS", conductance) for net in path]
        parasitic = sum(r * width([net], "channel") for r, net in zip(resistances, path))
        parasitic += sum(r * width([net], "gate") for r, net in zip(resistances[:-1], path[:-1]))
        g = resistances[-1] * width([arc.pin.upper()], "gate") / reference
        found["rise" if after[output] else "fall"] = (g, parasitic / reference)
    return found


def _stage(parts, nets) -> set:
    """Nets joined to the given ones by channels, whatever the gate levels, rails left out."""
    seen, todo = set(nets) - set(RAILS), list(set(nets) - set(RAILS))
    while todo:
        net = todo.pop()
        for device in parts:
            if net in (device.drain, device.source):
                other = device.source if net == device.drain else device.drain
                if other not in seen and other not in RAILS:
                    seen.add(other)
                    todo.append(other)
    return seen


def supply_key(template, vdd: float) -> str:
    """The template's name of a supply (vdd or vdd_low)."""
    for key, value in template.supplies.items():
        if abs(value - vdd) < 1e-9:
            return key
    raise EffortError(f"the template has no supply of {vdd:g} V")


def estimates(cell: Cell, text: str, pins_found: list[Pin], template, vdd: float) -> dict:
    s_bal = template.s_bal[supply_key(template, vdd)]
    return {pin.arc.pin: estimate(cell, text, pin.arc, s_bal, template.wn_um * 1e-6, template.ln_um * 1e-6,
                                  kit.L_GATE * 1e-6) for pin in pins_found}


# REPORT
HEADER = ("pin", "side", "edge", "C_in fF", "g RC", "g fanout", "g gap %", "p RC", "p fanout", "p gap %",
          "residual %", "g step", "g estimate", "p estimate")


def table(rows: list[Row]) -> list[str]:
    body = [HEADER]
    for row in rows:
        for output in EDGES:
            item = row.edges[output]
            body.append((row.pin, row.state, output, f"{row.capacitance * 1e15:.3f}", f"{item.g_rc:.3f}",
                         f"{item.g_fanout:.3f}", f"{item.g_gap:.1f}", f"{item.p_rc:.3f}", f"{item.p_fanout:.3f}",
                         f"{item.p_gap:.1f}", f"{100 * item.residual:.2f}", f"{item.g_step:.3f}",
                         f"{item.g_estimate:.3f}", f"{item.p_estimate:.3f}"))
    widths = [max(len(line[column]) for line in body) for column in range(len(HEADER))]
    return ["  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                      for column, (text, width) in enumerate(zip(line, widths))).rstrip() for line in body]


def heading(cell: Cell, unit: Unit) -> str:
    return (f"{cell.name} at {unit.corner}: tau {unit.tau * 1e12:.4g} ps, FO4 delay {unit.fo4 * 1e12:.4g} ps, "
            f"input {describe(unit.drive)}")


# RUNS
def check_netlist(cell: Cell, path: Path) -> None:
    """Refuse a netlist whose first subcircuit is not the cell with the library's pins."""
    found, ports = benches.subckt_ports(path.read_text())
    if found != cell.name:
        raise EffortError(f"{path} holds subcircuit {found}, not {cell.name}")
    benches._check_ports(found, ports, cell.ports)


def extracted(cell: Cell) -> Path:
    """The netlist that `signoff extract` wrote for a cell, refused if missing or not the cell."""
    path = EXTRACTED / f"{cell.name}.spice"
    if not path.is_file():
        raise EffortError(f"missing extracted netlist {path}; run `signoff extract signoff/wolt.toml {cell.name}`")
    check_netlist(cell, path)
    return path.resolve()


def fo4_chain(text: str, include: str, vdd: float, simulate) -> benches.Chain:
    return benches.settle_chain(lambda bench: simulate(bench, "chain"), text, vdd, benches.first_guess(vdd),
                                include=include)


def corner_unit(inverter: Path, vdd: float, corner: str, simulate, ramp: bool = False) -> tuple[Drive, Unit, list[Pin]]:
    """The inputs, the template inverter's own pins and the delay unit of one corner.

    Both fits take the template inverter's output edges in the uniform chain at a stage effort
    of FANOUT, or with ramp, the balance bench's ramp.
    """
    text, include = inverter.read_text(), str(inverter)
    chain = fo4_chain(text, include, vdd, simulate)
    if ramp:
        drive = ramp_drive(chain, vdd)
    else:
        drive = recorded_drive(chain, text, include, vdd, benches.FANOUT, simulate)
    found = measure(CELLS[TEMPLATE_CELL], text, include, drive, vdd, corner, simulate)
    return drive, unit(found[0], drive), found


def cell_rows(cell: Cell, netlist: Path, inverter: Path, corner: kit.Corner, template, simulate,
              ramp: bool = False) -> tuple:
    """(unit, rows) of one cell at one corner, with the corner's own delay unit."""
    drive, found_unit, inverter_pins = corner_unit(inverter, corner.vdd, corner.name, simulate, ramp)
    text = netlist.read_text()
    if cell.short == TEMPLATE_CELL:
        found = inverter_pins
    else:
        found = measure(cell, text, str(netlist), drive, corner.vdd, corner.name, simulate)
    return found_unit, efforts(cell, found, found_unit, estimates(cell, text, found, template, corner.vdd))


# STAGE EFFORT
@dataclass(frozen=True)
class Stage:
    """The template inverter fitted on its own edges in a uniform chain at one stage effort."""

    effort: float
    corner: str
    chain: benches.Chain  # the uniform chain's measured stage
    tau: float  # s, on these edges
    capacitance: float  # F, C_in
    edges: dict  # {output edge: Edge}, in units of tau

    def delay(self, output: str, effort: float) -> float:
        """tau (effort g + p) of one output edge, from the RC fit."""
        item = self.edges[output]
        return self.tau * (effort * item.g_rc + item.p_rc)


def stage_efforts(inverter: Path, corner: kit.Corner, wanted, simulate) -> dict[float, Stage]:
    """{stage effort: Stage} of the template inverter at one corner.

    No value is carried from one stage effort to another, because p holds the delay that the
    input edge causes. The balance bench, which finds the pin capacitance that sizes the
    loads, keeps the FO4 chain's ramp.
    """
    wanted = list(wanted)
    if not wanted:
        raise EffortError("no stage efforts to fit the template inverter at")
    for value in wanted:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 1):
            raise EffortError(f"stage effort {value!r} is not a number of at least 1")
    if not inverter.is_file():
        raise EffortError(f"missing netlist {inverter} of the template inverter")
    cell = CELLS[TEMPLATE_CELL]
    check_netlist(cell, inverter)
    text, include = inverter.read_text(), str(inverter.resolve())
    chain = fo4_chain(text, include, corner.vdd, simulate)
    found = {}
    for value in wanted:
        drive = recorded_drive(chain, text, include, corner.vdd, value, simulate)
        pins = measure(cell, text, include, drive, corner.vdd, corner.name, simulate)
        fitted = unit(pins[0], drive)
        row, = efforts(cell, pins, fitted, None)
        found[value] = Stage(value, corner.name, drive.uniform, fitted.tau, row.capacitance, row.edges)
    return found


@dataclass(frozen=True)
class Job:
    corner: kit.Corner
    cell: str = ""  # empty for the corner's delay unit
    drive: Drive | None = None  # the corner's, for a cell
    ramp: bool = False


def _simulator(corner: kit.Corner, folder: Path, prefix: str):
    def simulate(bench, name):
        return spice.simulate([bench], corner.process, corner.temp, folder, f"{prefix}_{name}")[0]
    return simulate


def _work(job: Job):
    folder = pool.folder(RUN / "main")
    start = time.monotonic()
    corner = job.corner
    if not job.cell:
        simulate = _simulator(corner, folder, f"unit_{corner.name}")
        found = corner_unit(extracted(CELLS[TEMPLATE_CELL]), corner.vdd, corner.name, simulate, job.ramp)
        return found, time.monotonic() - start
    cell = CELLS[job.cell]
    path = extracted(cell)
    return measure(cell, path.read_text(), str(path), job.drive, corner.vdd, corner.name,
                   _simulator(corner, folder, f"{cell.short}_{corner.name}")), time.monotonic() - start


def run(cells: list[Cell], corners, jobs: int, template, progress=print, root: Path | None = None,
        ramp: bool = False) -> dict:
    """{(cell, corner): (unit, rows)} for every cell and corner, on the project's worker pool.

    Both fits take the recorded FO4 edge, or with ramp, the balance bench's ramp.
    """
    root = Path(root or RUN)
    for cell in cells:
        if not cell.inputs or cell.sequential:
            raise EffortError(f"{cell.name} is not a timed combinational cell")
    texts = {cell.short: extracted(cell).read_text() for cell in cells}
    extracted(CELLS[TEMPLATE_CELL])
    results = {}
    with pool.Runner(jobs, progress, root / "workers", "effort") as runner:
        units = _gather(runner, [Job(corner, ramp=ramp) for corner in corners], progress, "delay units")
        work = [Job(corner, cell.short, units[Job(corner, ramp=ramp)][0]) for corner in corners for cell in cells
                if cell.short != TEMPLATE_CELL]
        measured = _gather(runner, work, progress, "cells")
    for corner in corners:
        drive, found_unit, inverter_pins = units[Job(corner, ramp=ramp)]
        for cell in cells:
            found = inverter_pins if cell.short == TEMPLATE_CELL else measured[Job(corner, cell.short, drive)]
            results[(cell.short, corner.name)] = (found_unit, efforts(
                cell, found, found_unit, estimates(cell, texts[cell.short], found, template, corner.vdd)))
    return results


def _gather(runner: pool.Runner, jobs: list, progress, what: str) -> dict:
    """Results of the jobs by job, with a progress line as each ends."""
    futures = {runner.pool.submit(_work, job): job for job in jobs}
    found = {}
    for done, future in enumerate(as_completed(futures), 1):
        job = futures[future]
        found[job], seconds = future.result()
        label = f"{CELLS[job.cell].name} at {job.corner.name}" if job.cell else f"delay unit at {job.corner.name}"
        progress(f"effort: {what} {done}/{len(jobs)}, {label} in {seconds:.0f} s")
    return found
