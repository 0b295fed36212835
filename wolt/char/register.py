import math
from dataclasses import dataclass, field, replace

from .. import benches
from ..benches import _check_ports, _connect, _format, subckt_ports
from ..library import Cell
from ..spice import MeasureError, SpiceError
from . import tables
from .session import Session

# TIMING
# Events sit SPACING_UNITS FO4 delays apart, plus two of the slowest ramps of the run, so that
# every output has settled before the next event. The 4.9 FO4 delays of RESET_B to Q with CLK
# low at ss_0p45V_m40C set the margin.
SPACING_UNITS = 16
STEP_UNITS = 0.1  # largest time step, in FO4 delays
LOW, HIGH = 0.1, 0.9  # shares of the supply that a settled output stays under or over

# CONSTRAINT SEARCH
# Times in FO4 delays here are in the Setting's unit: the FO4 delay, grown in proportion to the load
# past tables.WINDOW_LOAD inverter pins as the tables' window is, so twice it at the middle load.
LATE = 1.10  # a trial passes with its delay at most this times the relaxed delay
RELATIVE_STOP = 0.005  # of the value
FLOOR_UNITS = 1 / 200  # of the FO4 delay, the least step, so that a boundary at zero ends
FLOOR_TIME = 1e-12  # s, the least step at most: half the 2 ps that a re-simulated entry may miss by
BRACKET_UNITS = 0.04  # FO4 delays, the least half width of a bracket around the neighbour's value
FIRST = (-2.0, 4.0)  # FO4 delays, the first entry's bracket
# ngspice's default chgtol (1e-14 C) exceeds the whole charge of a register node, so its truncation
# error test never shortens a step, and a pushed clock-to-Q reads up to 3 % low at ss_0p45V_m40C.
# With these options clock-to-Q stays within about 1e-4 of a run at a largest step of 0.005 of the
# corner's FO4 delay, which a slow push-out needs: there the hold with D falling at the slowest D
# moves 4 ns per 1e-3.
TRIAL_OPTIONS = ".options reltol=1e-4 trtol=0.1 chgtol=1e-20"
WIDEN = 8  # times a bracket is moved out by its own width before its boundary is called outside it
MAX_TRIALS = 40  # simulations of one entry, bracket and widening included
AMPLE = 0.4  # spacings of setup, hold or pulse width for the relaxed delay
CONSTRAINT_SLEWS = (1, 3, 5)  # slew indices of tables.SLEW_STEPS in the 3 by 3 tables
PULSE_LEAST = 0.1  # of the pulse's ramp, the narrowest pulse tried: its peak is at 55 % of the supply

RAMPS = {"CLK": "rc", "D": "rd", "RESET_B": "rr"}
NETS = {"Q": "q", "Q_N": "q_n", "CLK": "clk", "D": "d", "RESET_B": "reset_b"}


class SearchError(SpiceError):
    pass


# SCENARIOS
@dataclass(frozen=True)
class Edge:
    pin: str
    at: float  # spacings, time of the 50 % point
    level: int
    skewed: int = 0  # +1 later by the skew, -1 earlier


@dataclass(frozen=True)
class Scenario:
    """One transient: the inputs' edges, and the edge whose effect on Q is judged."""

    name: str
    start: dict  # pin -> level at the start
    edges: tuple
    judged: int  # index into edges of the clock or reset edge that Q answers
    q: int  # Q after the judged edge
    end: float  # spacings
    steady: bool = False  # Q must not move at all (removal)

    def edge(self) -> Edge:
        return self.edges[self.judged]

    def time(self, edge: Edge, spacing: float, skew: float) -> float:
        return edge.at * spacing + edge.skewed * skew


def _centre(edge: Edge) -> str:
    text = f"{_format(edge.at)}*sp"
    if edge.skewed:
        text += "+sk" if edge.skewed > 0 else "-sk"
    return text


def pwl(scenario: Scenario, pin: str, vdd: float) -> str:
    """The pin's source. A pulse (a skewed edge right after an edge of the same pin at the same time)
    keeps its ramps' slope and is cut to a triangle when it is narrower than a ramp, so that its
    50 % width is the skew down to a peak just over half the supply."""
    level = scenario.start[pin]
    points = [f"0 {_format(level * vdd)}"]
    ramp = RAMPS[pin]
    edges = sorted((e for e in scenario.edges if e.pin == pin), key=lambda e: (e.at, e.skewed))
    index = 0
    while index < len(edges):
        edge = edges[index]
        following = edges[index + 1] if index + 1 < len(edges) else None
        if following is not None and following.skewed > 0 and following.at == edge.at and not edge.skewed:
            height = f"min(1,0.5+sk/(2*{ramp}))"
            sign = "+" if edge.level > level else "-"
            peak = f"{{{_format(level * vdd)}{sign}{_format(vdd)}*{height}}}"
            centre = _centre(edge)
            points += [f"{{{centre}-{ramp}/2}} {_format(level * vdd)}",
                       f"{{{centre}-{ramp}/2+{ramp}*{height}}} {peak}",
                       f"{{{centre}+sk+{ramp}/2-{ramp}*{height}+{ramp}*0.001}} {peak}",
                       f"{{{centre}+sk+{ramp}/2}} {_format(following.level * vdd)}"]
            level = following.level
            index += 2
            continue
        centre = _centre(edge)
        points.append(f"{{{centre}-{ramp}/2}} {_format(level * vdd)}")
        points.append(f"{{{centre}+{ramp}/2}} {_format(edge.level * vdd)}")
        level = edge.level
        index += 1
    return "pwl(" + " ".join(points) + ")"


