import itertools
import math
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import benches, kit, pool, schematic, sizing, spice
from . import template as templates
from .library import CELLS
from .template import GROUP_CELLS, GROUP_ROLES, Template

SWEPT = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1")
FACTORS = {  # sizing values that each cell's search moves, beside s and Ln; GROUP_CELLS move their groups
    "inv_1": (),
    "nand2_1": ("kn2", "dl2"),
    "nor2_1": ("kp2",),
}
BOUND = 1.20
RESOLUTION = 0.05  # grid of s, kn2 and kp2

# Skews closer than this rank as equal, so that numerical noise in the worst
# cell does not outweigh a real gain in the next worst one.
TIE = 0.005

# Balance-only points: near threshold, hot, where a longer NMOS spreads the figure
HOT = (kit.Corner("tt_0p45V_125C", "tt", 0.45, 125.0), kit.Corner("ss_0p45V_125C", "ss", 0.45, 125.0))

# Channel lengths in um. The NMOS stack length is Ln plus dl2.
LENGTH_STEP = 0.005
LN_FIRST, LN_LAST = 0.13, 0.18
DL2_LAST = 0.03
SHIFTS = (-1, 1)  # every drawn length is judged this many grid steps away too

# Template inverter sweep for s_bal
S_FIRST, S_LAST, S_STEP = 0.6, 3.0, 0.1
S_MARGIN = 0.15  # the inverter's fine pass reaches this far past the two s_bal

# Search of the stack factors at each candidate s and Ln
CANDIDATES = 3
COARSE = {"kn2": (1.4, 1.8, 2.2, 2.6), "kp2": (1.2, 1.6, 2.0, 2.4), "dl2": (0.0, 0.01, 0.02)}
K_LIMITS = (1.0, 3.2)
SINGLE_FINGER = ("inv_1", "nand2_1")  # first cells, kept to one finger per device
SEARCH_STEPS = (0.2, 0.1, 0.05)
MOVES_PER_STEP = 4

# Group search of aoi21_1 and oai21_1. Its start point came from a schematic-level search at
# s 1.55, Wn 0.36 um and Ln 0.145 um, and is given there as (width um, length um) by group. Its
# factors hold at every candidate, so the widths follow the candidate's s and Wn.
START_S, START_WN = 1.55, 0.36
START = {
    "aoi21_1": {"nA": (0.46, 0.175), "nB": (0.325, 0.16), "pA": (1.24, 0.16), "pB": (0.985, 0.13)},
    "oai21_1": {"nA": (0.89, 0.165), "nB": (0.36, 0.165), "pA": (1.04, 0.145), "pB": (0.53, 0.15)},
}
GROUP_ROUNDS = 8  # rounds of trial moves; each round tries every single-group move from the centre

# Threshold device and criterion
VTH_WIDTH = 1.0  # um
VTH_CURRENT = 100e-9  # A, times W/L
VTH_VDS = 0.05
VTH_STOP = 1.2  # V, end of the gate sweep
DEVICES = {"nmos": kit.NMOS, "pmos": kit.PMOS}

GUESS_POINT = (1.8, 0.15)  # s and Ln of the inverter that finds each point's FO4 delay first

RUN = kit.ROOT / "build" / "sweep"
POINTS_PER_JOB = 12


class SweepError(Exception):
    pass


# POINTS
def _snap(value: float, grid: float) -> float:
    return round(round(value / grid) * grid, 4)


