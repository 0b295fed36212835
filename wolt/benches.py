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


# RECORDED EDGE
@dataclass(frozen=True)
class Wave:
    """One recorded edge, times in s from the start of the record and volts, at rest on a rail at both ends."""

    times: tuple
    volts: tuple
    vdd: float
    rising: bool

    def __post_init__(self):
        direction = "rising" if self.rising else "falling"
        if len(self.times) != len(self.volts):
            raise SpiceError(f"recorded {direction} edge: {len(self.times)} times but {len(self.volts)} values")
        if len(self.times) < 2:
            raise SpiceError(f"recorded {direction} edge: {len(self.times)} points, a wave needs at least two")
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise SpiceError(f"recorded {direction} edge: supply {self.vdd!r} is not a positive number")
        for when, value in zip(self.times, self.volts):
            if not (math.isfinite(when) and math.isfinite(value)):
                raise SpiceError(f"recorded {direction} edge: point ({when!r}, {value!r}) is not a number")
        if any(later <= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise SpiceError(f"recorded {direction} edge: times do not increase")
        progress = self.progress
        low, high = self._index(0.2), self._index(0.8)
        if any(later < earlier for earlier, later in zip(progress[low:high + 1], progress[low + 1:high + 2])):
            raise SpiceError(f"recorded {direction} edge is not monotonic between 20 % and 80 % of the swing")
        for where, index, target in (("starts", 0, 0.0), ("ends", -1, 1.0)):
            if abs(progress[index] - target) > SETTLED:
                raise SpiceError(f"recorded {direction} edge {where} at {self.volts[index]:.4g} V, not at rest on "
                                 f"its rail")

    @property
    def progress(self) -> list[float]:
        """Each value as a share of the swing, 0 at the starting rail and 1 at the final one."""
        return [value / self.vdd if self.rising else 1 - value / self.vdd for value in self.volts]

    def _index(self, share: float) -> int:
        """The point after which the wave first crosses share of the swing."""
        progress = self.progress
        for index, (before, after) in enumerate(zip(progress, progress[1:])):
            if before < share <= after:
                return index
        raise SpiceError(f"recorded {'rising' if self.rising else 'falling'} edge never crosses "
                         f"{100 * share:g} % of the swing")

    def crossing(self, share: float) -> float:
        """Time of the first crossing of share of the swing, on the straight line between two points."""
        index, progress = self._index(share), self.progress
        before, after = progress[index], progress[index + 1]
        start, stop = self.times[index], self.times[index + 1]
        return start + (share - before) * (stop - start) / (after - before)

    @property
    def transition(self) -> float:
        """20 % to 80 % time."""
        return self.crossing(0.8) - self.crossing(0.2)

    @property
    def half(self) -> float:
        """Time of the 50 % point from the start of the record."""
        return self.crossing(0.5)

    @property
    def duration(self) -> float:
        return self.times[-1] - self.times[0]

    def simplified(self, tolerance: float) -> "Wave":
        """The wave with every point dropped that lies within tolerance (V) of the straight line
        between the points kept on either side of it."""
        if not tolerance >= 0:
            raise SpiceError(f"a wave's tolerance must be zero or more, not {tolerance!r}")
        kept, spans = {0, len(self.times) - 1}, [(0, len(self.times) - 1)]
        while spans:
            first, last = spans.pop()
            worst, where = tolerance, None
            for index in range(first + 1, last):
                share = (self.times[index] - self.times[first]) / (self.times[last] - self.times[first])
                line = self.volts[first] + share * (self.volts[last] - self.volts[first])
                if abs(self.volts[index] - line) > worst:
                    worst, where = abs(self.volts[index] - line), index
            if where is not None:
                kept.add(where)
                spans += [(first, where), (where, last)]
        order = sorted(kept)
        return Wave(tuple(self.times[index] for index in order), tuple(self.volts[index] for index in order),
                    self.vdd, self.rising)


# STIMULUS
@dataclass(frozen=True)
class Stimulus:
    """One edge up and one down, with room for the output to settle after each.

    The edges are straight ramps, or, with rising and falling given, recorded edges whose
    mean 20 % to 80 % time is the transition. The window follows the end of a ramp, and the
    50 % point of a recorded edge, whose tail runs on into the window.
    """

    vdd: float
    transition: float  # s, 20 % to 80 % of the ramp, equal for both edges, or the recorded edges' mean
    unit: float  # s, the delay that the window is scaled from
    resolution: float | None = None  # s, the time that the step is scaled from, where shorter than the unit
    rising: Wave | None = None
    falling: Wave | None = None

    def __post_init__(self):
        for name in ("vdd", "transition", "unit"):
            value = getattr(self, name)
            if not value > 0:
                raise SpiceError(f"stimulus {name} must be positive, not {value!r}")
        if self.resolution is not None and not 0 < self.resolution <= self.unit:
            raise SpiceError(f"stimulus resolution must be positive and at most the unit, not {self.resolution!r}")
        if (self.rising is None) != (self.falling is None):
            raise SpiceError("a recorded stimulus needs both a rising and a falling edge")
        if self.recorded:
            if not self.rising.rising or self.falling.rising:
                raise SpiceError("a recorded stimulus takes a rising edge up and a falling edge down")
            for wave in (self.rising, self.falling):
                if abs(wave.vdd - self.vdd) > 1e-9 * self.vdd:
                    raise SpiceError(f"a recorded edge at {wave.vdd:g} V cannot drive a stimulus at {self.vdd:g} V")
            mean = (self.rising.transition + self.falling.transition) / 2
            if abs(self.transition - mean) > 1e-9 * mean:
                raise SpiceError(f"stimulus transition {self.transition:.6g} s is not the recorded edges' mean "
                                 f"{mean:.6g} s")
            for wave in (self.rising, self.falling):
                if wave.duration - wave.half > self.window:
                    raise SpiceError(f"a recorded edge runs {wave.duration - wave.half:.4g} s past its 50 % point, "
                                     f"beyond the window of {self.window:.4g} s")

    @classmethod
    def recording(cls, rising: Wave, falling: Wave, unit: float) -> "Stimulus":
        """The recorded edges as a stimulus, with their mean 20 % to 80 % time as its transition."""
        return cls(rising.vdd, (rising.transition + falling.transition) / 2, unit, None, rising, falling)

    @property
    def recorded(self) -> bool:
        return self.rising is not None

    @property
    def ramp(self) -> float:
        """0 % to 100 % time of the ramp, or of a ramp of the recorded edges' transition."""
        return self.transition / SWING

    @property
    def window(self) -> float:
        return WINDOW_UNITS * self.unit + WINDOW_RAMPS * self.ramp

    @property
    def rise_at(self) -> float:
        return self.ramp

    @property
    def rise_half(self) -> float:
        """Time at which the rising edge passes 50 %."""
        return self.rise_at + (self.rising.half if self.recorded else self.ramp / 2)

    @property
    def fall_at(self) -> float:
        return self.rise_half + self.window if self.recorded else self.rise_at + self.ramp + self.window

    @property
    def fall_half(self) -> float:
        return self.fall_at + (self.falling.half if self.recorded else self.ramp / 2)

    @property
    def stop(self) -> float:
        return self.fall_half + self.window if self.recorded else self.fall_at + self.ramp + self.window

    @property
    def longest(self) -> float:
        return self.window / 2

    def source(self, name: str, node: str) -> str:
        up, down = self.rise_at, self.fall_at
        if self.recorded:
            points = [(0.0, self.rising.volts[0])]
            for start, wave in ((up, self.rising), (down, self.falling)):
                points += [(start + when - wave.times[0], value) for when, value in zip(wave.times, wave.volts)]
        else:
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
    return _settle(simulate, lambda stimulus: chain_bench(inverter, stimulus, include), vdd, guess, "FO4 chain")


def _settle(simulate, build, vdd: float, guess: float, label: str) -> Chain:
    """The chain that build(stimulus) makes, settled as settle_chain describes."""
    unit = transition = guess
    for _ in range(CHAIN_TRIES):
        stimulus = Stimulus(vdd, transition, unit)
        bench = build(stimulus)
        try:
            chain = chain_result(simulate(bench), stimulus)
        except MeasureError:
            unit, transition = unit * 10, transition * 10
            continue
        if unit / 2 <= chain.unit <= 2 * unit and transition / 2 <= chain.transition <= 2 * transition:
            return chain
        unit, transition = chain.unit, chain.transition
    raise SpiceError(f"no settled {label} after {CHAIN_TRIES} runs, last unit {unit:.4g} s")


# UNIFORM CHAIN
SAMPLES = "wave"  # prefix of the recorded points' names


def uniform_chain_bench(inverter: str, stimulus: Stimulus, effort: float, include: str | None = None,
                        samples: tuple = ()) -> Bench:
    """The in-context chain at a stage effort that need not be an integer.

    Each of the STAGES inverters drives the next stage and a side load of effort - 1
    inverters (effort on the last stage), and each side load drives effort times its own
    input load, so that every stage sees a load of effort times its input. A side load is one
    instance with ngspice's multiplier m, which scales every device and capacitor inside it.
    The measured stage's 50 % crossings are reported as absolute times, and samples are
    times at which its output is read.
    """
    if not (math.isfinite(effort) and effort >= 1):
        raise SpiceError(f"a uniform chain needs a stage effort of at least 1, not {effort!r}")
    name, ports = subckt_ports(inverter)
    _check_ports(f"the chain inverter {name}", ports, ("Y", "A", "VDD", "VSS"))
    vdd, half = stimulus.vdd, _half(stimulus.vdd)
    lines = [OPTIONS, _source(inverter, include), "", f"vsupply vdd 0 {_format(vdd)}",
             stimulus.source("vramp", "c0")]
    for stage in range(1, STAGES + 1):
        lines.append(f"xstage{stage} {_connect(ports, A=f'c{stage - 1}', Y=f'c{stage}')} {name}")
        side = effort - 1 if stage < STAGES else effort
        if side > 0:
            load, end = f"d{stage}", f"e{stage}"
            lines.append(f"xside{stage} {_connect(ports, A=f'c{stage}', Y=load)} {name} m={_format(side)}")
            lines.append(f"xend{stage} {_connect(ports, A=load, Y=end)} {name} m={_format(side * effort)}")

    into, out = f"v(c{MEASURED - 1})", f"v(c{MEASURED})"
    low, high = _format(0.2 * vdd), _format(0.8 * vdd)
    measures = [
        f"meas tran tphl trig {into} val={half} rise=1 targ {out} val={half} fall=1",
        f"meas tran tplh trig {into} val={half} fall=1 targ {out} val={half} rise=1",
        f"meas tran rise trig {out} val={low} rise=1 targ {out} val={high} rise=1",
        f"meas tran fall trig {out} val={high} fall=1 targ {out} val={low} fall=1",
        f"meas tran settle_low find {out} at={_format(stimulus.fall_at)}",
        f"meas tran settle_high find {out} at={_format(stimulus.stop * 0.9999)}",
        f"meas tran cross_fall when {out}={half} fall=1",
        f"meas tran cross_rise when {out}={half} rise=1",
    ]
    names = CHAIN_NAMES + ("cross_fall", "cross_rise")
    for index, when in enumerate(samples):
        measures.append(f"meas tran {SAMPLES}{index} find {out} at={_format(when)}")
    names += tuple(f"{SAMPLES}{index}" for index in range(len(samples)))
    return Bench("\n".join(lines) + "\n", stimulus.analysis(), tuple(measures), names)


# A record spans RECORD_SPAN of its edge's 20 % to 80 % times around the 50 % point, by when
# the tail has come within 0.01 % of the rail, with FINE_POINTS points per 20 % to 80 % time
# across FINE_SPAN and COARSE_POINTS elsewhere. An even grid of 20 points per transition read
# the transition 0.3 % off the simulator's own measure at tt_1p20V_25C.
RECORD_SPAN = (-4, 8)
FINE_SPAN = (-1.5, 2.5)
FINE_POINTS = 50
COARSE_POINTS = 10
RECORD_RESOLUTION = 5  # the record's runs take a time step of a fifth of the usual

# Every deck that a record drives stops at each of its points, so points that lie within
# RECORD_TOLERANCE of the swing from the line through their neighbours are dropped. That
# halved the effort deck of wolt_nand2_1 at tt_1p20V_25C (75 points an edge against 281) and
# moved its g and p by at most 0.1 %.
RECORD_TOLERANCE = 3e-4


def record_grid() -> list[float]:
    """Offsets of a record's points from the 50 % point, in 20 % to 80 % times."""
    (start, stop), (fine_start, fine_stop) = RECORD_SPAN, FINE_SPAN
    offsets = [start + index / COARSE_POINTS for index in range(round((fine_start - start) * COARSE_POINTS))]
    offsets += [fine_start + index / FINE_POINTS for index in range(round((fine_stop - fine_start) * FINE_POINTS))]
    offsets += [fine_stop + index / COARSE_POINTS for index in range(round((stop - fine_stop) * COARSE_POINTS) + 1)]
    return offsets


@dataclass(frozen=True)
class Uniform:
    """The measured stage of a uniform chain at one stage effort, with its output edges as recorded."""

    effort: float
    chain: Chain
    rising: Wave
    falling: Wave

    def stimulus(self) -> Stimulus:
        """The recorded edges as an input, with a window scaled from this chain's stage delay."""
        return Stimulus.recording(self.rising, self.falling, self.chain.unit)


def record_chain(simulate, inverter: str, vdd: float, effort: float, include: str | None = None) -> Uniform:
    """The uniform chain at a stage effort, settled as the FO4 chain is, and its measured stage's edges.

    simulate runs one bench and returns its values. Once settled, the chain is run with a
    window scaled from its own delay and transition for the times of its 50 % crossings, and
    once more with the same stimulus, reading the measured stage's output on the record grid
    around each crossing. The chain returned is measured in that last run.
    """
    label = f"uniform chain at stage effort {effort:g}"
    if not (math.isfinite(effort) and effort >= 1):
        raise SpiceError(f"a uniform chain needs a stage effort of at least 1, not {effort!r}")
    chain = _settle(simulate, lambda given: uniform_chain_bench(inverter, given, effort, include), vdd,
                    first_guess(vdd) * effort / FANOUT, label)

    # The settled run's window was scaled from a guess, so its tail may not hold a whole record.
    # The record's points are read on straight lines between the simulator's, whose kinks
    # would move the 20 % and 80 % points of the record unless the step is fine.
    stimulus = Stimulus(vdd, chain.transition, chain.unit, chain.unit / RECORD_RESOLUTION)
    values = simulate(uniform_chain_bench(inverter, stimulus, effort, include))

    # sample grids
    grids = []
    for crossing, transition, ends in ((values["cross_fall"], chain.fall, stimulus.fall_at),
                                       (values["cross_rise"], chain.rise, stimulus.stop)):
        grid = [crossing + transition * offset for offset in record_grid()]
        if grid[0] <= 0 or grid[-1] >= ends:
            raise MeasureError(f"{label}: the record from {grid[0]:.4g} s to {grid[-1]:.4g} s does not fit in "
                               f"the window before {ends:.4g} s")
        grids.append(grid)

    found = simulate(uniform_chain_bench(inverter, stimulus, effort, include, tuple(grids[0] + grids[1])))
    chain = chain_result(found, stimulus)
    points = [found[f"{SAMPLES}{index}"] for index in range(len(grids[0]) + len(grids[1]))]
    falling, rising = points[:len(grids[0])], points[len(grids[0]):]
    waves = [Wave(tuple(when - grid[0] for when in grid), tuple(wave), vdd, direction)
             for grid, wave, direction in ((grids[0], falling, False), (grids[1], rising, True))]
    waves = [wave.simplified(RECORD_TOLERANCE * vdd) for wave in waves]
    return Uniform(effort, chain, waves[1], waves[0])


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