# Q is 0 after the reset at the start unless a clock edge captures a 1 first. The constrained or
# pulsed edge carries the skew; its sign says which way a larger skew moves it from the judged edge.
def scenarios() -> dict[str, Scenario]:
    start = {"CLK": 0, "D": 0, "RESET_B": 0}
    up, first = Edge("RESET_B", 1, 1), {"CLK": 0, "D": 1, "RESET_B": 0}
    found = {
        # setup: D moves the skew before the rising clock edge
        "setup_rise": Scenario("setup, D rising", start, (up, Edge("D", 3, 1, -1), Edge("CLK", 3, 1)), 2, 1, 4),
        "setup_fall": Scenario("setup, D falling", first, (up, Edge("CLK", 2, 1), Edge("CLK", 2.5, 0),
                                                         Edge("D", 4, 0, -1), Edge("CLK", 4, 1)), 4, 0, 5),
        # hold: D moves the skew after the rising clock edge, which must capture the old level
        "hold_rise": Scenario("hold, D rising", first, (up, Edge("CLK", 2, 1), Edge("CLK", 2.5, 0),
                                                       Edge("D", 3, 0), Edge("CLK", 4, 1), Edge("D", 4, 1, 1)),
                              4, 0, 5),
        "hold_fall": Scenario("hold, D falling", start, (up, Edge("D", 2, 1), Edge("CLK", 3, 1),
                                                        Edge("D", 3, 0, 1)), 2, 1, 4),
        # recovery: RESET_B releases the skew before the rising clock edge, which must capture D
        "recovery": Scenario("recovery", first, (Edge("RESET_B", 3, 1, -1), Edge("CLK", 3, 1)), 1, 1, 4),
        # removal: RESET_B releases the skew after the rising clock edge, which must not capture D
        "removal": Scenario("removal", first, (Edge("CLK", 3, 1), Edge("RESET_B", 3, 1, 1)), 0, 0, 4,
                            steady=True),
        # pulse widths: the pulse's second edge lies the skew after its first
        "clk_high": Scenario("CLK high pulse", first, (up, Edge("CLK", 2, 1), Edge("CLK", 2, 0, 1)), 1, 1, 3.5),
        "clk_low": Scenario("CLK low pulse", start, (up, Edge("CLK", 2, 1), Edge("D", 2.5, 1), Edge("CLK", 3, 0),
                                                     Edge("CLK", 3, 1, 1)), 4, 1, 4.5),
        "reset_low": Scenario("RESET_B low pulse, CLK low", first,
                              (up, Edge("CLK", 2, 1), Edge("CLK", 2.5, 0), Edge("RESET_B", 3, 0),
                               Edge("RESET_B", 3, 1, 1)), 3, 0, 4.5),
        "reset_low_clk_high": Scenario("RESET_B low pulse, CLK high", first,
                                       (up, Edge("CLK", 2, 1), Edge("RESET_B", 3, 0), Edge("RESET_B", 3, 1, 1)),
                                       2, 0, 4.5),
    }
    return found


SCENARIOS = scenarios()


# DECKS
@dataclass(frozen=True)
class Setting:
    """Numbers of one point: the time unit (the FO4 delay, grown with the load), the three ramps
    (0 % to 100 %), the load on Q and Q_N."""

    vdd: float
    unit: float
    clock: float
    data: float
    reset: float
    load: float
    resolution: float = 0.0  # s, the time the step is scaled from; the unit where zero

    @property
    def spacing(self) -> float:
        return SPACING_UNITS * self.unit + 2 * max(self.clock, self.data, self.reset)

    def params(self, skew: float = 0.0) -> dict:
        return {"sp": self.spacing, "sk": skew, "rc": self.clock, "rd": self.data, "rr": self.reset,
                "cl": self.load}

    def analysis(self, end: float) -> str:
        step = STEP_UNITS * (self.resolution or self.unit)
        return f"tran {_format(step)} {_format(end)} 0 {_format(step)}"

    def floor(self) -> float:
        return min(FLOOR_UNITS * self.unit, FLOOR_TIME)

    def describe(self) -> str:
        return (f"ramps CLK {self.clock:.4g} s, D {self.data:.4g} s, RESET_B {self.reset:.4g} s, "
                f"load {self.load:.4g} F")


def deck(cell: Cell, dut: str, include: str, scenario: Scenario, vdd: float, models: list[str]) -> str:
    """The scenario's transient on the extracted register, with every time a parameter; a scenario
    with a skewed edge is a constraint trial, and takes TRIAL_OPTIONS."""
    name, ports = subckt_ports(dut)
    _check_ports(name, ports, cell.ports)
    nets = dict(NETS, VSS="vss")
    options = TRIAL_OPTIONS if any(edge.skewed for edge in scenario.edges) else benches.OPTIONS
    lines = [f"* {cell.name} {scenario.name}", *models, options, f".include {include}",
             ".param sp=1n sk=0 rc=10p rd=10p rr=10p cl=1f",
             f"vsupply vdd 0 {_format(vdd)}", "vground vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{NETS[pin]} {NETS[pin]} 0 {pwl(scenario, pin, vdd)}")
    lines += [f"xdut {_connect(ports, **nets)} {name}", "cq q 0 {cl}", "cqn q_n 0 {cl}", ".end", ""]
    return "\n".join(lines)


def models(process: str, temp: float) -> list[str]:
    return [f".lib cornerMOSlv.lib mos_{process}", f".temp {_format(temp)}"]


