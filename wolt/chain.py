import math
import time
import tomllib
from concurrent.futures import as_completed
from dataclasses import dataclass
from pathlib import Path

from . import benches, effort, kit, pool, spice
from .benches import Stimulus
from .library import CELLS
from .spice import _format

RUN = Path("build/chain")
EDGES = effort.EDGES  # of a stage's output
INPUTS = ("rise", "fall")  # of the chain's input
PORTS = ("Y", "A", "VDD", "VSS")

UNIT_EFFORT = 4.0  # C_inv is the template's C_in fitted on the edge of the uniform chain at this effort
MAX_CANDIDATES = 8  # stage counts tried before the search gives up
SPLITS = 200  # halvings of the crossing search, far below any size step
# The chain deck's step is a quarter of the usual. At tt_1p20V_25C the usual step put every stage
# delay of the chain 1, 4, 16 within 0.1 % of a 16 times finer step's, and a quarter of it within 0.01 %.
RESOLUTION = 4
SHAPING_STAGES = 2  # like stages before stage 1, as the uniform chain has before its measured stage
SIGNIFICANT = 9  # digits that a stage effort is kept to, so that 64 ** (1 / 3) is 4

BOUNDS = {"gap": "chain_gap", "stage_gap": "chain_stage_gap"}  # figure: its row in the limits file


class ChainError(spice.SpiceError):
    """A chain that cannot be sized, built or compared from what was given or measured."""