@dataclass(frozen=True, order=True)
class Point:
    s: float
    ln: float = kit.L_GATE
    kn2: float = 2.0
    kp2: float = 2.0
    dl2: float = 0.0
    groups: tuple = ()  # ((role, factor, length um), ...) of a group cell
    shift: int = 0  # grid steps that every drawn length is moved by

    def key(self, cell: str) -> tuple:
        """The sizing values that the cell depends on, so that points share results."""
        if cell in GROUP_CELLS:
            return (self.s, self.ln, self.shift, self.groups)
        return (self.s, self.ln, self.shift) + tuple(getattr(self, factor) for factor in FACTORS[cell])

    def shifted(self, steps: int) -> "Point":
        return replace(self, shift=steps)

    def template(self, wn: float) -> Template:
        """The point as a template; its groups size either group cell."""
        groups = {}
        if self.groups:
            entries = {role: {"factor": factor, "length_um": length} for role, factor, length in self.groups}
            groups = {cell: entries for cell in GROUP_CELLS}
        return Template(s=self.s, kn2=self.kn2, kp2=self.kp2, wn_um=wn, ln_um=self.ln,
                        ln2_um=_snap(self.ln + self.dl2, LENGTH_STEP), groups=groups)

    def with_group(self, role: str, factor: float | None = None, length: float | None = None) -> "Point":
        """The point with one group's factor or length changed."""
        groups = tuple((name, factor if name == role and factor is not None else old_factor,
                        length if name == role and length is not None else old_length)
                       for name, old_factor, old_length in self.groups)
        return replace(self, groups=groups)

    def __str__(self):
        if self.groups:
            return f"s {self.s:.2f} Ln {self.ln * 1000:.0f} nm " + " ".join(
                f"{role} {factor:.4f} at {length * 1000:.0f} nm" for role, factor, length in self.groups)
        return (f"s {self.s:.2f} Ln {self.ln * 1000:.0f} nm kn2 {self.kn2:.2f} kp2 {self.kp2:.2f} "
                f"Ln2 +{self.dl2 * 1000:.0f} nm")


def label(condition: kit.Corner, steps: int = 0) -> str:
    """Name of a judged point: the condition, with the length shift in nm where there is one."""
    if steps == 0:
        return condition.name
    return f"{condition.name}{steps * LENGTH_STEP * 1000:+.0f}nm"


def shifts(cell: str, point: Point, wn: float) -> list[int]:
    """The length shifts judged at a point of a cell; the shorter one only where some length can move down."""
    drawn = [width.length for width in sizing.widths(cell, point.template(wn)).values()]
    shorter = max(drawn) > kit.L_GATE + 1e-9
    return [0] + [steps for steps in SHIFTS if steps > 0 or shorter]


# JOBS
@dataclass(frozen=True)
class Job:
    kind: str  # "balance", "chain" or "threshold"
    corner: kit.Corner
    cell: str = ""
    points: tuple = ()
    wn: float = 0.36
    stimulus: benches.Stimulus | None = None
    guess: float = 0.0
    length: float = kit.L_GATE  # um, of the threshold devices


def netlist(cell: str, point: Point, wn: float, name: str | None = None) -> str:
    return schematic.spice(cell, point.template(wn), name=name, shift=point.shift)


def criterion(length: float, width: float = VTH_WIDTH) -> float:
    """Drain current in A that defines the threshold of a device of this width and length in um."""
    return VTH_CURRENT * width / length


def threshold_bench(device: str, length: float = kit.L_GATE, width: float = VTH_WIDTH,
                    stop: float = VTH_STOP) -> spice.Bench:
    """One device with its source and body grounded, |VDS| fixed and |VGS| swept from 0 to stop.

    The PMOS gate follows the swept node inverted, so that both devices report |VGS| as vth.
    """
    if device not in DEVICES:
        raise SweepError(f"unknown threshold device {device!r}; the sweep measures {', '.join(DEVICES)}")
    templates.check_length(f"{device} threshold length", length, "threshold bench")
    current = criterion(length, width)
    sign = 1 if device == "nmos" else -1
    gate = "gate" if device == "nmos" else "gate_inverted"
    lines = [
        "vgate gate 0 0",
        "egate gate_inverted 0 gate 0 -1",
        f"vdrain drain 0 {sign * VTH_VDS:g}",
        f"xdevice drain {gate} 0 0 {DEVICES[device]} w={width:g}u l={length:g}u ng=1",
        "",
    ]
    measures = (f"meas dc vth find v(gate) when i(vdrain)={-sign * current:.6g}",)
    return spice.Bench("\n".join(lines), f"dc vgate 0 {stop:g} 0.0005", measures, ("vth",))


def threshold(corner: kit.Corner, device: str, length: float, folder, stop: float = VTH_STOP) -> float:
    """Constant-current threshold |VGS| in V of one device at one corner."""
    bench = threshold_bench(device, length, stop=stop)
    tag = f"vth_{device}_{corner.name}_l{length * 1000:.0f}"
    try:
        return spice.simulate([bench], corner.process, corner.temp, folder, tag)[0]["vth"]
    except spice.MeasureError:
        raise SweepError(f"{device} threshold at {corner.name}, L {length:g} um: the drain current never reaches "
                         f"the criterion {criterion(length):.4g} A at |VDS| {VTH_VDS:g} V while |VGS| runs from 0 "
                         f"to {stop:g} V") from None