# JUDGEMENT
def judged_measures(scenario: Scenario, setting: Setting, skew: float) -> tuple[list[str], tuple[str, ...]]:
    """Measures of one trial: Q before and after the judged edge, and the edge's delay to Q."""
    spacing = setting.spacing
    edge = scenario.edge()
    at = scenario.time(edge, spacing, skew)
    half = _format(setting.vdd / 2)
    trigger = "rise" if edge.level else "fall"
    answer = "rise" if scenario.q else "fall"
    ramp = max(setting.clock, setting.data, setting.reset)
    before = at - ramp
    end = scenario.end * spacing
    lines = [f"meas tran qstart find v(q) at={_format(before)}",
             f"meas tran qend find v(q) at={_format(end * 0.9999)}",
             f"meas tran qpeak max v(q) from={_format(before)} to={_format(end)}"]
    names = ["qstart", "qend", "qpeak"]
    if not scenario.steady:
        lines.append(f"meas tran delay trig v({NETS[edge.pin]}) val={half} {trigger}=1 td={_format(before)} "
                     f"targ v(q) val={half} {answer}=1 td={_format(before)}")
        names.append("delay")
    return lines, tuple(names)


def passed(scenario: Scenario, vdd: float, values: dict, relaxed: float | None) -> bool:
    """The rule of a constraint trial: Q settles right, and its delay is at most LATE times the
    relaxed one. A trial that gives no delay or no level passes nothing."""
    if not scenario.steady and (relaxed is None or not relaxed > 0):
        raise SearchError(f"{scenario.name}: no relaxed delay to judge against")
    end = values.get("qend")
    if end is None or not math.isfinite(end):
        return False
    if scenario.q:
        right = end > HIGH * vdd
    else:
        right = end < LOW * vdd
    if scenario.steady:
        peak = values.get("qpeak")
        return right and peak is not None and math.isfinite(peak) and peak < LOW * vdd
    delay = values.get("delay")
    return right and delay is not None and math.isfinite(delay) and 0 < delay <= LATE * relaxed


def check_start(scenario: Scenario, vdd: float, values: dict) -> None:
    """Q before the judged edge is the other level (or the same, for a steady one); else the
    scenario itself is broken, which is an error and not a failed trial."""
    start = values.get("qstart")
    was = scenario.q if scenario.steady else 1 - scenario.q
    if start is None or (start < HIGH * vdd if was else start > LOW * vdd):
        raise SpiceError(f"{scenario.name}: Q is {start!r} V before the judged edge, not {'high' if was else 'low'}")


# SEARCH
@dataclass
class Found:
    value: float  # s, the least passing skew
    bracket: tuple[float, float]  # failing, passing
    trials: int


def search(trial, start: tuple[float, float], floor: float, limits: tuple[float, float],
           max_trials: int = MAX_TRIALS, widen: int = WIDEN, relative: float = RELATIVE_STOP) -> Found:
    """The least skew at which trial passes, by bisection, for a trial that passes above a boundary.

    start is the first bracket (failing end, passing end). Each end that does not hold is moved
    out by the bracket's width, at most widen times and never past limits; the bisection stops
    once the bracket is narrower than relative times the value or floor, whichever is larger.
    A boundary outside the reach of the bracket, or one not found in max_trials trials, is an error.
    """
    low, high = start
    if not (limits[0] <= low < high <= limits[1]):
        raise SearchError(f"bracket {low:.4g} to {high:.4g} s is not inside {limits[0]:.4g} to {limits[1]:.4g} s")
    if not floor > 0:
        raise SearchError(f"the search's least step must be positive, not {floor!r}")
    count = 0

    def run(skew):
        nonlocal count
        if count >= max_trials:
            raise SearchError(f"no boundary within {max_trials} trials (bracket {low:.4g} to {high:.4g} s)")
        count += 1
        return trial(skew)

    # the passing end
    low_fails = False
    for moves in range(widen + 1):
        if run(high):
            break
        if moves == widen or high >= limits[1]:
            raise SearchError(f"the boundary lies above {high:.4g} s, outside the bracket")
        low, high, low_fails = high, min(high + (high - low), limits[1]), True
    # the failing end
    for moves in range(widen + 1):
        if low_fails or not run(low):
            break
        if moves == widen or low <= limits[0]:
            raise SearchError(f"the boundary lies below {low:.4g} s, outside the bracket")
        low, high = max(low - (high - low), limits[0]), low
    while high - low > max(relative * abs(high), floor):
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return Found(high, (low, high), count)


def neighbour_bracket(value: float | None, unit: float) -> tuple[float, float]:
    """The first bracket of an entry: around its neighbour's value, or FIRST for the first entry."""
    if value is None:
        return FIRST[0] * unit, FIRST[1] * unit
    half = max(BRACKET_UNITS * unit, 0.25 * abs(value))
    return value - half, value + half


def limits(scenario: Scenario, setting: Setting) -> tuple[float, float]:
    """Skews that keep every edge of the scenario in its place, with a ramp to spare."""
    spacing, ramp = setting.spacing, max(setting.clock, setting.data, setting.reset)
    skewed = [e for e in scenario.edges if e.skewed]
    if len(skewed) != 1:
        raise SearchError(f"{scenario.name} has {len(skewed)} skewed edges, not one")
    edge = skewed[0]
    others = [e.at for e in scenario.edges if e is not edge and e.pin == edge.pin and e.at != edge.at]
    gap = min([abs(edge.at - at) for at in others] + [0.5]) * spacing - ramp
    if edge.pin == scenario.edge().pin:  # a pulse: its second edge follows its first
        return PULSE_LEAST * ramp, gap
    return -gap, gap


# CONSTRAINT TABLE JOB
@dataclass
class Constraint:
    """One 3 by 3 table: rows by the constrained pin's transition, columns by the clock's."""

    kind: str
    values: list  # s, [row][column]
    relaxed: list  # s, the delay with an ample skew
    trials: int = 0


