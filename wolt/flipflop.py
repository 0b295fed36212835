import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import benches, kit, schematic, spice
from . import template as templates
from .library import CELLS
from .spice import Bench, MeasureError, SpiceError, _format

NAME = "wolt_dfrbp_1"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
INPUTS = ("CLK", "D", "RESET_B")

# TIMING
HALF_PERIOD_UNITS = 40  # FO4 delays of the template inverter per step of the sequence
GUARD_UNITS = 1  # FO4 delays between a sample and the next input ramp
STEP_UNITS = 0.1  # largest time step, in FO4 delays
LOAD = 2e-15  # F on each of Q and Q_N
LOW = 0.1  # share of the supply that a low output stays under
HIGH = 0.9  # share of the supply that a high output stays over
LONG_HOLD = 100  # half periods of each long hold in the width study


@dataclass(frozen=True)
class Expect:
    name: str
    q: int  # level of Q, with Q_N at the other level
    span: int = 1  # steps from this one to the sample, which is taken at the end of the last
    steady: bool = False  # Q and Q_N keep their levels from the start of the span to the sample


@dataclass(frozen=True)
class Step:
    levels: dict
    expect: Expect | None = None
    long: bool = False  # lasts the long hold when the trial has one
    timed: str = ""  # key of DELAYS: the output edges after this step's input edge, whose delays are reported


# SEQUENCE
# Each step changes the inputs at its start and lasts one half period. D and RESET_B move in
# steps of their own, half a period from any clock edge.
SEQUENCE = (
    Step({"CLK": 0, "D": 0, "RESET_B": 0}, Expect("reset at start", 0)),
    Step({"RESET_B": 1}),
    Step({"D": 1}),
    Step({"CLK": 1}, Expect("capture 1", 1)),
    Step({"D": 0}, Expect("hold 1, CLK high, D toggles", 1, span=3, steady=True)),
    Step({"D": 1}),
    Step({"D": 0}),
    Step({"CLK": 0}, Expect("hold 1 on falling edge, D = 0", 1, steady=True)),
    Step({"D": 1}, Expect("hold 1, CLK low, D toggles", 1, span=2, steady=True)),
    Step({"D": 0}),
    Step({"CLK": 1}, Expect("capture 0", 0), timed="fall"),
    Step({"D": 1}, Expect("hold 0, CLK high, D = 1", 0, steady=True)),
    Step({"CLK": 0}, Expect("hold 0 on falling edge, D = 1", 0, steady=True)),
    Step({"CLK": 1}, Expect("capture 1 after 0", 1), timed="rise"),
    Step({"CLK": 0}, Expect("hold 1 on falling edge, D = 1", 1, steady=True)),
    Step({"RESET_B": 0}, Expect("reset while CLK low", 0), timed="clear, CLK low"),
    Step({"RESET_B": 1}, Expect("release while CLK low keeps 0", 0, steady=True)),
    Step({"CLK": 1}, Expect("first capture after release while CLK low", 1)),
    Step({"RESET_B": 0}, Expect("reset while CLK high", 0), timed="clear, CLK high"),
    Step({"CLK": 0}, Expect("reset held across rising edge", 0, span=2, steady=True)),
    Step({"CLK": 1}),
    Step({"RESET_B": 1}, Expect("release while CLK high keeps 0", 0, span=2, steady=True)),
    Step({"CLK": 0}),
    Step({"CLK": 1}, Expect("first capture after release while CLK high", 1)),
)

# Appended for the width study. Each latch holds each level while its data input sits at the
# other one, so that the leakage of its switched-off data gate works against its feedback.
LONG_HOLDS = (
    Step({"D": 0}, Expect("long hold of 1, CLK high", 1, steady=True), long=True),
    Step({"CLK": 0}, Expect("long hold of 1, CLK low", 1, steady=True), long=True),
    Step({"CLK": 1}, Expect("capture 0 after long hold", 0)),
    Step({"D": 1}, Expect("long hold of 0, CLK high", 0, steady=True), long=True),
    Step({"CLK": 0}, Expect("long hold of 0, CLK low", 0, steady=True), long=True),
)

# Input and its edge, then (label, output, edge) of each delay reported after it. A clear that
# moves no output leaves its delays at NO_EDGE, which only a failed expectation of its step allows.
NO_EDGE = -1.0
DELAYS = {
    "rise": (("clk", "rise"), (("CLK to Q rise", "q", "rise"), ("CLK to Q_N fall", "q_n", "fall"))),
    "fall": (("clk", "rise"), (("CLK to Q fall", "q", "fall"), ("CLK to Q_N rise", "q_n", "rise"))),
    "clear, CLK low": (("reset_b", "fall"), (("RESET_B to Q fall, CLK low", "q", "fall"),
                                              ("RESET_B to Q_N rise, CLK low", "q_n", "rise"))),
    "clear, CLK high": (("reset_b", "fall"), (("RESET_B to Q fall, CLK high", "q", "fall"),
                                               ("RESET_B to Q_N rise, CLK high", "q_n", "rise"))),
}