def _weight(job: Job) -> int:
    return max(1, len(job.points))


def _work(job: Job):
    folder = pool.folder(RUN / "main")
    corner = job.corner
    if job.kind == "threshold":
        return {device: threshold(corner, device, job.length, folder) for device in DEVICES}
    if job.kind == "chain":
        point = job.points[0]
        inverter = netlist("inv_1", point, job.wn, name="chain_inv")
        tag = f"chain_{corner.name}_s{point.s:.2f}_l{point.ln * 1000:.0f}_{point.shift:+d}"
        return benches.settle_chain(lambda bench: spice.simulate([bench], corner.process, corner.temp, folder, tag)[0],
                                    inverter, corner.vdd, job.guess)
    cell = CELLS[job.cell]
    balances = [benches.balance_bench(cell, netlist(job.cell, point, job.wn), job.stimulus) for point in job.points]
    first = job.points[0]
    tag = f"{job.cell}_{corner.name}_s{first.s:.2f}_l{first.ln * 1000:.0f}_{first.shift:+d}"
    results = spice.simulate([b.bench for b in balances], corner.process, corner.temp, folder, tag)
    return [[(arc.pin, arc.state, tplh, tphl) for arc, tplh, tphl, _ in b.skews(values)]
            for b, values in zip(balances, results)]


# THRESHOLDS
def thresholds(runner: pool.Runner, corners, length: float = kit.L_GATE) -> dict:
    """{corner: {device: vth}} of both devices at a channel length in um."""
    found = runner.run(_work, [Job("threshold", corner, length=length) for corner in corners])
    return {corner.name: {device: round(values[device], 4) for device in DEVICES}
            for corner, values in zip(corners, found)}


# BALANCING RATIO
def s_values() -> list[float]:
    count = round((S_LAST - S_FIRST) / S_STEP)
    return [round(S_FIRST + index * S_STEP, 4) for index in range(count + 1)]


def crossings(curve) -> list[float]:
    """Every s at which tpLH/tpHL crosses 1, by linear interpolation between bracketing points."""
    found = []
    for (s0, r0), (s1, r1) in zip(curve, curve[1:]):
        if r0 == 1.0:
            found.append(s0)
        elif (r0 - 1.0) * (r1 - 1.0) < 0:
            found.append(s0 + (1.0 - r0) * (s1 - s0) / (r1 - r0))
    if curve and curve[-1][1] == 1.0:
        found.append(curve[-1][0])
    return found


def crossing(curve, label: str = "") -> float:
    """The first crossing of a list of (s, tpLH/tpHL) in increasing s."""
    if len(curve) < 2:
        raise SweepError(f"{label}: need at least two points to find s_bal")
    found = crossings(curve)
    if found:
        return found[0]
    (s_first, r_first), (s_last, r_last) = curve[0], curve[-1]
    raise SweepError(f"{label}: tpLH/tpHL of the template inverter does not cross 1 between s = {s_first:g} "
                     f"and s = {s_last:g} (it runs from {r_first:.4f} to {r_last:.4f}), so s_bal is outside "
                     f"the sweep")


# CHOICE
def ranking(skews: dict) -> tuple:
    """Sort key of one point's {cell: {label: skew}}: worst first, then the next worst, and so on."""
    values = sorted((value for cell in skews.values() for value in cell.values()), reverse=True)
    return tuple(round(value / TIE) for value in values)


def over_bound(skews: dict) -> int:
    """How many cells of {cell: {label: skew}} miss the bound at some point."""
    return sum(1 for cell in skews.values() if max(cell.values()) > BOUND)


def score(skews: dict) -> tuple:
    """Fewest cells over the bound first, then the least worst skew, then the next worst."""
    return (over_bound(skews),) + ranking(skews)


def best(table: dict):
    """The key of {key: {cell: {label: skew}}} with the best score; ties go to the smaller key."""
    if not table:
        raise SweepError("no points to choose from")
    return min(table, key=lambda key: (score(table[key]), key))


def worst(rows) -> float:
    """The worst skew of a cell's (pin, state, tpLH, tpHL) rows."""
    return benches.worst((tplh, tphl) for _, _, tplh, tphl in rows)