def entry(session: Session, scenario: Scenario, setting: Setting, neighbour: float | None) -> tuple[Found, float]:
    """One table entry: the relaxed delay, then the search from the neighbour's bracket."""
    vdd = setting.vdd

    def simulate(skew):
        lines, names = judged_measures(scenario, setting, skew)
        found = session.point(setting.params(skew), setting.analysis(scenario.end * setting.spacing), lines, names)
        check_start(scenario, vdd, found)
        return found

    relaxed = 0.0
    if not scenario.steady:
        ample = AMPLE * setting.spacing
        found = simulate(ample)
        relaxed = found.get("delay") or 0.0
        if not relaxed > 0 or not passed(scenario, vdd, found, relaxed):
            raise SearchError(f"{scenario.name} at {setting.describe()}: the register fails with an ample skew "
                              f"of {ample:.4g} s")
    span = limits(scenario, setting)
    low, high = neighbour_bracket(neighbour, setting.unit)
    low, high = max(low, span[0]), min(high, span[1])
    if low >= high:
        low, high = span
    try:
        result = search(lambda skew: passed(scenario, vdd, simulate(skew), relaxed or None), (low, high),
                        setting.floor(), span)
    except SearchError as error:
        raise SearchError(f"{scenario.name} at {setting.describe()}: {error}") from None
    if not scenario.steady:
        result.trials += 1
    return result, relaxed


def constraint_table(session: Session, kind: str, setting_of) -> Constraint:
    """Search every entry of one table in one ngspice session; setting_of(row, column) gives its Setting."""
    scenario = SCENARIOS[kind]
    size = len(CONSTRAINT_SLEWS)
    values = [[0.0] * size for _ in range(size)]
    relaxed = [[0.0] * size for _ in range(size)]
    total, previous = 0, None
    for row in range(size):
        for column in range(size):
            neighbour = values[row][column - 1] if column else (values[row - 1][0] if row else previous)
            found, relaxed[row][column] = entry(session, scenario, setting_of(row, column), neighbour)
            values[row][column] = previous = found.value
            total += found.trials
    return Constraint(kind, values, relaxed, total)


# TABLE SCENARIOS
# The clock table's transient: Q rises, the clock toggles twice with D equal to Q, D falls while
# CLK is low, Q falls, and the clock toggles again. Each window runs from its event's first ramp
# point to the next event's, and names the state after the event (CLK D RESET_B Q).
CLOCK = Scenario("clock", {"CLK": 0, "D": 1, "RESET_B": 0},
                 (Edge("RESET_B", 1, 1), Edge("CLK", 2, 1), Edge("CLK", 3, 0), Edge("CLK", 4, 1), Edge("CLK", 5, 0),
                  Edge("D", 5.5, 0), Edge("CLK", 6, 1), Edge("CLK", 7, 0), Edge("CLK", 8, 1)), 1, 1, 9)
CLOCK_WINDOWS = (("q_rise", 1, "1111"), ("clk_fall_1", 2, "0111"), ("clk_rise_1", 3, "1111"),
                 ("clk_fall_1b", 4, "0111"), ("d_fall", 5, "0011"), ("q_fall", 6, "1010"),
                 ("clk_fall_0", 7, "0010"), ("clk_rise_0", 8, "1010"))
# The reset table's: Q is cleared with CLK low, released, set again, and cleared with CLK high.
RESET = Scenario("reset", {"CLK": 0, "D": 1, "RESET_B": 0},
                 (Edge("RESET_B", 1, 1), Edge("CLK", 2, 1), Edge("CLK", 2.5, 0), Edge("RESET_B", 3, 0),
                  Edge("RESET_B", 4, 1), Edge("CLK", 5, 1), Edge("RESET_B", 6, 0)), 3, 0, 7)
RESET_WINDOWS = (("clear_clk_low", 3, "0100"), ("release", 4, "0110"), ("clear_clk_high", 6, "1100"))
# Pin charges: D in both clock phases and RESET_B, with Q at 0 throughout.
PINS = Scenario("pins", {"CLK": 0, "D": 0, "RESET_B": 0},
                (Edge("RESET_B", 1, 1), Edge("D", 2, 1), Edge("D", 3, 0), Edge("CLK", 4, 1), Edge("D", 5, 1),
                 Edge("D", 6, 0), Edge("RESET_B", 7, 0), Edge("RESET_B", 8, 1)), 3, 0, 9)
PIN_WINDOWS = (("d_rise_clk_low", 1), ("d_fall_clk_low", 2), ("d_rise_clk_high", 4), ("d_fall_clk_high", 5),
               ("reset_fall", 6), ("reset_rise", 7))
# Every event that switches no output and that the clock table does not hold: CLK and D under reset,
# RESET_B in each CLK and D state with Q at 0, D in both clock phases, and CLK falling with D apart
# from Q. Each window is named after its event and the state before it.
EVENTS = Scenario("events", {"CLK": 0, "D": 0, "RESET_B": 0},
                  (Edge("CLK", 1, 1), Edge("RESET_B", 2, 1), Edge("RESET_B", 3, 0), Edge("CLK", 4, 0),
                   Edge("RESET_B", 5, 1), Edge("RESET_B", 6, 0), Edge("D", 7, 1), Edge("RESET_B", 8, 1),
                   Edge("RESET_B", 9, 0), Edge("CLK", 10, 1), Edge("RESET_B", 11, 1), Edge("RESET_B", 12, 0),
                   Edge("CLK", 13, 0), Edge("D", 14, 0), Edge("RESET_B", 15, 1), Edge("D", 16, 1), Edge("D", 17, 0),
                   Edge("CLK", 18, 1), Edge("D", 19, 1), Edge("CLK", 20, 0), Edge("CLK", 21, 1), Edge("D", 22, 0),
                   Edge("CLK", 23, 0)), 20, 1, 24)