class Check(NamedTuple):
    name: str
    passed: bool
    detail: str


@dataclass(frozen=True)
class Outcome:
    checks: list[Check]
    margins: dict[str, float]  # V by which each expectation clears its level, negative when it fails
    delays: dict[str, float | None]  # s, 50 % of CLK or RESET_B to 50 % of the output, not judged
    unit: float  # s, the FO4 delay that the sequence is scaled from

    @property
    def passed(self) -> bool:
        return all(check.passed for check in self.checks)

    @property
    def failed(self) -> list[str]:
        return [check.name for check in self.checks if not check.passed]


# CORNER AND TIME SCALE
def corner_of(corner) -> kit.Corner:
    return kit.corner(corner) if isinstance(corner, str) else corner


def fo4(corner, folder) -> benches.Chain:
    """The template inverter's FO4 chain at the corner, from its schematic."""
    corner = corner_of(corner)
    inverter = schematic.spice("inv_1", templates.load())

    def simulate(bench):
        return spice.simulate([bench], corner.process, corner.temp, folder, "fo4")[0]

    return benches.settle_chain(simulate, inverter, corner.vdd, benches.first_guess(corner.vdd))


# NETLIST
def ports(netlist: str) -> list[str]:
    """Ports of the flip-flop's subcircuit, in the netlist's order."""
    try:
        name, found = benches.subckt_ports(netlist)
    except SpiceError:
        name = None
    if name is None or name.lower() != NAME:
        raise SpiceError(f"the netlist has no .subckt {NAME} as its first subcircuit")
    benches._check_ports(NAME, found, PORTS)
    return found