def least_worst(tables: dict, cell: str) -> float:
    """The least, over {candidate: {cell: {label: skew}}}, of the cell's worst skew."""
    if not tables:
        raise SweepError(f"no candidates to take the least worst skew of {cell} from")
    found = []
    for key, table in tables.items():
        if not table.get(cell):
            raise SweepError(f"candidate {key} has no skews of {cell}")
        found.append(max(table[cell].values()))
    return min(found)


def factor_limits(cell: str, wn: float) -> dict:
    """Range of each stack factor, narrowed so that a single-finger cell stays so at wn."""
    limits = {"kn2": K_LIMITS, "kp2": K_LIMITS, "dl2": (0.0, DL2_LAST)}
    for name, kind in (("kn2", "n"), ("kp2", "p")):
        if cell in SINGLE_FINGER and cell in sizing.STACKS[name]:
            widest = math.floor(round(sizing.MAX_FINGER[kind] / wn / RESOLUTION, 6)) * RESOLUTION
            limits[name] = (K_LIMITS[0], min(K_LIMITS[1], round(widest, 4)))
    return limits


def ratio_limit(wn: float) -> float:
    """Largest s on the grid at which the template inverter's PMOS stays one finger."""
    return round(math.floor(round(sizing.MAX_FINGER["p"] / wn / RESOLUTION, 6)) * RESOLUTION, 4)


class Sweep:
    """Simulations of the sweep, kept so that every point is simulated once."""

    def __init__(self, runner: pool.Runner, conditions, wn: float, guesses: dict):
        self.runner, self.conditions, self.wn, self.guesses = runner, tuple(conditions), wn, guesses
        self.chains: dict = {}  # (condition, s, ln, shift) -> benches.Chain
        self.rows: dict = {}  # (cell, condition, key) -> [(pin, state, tplh, tphl)]

    def chain(self, condition: kit.Corner, point: Point) -> benches.Chain:
        return self.chains[(condition.name, point.s, point.ln, point.shift)]

    def ensure_chains(self, wanted) -> None:
        """Chains of the template inverter for (condition, point) pairs, where not yet run."""
        missing = {}
        for condition, point in wanted:
            key = (condition.name, point.s, point.ln, point.shift)
            if key not in self.chains:
                missing.setdefault(key, Job("chain", condition, "inv_1", (Point(point.s, point.ln, shift=point.shift),),
                                            self.wn, guess=self.guesses[condition.name]))
        jobs = list(missing.values())
        for key, chain in zip(missing, self.runner.run(_work, jobs, _weight)):
            self.chains[key] = chain

    def run(self, cell: str, points, conditions=None, with_shifts: bool = True) -> dict:
        """{point: {label: skew}} of a cell, simulating what is not cached."""
        return self.run_many({cell: points}, conditions, with_shifts)[cell]

    def run_many(self, wanted: dict, conditions=None, with_shifts: bool = True) -> dict:
        """{cell: {point: {label: skew}}} for {cell: points}, in one batch of jobs."""
        conditions = self.conditions if conditions is None else tuple(conditions)
        judged = {cell: {point: [(condition, steps, point.shifted(steps)) for condition in conditions
                                 for steps in (shifts(cell, point, self.wn) if with_shifts else [0])]
                         for point in dict.fromkeys(points)}
                  for cell, points in wanted.items()}
        self.ensure_chains({(condition, moved) for table in judged.values() for entries in table.values()
                            for condition, _, moved in entries})

        groups: dict = {}
        for cell, table in judged.items():
            for entries in table.values():
                for condition, _, moved in entries:
                    key = (cell, condition.name, moved.key(cell))
                    if key not in self.rows:
                        groups.setdefault((cell, condition.name, moved.s, moved.ln, moved.shift), {})[key] = \
                            (condition, moved)
        jobs, keys = [], []
        for (cell, *_), members in groups.items():
            batch = list(members.items())
            for start in range(0, len(batch), POINTS_PER_JOB):
                part = batch[start:start + POINTS_PER_JOB]
                condition = part[0][1][0]
                stimulus = self.chain(condition, part[0][1][1]).stimulus(condition.vdd)
                jobs.append(Job("balance", condition, cell, tuple(moved for _, (_, moved) in part), self.wn, stimulus))
                keys.append([key for key, _ in part])
        # the slowest cells first, so that they do not end the batch alone
        order = sorted(range(len(jobs)), key=lambda index: -len(CELLS[jobs[index].cell].inputs) * len(jobs[index].points))
        found = self.runner.run(_work, [jobs[index] for index in order], _weight) if jobs else []
        for index, rows in zip(order, found):
            self.rows.update(zip(keys[index], rows))
        return {cell: {point: {label(condition, steps): worst(self.rows[(cell, condition.name, moved.key(cell))])
                               for condition, steps, moved in entries}
                       for point, entries in table.items()}
                for cell, table in judged.items()}

    def curves(self, condition: kit.Corner, lns) -> dict:
        """{ln: [(s, tpLH/tpHL)]} of the template inverter against s on the s_bal grid, for every ln."""
        points = [Point(s, ln) for ln in lns for s in s_values()]
        self.run("inv_1", points, (condition,), with_shifts=False)
        found = {}
        for point in points:
            rows = self.rows[("inv_1", condition.name, point.key("inv_1"))]
            found.setdefault(point.ln, []).append((point.s, rows[0][2] / rows[0][3]))
        return found