EVENT_WINDOWS = (("clk_rise_reset_d0", 0), ("reset_rise_clk_high_d0", 1), ("reset_fall_clk_high_d0", 2),
                 ("clk_fall_reset_d0", 3), ("reset_rise_clk_low_d0", 4), ("reset_fall_clk_low_d0", 5),
                 ("d_rise_clk_low_reset", 6), ("reset_rise_clk_low_d1", 7), ("reset_fall_clk_low_d1", 8),
                 ("clk_rise_reset_d1", 9), ("reset_rise_clk_high_d1", 10), ("reset_fall_clk_high_d1", 11),
                 ("clk_fall_reset_d1", 12), ("d_fall_clk_low_reset", 13), ("d_rise_clk_low", 15),
                 ("d_fall_clk_low", 16), ("d_rise_clk_high", 18), ("clk_fall_d1_q0", 19), ("d_fall_clk_high", 21),
                 ("clk_fall_d0_q1", 22))
# Passive energies from the clock table's windows, where D equals Q; two windows are averaged
CLOCK_PASSIVE = {"clk_rise_d1_q1": ("clk_rise_1",), "clk_fall_d1_q1": ("clk_fall_1", "clk_fall_1b"),
                 "clk_rise_d0_q0": ("clk_rise_0",), "clk_fall_d0_q0": ("clk_fall_0",)}


def follow(scenario: Scenario) -> list[str]:
    """States (CLK D RESET_B Q) before each edge of a scenario that starts in reset, and after its last,
    by the register's function."""
    if scenario.start["RESET_B"]:
        raise SpiceError(f"{scenario.name} starts with RESET_B high, so Q is not known")
    times = [edge.at for edge in scenario.edges]
    if any(edge.skewed for edge in scenario.edges) or times != sorted(set(times)):
        raise SpiceError(f"{scenario.name} has skewed or coinciding edges, so its order is not known")
    levels, q = dict(scenario.start), 0
    found = []
    for edge in scenario.edges:
        found.append(state_name((levels["CLK"], levels["D"], levels["RESET_B"], q)))
        if edge.pin == "CLK" and edge.level and not levels["CLK"] and levels["RESET_B"]:
            q = levels["D"]
        levels[edge.pin] = edge.level
        if not levels["RESET_B"]:
            q = 0
    found.append(state_name((levels["CLK"], levels["D"], levels["RESET_B"], q)))
    return found


def windows(scenario: Scenario, setting: Setting, marks) -> list[tuple[str, float, float]]:
    """(name, start, end) of each marked event: from its ramp's start to the next event's."""
    spacing = setting.spacing
    ramps = {"CLK": setting.clock, "D": setting.data, "RESET_B": setting.reset}
    starts = [edge.at * spacing - ramps[edge.pin] / 2 for edge in scenario.edges]
    found = []
    for name, index, *_ in marks:
        end = starts[index + 1] if index + 1 < len(starts) else scenario.end * spacing
        found.append((name, starts[index], end))
    return found


def charge_measures(scenario: Scenario, setting: Setting, marks, sources=("vsupply", "vground")):
    lines, names = [], []
    for name, start, end in windows(scenario, setting, marks):
        for source in sources:
            label = f"{source[1:]}_{name}"
            lines.append(f"meas tran {label} integ i({source}) from={_format(start)} to={_format(end)}")
            names.append(label)
    return lines, names


def edge_measures(label: str, trigger: str, trigger_edge: str, at: float, node: str, edge: str,
                  setting: Setting) -> tuple[list[str], list[str]]:
    """Delay from the trigger's 50 % point to the node's, and the node's 20 % to 80 % time, for
    the first such edges after a quarter spacing before at."""
    vdd = setting.vdd
    half, low, high = _format(vdd / 2), _format(0.2 * vdd), _format(0.8 * vdd)
    since = _format(at - setting.spacing / 4)
    first, second = (low, high) if edge == "rise" else (high, low)
    return ([f"meas tran {label} trig v({trigger}) val={half} {trigger_edge}=1 td={since} "
             f"targ v({node}) val={half} {edge}=1 td={since}",
             f"meas tran {label}_slew trig v({node}) val={first} {edge}=1 td={since} "
             f"targ v({node}) val={second} {edge}=1 td={since}"], [label, f"{label}_slew"])


def _require(values: dict, label: str) -> dict:
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise MeasureError(f"{label}: no value for {', '.join(missing)}")
    return values


def _levels(scenario: Scenario, setting: Setting, checks) -> tuple[list[str], list[str]]:
    """Measures of Q at given times (spacings), each named q_at_INDEX."""
    lines, names = [], []
    for index, (at, _) in enumerate(checks):
        lines.append(f"meas tran q_at_{index} find v(q) at={_format(at * setting.spacing)}")
        names.append(f"q_at_{index}")
    return lines, names


def _settled(label: str, values: dict, checks, vdd: float) -> None:
    for index, (at, level) in enumerate(checks):
        value = values[f"q_at_{index}"]
        if (value < HIGH * vdd) if level else (value > LOW * vdd):
            raise MeasureError(f"{label}: Q is {value:.4g} V at {at} spacings, not {'high' if level else 'low'}; "
                               f"the stimulus is too short for this point")


