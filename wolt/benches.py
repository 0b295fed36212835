import math
import re
from dataclasses import dataclass

from .library import Cell
from .spice import Bench, MeasureError, SpiceError, _format, number

OPTIONS = ".options reltol=1e-4 trtol=1"
SWING = 0.6  # share of the full swing between the 20 % and 80 % points
FANOUT = 4  # load as a multiple of the pin capacitance, and the chain's fanout

# Stimulus timing. An edge is followed by a quiet window of WINDOW_UNITS delay
# units plus WINDOW_RAMPS ramp times, and a delay longer than half the window is
# refused, because the output may not have settled before the next edge.
WINDOW_UNITS = 8
WINDOW_RAMPS = 3
STEPS = 10  # largest time step, as a share of the shorter of the ramp and the unit
SETTLED = 0.1  # an output within this share of the supply of its rail has settled

# In-context chain: every stage and every load is the template inverter
STAGES = 5
MEASURED = 3  # the stage whose edges are reported, odd
CHAIN_TRIES = 6
FIRST_GUESS = {1.2: 50e-12, 0.45: 3e-9}  # s, FO4 delay that a chain's first window is scaled from


def first_guess(vdd: float) -> float:
    return FIRST_GUESS[min(FIRST_GUESS, key=lambda supply: abs(supply - vdd))]


# NETLIST HELPERS
def subckt_ports(text: str) -> tuple[str, list[str]]:
    """Name and ports of the first subcircuit in a netlist."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[1], [field for field in fields[2:] if "=" not in field]
    raise SpiceError("no .subckt line in the netlist")


def scaled(text: str, factor: float, name: str) -> str:
    """The subcircuit renamed, with every device's multiplier scaled by factor."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif line[:1] in "mMxX":
            match = re.search(r"(?<=\s)m=(\S+)", line, re.IGNORECASE)
            if match:
                line = line[:match.start()] + f"m={_format(number(match.group(1)) * factor)}" + line[match.end():]
            else:
                line += f" m={_format(factor)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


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


def _source(dut: str, include: str | None) -> str:
    return f".include {include}" if include else dut.strip()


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


# STIMULUS
@dataclass(frozen=True)
class Stimulus:
    """One straight ramp up and one down, with room for the output to settle after each."""

    vdd: float
    transition: float  # s, 20 % to 80 % of the ramp, equal for both edges
    unit: float  # s, the delay that the window is scaled from
    resolution: float | None = None  # s, the time that the step is scaled from, where shorter than the unit

    def __post_init__(self):
        for name in ("vdd", "transition", "unit"):
            value = getattr(self, name)
            if not value > 0:
                raise SpiceError(f"stimulus {name} must be positive, not {value!r}")
        if self.resolution is not None and not 0 < self.resolution <= self.unit:
            raise SpiceError(f"stimulus resolution must be positive and at most the unit, not {self.resolution!r}")

    @property
    def ramp(self) -> float:
        """0 % to 100 % time of the ramp."""
        return self.transition / SWING

    @property
    def window(self) -> float:
        return WINDOW_UNITS * self.unit + WINDOW_RAMPS * self.ramp

    @property
    def rise_at(self) -> float:
        return self.ramp

    @property
    def fall_at(self) -> float:
        return self.rise_at + self.ramp + self.window

    @property
    def stop(self) -> float:
        return self.fall_at + self.ramp + self.window

    @property
    def longest(self) -> float:
        return self.window / 2

    def source(self, name: str, node: str) -> str:
        up, down = self.rise_at, self.fall_at
        points = [(0.0, 0.0), (up, 0.0), (up + self.ramp, self.vdd), (down, self.vdd), (down + self.ramp, 0.0)]
        return f"{name} {node} 0 {_pwl(points)}"

    def analysis(self) -> str:
        step = min(self.ramp, self.resolution or self.unit) / STEPS
        return f"tran {_format(step)} {_format(self.stop)} 0 {_format(step)}"

    def settled(self, label: str, after_rise: float, after_fall: float, high_after_rise: bool) -> None:
        """Refuse an output that has not reached its rail before the next edge."""
        for when, value, high in (("rising", after_rise, high_after_rise), ("falling", after_fall, not high_after_rise)):
            target = self.vdd if high else 0.0
            if abs(value - target) > SETTLED * self.vdd:
                raise MeasureError(f"{label}: output at {value:.4g} V, not at {target:g} V, before the edge after "
                                   f"the {when} input; the stimulus is too short for this delay")