def neighbours(cell: str, centre: Point, step: float, limits: dict) -> list[Point]:
    """The centre and one move along each of the cell's factors, on their grids and inside their limits."""
    found = [centre]
    for name in FACTORS[cell]:
        grid, size = (LENGTH_STEP, LENGTH_STEP) if name == "dl2" else (RESOLUTION, step)
        low, high = limits[name]
        for sign in (-1, 1):
            value = min(max(_snap(getattr(centre, name) + sign * size, grid), low), high)
            found.append(replace(centre, **{name: value}))
    return list(dict.fromkeys(found))


def _move(search, chosen, better: bool) -> None:
    """Take a better point as the search's centre; after a move that is no better, or after
    MOVES_PER_STEP moves at one step, go on with the next finer step."""
    search.moves += 1
    if not better or search.moves >= MOVES_PER_STEP:
        search.steps.pop(0)
        search.moves = 0
    if better:
        search.centre = chosen


class CellSearch:
    """Search of one cell's stack factors at one s and Ln: a coarse grid, then moves of one factor at a time."""

    def __init__(self, cell: str, s: float, ln: float, wn: float):
        self.cell, self.base = cell, Point(s, ln)
        self.limits = factor_limits(cell, wn)
        self.table: dict = {}
        self.centre: Point | None = None
        self.steps = list(SEARCH_STEPS)
        self.moves = 0
        self.done = not FACTORS[cell]

    def first(self) -> list[Point]:
        if not FACTORS[self.cell]:
            return [self.base]
        names = FACTORS[self.cell]
        axes = [[min(max(value, self.limits[name][0]), self.limits[name][1]) for value in COARSE[name]]
                for name in names]
        return [replace(self.base, **dict(zip(names, values))) for values in itertools.product(*axes)]

    def best(self, points=None) -> Point:
        points = self.table if points is None else points
        return best({point: {self.cell: self.table[point]} for point in points})

    def next(self, found: dict) -> list[Point]:
        """Take the results of the last points and return the next ones; none once the search ends."""
        self.table.update(found)
        if self.done:
            return []
        if self.centre is None:
            self.centre = self.best()
        else:
            # a move needs a better score; a tie keeps the centre
            chosen = self.best(found)
            _move(self, chosen, score({self.cell: self.table[chosen]}) < score({self.cell: self.table[self.centre]}))
        if not self.steps:
            self.done = True
            return []
        return neighbours(self.cell, self.centre, self.steps[0], self.limits)

    def result(self) -> tuple[Point, dict]:
        chosen = self.best()
        return chosen, self.table[chosen]


def group_limits(s: float, wn: float) -> dict:
    """Factor range of each group at s and wn: one finger at most, and no narrower than the row can contact."""
    limits = {}
    for role in GROUP_ROLES:
        kind = role[0]
        base = sizing.group_base(kind, s, wn)
        limits[role] = (round(sizing.CONTACTED_WIDTH[kind] / base, 4), round(sizing.MAX_FINGER[kind] / base, 4))
    return limits