# EFFORT VALUES
@dataclass(frozen=True)
class Values:
    """The template inverter's g and p per output edge, fitted on the edge of a uniform chain at one stage effort."""

    corner: str
    effort: float  # stage effort of the uniform chain
    tau: float  # s
    capacitance: float  # F, C_in
    transition: float  # s, the uniform chain's 20 % to 80 % time, mean of both edges
    g: dict  # {output edge: g}
    p: dict  # {output edge: p}

    def __post_init__(self):
        for name in ("tau", "capacitance", "transition"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ChainError(f"effort values at {self.corner}: {name} {value!r} is not a positive number")
        for name in ("g", "p"):
            table = getattr(self, name)
            if set(table) != set(EDGES):
                raise ChainError(f"effort values at {self.corner}: {name} is given for {sorted(table)}, "
                                 f"not for {sorted(EDGES)}")
            for output, value in table.items():
                if not (math.isfinite(value) and value > 0):
                    raise ChainError(f"effort values at {self.corner}: {name} of the {output} output {value!r} is "
                                     f"not a positive number")

    def mean(self) -> "Values":
        """The same values with rise and fall replaced by their mean."""
        g, p = sum(self.g.values()) / 2, sum(self.p.values()) / 2
        return Values(self.corner, self.effort, self.tau, self.capacitance, self.transition,
                      {output: g for output in EDGES}, {output: p for output in EDGES})


def values(stage: effort.Stage) -> Values:
    """The RC fit's g and p of each output edge."""
    g = {output: stage.edges[output].g_rc for output in EDGES}
    p = {output: stage.edges[output].p_rc for output in EDGES}
    return Values(stage.corner, stage.effort, stage.tau, stage.capacitance, stage.chain.transition, g, p)


def nominal(cin: float, cload: float, count: int) -> float:
    """The stage effort (Cload / Cin) ** (1 / count), to SIGNIFICANT digits."""
    return float(f"{(cload / cin) ** (1 / count):.{SIGNIFICANT}g}")


def check_capacitances(cin, cload) -> None:
    for name, value in (("Cin", cin), ("Cload", cload)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ChainError(f"{name} must be a positive capacitance in units of the template's C_in, not {value!r}")
    if cload < cin:
        raise ChainError(f"Cload {cload:g} is below Cin {cin:g}; a chain drives a load at least as large as its input")


# CHAIN MODEL
def outputs(count: int, edge: str) -> tuple[str, ...]:
    """The output edge of every stage for one input edge of the chain."""
    if edge not in INPUTS:
        raise ChainError(f"unknown input edge {edge!r}")
    other = {"rise": "fall", "fall": "rise"}
    found, current = [], edge
    for _ in range(count):
        current = other[current]
        found.append(current)
    return tuple(found)


def electrical(values: Values, sizes, load: float) -> tuple[float, ...]:
    """Electrical effort of every stage: the next stage's size over its own, and the load over the last's C_in."""
    sizes = list(sizes)
    if not sizes:
        raise ChainError("a chain needs at least one stage")
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise ChainError(f"stage sizes must be positive, not {sizes}")
    if not (math.isfinite(load) and load > 0):
        raise ChainError(f"the load must be a positive capacitance, not {load!r} F")
    return tuple(after / before for before, after in zip(sizes, sizes[1:])) + (
        load / (sizes[-1] * values.capacitance),)


def delays(values: Values, sizes, load: float, edge: str) -> tuple[float, ...]:
    """tau (g h + p) of every stage for one input edge, in s, with g and p of the stage's output edge."""
    efforts = electrical(values, sizes, load)
    return tuple(values.tau * (values.g[output] * stage_effort + values.p[output])
                 for stage_effort, output in zip(efforts, outputs(len(efforts), edge)))


def ideal(values: Values, first: float, load: float, count: int) -> tuple[float, ...]:
    """Sizes that minimise the slower input edge's delay, with g h equal within each parity.

    Each input edge on its own is fastest where every stage has the same g h, as the
    lecture's method of equal stage efforts gives, and odd and even stages then have
    different electrical efforts. Where the slower edge at its own optimum is still the
    slower one, that optimum stands. Otherwise the two edges cross between the two optima,
    and the crossing is the least delay of the slower edge.
    """
    if count < 1:
        raise ChainError(f"a chain needs at least one stage, not {count}")
    total = load / (first * values.capacitance)
    odd, even = (count + 1) // 2, count // 2
    if even == 0:
        return (first,)

    def sizes(odd_effort: float) -> tuple[float, ...]:
        even_effort = (total / odd_effort ** odd) ** (1 / even)
        found = [first]
        for stage in range(1, count):
            found.append(found[-1] * (odd_effort if stage % 2 else even_effort))
        return tuple(found)

    def totals(odd_effort: float) -> dict:
        chain = sizes(odd_effort)
        return {edge: sum(delays(values, chain, load, edge)) for edge in INPUTS}

    own = {}
    for edge in INPUTS:
        odd_g, even_g = (values.g[output] for output in outputs(2, edge))
        stage_effort = (odd_g ** odd * even_g ** even * total) ** (1 / count)
        own[edge] = stage_effort / odd_g
    for edge in INPUTS:
        found = totals(own[edge])
        other = "fall" if edge == "rise" else "rise"
        if found[edge] >= found[other]:
            return sizes(own[edge])

    # rise minus fall changes sign once between the two optima
    def difference(logarithm: float) -> float:
        found = totals(math.exp(logarithm))
        return found["rise"] - found["fall"]

    low, high = sorted(math.log(value) for value in own.values())
    low_positive = difference(low) > 0
    for _ in range(SPLITS):
        middle = (low + high) / 2
        if (difference(middle) > 0) == low_positive:
            low = middle
        else:
            high = middle
    return sizes(math.exp((low + high) / 2))


def rounded(sizes) -> tuple[int, ...]:
    """Every size to the nearest whole multiple of the template, one at least."""
    return tuple(max(1, math.floor(size + 0.5)) for size in sizes)


@dataclass(frozen=True)
class Candidate:
    """One stage count, sized on its own values and predicted as rounded."""

    values: Values
    load: float  # F
    ideal: tuple  # sizes before rounding
    sizes: tuple  # whole multiples of the template

    @property
    def count(self) -> int:
        return len(self.sizes)

    @property
    def efforts(self) -> tuple[float, ...]:
        return electrical(self.values, self.sizes, self.load)

    def predicted(self, edge: str) -> tuple[float, ...]:
        return delays(self.values, self.sizes, self.load, edge)

    @property
    def slower(self) -> str:
        """The input edge whose predicted chain delay is longer."""
        totals = {edge: sum(self.predicted(edge)) for edge in INPUTS}
        return max(INPUTS, key=lambda edge: totals[edge])

    @property
    def delay(self) -> float:
        """The predicted delay of the slower input edge, s."""
        return sum(self.predicted(self.slower))


def candidate(values: Values, first: float, load: float, count: int, sizing: Values | None = None) -> Candidate:
    """A chain of count stages sized with sizing (default: values) and predicted with values."""
    chosen = ideal(sizing or values, first, load, count)
    return Candidate(values, load, chosen, rounded(chosen))


def search(cin: float, cload: float, corner: str, fit) -> tuple[Candidate, list[Candidate], Values]:
    """The chosen candidate, every candidate tried by stage count, and the values that C_inv comes from.

    fit(efforts) returns {stage effort: Values} at the given stage efforts. The search starts
    at the stage count whose nominal effort is nearest UNIT_EFFORT and its two neighbours,
    and steps outwards while the best candidate lies at an end of those tried.
    """
    check_capacitances(cin, cload)
    known: dict[float, Values] = {}

    def fitted(wanted) -> None:
        wanted = sorted({value for value in wanted if value not in known})
        if not wanted:
            return
        found = fit(wanted)
        for value in wanted:
            if value not in found:
                raise ChainError(f"no effort values were fitted at stage effort {value:g}")
            if found[value].corner != corner:
                raise ChainError(f"effort values fitted at {found[value].corner} cannot size a chain at {corner}")
            if found[value].effort != value:
                raise ChainError(f"effort values fitted at stage effort {found[value].effort:g} were given for "
                                 f"{value:g}")
            known[value] = found[value]

    start = max(1, round(math.log(cload / cin) / math.log(UNIT_EFFORT)))
    counts = {count for count in (start - 1, start, start + 1) if count >= 1}
    fitted([UNIT_EFFORT] + [nominal(cin, cload, count) for count in counts])
    unit = known[UNIT_EFFORT]
    load = cload * unit.capacitance
    tried: dict[int, Candidate] = {}
    while True:
        fitted(nominal(cin, cload, count) for count in counts)
        for count in counts - set(tried):
            tried[count] = candidate(known[nominal(cin, cload, count)], cin, load, count)
        best = min(tried.values(), key=lambda item: (item.delay, item.count))
        if best.count == max(tried):
            following = best.count + 1
        elif best.count == min(tried) and best.count > 1:
            following = best.count - 1
        else:
            break
        if len(tried) >= MAX_CANDIDATES:
            raise ChainError(f"no best stage count among {len(tried)} candidates "
                             f"({min(tried)} to {max(tried)} stages); the best has {best.count}")
        counts = {following}
    return best, [tried[count] for count in sorted(tried)], unit


# SHAPING STAGES
@dataclass(frozen=True)
class Shaping:
    """The stages that drive stage 1, each loaded by the next and by side gates that drive their own load."""

    sizes: tuple  # from the ramp's end to stage 1's driver
    first: int  # size of stage 1
    side: int  # side gates beside each following stage, in multiples of the template
    end: int  # the side gates' load, in multiples of the template

    @property
    def loads(self) -> tuple[float, ...]:
        """What each shaping stage drives, in multiples of the template."""
        return tuple(following + self.side for following in self.sizes[1:] + (self.first,))

    @property
    def efforts(self) -> tuple[float, ...]:
        return tuple(load / size for load, size in zip(self.loads, self.sizes))


def shaping(chain: Candidate) -> Shaping:
    """SHAPING_STAGES stages at stage 1's electrical effort within one gate of load, so that stage 1 sees the
    edge of a like stage."""
    first, target = chain.sizes[0], chain.efforts[0]
    if target >= 1:
        side = math.floor(first * (target - 1) + 0.5)
        return Shaping((first,) * SHAPING_STAGES, first, side, math.floor(side * target + 0.5) if side else 0)
    sizes = [first]
    for _ in range(SHAPING_STAGES):
        sizes.insert(0, max(1, math.floor(sizes[0] / target + 0.5)))
    return Shaping(tuple(sizes[:-1]), first, 0, 0)


# BUILT CHAIN
@dataclass(frozen=True)
class Built:
    bench: spice.Bench
    chain: Candidate
    shaping: Shaping
    stimulus: Stimulus


def chain_bench(inverter: str, chain: Candidate, vdd: float, include: str | None = None) -> Built:
    """The rounded chain of the template inverter, one instance per stage with its multiplier, behind its
    shaping stage and into the load capacitor, with every stage's delay for both input edges.

    The ramp drives the first shaping stage, and the last one's output c0 is the chain's
    input. Each net switches once in each direction, so its first rise and first fall are the
    ones the measures want.
    """
    name, ports = benches.subckt_ports(inverter)
    benches._check_ports(f"the chain inverter {name}", ports, PORTS)
    stage = shaping(chain)
    predicted = [delay for edge in INPUTS for delay in chain.predicted(edge)]
    total = max(sum(chain.predicted(edge)) for edge in INPUTS)
    stimulus = Stimulus(vdd, chain.values.transition, total, min(predicted) / RESOLUTION)
    half, low, high = _format(vdd / 2), _format(0.2 * vdd), _format(0.8 * vdd)

    lines = [benches.OPTIONS, benches._source(inverter, include), "", f"vsupply vdd 0 {_format(vdd)}",
             stimulus.source("vramp", "s0")]
    for index, size in enumerate(stage.sizes, 1):
        output = "c0" if index == len(stage.sizes) else f"s{index}"
        lines.append(f"xshape{index} {benches._connect(ports, A=f's{index - 1}', Y=output)} {name} m={size}")
        if stage.side:
            lines.append(f"xside{index} {benches._connect(ports, A=output, Y=f'd{index}')} {name} m={stage.side}")
            lines.append(f"xend{index} {benches._connect(ports, A=f'd{index}', Y=f'e{index}')} {name} m={stage.end}")
    for index, size in enumerate(chain.sizes, 1):
        lines.append(f"xstage{index} {benches._connect(ports, A=f'c{index - 1}', Y=f'c{index}')} {name} m={size}")
    lines.append(f"cload c{chain.count} 0 {_format(chain.load)}")

    measures, names = [], []
    for edge in INPUTS:
        directions = (edge,) + outputs(chain.count, edge)
        for index in range(1, chain.count + 1):
            measures.append(f"meas tran {edge}_{index} trig v(c{index - 1}) val={half} {directions[index - 1]}=1 "
                            f"targ v(c{index}) val={half} {directions[index]}=1")
            names.append(f"{edge}_{index}")
    measures += [f"meas tran input_rise trig v(c0) val={low} rise=1 targ v(c0) val={high} rise=1",
                 f"meas tran input_fall trig v(c0) val={high} fall=1 targ v(c0) val={low} fall=1",
                 f"meas tran after_up find v(c{chain.count}) at={_format(stimulus.fall_at)}",
                 f"meas tran after_down find v(c{chain.count}) at={_format(stimulus.stop * 0.9999)}"]
    names += ["input_rise", "input_fall", "after_up", "after_down"]
    bench = spice.Bench("\n".join(lines) + "\n", stimulus.analysis(), tuple(measures), tuple(names))
    return Built(bench, chain, stage, stimulus)


def first_input() -> str:
    """The chain's input edge that follows the ramp's rising edge."""
    return "fall" if SHAPING_STAGES % 2 else "rise"


@dataclass(frozen=True)
class Comparison:
    """Predicted against ngspice delays of every stage, for each input edge of the chain."""

    chain: Candidate
    shaping: Shaping
    measured: dict  # {input edge: stage delays in s}
    input_edges: dict  # {"rise": s, "fall": s}, 20 % to 80 % of the edges that stage 1 sees

    def predicted(self, edge: str) -> tuple[float, ...]:
        return self.chain.predicted(edge)

    def sums(self, edge: str) -> dict:
        """{part: (predicted, ngspice)} for the chain and for its rising-output and falling-output stages."""
        found = {"total": (sum(self.predicted(edge)), sum(self.measured[edge]))}
        for output in EDGES:
            chosen = [index for index, item in enumerate(outputs(self.chain.count, edge)) if item == output]
            if chosen:
                found[output] = (sum(self.predicted(edge)[index] for index in chosen),
                                 sum(self.measured[edge][index] for index in chosen))
        return found

    def gaps(self, edge: str) -> dict:
        """{part: percent} of the sums, prediction over ngspice; a part with no stage has none."""
        return {part: gap(predicted, measured) for part, (predicted, measured) in self.sums(edge).items()}

    def stage_gaps(self, edge: str) -> tuple[float, ...]:
        return tuple(gap(predicted, measured) for predicted, measured in zip(self.predicted(edge), self.measured[edge]))

    @property
    def gap(self) -> float:
        """The worst of the total and the two per-edge sums over both input edges, percent, unsigned."""
        return max(abs(value) for edge in INPUTS for value in self.gaps(edge).values())

    @property
    def stage_gap(self) -> float:
        return max(abs(value) for edge in INPUTS for value in self.stage_gaps(edge))


def gap(predicted: float, measured: float) -> float:
    """Percent by which the prediction misses the ngspice delay."""
    if not (math.isfinite(measured) and measured > 0):
        raise ChainError(f"an ngspice delay of {measured!r} s gives no gap")
    return 100 * (predicted - measured) / measured


def compare(built: Built, values: dict) -> Comparison:
    """The bench's delays, refused if the output has not settled or a delay is not positive or past the window."""
    chain, stimulus = built.chain, built.stimulus
    final = outputs(chain.count, first_input())[-1]
    stimulus.settled(f"stage {chain.count} of the chain", values["after_up"], values["after_down"],
                     high_after_rise=final == "rise")
    measured = {}
    for edge in INPUTS:
        found = tuple(values[f"{edge}_{index}"] for index in range(1, chain.count + 1))
        for index, delay in enumerate(found, 1):
            if not (math.isfinite(delay) and delay > 0):
                raise ChainError(f"stage {index} of the chain, input {edge}: non-positive delay {delay:.4g} s")
        if sum(found) > stimulus.longest:
            raise spice.MeasureError(f"the chain's delay for a {edge} input, {sum(found):.4g} s, is longer than the "
                                     f"bench allows ({stimulus.longest:.4g} s)")
        measured[edge] = found
    return Comparison(chain, built.shaping, measured, {"rise": values["input_rise"], "fall": values["input_fall"]})


def simulate_chain(inverter: Path, chain: Candidate, vdd: float, simulate, label: str) -> Comparison:
    built = chain_bench(inverter.read_text(), chain, vdd, include=str(inverter))
    return compare(built, simulate(built.bench, label))


# ONE CORNER
@dataclass(frozen=True)
class Result:
    cell: str  # the template's subcircuit
    corner: kit.Corner
    cin: float
    cload: float
    unit: Values  # the values that C_inv comes from
    candidates: tuple
    chosen: Candidate
    comparison: Comparison
    mean: Comparison  # the chosen stage count sized with the mean of rise and fall effort
    seconds: float


def template_netlist(path: Path) -> tuple[str, str]:
    """(subcircuit name, text) of an inverter netlist, refused if missing or without the ports Y A VDD VSS."""
    if not path.is_file():
        raise ChainError(f"missing netlist {path}")
    text = path.read_text()
    name, ports = benches.subckt_ports(text)
    benches._check_ports(f"the chain inverter {name}", ports, PORTS)
    return name, text


def fitting_copy(path: Path, folder: Path) -> Path:
    """The netlist that stage_efforts is given: the template itself, or a copy under the template's name.

    stage_efforts takes no subcircuit but wolt_inv_1, so another inverter (the skewed one
    of the tests) is fitted from a copy in the run folder renamed to it.
    """
    name, text = template_netlist(path)
    wanted = CELLS[effort.TEMPLATE_CELL].name
    if name == wanted:
        return path.resolve()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1 and fields[1] == name:
            fields[1] = wanted
            line = " ".join(fields)
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{wanted}_from_{name}.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy.resolve()


def corner_run(inverter: Path, corner: kit.Corner, cin: float, cload: float, simulate, folder: Path) -> Result:
    """Fit, choose, build and compare the chain at one corner. simulate(bench, name) runs one bench."""
    start = time.monotonic()
    check_capacitances(cin, cload)
    name, _ = template_netlist(inverter)
    inverter = inverter.resolve()
    fitting = fitting_copy(inverter, folder)

    def fit(wanted):
        found = effort.stage_efforts(fitting, corner, wanted, simulate)
        return {value: values(stage) for value, stage in found.items()}

    chosen, tried, unit = search(cin, cload, corner.name, fit)
    comparison = simulate_chain(inverter, chosen, corner.vdd, simulate, "chain")
    mean = candidate(chosen.values, cin, chosen.load, chosen.count, sizing=chosen.values.mean())
    mean_comparison = simulate_chain(inverter, mean, corner.vdd, simulate, "chain_mean")
    return Result(name, corner, cin, cload, unit, tuple(tried), chosen, comparison, mean_comparison,
                  time.monotonic() - start)


# BOUNDS
def bounds(limits: Path = kit.LIMITS) -> dict[str, float]:
    """{figure: max} of the specification's chain rows."""
    if not Path(limits).is_file():
        raise ChainError(f"missing limits file {limits}")
    with open(limits, "rb") as handle:
        rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for figure, row in BOUNDS.items():
        if row not in rows or not isinstance(rows[row].get("max"), (int, float)):
            raise ChainError(f"{limits} has no spec row {row} with a max")
        found[figure] = float(rows[row]["max"])
    return found


def misses(result: Result, limits: dict) -> list[str]:
    found = []
    for figure, value in (("gap", result.comparison.gap), ("stage_gap", result.comparison.stage_gap)):
        if value > limits[figure]:
            found.append(f"{result.cell} at {result.corner.name}: {BOUNDS[figure]} {value:.2f} % is past its bound "
                         f"of {limits[figure]:g} %")
    return found


# REPORT
def _scale(result: Result) -> tuple[float, str]:
    return (1e-9, "ns") if result.chosen.delay >= 1e-9 else (1e-12, "ps")


def _columns(body: list[tuple], left: int = 1) -> list[str]:
    widths = [max(len(line[column]) for line in body) for column in range(len(body[0]))]
    return ["  ".join(text.ljust(width) if column < left else text.rjust(width)
                      for column, (text, width) in enumerate(zip(line, widths))).rstrip() for line in body]


def _sizes(sizes) -> str:
    return " ".join(f"{size:g}" if isinstance(size, int) else f"{size:.3g}" for size in sizes)


def report(result: Result) -> list[str]:
    scale, unit = _scale(result)
    chosen, comparison = result.chosen, result.comparison
    lines = [f"{result.cell} at {result.corner.name}: C_inv {result.unit.capacitance * 1e15:.4g} fF (C_in on the edge "
             f"of the uniform chain at stage effort {UNIT_EFFORT:g}), Cin {result.cin:g}, Cload {result.cload:g} "
             f"({chosen.load * 1e15:.4g} fF)",
             "candidates, each on its own values, predicted as rounded:"]
    body = [("stages", "f", f"tau {unit}", "C_in fF", "g rise", "g fall", "p rise", "p fall", "sizes",
             f"input rise {unit}", f"input fall {unit}", "slower", "")]
    for item in result.candidates:
        totals = {edge: sum(item.predicted(edge)) / scale for edge in INPUTS}
        body.append((str(item.count), f"{item.values.effort:.4g}", f"{item.values.tau / scale:.4g}",
                     f"{item.values.capacitance * 1e15:.4g}", f"{item.values.g['rise']:.3f}",
                     f"{item.values.g['fall']:.3f}", f"{item.values.p['rise']:.3f}", f"{item.values.p['fall']:.3f}",
                     _sizes(item.sizes), f"{totals['rise']:.4g}", f"{totals['fall']:.4g}", item.slower,
                     "chosen" if item is chosen else ""))
    lines += _columns(body)
    stage = comparison.shaping
    lines.append(f"chosen: {chosen.count} stages at stage effort {chosen.values.effort:.4g}, "
                 f"sizes {_sizes(chosen.sizes)} (before rounding {_sizes(chosen.ideal)})")
    lines.append(f"shaping stages: sizes {_sizes(stage.sizes)}, each beside {stage.side} side gates, electrical "
                 f"efforts {' '.join(f'{value:.3g}' for value in stage.efforts)} against stage 1's "
                 f"{chosen.efforts[0]:.3g}; stage 1's input edges "
                 f"{comparison.input_edges['rise'] / scale:.4g} {unit} rising and "
                 f"{comparison.input_edges['fall'] / scale:.4g} {unit} falling (20 % to 80 %), uniform chain "
                 f"{chosen.values.transition / scale:.4g} {unit}")
    for edge in INPUTS:
        lines.append(f"input {edge}:")
        body = [("stage", "size", "output", "h", f"predicted {unit}", f"ngspice {unit}", "gap %")]
        for index, (size, output, electrical_effort, predicted, measured, stage_gap) in enumerate(zip(
                chosen.sizes, outputs(chosen.count, edge), chosen.efforts, comparison.predicted(edge),
                comparison.measured[edge], comparison.stage_gaps(edge)), 1):
            body.append((str(index), str(size), output, f"{electrical_effort:.3f}", f"{predicted / scale:.4g}",
                         f"{measured / scale:.4g}", f"{stage_gap:+.2f}"))
        labels = {"total": "chain", "rise": "rising-output stages", "fall": "falling-output stages"}
        sums, gaps = comparison.sums(edge), comparison.gaps(edge)
        for part in ("total", "rise", "fall"):
            if part in sums:
                body.append((labels[part], "", "", "", f"{sums[part][0] / scale:.4g}", f"{sums[part][1] / scale:.4g}",
                             f"{gaps[part]:+.2f}"))
        lines += _columns(body, left=3)
    mean = result.mean
    slower = {name: max(INPUTS, key=lambda edge: sum(item.measured[edge])) for name, item in
              (("own", comparison), ("mean", mean))}
    lines.append(f"sized with the mean of rise and fall effort: sizes {_sizes(mean.chain.sizes)} (before rounding "
                 f"{_sizes(mean.chain.ideal)}); slower input edge predicted {mean.chain.delay / scale:.4g} {unit}, "
                 f"ngspice {sum(mean.measured[slower['mean']]) / scale:.4g} {unit} ({slower['mean']}), against "
                 f"{chosen.delay / scale:.4g} {unit} and {sum(comparison.measured[slower['own']]) / scale:.4g} {unit} "
                 f"({slower['own']}) as chosen")
    lines.append(f"gap {comparison.gap:.2f} % (worst of the chain and its rising-output and falling-output stages, "
                 f"both input edges), worst stage {comparison.stage_gap:.2f} %")
    return lines


# RUNS
@dataclass(frozen=True)
class Job:
    corner: kit.Corner
    inverter: Path
    cin: float
    cload: float


def _work(job: Job) -> Result:
    folder = pool.folder(RUN / "main")
    corner = job.corner

    def simulate(bench, name):
        return spice.simulate([bench], corner.process, corner.temp, folder, f"{corner.name}_{name}")[0]

    return corner_run(job.inverter, corner, job.cin, job.cload, simulate, folder / corner.name)


def run(inverter: Path, corners, cin: float, cload: float, jobs: int, progress=print,
        root: Path | None = None) -> list[Result]:
    """The chain at every corner in the given order, one worker per corner at most."""
    check_capacitances(cin, cload)
    template_netlist(inverter)
    corners = list(corners)
    root = Path(root or RUN)
    work = [Job(corner, inverter.resolve(), cin, cload) for corner in corners]
    with pool.Runner(min(jobs, len(work)), progress, root / "workers", "chain") as runner:
        futures = {runner.pool.submit(_work, job): index for index, job in enumerate(work)}
        found = [None] * len(work)
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            found[index] = future.result()
            progress(f"chain: corner {done}/{len(work)}, {work[index].corner.name} in {found[index].seconds:.0f} s")
    return found