def _half(vdd: float) -> str:
    return _format(vdd / 2)


# BALANCE BENCH
def worst(delays) -> float:
    """The worst skew, max(tpLH, tpHL) / min(tpLH, tpHL), over (tpLH, tpHL) pairs in s."""
    delays = list(delays)
    if not delays:
        raise SpiceError("no arc delays to take the worst skew of")
    for tplh, tphl in delays:
        if not (tplh > 0 and tphl > 0 and math.isfinite(tplh) and math.isfinite(tphl)):
            raise SpiceError(f"a skew needs two positive delays, not tpLH {tplh!r} and tpHL {tphl!r}")
    return max(max(tplh, tphl) / min(tplh, tphl) for tplh, tphl in delays)


@dataclass(frozen=True)
class Balance:
    bench: Bench
    arcs: tuple  # (Arc, tag) per DUT copy
    pins: tuple[str, ...]
    stimulus: Stimulus

    def skews(self, values: dict) -> list[tuple[Arc, float, float, float]]:
        """(arc, tpLH, tpHL, skew) of every arc and side state."""
        rows = []
        for arc, tag in self.arcs:
            up, down = values[f"up_{tag}"], values[f"down_{tag}"]
            self.stimulus.settled(f"{arc.pin} in state {arc.state or '-'}", values[f"after_up_{tag}"],
                                  values[f"after_down_{tag}"], high_after_rise=not arc.inverting)
            tplh, tphl = (down, up) if arc.inverting else (up, down)
            if tplh <= 0 or tphl <= 0:
                raise SpiceError(f"non-positive delay on {arc.pin} in state {arc.state}: "
                                 f"tpLH {tplh:.4g}, tpHL {tphl:.4g}")
            if max(tplh, tphl) > self.stimulus.longest:
                raise MeasureError(f"delay on {arc.pin} in state {arc.state} is {max(tplh, tphl):.4g} s, longer than "
                                   f"the bench allows ({self.stimulus.longest:.4g} s); use a longer unit")
            rows.append((arc, tplh, tphl, worst([(tplh, tphl)])))
        return rows

    def skew(self, values: dict) -> float:
        """The worst arc's skew."""
        return worst((tplh, tphl) for _, tplh, tphl, _ in self.skews(values))

    def capacitance(self, values: dict) -> dict[str, float]:
        """Each input pin's capacitance in F, charge over swing, mean of both edges and every side state."""
        found = {}
        for pin in self.pins:
            value = values[f"cap_{pin.lower()}"]
            if not value > 0:
                raise SpiceError(f"pin {pin} takes a charge of {value:.4g} F times the swing, not a positive one")
            found[pin] = value
        return found