def start_point(cell: str, s: float, ln: float, wn: float) -> Point:
    """The start point of a group cell's search at a candidate, its factors kept inside the limits there."""
    limits = group_limits(s, wn)
    groups = []
    for role in GROUP_ROLES:
        width, length = START[cell][role]
        low, high = limits[role]
        factor = round(width / sizing.group_base(role[0], START_S, START_WN), 4)
        groups.append((role, min(max(factor, low), high), length))
    return Point(s, ln, groups=tuple(groups))


def group_moves(centre: Point, step: float, limits: dict) -> list[Point]:
    """The centre and one move of each group's factor by step and of its length by a grid step, inside the limits."""
    found = [centre]
    for role, factor, length in centre.groups:
        low, high = limits[role]
        for sign in (-1, 1):
            found.append(centre.with_group(role, factor=min(max(round(factor + sign * step, 4), low), high)))
        for sign in (-1, 1):
            moved = _snap(length + sign * LENGTH_STEP, LENGTH_STEP)
            found.append(centre.with_group(role, length=min(max(moved, LN_FIRST), LN_LAST)))
    return list(dict.fromkeys(found))


class GroupSearch:
    """Search of a group cell at one s and Ln: moves of one group's factor or length at a time from the start point.

    Each round tries every single move from the centre and takes the best only where it scores better. The
    factor step goes from coarse to fine as in CellSearch, and the search ends after GROUP_ROUNDS rounds.
    """

    def __init__(self, cell: str, s: float, ln: float, wn: float):
        self.cell, self.base = cell, Point(s, ln)
        self.limits = group_limits(s, wn)
        self.centre = start_point(cell, s, ln, wn)
        self.table: dict = {}
        self.steps = list(SEARCH_STEPS)
        self.moves = 0
        self.rounds = 0
        self.done = False

    def first(self) -> list[Point]:
        return [self.centre]

    def scored(self, point: Point) -> tuple:
        return score({self.cell: self.table[point]})

    def next(self, found: dict) -> list[Point]:
        """Take the results of the last points and return the next ones; none once the search ends."""
        self.table.update(found)
        if self.done:
            return []
        if self.rounds:
            chosen = best({point: {self.cell: self.table[point]} for point in found})
            _move(self, chosen, self.scored(chosen) < self.scored(self.centre))
        if not self.steps or self.rounds >= GROUP_ROUNDS:
            self.done = True
            return []
        self.rounds += 1
        return group_moves(self.centre, self.steps[0], self.limits)

    def result(self) -> tuple[Point, dict]:
        return self.centre, self.table[self.centre]


def searches_of(candidates, wn: float) -> list:
    """Every cell's search at every candidate (s, ln)."""
    return [(GroupSearch if cell in GROUP_CELLS else CellSearch)(cell, s, ln, wn)
            for s, ln in candidates for cell in SWEPT]


def group_bound(candidates: int, labels: int) -> int:
    """Most balance simulations that the group searches can take over the candidates."""
    points = 1 + GROUP_ROUNDS * len(GROUP_ROLES) * 4
    return points * labels * candidates * len(GROUP_CELLS)


def search_cells(sweep: Sweep, candidates, progress=print) -> dict:
    """{(s, ln): {cell: (point, skews)}}, every cell's search at every candidate advanced together."""
    searches = searches_of(candidates, sweep.wn)
    progress(f"sweep-ratio: the group searches of {' and '.join(GROUP_CELLS)} take at most "
             f"{group_bound(len(candidates), len(sweep.conditions) * (1 + len(SHIFTS)))} simulations")
    asked = {index: search.first() for index, search in enumerate(searches)}
    while asked:
        wanted: dict = {}
        for index, points in asked.items():
            wanted.setdefault(searches[index].cell, []).extend(points)
        found = sweep.run_many(wanted)
        asked = {}
        for index, search in enumerate(searches):
            if search.done and search.centre is not None:
                continue
            points = search.next({point: found[search.cell][point] for point in found.get(search.cell, {})
                                  if point.s == search.base.s and point.ln == search.base.ln})
            if points:
                asked[index] = points
    results: dict = {}
    for search in searches:
        point, skews = search.result()
        results.setdefault((search.base.s, search.base.ln), {})[search.cell] = (point, skews)
        rounds = f", {search.rounds} rounds of moves" if search.cell in GROUP_CELLS else ""
        progress(f"sweep-ratio: {search.cell} at s {search.base.s:.2f}, Ln {search.base.ln * 1000:.0f} nm: "
                 f"{point}, worst {max(skews.values()):.3f}, {len(search.table)} points{rounds}")
    return results