def read(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing netlist {path}")
    return path.read_text()


# BENCH
@dataclass(frozen=True)
class Trial:
    bench: Bench
    vdd: float
    unit: float
    windows: tuple  # (Expect, start, sample) per expectation, in s
    delays: tuple  # (label, measure name, expectation that may fail without it or None) per delay


def _schedule(steps, hold: int, half: float) -> list[float]:
    """Start time of every step, and the end of the last as the final entry."""
    starts = [0.0]
    for step in steps:
        starts.append(starts[-1] + half * (hold if step.long and hold else 1))
    return starts


def _sources(steps, starts, vdd: float, ramp: float) -> list[str]:
    lines = []
    for pin in INPUTS:
        level = steps[0].levels[pin]
        points = [(0.0, level * vdd)]
        for step, start in zip(steps[1:], starts[1:]):
            if pin in step.levels and step.levels[pin] != level:
                points += [(start, level * vdd), (start + ramp, step.levels[pin] * vdd)]
                level = step.levels[pin]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {benches._pwl(points)}")
    return lines


def _checks(index: int, expect: Expect, start: float, sample: float) -> list[str]:
    at = _format(sample)
    lines = [f"meas tran e{index}_q find v(q) at={at}", f"meas tran e{index}_qn find v(q_n) at={at}"]
    if expect.steady:
        worst_q, worst_qn = ("min", "max") if expect.q else ("max", "min")
        span = f"from={_format(start)} to={at}"
        lines += [f"meas tran e{index}_q_worst {worst_q} v(q) {span}",
                  f"meas tran e{index}_qn_worst {worst_qn} v(q_n) {span}"]
    return lines


def _timed(step: Step, position: int, start: float, half: str) -> list[tuple[str, str, str]]:
    (pin, trigger), outputs = DELAYS[step.timed]
    found = []
    for label, node, edge in outputs:
        name = f"d{position}_{node}_{edge}"
        found.append((label, name, f"meas tran {name} trig v({pin}) val={half} {trigger}=1 td={_format(start)} "
                                   f"targ v({node}) val={half} {edge}=1 td={_format(start)}"))
    return found


def _optional(step: Step) -> bool:
    return step.timed.startswith("clear")


def trial(netlist: str, vdd: float, chain: benches.Chain, hold: int = 0, largest: float | None = None) -> Trial:
    """The sequence as one transient, with LONG_HOLDS appended when hold half periods are asked.

    largest overrides the largest time step, which a hold of many half periods needs to keep
    the run's memory in bounds; ngspice still stops at every input ramp.
    """
    steps = SEQUENCE + (LONG_HOLDS if hold else ())
    return _transient(netlist, steps, vdd, chain, hold, largest or STEP_UNITS * chain.unit, LOAD)


def _transient(netlist: str, steps, vdd: float, chain: benches.Chain, hold: int, largest: float, load: float,
               include: str | None = None) -> Trial:
    order = ports(netlist)
    half = HALF_PERIOD_UNITS * chain.unit
    ramp = chain.transition / benches.SWING
    starts = _schedule(steps, hold, half)

    nets = {"Q": "q", "Q_N": "q_n", "CLK": "clk", "D": "d", "RESET_B": "reset_b"}
    lines = [benches.OPTIONS, benches._source(netlist, include), "", f"vsupply vdd 0 {_format(vdd)}"]
    lines += _sources(steps, starts, vdd, ramp)
    lines += [f"xdut {benches._connect(order, **nets)} {NAME}", f"cq q 0 {_format(load)}",
              f"cqn q_n 0 {_format(load)}"]

    windows, measures, delays = [], [], []
    for position, step in enumerate(steps):
        if step.timed:
            for label, name, line in _timed(step, position, starts[position], _format(vdd / 2)):
                delays.append((label, name, step.expect.name if _optional(step) else None))
                if _optional(step):
                    measures.append(f"let {name} = {NO_EDGE}")
                measures.append(line)
        if step.expect is None:
            continue
        sample = starts[position + step.expect.span] - GUARD_UNITS * chain.unit
        windows.append((step.expect, starts[position], sample))
        measures += _checks(len(windows) - 1, step.expect, starts[position], sample)

    names = tuple(line.split()[2] for line in measures if line.startswith("meas "))
    analysis = f"tran {_format(largest)} {_format(starts[-1])} 0 {_format(largest)}"
    bench = Bench("\n".join(lines) + "\n", analysis, tuple(measures), names)
    return Trial(bench, vdd, chain.unit, tuple(windows), tuple(delays))


# JUDGEMENT
def measured(values: dict, name: str) -> float:
    if name not in values:
        raise SpiceError(f"the run reports no {name}")
    value = values[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise SpiceError(f"{name} is {value!r}, not a number")
    return value


def margin(value: float, high: bool, vdd: float) -> float:
    return value - HIGH * vdd if high else LOW * vdd - value


def _volts(value: float) -> str:
    return f"{round(value, 3) + 0.0:.3f} V"


def time_text(value: float) -> str:
    for scale, unit in ((1e-6, "us"), (1e-9, "ns"), (1e-12, "ps")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} s"


def judge(index: int, expect: Expect, start: float, sample: float, values: dict, vdd: float) -> tuple[Check, float]:
    q, qn = measured(values, f"e{index}_q"), measured(values, f"e{index}_qn")
    margins = [margin(q, expect.q, vdd), margin(qn, not expect.q, vdd)]
    detail = f"Q {_volts(q)} and Q_N {_volts(qn)} at {time_text(sample)}"
    if expect.steady:
        worst_q, worst_qn = measured(values, f"e{index}_q_worst"), measured(values, f"e{index}_qn_worst")
        margins += [margin(worst_q, expect.q, vdd), margin(worst_qn, not expect.q, vdd)]
        detail += f", worst Q {_volts(worst_q)} and Q_N {_volts(worst_qn)} from {time_text(start)}"
    least = min(margins)
    return Check(expect.name, least > 0, detail), least


def outcome(trial: Trial, values: dict) -> Outcome:
    checks, margins = [], {}
    for index, (expect, start, sample) in enumerate(trial.windows):
        check, least = judge(index, expect, start, sample, values, trial.vdd)
        checks.append(check)
        margins[expect.name] = least
    failed = {check.name for check in checks if not check.passed}
    delays = {}
    for label, name, excuse in trial.delays:
        delay = measured(values, name)
        if delay == NO_EDGE and excuse in failed:
            delays[label] = None
        elif delay > 0:
            delays[label] = delay
        else:
            raise SpiceError(f"{label} is {delay:.4g} s, not a positive delay")
    return Outcome(checks, margins, delays, trial.unit)


# TRIALS
def trials(netlist: str, corner, folder, hold: int = 0, chain: benches.Chain | None = None) -> Outcome:
    """The flip-flop's function trials at one corner, as one transient."""
    corner = corner_of(corner)
    chain = chain or fo4(corner, folder)
    built = trial(netlist, corner.vdd, chain, hold)
    values = spice.simulate([built.bench], corner.process, corner.temp, folder, "dfrbp")[0]
    return outcome(built, values)


# BALANCE BENCH
# D and RESET_B settle a half period ahead of each rising CLK edge, and each capture starts from
# the other output level, so both timed edges of Q and Q_N are full swings.
BALANCE_SEQUENCE = (
    Step({"CLK": 0, "D": 0, "RESET_B": 0}, Expect("reset at start", 0)),
    Step({"RESET_B": 1}, Expect("release keeps 0", 0)),
    Step({"D": 1}, Expect("D rises ahead of the edge", 0)),
    Step({"CLK": 1}, Expect("capture 1", 1), timed="rise"),
    Step({"CLK": 0}, Expect("falling edge keeps 1", 1)),
    Step({"D": 0}, Expect("D falls ahead of the edge", 1)),
    Step({"CLK": 1}, Expect("capture 0", 0), timed="fall"),
)
# Output edges of each ratio, as (rising, falling) labels of DELAYS
PAIRS = {"Q": ("CLK to Q rise", "CLK to Q fall"), "Q_N": ("CLK to Q_N rise", "CLK to Q_N fall")}
WINDOW_SHARE = 0.5  # share of the half period that a clock-to-output delay may take


@dataclass(frozen=True)
class Balance:
    trial: Trial
    load: float  # F on each of Q and Q_N

    @property
    def longest(self) -> float:
        return WINDOW_SHARE * HALF_PERIOD_UNITS * self.trial.unit


@dataclass(frozen=True)
class Figure:
    delays: dict[str, float]  # s, by DELAYS label

    def pair(self, output: str) -> tuple[float, float]:
        """(rising, falling) delay of the output."""
        rising, falling = PAIRS[output]
        return self.delays[rising], self.delays[falling]

    def skew(self, output: str) -> float:
        return benches.worst([self.pair(output)])

    @property
    def ratio(self) -> float:
        return benches.worst(self.pair(output) for output in PAIRS)


def balance_load(simulate, inverter: str, stimulus: benches.Stimulus, include: str | None = None) -> float:
    """FANOUT times the template inverter's input capacitance, charge over swing, in F."""
    bench = benches.balance_bench(CELLS["inv_1"], inverter, stimulus, include=include)
    return benches.FANOUT * bench.capacitance(simulate(bench.bench))["A"]


def balance_bench(netlist: str, vdd: float, chain: benches.Chain, load: float,
                  include: str | None = None) -> Balance:
    """Both captures of the register at the chain's FO4 transition, with load on Q and on Q_N.

    netlist is the register's subcircuit, whose ports are checked; with include, the deck reads
    it from that file instead of holding its text.
    """
    if not load > 0:
        raise SpiceError(f"the output load must be positive, not {load!r} F")
    stimulus = chain.stimulus(vdd)
    largest = min(stimulus.ramp, stimulus.unit) / benches.STEPS
    trial = _transient(netlist, BALANCE_SEQUENCE, vdd, chain, 0, largest, load, include)
    return Balance(trial, load)


def figure(balance: Balance, values: dict) -> Figure:
    """The four clock-to-output delays; an output off its rail or a delay out of its window raises."""
    found = outcome(balance.trial, values)
    if not found.passed:
        details = "; ".join(f"{check.name}: {check.detail}" for check in found.checks if not check.passed)
        raise MeasureError(f"{NAME} balance bench: output not at its rail ({details})")
    for label, delay in found.delays.items():
        if delay > balance.longest:
            raise MeasureError(f"{label} is {time_text(delay)}, longer than the bench allows "
                               f"({time_text(balance.longest)})")
    return Figure(dict(found.delays))


def report(found: Outcome) -> list[str]:
    lines = [f"{'pass' if check.passed else 'FAIL'}  {check.name}: {check.detail}" for check in found.checks]
    lines += [f"{label}: {'no edge' if delay is None else time_text(delay)}" for label, delay in found.delays.items()]
    return lines


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m wolt.flipflop", description="function trials of wolt_dfrbp_1")
    parser.add_argument("netlist", help="a netlist with .subckt wolt_dfrbp_1, such as signoff extract writes")
    parser.add_argument("corners", nargs="+", help="corner names")
    parser.add_argument("--folder", default="build/dfrbp_trials", help="run folder")
    args = parser.parse_args(argv)
    try:
        text = read(args.netlist)
        failed = False
        for corner in args.corners:
            found = trials(text, corner, Path(args.folder) / corner)
            print(f"{NAME} at {corner} from {args.netlist}: FO4 delay {time_text(found.unit)}, "
                  f"half period {time_text(HALF_PERIOD_UNITS * found.unit)}, {LOAD * 1e15:g} fF on Q and Q_N")
            for line in report(found):
                print("  " + line)
            failed = failed or not found.passed
    except (SpiceError, kit.KitError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