def balance_bench(cell: Cell, dut: str, stimulus: Stimulus, include: str | None = None,
                  load: float | None = None) -> Balance:
    """Every arc of a cell in every sensitising side state, each on its own copy of the cell.

    The pin is driven by the stimulus ramp through a zero-volt source that measures its
    charge, the other inputs sit at their side state, and the output drives a capacitor. A
    first run finds each pin's capacitance from its charge over both full edges, which does
    not depend on the load; the second run loads the output with FANOUT times that
    capacitance and measures the 50 % delays. dut is the cell's subcircuit, whose ports
    carry the library's pin names in any order; with include, the deck reads it from that
    file instead of holding its text. A fixed load in F replaces the measured one, for
    comparisons of two cells at one load.
    """
    dut_name, dut_ports = subckt_ports(dut)
    _check_ports(dut_name, dut_ports, cell.ports)
    all_arcs = arcs(cell)
    if not all_arcs:
        raise SpiceError(f"{cell.name} has no input-to-output arc")
    vdd, half = stimulus.vdd, _half(stimulus.vdd)
    pins = tuple(dict.fromkeys(arc.pin for arc in all_arcs))

    lines = [OPTIONS, _source(dut, include), ""]
    lines.append(".param " + " ".join(f"cload_{pin.lower()}=1e-15" for pin in pins))
    lines += [f"vsupply vdd 0 {_format(vdd)}", stimulus.source("vramp", "ramp")]
    tagged = []
    for index, arc in enumerate(all_arcs):
        tag = f"{arc.pin.lower()}_{index}"
        nets = {output: f"y_{tag}" for output in cell.outputs}
        nets[arc.pin] = f"in_{tag}"
        for other, level in arc.side:
            nets[other] = "vdd" if level else "0"
        lines.append(f"vsense_{tag} ramp in_{tag} 0")
        lines.append(f"xdut_{tag} {_connect(dut_ports, **nets)} {dut_name}")
        lines.append(f"cload_{tag} y_{tag} 0 {{cload_{arc.pin.lower()}}}")
        tagged.append((arc, tag))

    analysis = stimulus.analysis()
    fall_at, stop = _format(stimulus.fall_at), _format(stimulus.stop)
    control = []
    for arc, tag in tagged:
        control.append(f"meas tran qr_{tag} integ i(vsense_{tag}) from=0 to={fall_at}")
        control.append(f"meas tran qf_{tag} integ i(vsense_{tag}) from={fall_at} to={stop}")
    for pin in pins:
        tags = [tag for arc, tag in tagged if arc.pin == pin]
        charge = " + ".join(f"qr_{tag} - qf_{tag}" for tag in tags)
        name = pin.lower()
        control.append(f"let c_{name} = ({charge}) / {_format(2 * len(tags) * vdd)}")
        control.append(f'set cap_{name} = "$&c_{name}"')
        control.append(f"let l_{name} = {FANOUT} * c_{name}" if load is None else f"let l_{name} = {_format(load)}")
        control.append(f"alterparam cload_{name} = $&l_{name}")
    control += ["reset", analysis]
    names = []
    for arc, tag in tagged:
        out_up = "fall" if arc.inverting else "rise"
        out_down = "rise" if arc.inverting else "fall"
        control.append(f"meas tran up_{tag} trig v(ramp) val={half} rise=1 targ v(y_{tag}) val={half} {out_up}=1")
        control.append(f"meas tran down_{tag} trig v(ramp) val={half} fall=1 targ v(y_{tag}) val={half} "
                       f"{out_down}=1")
        control.append(f"meas tran after_up_{tag} find v(y_{tag}) at={fall_at}")
        control.append(f"meas tran after_down_{tag} find v(y_{tag}) at={_format(stimulus.stop * 0.9999)}")
        names += [f"up_{tag}", f"down_{tag}", f"after_up_{tag}", f"after_down_{tag}"]
    variables = tuple(f"cap_{pin.lower()}" for pin in pins)
    bench = Bench("\n".join(lines) + "\n", analysis, tuple(control), tuple(names), variables)
    return Balance(bench, tuple(tagged), pins, stimulus)


# IN-CONTEXT CHAIN
@dataclass(frozen=True)
class Chain:
    """Edges of one stage inside a uniform fanout-of-four chain of the template inverter."""

    tplh: float
    tphl: float
    rise: float  # s, 20 % to 80 %
    fall: float

    @property
    def unit(self) -> float:
        """The FO4 delay, mean of both edges."""
        return (self.tplh + self.tphl) / 2

    @property
    def transition(self) -> float:
        """The FO4 output transition, mean of both edges."""
        return (self.rise + self.fall) / 2

    @property
    def ratio(self) -> float:
        return self.tplh / self.tphl

    @property
    def skew(self) -> float:
        return max(self.tplh, self.tphl) / min(self.tplh, self.tphl)

    def stimulus(self, vdd: float) -> Stimulus:
        return Stimulus(vdd, self.transition, self.unit)


CHAIN_NAMES = ("tplh", "tphl", "rise", "fall", "settle_low", "settle_high")