# SWEEP
def supply_corners(vdd: float, vdd_low: float):
    corners = kit.corners()
    supplies = sorted({corner.vdd for corner in corners})
    if sorted((vdd, vdd_low)) != supplies:
        raise SweepError(f"supplies {vdd:g} V and {vdd_low:g} V do not match the corners' "
                         f"{' V and '.join(f'{v:g}' for v in supplies)} V")
    typical = {}
    for supply in (vdd, vdd_low):
        matches = [c for c in corners if c.vdd == supply and c.process == "tt"]
        if not matches:
            raise SweepError(f"no tt corner at {supply:g} V among {', '.join(c.name for c in corners)}")
        typical[supply] = matches[0]
    return corners, typical


def lengths() -> list[float]:
    count = round((LN_LAST - LN_FIRST) / LENGTH_STEP)
    return [_snap(LN_FIRST + index * LENGTH_STEP, LENGTH_STEP) for index in range(count + 1)]


def calibrate(runner: pool.Runner, conditions, wn: float) -> dict:
    """FO4 delay of one template inverter at each condition, to start every other chain's window from."""
    s, ln = GUESS_POINT
    jobs = [Job("chain", condition, "inv_1", (Point(s, ln),), wn, guess=benches.first_guess(condition.vdd))
            for condition in conditions]
    return {condition.name: chain.unit for condition, chain in zip(conditions, runner.run(_work, jobs))}