def _table_point(session: Session, setting: Setting, scenario: Scenario, label: str, trigger: tuple, edges,
                 marks, checks, extra=()) -> dict:
    """One point of a delay table: the edges' delays and transitions after the trigger pin's edge,
    the charges of the marked events, and Q's level at each check."""
    lines, names = [], []
    pin, trigger_edge = trigger
    for name, at, node, edge in edges:
        more, labels = edge_measures(name, pin, trigger_edge, at * setting.spacing, node, edge, setting)
        lines += more
        names += labels
    for more, labels in (charge_measures(scenario, setting, marks), *extra, _levels(scenario, setting, checks)):
        lines += more
        names += labels
    values = _require(session.point(setting.params(), setting.analysis(scenario.end * setting.spacing), lines,
                                    names), label)
    _settled(label, values, checks, setting.vdd)
    return values


def clock_point(session: Session, setting: Setting) -> dict:
    """One point of the CLK to Q tables: both output edges of both pins, and the charges of each event."""
    clock_charges = charge_measures(CLOCK, setting, [w for w in CLOCK_WINDOWS if w[0].startswith("clk_")], ("vclk",))
    return _table_point(session, setting, CLOCK, "CLK to Q point", ("clk", "rise"),
                        (("q_rise", 2, "q", "rise"), ("qn_fall", 2, "q_n", "fall"), ("q_fall", 6, "q", "fall"),
                         ("qn_rise", 6, "q_n", "rise")), CLOCK_WINDOWS,
                        ((2 - 0.05, 0), (3 - 0.05, 1), (5.5 - 0.05, 1), (7 - 0.05, 0), (9 - 0.05, 0)),
                        (clock_charges,))


def reset_point(session: Session, setting: Setting) -> dict:
    """One point of the RESET_B tables: Q falling and Q_N rising, with CLK low and with CLK high."""
    return _table_point(session, setting, RESET, "RESET_B to Q point", ("reset_b", "fall"),
                        (("q_fall_clk_low", 3, "q", "fall"), ("qn_rise_clk_low", 3, "q_n", "rise"),
                         ("q_fall_clk_high", 6, "q", "fall"), ("qn_rise_clk_high", 6, "q_n", "rise")), RESET_WINDOWS,
                        ((3 - 0.05, 1), (4 - 0.05, 0), (6 - 0.05, 1), (7 - 0.05, 0)))


def pins_point(session: Session, setting: Setting) -> dict:
    """Charges that D and RESET_B draw on each edge, with Q held at 0."""
    lines, names = [], []
    for source, marks in (("vd", PIN_WINDOWS[:4]), ("vreset_b", PIN_WINDOWS[4:])):
        more, labels = charge_measures(PINS, setting, marks, (source,))
        lines += more
        names += labels
    checks = tuple((at - 0.05, 0) for at in (2, 4, 7, 9))
    more, labels = _levels(PINS, setting, checks)
    values = _require(session.point(setting.params(), setting.analysis(PINS.end * setting.spacing), lines + more,
                                    names + labels), "pin charge point")
    _settled("pin charge point", values, checks, setting.vdd)
    return values


def events_point(session: Session, setting: Setting) -> dict:
    """Supply and ground charges of every event that switches no output, with Q checked before each edge."""
    lines, names = charge_measures(EVENTS, setting, EVENT_WINDOWS)
    levels = follow(EVENTS)
    checks = tuple((edge.at - 0.05, int(state[3])) for edge, state in zip(EVENTS.edges, levels))
    checks += ((EVENTS.end - 0.05, int(levels[-1][3])),)
    more, labels = _levels(EVENTS, setting, checks)
    values = _require(session.point(setting.params(), setting.analysis(EVENTS.end * setting.spacing), lines + more,
                                    names + labels), "event point")
    _settled("event point", values, checks, setting.vdd)
    return values


# LEAKAGE
def states() -> list[tuple[int, int, int, int]]:
    """(CLK, D, RESET_B, Q) of every state the register can hold: Q is 0 under reset."""
    return [(clk, d, reset, q) for reset in (0, 1) for clk in (0, 1) for d in (0, 1) for q in ((0, 1) if reset else (0,))]


def nodes(clk: int, d: int, reset: int, q: int) -> dict[str, int]:
    """Levels of the register's inner nets in a state, after its circuit."""
    if not reset:
        q = 0
        m2, m1 = 1, (d if not clk else 0)
    elif clk:
        m2, m1 = 1 - q, q
    else:
        m2, m1 = 1 - d, d
    return {"cn": 1 - clk, "cp": clk, "m1": m1, "m2": m2, "mf": 1 - m2, "s1": 1 - q, "s2": q, "sf": 1 - q,
            "q": q, "q_n": 1 - q}


def state_name(state) -> str:
    return "".join(str(level) for level in state)


def leakage_bench(cell: Cell, dut: str, include: str, vdd: float):
    """One copy of the register per state, its inner nets set by .nodeset, at the operating point."""
    from ..spice import Bench

    name, ports = subckt_ports(dut)
    _check_ports(name, ports, cell.ports)
    lines = [benches.OPTIONS, f".include {include}", ""]
    measures, names = [], []
    for index, state in enumerate(states()):
        clk, d, reset, q = state
        levels = dict(zip(cell.inputs, (clk, d, reset)))
        nets = {pin: (f"high{index}" if level else "0") for pin, level in levels.items()}
        nets.update(Q=f"q{index}", Q_N=f"qn{index}", VDD=f"supply{index}")
        lines += [f"vsupply{index} supply{index} 0 {_format(vdd)}", f"vhigh{index} high{index} 0 {_format(vdd)}",
                  f"xdut{index} {_connect(ports, **nets)} {name}"]
        inner = nodes(*state)
        sets = [f"v(xdut{index}.{net})={_format(level * vdd)}" for net, level in inner.items() if net not in ("q", "q_n")]
        sets += [f"v(q{index})={_format(inner['q'] * vdd)}", f"v(qn{index})={_format(inner['q_n'] * vdd)}"]
        lines.append(".nodeset " + " ".join(sets))
        measures += [f"let leak{index} = -(i(vsupply{index}) + i(vhigh{index})) * {_format(vdd)}",
                     f"let level{index} = v(q{index})"]
        names += [f"leak{index}", f"level{index}"]
    return Bench("\n".join(lines) + "\n", "op", tuple(measures), tuple(names))