def chain_bench(inverter: str, stimulus: Stimulus, include: str | None = None) -> Bench:
    """A chain of STAGES inverters, each driving the next and FANOUT - 1 side loads, whose
    outputs each drive FANOUT inverters, so that every load's output is loaded too.

    The stimulus sets the first stage's input ramp and the time window; the stage MEASURED
    is far enough down the chain that its input edges come from the chain itself.
    """
    name, ports = subckt_ports(inverter)
    _check_ports(f"the chain inverter {name}", ports, ("Y", "A", "VDD", "VSS"))
    vdd, half = stimulus.vdd, _half(stimulus.vdd)
    lines = [OPTIONS, _source(inverter, include), "", f"vsupply vdd 0 {_format(vdd)}",
             stimulus.source("vramp", "c0")]
    for stage in range(1, STAGES + 1):
        lines.append(f"xstage{stage} {_connect(ports, A=f'c{stage - 1}', Y=f'c{stage}')} {name}")
        sides = FANOUT - 1 if stage < STAGES else FANOUT
        for side in range(sides):
            load = f"d{stage}_{side}"
            lines.append(f"xside{stage}_{side} {_connect(ports, A=f'c{stage}', Y=load)} {name}")
            for end in range(FANOUT):
                lines.append(f"xend{stage}_{side}_{end} {_connect(ports, A=load, Y=f'e{stage}_{side}_{end}')} {name}")

    # The measured stage is odd, so it falls on the rising input edge.
    into, out = f"v(c{MEASURED - 1})", f"v(c{MEASURED})"
    low, high = _format(0.2 * vdd), _format(0.8 * vdd)
    measures = (
        f"meas tran tphl trig {into} val={half} rise=1 targ {out} val={half} fall=1",
        f"meas tran tplh trig {into} val={half} fall=1 targ {out} val={half} rise=1",
        f"meas tran rise trig {out} val={low} rise=1 targ {out} val={high} rise=1",
        f"meas tran fall trig {out} val={high} fall=1 targ {out} val={low} fall=1",
        f"meas tran settle_low find {out} at={_format(stimulus.fall_at)}",
        f"meas tran settle_high find {out} at={_format(stimulus.stop * 0.9999)}",
    )
    return Bench("\n".join(lines) + "\n", stimulus.analysis(), measures, CHAIN_NAMES)


def chain_result(values: dict, stimulus: Stimulus) -> Chain:
    stimulus.settled("chain stage", values["settle_low"], values["settle_high"], high_after_rise=False)
    chain = Chain(values["tplh"], values["tphl"], values["rise"], values["fall"])
    for label in ("tplh", "tphl", "rise", "fall"):
        value = getattr(chain, label)
        if not 0 < value <= stimulus.longest:
            raise MeasureError(f"chain {label} {value:.4g} s lies outside the bench's window "
                               f"(0 to {stimulus.longest:.4g} s)")
    return chain


def settle_chain(simulate, inverter: str, vdd: float, guess: float, include: str | None = None) -> Chain:
    """The chain, measured with a window scaled from its own FO4 delay.

    simulate runs one bench and returns its values. The first run uses guess as both unit
    and transition; a run whose delays fall outside the window is repeated with a ten times
    longer unit, and one whose unit lies more than a factor of two from the measured delay is
    repeated with that delay, so that the time step follows the chain. CHAIN_TRIES runs at most.
    """
    unit = transition = guess
    for _ in range(CHAIN_TRIES):
        stimulus = Stimulus(vdd, transition, unit)
        bench = chain_bench(inverter, stimulus, include)
        try:
            chain = chain_result(simulate(bench), stimulus)
        except MeasureError:
            unit, transition = unit * 10, transition * 10
            continue
        if unit / 2 <= chain.unit <= 2 * unit and transition / 2 <= chain.transition <= 2 * transition:
            return chain
        unit, transition = chain.unit, chain.transition
    raise SpiceError(f"no settled FO4 chain after {CHAIN_TRIES} runs, last unit {unit:.4g} s")


# RC FIT
@dataclass(frozen=True)
class Resistance:
    """Effective resistances of an inverter's pull-up and pull-down, in ohms, and its delays at zero load."""

    rise: float
    fall: float
    rise_at_zero: float  # s
    fall_at_zero: float

    def ratio(self, s: float) -> float:
        """Pull-up over pull-down resistance per unit width, for a PMOS s times wider than the NMOS."""
        return s * self.rise / self.fall