def run(vdd: float, vdd_low: float, wn_um: float, jobs: int, progress=print) -> Template:
    start = time.monotonic()
    commit = revision()
    corners, typical = supply_corners(vdd, vdd_low)
    conditions = tuple(corners) + HOT
    if ratio_limit(wn_um) < S_FIRST:
        raise SweepError(f"at Wn {wn_um:g} um no s of the sweep keeps the inverter's PMOS to one finger")
    with pool.Runner(jobs, progress, RUN, "sweep-ratio") as runner:
        vth = thresholds(runner, corners)
        guesses = calibrate(runner, conditions, wn_um)
        for condition in conditions:
            progress(f"sweep-ratio: {condition.name} FO4 {guesses[condition.name] * 1e12:.1f} ps at "
                     f"s {GUESS_POINT[0]:g}, Ln {GUESS_POINT[1]:g} um")
        sweep = Sweep(runner, conditions, wn_um, guesses)

        # s_bal against Ln, inverter alone
        curves = {name: sweep.curves(typical[supply], lengths()) for name, supply in (("vdd", vdd), ("vdd_low", vdd_low))}
        balancing = {}
        for ln in lengths():
            try:
                balancing[ln] = {name: crossing(curves[name][ln], f"Ln {ln:g} um at {supply:g} V")
                                 for name, supply in (("vdd", vdd), ("vdd_low", vdd_low))}
            except SweepError as error:
                progress(f"sweep-ratio: {error}; Ln {ln:g} um is left out")
                continue
            progress(f"sweep-ratio: Ln {ln * 1000:.0f} nm: s_bal {balancing[ln]['vdd']:.3f} at {vdd:g} V, "
                     f"{balancing[ln]['vdd_low']:.3f} at {vdd_low:g} V")
        if not balancing:
            raise SweepError("the template inverter balances at no Ln of the sweep at both supplies")

        # inverter at every point, on the fine s grid around both s_bal
        limit = ratio_limit(wn_um)
        fine = []
        for ln, found in balancing.items():
            low = max(S_FIRST, min(found.values()) - S_MARGIN)
            high = min(limit, max(found.values()) + S_MARGIN)
            fine += [Point(_snap(value, RESOLUTION), ln) for value in _range(low, high)]
        inverter = {(point.s, point.ln): {"inv_1": skews} for point, skews in sweep.run("inv_1", fine).items()}
        if not inverter:
            raise SweepError(f"no s between the s_bal values keeps the inverter's PMOS to one finger at Wn {wn_um:g}")
        # the best s at each Ln, and of those the best few, so that the candidates differ in Ln
        at_length = {}
        for key in sorted(inverter, key=lambda key: (score(inverter[key]), key)):
            at_length.setdefault(key[1], key)
        candidates = sorted(at_length.values(), key=lambda key: (score(inverter[key]), key))[:CANDIDATES]
        for s, ln in candidates:
            progress(f"sweep-ratio: candidate s {s:.2f}, Ln {ln * 1000:.0f} nm, inverter worst "
                     f"{max(inverter[(s, ln)]['inv_1'].values()):.3f}")

        # stack factors of every cell at each candidate
        chosen_points, tables = {}, {}
        for (s, ln), found in search_cells(sweep, candidates, progress).items():
            chosen_points[(s, ln)] = {cell: point for cell, (point, _) in found.items()}
            tables[(s, ln)] = skews = {cell: table for cell, (_, table) in found.items()}
            progress(f"sweep-ratio: s {s:.2f}, Ln {ln * 1000:.0f} nm: {over_bound(skews)} cells over {BOUND:.2f}; "
                     + " ".join(f"{cell} {max(value.values()):.3f}" for cell, value in skews.items()))
        s, ln = best(tables)
        points, skews = chosen_points[(s, ln)], tables[(s, ln)]
        in_context = {condition.name: round(sweep.chain(condition, Point(s, ln)).ratio, 4) for condition in conditions}

        # thresholds at the chosen NMOS length, beside those at the kit's minimum
        vth_ln = thresholds(runner, corners, ln)
        for corner in corners:
            short, at_ln = vth[corner.name], vth_ln[corner.name]
            progress(f"sweep-ratio: {corner.name} Vth n {short['nmos']:.3f} V p {short['pmos']:.3f} V at "
                     f"{kit.L_GATE * 1000:.0f} nm, n {at_ln['nmos']:.3f} V p {at_ln['pmos']:.3f} V at "
                     f"Ln {ln * 1000:.0f} nm")
        simulations = runner.done

    misses = []
    for cell in SWEPT:
        over = {name: value for name, value in skews[cell].items() if value > BOUND}
        if over:
            least = least_worst(tables, cell)
            misses.append({"cell": cell, "skew": {name: round(value, 4) for name, value in over.items()},
                           "least_over_candidates": round(least, 4)})
    elapsed = time.monotonic() - start
    progress(f"sweep-ratio: chose s {s:.2f}, Ln {ln:g} um, Wn {wn_um:g} um, {simulations} simulations in {elapsed:.0f} s")
    kn2 = {cell: points[cell].kn2 for cell in FACTORS if "kn2" in FACTORS[cell]}
    kp2 = {cell: points[cell].kp2 for cell in FACTORS if "kp2" in FACTORS[cell]}
    ln2 = {cell: _snap(ln + points[cell].dl2, LENGTH_STEP) for cell in FACTORS if "dl2" in FACTORS[cell]}
    groups = {cell: {role: {"factor": factor, "length_um": length} for role, factor, length in points[cell].groups}
              for cell in GROUP_CELLS}
    return Template(
        s=s, kn2=kn2, kp2=kp2, wn_um=wn_um, ln_um=ln, ln2_um=ln2, groups=groups,
        s_bal={label: round(value, 3) for label, value in balancing[ln].items()},
        supplies={"vdd": vdd, "vdd_low": vdd_low},
        vth=vth,
        vth_ln={"length_um": ln, **vth_ln},
        skew={cell: {name: round(value, 4) for name, value in skews[cell].items()} for cell in SWEPT},
        in_context=in_context, bound=BOUND, misses=misses,
        made_by={"simulations": simulations, "seconds": round(elapsed), "commit": commit},
    )


def _range(low: float, high: float) -> list[float]:
    first = math.ceil(round(low / RESOLUTION, 6))
    last = math.floor(round(high / RESOLUTION, 6))
    return [index * RESOLUTION for index in range(first, last + 1)]


# TEMPLATE FILE
def revision(root: Path = kit.ROOT) -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "uncommitted"
    dirty = git("status", "--porcelain")
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def write(template: Template, path, command: str) -> None:
    """Write the template; the commit is the one the sweep started at, where run() recorded it."""
    made_by = dict(template.made_by, command=command)
    made_by.setdefault("commit", revision())
    template.made_by = made_by
    header = f"# Written by `{command}` at commit {made_by['commit']}.\n"
    templates.save(template, Path(path), header)