def leakage(values: dict, vdd: float) -> dict[str, float]:
    """{state: W}, with each copy checked to hold the state it was set to."""
    found = {}
    for index, state in enumerate(states()):
        level = values[f"level{index}"]
        if (level < HIGH * vdd) if state[3] else (level > LOW * vdd):
            raise SpiceError(f"the register set to state {state_name(state)} settles with Q at {level:.4g} V")
        value = values[f"leak{index}"]
        if not value > 0:
            raise SpiceError(f"the register draws {value:.4g} W in state {state_name(state)}, not a positive leakage")
        found[state_name(state)] = value
    return found


# JOBS
TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSES = ("clk_high", "clk_low", "reset_low", "reset_low_clk_high")
KINDS = ("leakage", "clock", "reset", "pins", "events") + TABLES + PULSES
CONSTRAINED = {"setup_rise": "D", "setup_fall": "D", "hold_rise": "D", "hold_fall": "D", "recovery": "RESET_B",
               "removal": "RESET_B", "clk_high": "CLK", "clk_low": "CLK", "reset_low": "RESET_B",
               "reset_low_clk_high": "RESET_B"}


def setting(scale: tables.Scale, clock: int = 3, data: int = 3, reset: int = 3, load: int = 3) -> Setting:
    """The Setting at index points of a corner's scale; the spacing grows with the load as the tables' window does."""
    value = scale.loads[load]
    unit = scale.unit * max(1.0, value / (tables.WINDOW_LOAD * scale.capacitance))
    return Setting(scale.vdd, unit, scale.slews[clock], scale.slews[data], scale.slews[reset], value,
                   tables.resolution(unit, value, scale.capacitance))


def event_setting(scale: tables.Scale, index: int) -> Setting:
    """A point of the events job: every ramp at one slew index and the smallest load.

    No output switches in the events' windows, so the step follows the FO4 delay and not the finer one
    of the small load. At tt_1p20V_25C and ss_0p45V_m40C that moved no energy by more than 10 aJ and
    cut the job's time to 34 % and 25 %."""
    return replace(setting(scale, clock=index, data=index, reset=index, load=0), resolution=scale.unit)


def _constrained(kind: str, scale: tables.Scale, own: int, clock: int) -> Setting:
    pin = CONSTRAINED[kind]
    if pin == "CLK":
        return setting(scale, clock=own)
    if pin == "D":
        return setting(scale, clock=clock, data=own)
    return setting(scale, clock=clock, reset=own)


def measure(kind: str, cell: Cell, path: str, corner, scale: tables.Scale, folder, name: str):
    """The raw results of one job of the register at one corner."""
    from .. import spice

    dut = open(path).read()
    if kind == "leakage":
        values = spice.simulate([leakage_bench(cell, dut, path, scale.vdd)], corner.process, corner.temp, folder,
                                name)[0]
        return leakage(values, scale.vdd)
    scenario = {"clock": CLOCK, "reset": RESET, "pins": PINS, "events": EVENTS}.get(kind) or SCENARIOS[kind]
    with Session(deck(cell, dut, path, scenario, scale.vdd, models(corner.process, corner.temp)), folder,
                 name) as session:
        if kind == "clock":
            return [[clock_point(session, setting(scale, clock=i, load=j)) for j in range(tables.SIZE)]
                    for i in range(tables.SIZE)]
        if kind == "reset":
            return [[reset_point(session, setting(scale, reset=i, load=j)) for j in range(tables.SIZE)]
                    for i in range(tables.SIZE)]
        if kind == "pins":
            return pins_point(session, setting(scale))
        if kind == "events":
            return [events_point(session, event_setting(scale, i)) for i in range(tables.SIZE)]
        if kind in TABLES:
            return constraint_table(session, kind, lambda row, column: _constrained(
                kind, scale, CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]))
        found, previous = [], None
        for index in CONSTRAINT_SLEWS:
            result, _ = entry(session, scenario, _constrained(kind, scale, index, 3), previous)
            found.append(result.value)
            previous = result.value
        return found


def weight(kind: str) -> int:
    """Simulations of a job, roughly, for the progress count."""
    fixed = {"leakage": 1, "pins": 1, "events": tables.SIZE, "clock": tables.SIZE ** 2, "reset": tables.SIZE ** 2}
    return fixed.get(kind, 9 * 14 if kind in TABLES else 3 * 14)


# ASSEMBLY
@dataclass
class RegisterData:
    """The register's figures at one corner, in s, F, J and W; tables are [slew][load] or [row][column]."""

    clock: dict = field(default_factory=dict)  # q_rise, q_fall, qn_rise, qn_fall and their _slew, energies
    reset: dict = field(default_factory=dict)  # q_fall, qn_rise and their _slew, energy
    constraints: dict = field(default_factory=dict)  # kind -> 3 by 3
    pulses: dict = field(default_factory=dict)  # kind -> 3 values
    capacitance: dict = field(default_factory=dict)  # pin -> (rise, fall)
    passive: dict = field(default_factory=dict)  # event -> 7 values by the pin's own ramp, with no output switching
    leakage: dict = field(default_factory=dict)  # state CLK D RESET_B Q -> W