def resistance_bench(inverter: str, stimulus: Stimulus, loads: tuple[float, ...]) -> Bench:
    """One copy of the inverter per lumped load, all driven by the stimulus ramp.

    With two loads the fit is the RC fit: the slope of the 50 % delay against the load,
    so that the cell's own output capacitance drops out. With one load and a short ramp
    it is the lecture's step into one capacitor.
    """
    name, ports = subckt_ports(inverter)
    _check_ports(f"the inverter {name}", ports, ("Y", "A", "VDD", "VSS"))
    half = _half(stimulus.vdd)
    lines = [OPTIONS, inverter.strip(), "", f"vsupply vdd 0 {_format(stimulus.vdd)}", stimulus.source("vramp", "ramp")]
    measures, names = [], []
    for index, load in enumerate(loads):
        lines.append(f"xdut{index} {_connect(ports, A='ramp', Y=f'y{index}')} {name}")
        lines.append(f"cload{index} y{index} 0 {_format(load)}")
        measures.append(f"meas tran fall{index} trig v(ramp) val={half} rise=1 targ v(y{index}) val={half} fall=1")
        measures.append(f"meas tran rise{index} trig v(ramp) val={half} fall=1 targ v(y{index}) val={half} rise=1")
        names += [f"fall{index}", f"rise{index}"]
    return Bench("\n".join(lines) + "\n", stimulus.analysis(), tuple(measures), tuple(names))


def resistance(values: dict, loads: tuple[float, ...]) -> Resistance:
    """The RC fit from two loads, or the step estimate t50 / (ln 2 C) from one."""
    if len(loads) == 1:
        scale = math.log(2) * loads[0]
        return Resistance(values["rise0"] / scale, values["fall0"] / scale, 0.0, 0.0)
    if len(loads) != 2 or not loads[1] > loads[0] > 0:
        raise SpiceError(f"the RC fit takes two increasing positive loads, not {loads}")
    span = loads[1] - loads[0]
    found = {}
    for edge in ("rise", "fall"):
        first, second = values[f"{edge}0"], values[f"{edge}1"]
        if not second > first > 0:
            raise SpiceError(f"{edge} delays {first:.4g} s and {second:.4g} s do not grow with the load")
        slope = (second - first) / span
        found[edge] = (slope / math.log(2), first - slope * loads[0])
    return Resistance(found["rise"][0], found["fall"][0], found["rise"][1], found["fall"][1])


# LEAKAGE
def input_states(cell: Cell) -> list[tuple[tuple[str, int], ...]]:
    """Every input vector of a cell, first input as the highest bit."""
    count = len(cell.inputs)
    return [tuple((pin, (code >> (count - 1 - index)) & 1) for index, pin in enumerate(cell.inputs))
            for code in range(2 ** count)]


def leakage_bench(cell: Cell, dut: str, vdd: float, include: str | None = None) -> Bench:
    """One copy of the cell per input vector, at the operating point.

    Each copy has its own supply and its own source for the inputs it holds high, and its
    leakage is the power drawn from both, in W, so that gate current counts as it does in
    the kit's Liberty.
    """
    name, ports = subckt_ports(dut)
    _check_ports(name, ports, cell.ports)
    lines = [OPTIONS, _source(dut, include), ""]
    measures, names = [], []
    for index, state in enumerate(input_states(cell)):
        nets = {pin: f"high{index}" if level else "0" for pin, level in state}
        nets.update({output: f"out{index}" for output in cell.outputs})
        nets["VDD"] = f"supply{index}"
        lines.append(f"vsupply{index} supply{index} 0 {_format(vdd)}")
        lines.append(f"vhigh{index} high{index} 0 {_format(vdd)}")
        lines.append(f"xdut{index} {_connect(ports, **nets)} {name}")
        measures.append(f"let leak{index} = -(i(vsupply{index}) + i(vhigh{index})) * {_format(vdd)}")
        names.append(f"leak{index}")
    return Bench("\n".join(lines) + "\n", "op", tuple(measures), tuple(names))


def leakage(cell: Cell, values: dict) -> dict[str, float]:
    """{state: W} with the state written as the input levels in pin order (e.g. '01' for A=0, B=1)."""
    found = {}
    for index, state in enumerate(input_states(cell)):
        value = values[f"leak{index}"]
        if not value > 0:
            raise SpiceError(f"{cell.name} draws {value:.4g} W in state {state}, not a positive leakage")
        found["".join(str(level) for _, level in state) or "-"] = value
    return found