def energy(values: dict, window: str, start: float, end: float, leak: float, vdd: float, loads: float) -> float:
    """Internal energy of one event: the mean of the charge drawn from VDD and returned to VSS, times VDD,
    less the leakage over the window and half the C VDD^2 of each switching output's load."""
    charge = (values[f"ground_{window}"] - values[f"supply_{window}"]) / 2
    return charge * vdd - leak * (end - start) - loads * vdd * vdd / 2


def _grid(size: int = tables.SIZE) -> list:
    return [[0.0] * size for _ in range(size)]


def assemble(scale: tables.Scale, results: dict) -> RegisterData:
    """RegisterData from the results of every job at one corner, {kind: result}."""
    vdd = scale.vdd
    leak = results["leakage"]
    data = RegisterData(leakage=leak)
    names = ("q_rise", "q_fall", "qn_rise", "qn_fall")
    data.clock = {key: _grid() for key in names + tuple(f"{n}_slew" for n in names) + ("q_rise_energy",
                                                                                         "q_fall_energy")}
    keys = tuple(CLOCK_PASSIVE) + tuple(name for name, _ in EVENT_WINDOWS)
    data.passive = {key: [0.0] * tables.SIZE for key in keys}
    for i in range(tables.SIZE):
        for j in range(tables.SIZE):
            values = results["clock"][i][j]
            point = setting(scale, clock=i, load=j)
            for key in names:
                data.clock[key][i][j] = values[key]
                data.clock[f"{key}_slew"][i][j] = values[f"{key}_slew"] / benches.SWING
            spans = {name: (start, end) for name, start, end in windows(CLOCK, point, CLOCK_WINDOWS)}
            states = {name: state for name, _, state in CLOCK_WINDOWS}
            for key in ("q_rise", "q_fall"):
                start, end = spans[key]
                data.clock[f"{key}_energy"][i][j] = energy(values, key, start, end, leak[states[key]], vdd, 2 * point.load)
            if j == 0:
                for key, names_of in CLOCK_PASSIVE.items():
                    data.passive[key][i] = sum(energy(values, name, *spans[name], leak[states[name]], vdd, 0)
                                               for name in names_of) / len(names_of)
    after = follow(EVENTS)[1:]
    for i in range(tables.SIZE):
        values = results["events"][i]
        point = event_setting(scale, i)
        for (name, start, end), (_, index) in zip(windows(EVENTS, point, EVENT_WINDOWS), EVENT_WINDOWS):
            data.passive[name][i] = energy(values, name, start, end, leak[after[index]], vdd, 0)
    data.reset = {key: _grid() for key in ("q_fall", "qn_rise", "q_fall_slew", "qn_rise_slew", "energy")}
    for i in range(tables.SIZE):
        for j in range(tables.SIZE):
            values = results["reset"][i][j]
            point = setting(scale, reset=i, load=j)
            spans = {name: (start, end) for name, start, end in windows(RESET, point, RESET_WINDOWS)}
            # each output's slower clock phase, and the energy of Q's
            for key in ("q_fall", "qn_rise"):
                slower = max(("clk_low", "clk_high"), key=lambda phase: values[f"{key}_{phase}"])
                data.reset[key][i][j] = values[f"{key}_{slower}"]
                data.reset[f"{key}_slew"][i][j] = values[f"{key}_{slower}_slew"] / benches.SWING
            phase = max(("clk_low", "clk_high"), key=lambda phase: values[f"q_fall_{phase}"])
            window = f"clear_{phase}"
            state = next(state for name, _, state in RESET_WINDOWS if name == window)
            data.reset["energy"][i][j] = energy(values, window, *spans[window], leak[state], vdd, 2 * point.load)
    data.constraints = {kind: results[kind].values for kind in TABLES}
    data.pulses = {kind: results[kind] for kind in PULSES}
    clock = results["clock"][3][0]
    pins = results["pins"]
    data.capacitance = {
        "CLK": (-(clock["clk_clk_rise_1"] + clock["clk_clk_rise_0"]) / 2 / vdd,
                (clock["clk_clk_fall_1"] + clock["clk_clk_fall_0"]) / 2 / vdd),
        # D while the master is open, where it loads its driver most
        "D": (-pins["d_d_rise_clk_low"] / vdd, pins["d_d_fall_clk_low"] / vdd),
        "RESET_B": (-pins["reset_b_reset_rise"] / vdd, pins["reset_b_reset_fall"] / vdd),
    }
    for pin, pair in data.capacitance.items():
        if not all(value > 0 for value in pair):
            raise SpiceError(f"pin {pin} of the register takes a charge of {pair} F times the swing, not a positive one")
    return data


def specify(data: RegisterData) -> dict[str, float]:
    """The Verilog model's timing in ns: each table's middle entry, so that it lies within its table."""
    middle, centre = tables.SIZE // 2, len(CONSTRAINT_SLEWS) // 2
    found = {key: data.clock[key][middle][middle] for key in ("q_rise", "q_fall", "qn_rise", "qn_fall")}
    found["clear"] = data.reset["q_fall"][middle][middle]
    found["preset"] = data.reset["qn_rise"][middle][middle]
    found.update({kind: data.constraints[kind][centre][centre] for kind in TABLES})
    found.update({kind: data.pulses[kind][centre] for kind in ("clk_high", "clk_low")})
    found["reset_low"] = max(data.pulses["reset_low"][centre], data.pulses["reset_low_clk_high"][centre])
    return {key: value / 1e-9 for key, value in found.items()}
