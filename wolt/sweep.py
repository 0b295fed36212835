import itertools
import math
import multiprocessing
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import kit, schematic, sizing, spice
from . import template as templates
from .library import CELLS
from .template import Template

SWEPT = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1")
FACTORS = {  # stack factors that each cell's sizing uses
    "inv_1": (),
    "nand2_1": ("kn2",),
    "nor2_1": ("kp2",),
    "aoi21_1": ("kn2", "kp2"),
    "oai21_1": ("kn2", "kp2"),
}
BOUND = 1.20
RESOLUTION = 0.05  # grid of s, kn2 and kp2

# Skews closer than this rank as equal, so that numerical noise in the worst
# cell does not outweigh a real gain in the next worst one.
TIE = 0.005

# Template inverter sweep for s_bal
S_FIRST, S_LAST, S_STEP = 1.0, 3.0, 0.1

# Search for s, kn2 and kp2
COARSE_S = 5  # s values across the span between the two s_bal
COARSE_K = (1.2, 1.6, 2.0, 2.4, 2.8)
K_LIMITS = (1.0, 3.2)
SINGLE_FINGER = ("inv_1", "nand2_1")  # first cells, kept to one finger per device
SEARCH_STEPS = (0.2, 0.1, 0.05)
MOVES_PER_STEP = 4

# Threshold device and criterion
VTH_WIDTH = 1.0  # um
VTH_CURRENT = 100e-9  # A, times W/L
VTH_VDS = 0.05

# Delay unit calibration and time step
CALIBRATION_S = 2.0
FIRST_UNIT = 100e-12
CALIBRATION_TRIES = 6
SEARCH_STEP = 0.25  # largest time step in delay units, during the search
FINE_STEP = 1 / 30  # for s_bal and the reported table

RUN = kit.ROOT / "build" / "sweep"
POINTS_PER_JOB = 10


class SweepError(Exception):
    pass


# POINTS AND JOBS
@dataclass(frozen=True)
class Point:
    s: float
    kn2: float = 2.0
    kp2: float = 2.0

    def key(self, cell: str) -> tuple:
        """The sizing values that the cell depends on, so that points share results."""
        return (self.s,) + tuple(getattr(self, factor) for factor in FACTORS[cell])

    def __str__(self):
        return f"s {self.s:.2f} kn2 {self.kn2:.2f} kp2 {self.kp2:.2f}"


@dataclass(frozen=True)
class Job:
    kind: str  # "balance", "calibration" or "threshold"
    corner: kit.Corner
    cell: str = ""
    points: tuple = ()
    wn: float = 0.45
    unit: float = 0.0
    step: float = SEARCH_STEP


def _grid(value: float) -> float:
    return round(round(value / RESOLUTION) * RESOLUTION, 4)


def _template(point: Point, wn: float) -> Template:
    return Template(s=point.s, kn2=point.kn2, kp2=point.kp2, wn_um=wn, l_um=kit.L_GATE)


def _netlist(cell: str, point: Point, wn: float, name: str | None = None) -> str:
    return schematic.spice(cell, _template(point, wn), name=name)


def balance(cell: str, point: Point, wn: float, corner: kit.Corner, unit: float,
            step: float = SEARCH_STEP) -> spice.Balance:
    inverter = _netlist("inv_1", point, wn, name="bench_inv")
    return spice.balance_bench(CELLS[cell], _netlist(cell, point, wn), inverter,
                               corner.vdd, unit, max_step=step)


def threshold_bench(width: float = VTH_WIDTH) -> spice.Bench:
    current = VTH_CURRENT * width / kit.L_GATE
    netlist = "\n".join([
        "vgate gate 0 0",
        "egate gate_p 0 gate 0 -1",
        f"vdrain_n drain_n 0 {VTH_VDS}",
        f"vdrain_p drain_p 0 {-VTH_VDS}",
        f"xnmos drain_n gate 0 0 {kit.NMOS} w={width}u l={kit.L_GATE}u ng=1",
        f"xpmos drain_p gate_p 0 0 {kit.PMOS} w={width}u l={kit.L_GATE}u ng=1",
        "",
    ])
    measures = (
        f"meas dc nmos find v(gate) when i(vdrain_n)={-current:.6g}",
        f"meas dc pmos find v(gate) when i(vdrain_p)={current:.6g}",
    )
    return spice.Bench(netlist, "dc vgate 0 1.2 0.0005", measures, ("nmos", "pmos"))


_folder: Path | None = None


def _claim(folders) -> None:
    global _folder
    _folder = Path(folders.get())


def _work(job: Job):
    folder = _folder or RUN / "main"
    corner = job.corner
    if job.kind == "threshold":
        return spice.simulate([threshold_bench()], corner.process, corner.temp, folder, f"vth_{corner.name}")[0]
    benches = [balance(job.cell, point, job.wn, corner, job.unit, job.step) for point in job.points]
    first = job.points[0]
    label = f"{job.cell}_{corner.name}_s{first.s:.2f}_n{first.kn2:.2f}_p{first.kp2:.2f}"
    try:
        results = spice.simulate([b.bench for b in benches], corner.process, corner.temp, folder, label)
    except spice.SpiceError:
        # A calibration run that misses its window is retried with another unit.
        if job.kind == "calibration":
            return None
        raise
    return [[(arc.pin, arc.state, tplh, tphl) for arc, tplh, tphl, _ in b.skews(values)]
            for b, values in zip(benches, results)]


class Runner:
    """A pool of workers, each with its own run folder, and the progress count."""

    def __init__(self, jobs: int, progress=print, root: Path = RUN):
        if jobs < 1:
            raise SweepError(f"jobs must be at least 1, not {jobs}")
        self.jobs, self.progress, self.root = jobs, progress, Path(root)
        self.done = self.planned = 0

    def __enter__(self):
        folders = [self.root / f"worker{index}" for index in range(self.jobs)]
        for folder in folders:
            spice.prepare(folder)
        context = multiprocessing.get_context("fork")
        queue = context.Queue()
        for folder in folders:
            queue.put(str(folder))
        self.pool = ProcessPoolExecutor(self.jobs, mp_context=context, initializer=_claim, initargs=(queue,))
        return self

    def __exit__(self, *exc):
        self.pool.shutdown(cancel_futures=True)

    def run(self, jobs: list[Job]) -> list:
        count = sum(max(1, len(job.points)) for job in jobs)
        self.planned += count
        futures = {self.pool.submit(_work, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            self.done += max(1, len(jobs[index].points))
            self.progress(f"sweep-ratio: {self.done}/{self.planned} simulations")
        return results


# THRESHOLDS
def thresholds(runner: Runner, corners) -> dict:
    found = runner.run([Job("threshold", corner) for corner in corners])
    return {corner.name: {"nmos": round(values["nmos"], 4), "pmos": round(values["pmos"], 4)}
            for corner, values in zip(corners, found)}


# DELAY UNIT
def calibrate(runner: Runner, corners, wn: float) -> dict:
    """FO4 delay of the template inverter at s = 2 at every corner, in seconds.

    A corner whose delay does not fit the stimulus is retried with a ten times
    longer unit, and a delay far from the unit is measured again with itself as the unit.
    """
    units = {corner.name: FIRST_UNIT for corner in corners}
    settled: dict[str, float] = {}
    point = Point(CALIBRATION_S)
    for _ in range(CALIBRATION_TRIES):
        pending = [corner for corner in corners if corner.name not in settled]
        if not pending:
            break
        jobs = [Job("calibration", corner, "inv_1", (point,), wn, units[corner.name]) for corner in pending]
        for corner, result in zip(pending, runner.run(jobs)):
            unit = units[corner.name]
            if result is None:
                units[corner.name] = unit * 10
                continue
            delay = max(max(tplh, tphl) for _, _, tplh, tphl in result[0])
            if unit / 2 <= delay <= 1.1 * unit:
                settled[corner.name] = delay
            else:
                units[corner.name] = delay
    missing = [corner.name for corner in corners if corner.name not in settled]
    if missing:
        raise SweepError(f"no FO4 delay found for {', '.join(missing)} after {CALIBRATION_TRIES} tries")
    return settled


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


def balancing_ratio(runner: Runner, corner: kit.Corner, wn: float, unit: float) -> tuple[float, list]:
    points = [Point(s) for s in s_values()]
    jobs = [Job("balance", corner, "inv_1", tuple(points[i:i + POINTS_PER_JOB]), wn, unit, FINE_STEP)
            for i in range(0, len(points), POINTS_PER_JOB)]
    rows = [row for result in runner.run(jobs) for row in result]
    curve = [(point.s, row[0][2] / row[0][3]) for point, row in zip(points, rows)]
    return crossing(curve, f"{corner.name}"), curve


# CHOICE OF s AND THE STACK FACTORS
def ranking(skews: dict) -> tuple:
    """Sort key of one point's {cell: {corner: skew}}: worst first, then the next worst, and so on."""
    values = sorted((value for cell in skews.values() for value in cell.values()), reverse=True)
    return tuple(round(value / TIE) for value in values)


def over_bound(skews: dict) -> int:
    """How many cells of {cell: {corner: skew}} miss the bound at some corner."""
    return sum(1 for cell in skews.values() if max(cell.values()) > BOUND)


def score(skews: dict) -> tuple:
    """Fewest cells over the bound first, then the least worst skew, then the next worst."""
    return (over_bound(skews),) + ranking(skews)


def best(table: dict):
    """The point of {point: {cell: {corner: skew}}} with the best score; ties go to the smaller values."""
    if not table:
        raise SweepError("no points to choose from")
    return min(table, key=lambda point: (score(table[point]), point.s, point.kn2, point.kp2))


def best_ratio(table: dict) -> float:
    """The s of {s: {cell: {corner: skew}}}, each cell at its own stack factors, with the best score."""
    if not table:
        raise SweepError("no ratios to choose from")
    return min(table, key=lambda s: (score(table[s]), s))


def factor_limits(cells, wn: float) -> dict:
    """Range of each stack factor, narrowed so that the single-finger cells among cells stay so at wn."""
    limits = {"kn2": K_LIMITS, "kp2": K_LIMITS}
    for name, kind in (("kn2", "n"), ("kp2", "p")):
        if any(cell in SINGLE_FINGER and cell in sizing.STACKS[name] for cell in cells):
            widest = math.floor(round(sizing.MAX_FINGER[kind] / wn / RESOLUTION, 6)) * RESOLUTION
            limits[name] = (K_LIMITS[0], min(K_LIMITS[1], round(widest, 4)))
    return limits


def ratio_limit(wn: float) -> float:
    """Largest s on the grid at which the template inverter's PMOS stays one finger."""
    return round(math.floor(round(sizing.MAX_FINGER["p"] / wn / RESOLUTION, 6)) * RESOLUTION, 4)


class Search:
    """Search of the stack factors of some cells over s values inside a span."""

    def __init__(self, runner: Runner, corners, units: dict, wn: float, s_span: tuple, cells=SWEPT,
                 cache=None):
        self.runner, self.corners, self.units, self.wn = runner, corners, units, wn
        self.s_low, self.s_high = s_span
        self.cells = tuple(cells)
        self.cache: dict = {} if cache is None else cache  # (cell, corner, key) -> rows
        self.table: dict = {}  # point -> {cell: {corner: skew}}
        self.limits = factor_limits(self.cells, wn)

    def _key(self, cell, corner, point):
        return (cell, corner.name, point.key(cell))

    def evaluate(self, points) -> None:
        points = list(dict.fromkeys(points))
        jobs, keys = [], []
        for cell in reversed(self.cells):
            for corner in self.corners:
                wanted = {}
                for point in points:
                    key = self._key(cell, corner, point)
                    if key not in self.cache:
                        wanted.setdefault(key, point)
                batch = list(wanted.items())
                for start in range(0, len(batch), POINTS_PER_JOB):
                    part = batch[start:start + POINTS_PER_JOB]
                    keys.append([key for key, _ in part])
                    jobs.append(Job("balance", corner, cell, tuple(point for _, point in part), self.wn,
                                    self.units[corner.name]))
        if jobs:
            for part, rows in zip(keys, self.runner.run(jobs)):
                self.cache.update(zip(part, rows))
        for point in points:
            self.table[point] = {
                cell: {corner.name: worst(self.cache[self._key(cell, corner, point)]) for corner in self.corners}
                for cell in self.cells
            }

    def clip_s(self, s: float) -> float:
        return min(max(s, self.s_low), self.s_high)

    def coarse(self) -> list[Point]:
        if self.s_high - self.s_low < RESOLUTION / 2:
            levels = [self.s_low]
        else:
            levels = sorted({self.clip_s(_grid(self.s_low + (self.s_high - self.s_low) * i / (COARSE_S - 1)))
                             for i in range(COARSE_S)})
        return list(dict.fromkeys(self.restrict(Point(s, self.clip("kn2", kn2), self.clip("kp2", kp2)))
                                  for s in levels for kn2 in COARSE_K for kp2 in COARSE_K))

    def clip(self, name: str, value: float) -> float:
        low, high = self.limits[name]
        return min(max(value, low), high)

    def restrict(self, point: Point) -> Point:
        """The point with the factors that none of the searched cells uses set to their default,
        so that the search does not wander in a direction that changes nothing."""
        used = {factor for cell in self.cells for factor in FACTORS[cell]}
        return Point(point.s, point.kn2 if "kn2" in used else 2.0, point.kp2 if "kp2" in used else 2.0)

    def neighbours(self, centre: Point, step: float) -> list[Point]:
        found = []
        for ds, dn, dp in itertools.product((-1, 0, 1), repeat=3):
            s = self.clip_s(_grid(centre.s + ds * step))
            kn2 = self.clip("kn2", _grid(centre.kn2 + dn * step))
            kp2 = self.clip("kp2", _grid(centre.kp2 + dp * step))
            found.append(self.restrict(Point(s, kn2, kp2)))
        return list(dict.fromkeys(found))

    def run(self, progress=print, start: Point | None = None) -> Point:
        """Coarse grid then neighbourhood moves; from a start point, the coarse grid and first step are left out."""
        if start is None:
            self.evaluate(self.coarse())
            centre, steps = best(self.table), SEARCH_STEPS
        else:
            start = Point(start.s, self.clip("kn2", start.kn2), self.clip("kp2", start.kp2))
            centre, steps = self.restrict(start), SEARCH_STEPS[1:]
            self.evaluate([centre])
        progress(f"sweep-ratio: {'/'.join(self.cells)} start {centre}, worst skew {self.worst(centre):.3f}")
        for step in steps:
            for _ in range(MOVES_PER_STEP):
                around = self.neighbours(centre, step)
                self.evaluate(around)
                chosen = best({point: self.table[point] for point in around})
                if chosen == centre:
                    break
                centre = chosen
        progress(f"sweep-ratio: {'/'.join(self.cells)} best {centre}, worst skew {self.worst(centre):.3f}")
        return best(self.table)

    def worst(self, point: Point) -> float:
        return max(value for cell in self.table[point].values() for value in cell.values())


class RatioSearch:
    """One s for the library, and at each s the stack factors of each cell on their own."""

    def __init__(self, runner: Runner, corners, units: dict, wn: float, s_span: tuple, cells=SWEPT):
        self.runner, self.corners, self.units, self.wn = runner, corners, units, wn
        self.s_low, self.s_high = s_span
        self.cells = tuple(cells)
        self.cache: dict = {}
        self.points: dict = {}  # s -> {cell: Point}
        self.table: dict = {}  # s -> {cell: {corner: skew}}

    def at(self, s: float, start: dict | None = None, progress=print) -> None:
        if s in self.table:
            return
        points, skews = {}, {}
        for cell in self.cells:
            search = Search(self.runner, self.corners, self.units, self.wn, (s, s), (cell,), cache=self.cache)
            seed = None if start is None else Point(s, start[cell].kn2, start[cell].kp2)
            points[cell] = search.run(lambda message: None, seed)
            skews[cell] = search.table[points[cell]][cell]
        self.points[s], self.table[s] = points, skews
        progress(f"sweep-ratio: s {s:.2f} worst skew {max(max(c.values()) for c in skews.values()):.3f}, "
                 f"{over_bound(skews)} cells over {BOUND:.2f}; "
                 + " ".join(f"{cell} {max(value.values()):.3f}" for cell, value in skews.items()))

    def levels(self) -> list[float]:
        if self.s_high - self.s_low < RESOLUTION / 2:
            return [self.s_low]
        return sorted({_grid(self.s_low + (self.s_high - self.s_low) * i / (COARSE_S - 1)) for i in range(COARSE_S)})

    def run(self, progress=print) -> float:
        for s in self.levels():
            self.at(s, progress=progress)
        centre = best_ratio(self.table)
        for step in SEARCH_STEPS:
            for _ in range(MOVES_PER_STEP):
                around = sorted({min(max(_grid(centre + sign * step), self.s_low), self.s_high) for sign in (-1, 1)})
                for s in around:
                    self.at(s, self.points[centre], progress)
                chosen = best_ratio({s: self.table[s] for s in around + [centre]})
                if chosen == centre:
                    break
                centre = chosen
        return best_ratio(self.table)


def worst(rows) -> float:
    return max(max(tplh, tphl) / min(tplh, tphl) for _, _, tplh, tphl in rows)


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


def skew_table(runner: Runner, point: Point, corners, units: dict, wn: float, cells=SWEPT) -> dict:
    """Skew of every cell at every corner at one point, with the fine time step."""
    jobs = [Job("balance", corner, cell, (point,), wn, units[corner.name], FINE_STEP)
            for cell in cells for corner in corners]
    skews: dict = {cell: {} for cell in cells}
    for job, result in zip(jobs, runner.run(jobs)):
        skews[job.cell][job.corner.name] = round(worst(result[0]), 4)
    return skews


def run(vdd: float, vdd_low: float, wn_um: float, jobs: int, progress=print) -> Template:
    start = time.monotonic()
    commit = revision()
    corners, typical = supply_corners(vdd, vdd_low)
    with Runner(jobs, progress) as runner:
        vth = thresholds(runner, corners)
        units = calibrate(runner, corners, wn_um)
        for corner in corners:
            progress(f"sweep-ratio: {corner.name} Vth n {vth[corner.name]['nmos']:.3f} V "
                     f"p {vth[corner.name]['pmos']:.3f} V, FO4 unit {units[corner.name] * 1e12:.1f} ps")

        s_bal = {}
        for label, supply in (("vdd", vdd), ("vdd_low", vdd_low)):
            corner = typical[supply]
            s_bal[label], curve = balancing_ratio(runner, corner, wn_um, units[corner.name])
            progress(f"sweep-ratio: s_bal {s_bal[label]:.3f} at {supply:g} V; tpLH/tpHL "
                     + " ".join(f"{s:.1f}:{ratio:.4f}" for s, ratio in curve))
            if len(crossings(curve)) > 1:
                progress(f"sweep-ratio: note that tpLH/tpHL crosses 1 at s = "
                         + ", ".join(f"{s:.3f}" for s in crossings(curve)) + "; the first is taken")
        low, high = sorted(s_bal.values())
        span = (_grid(math.ceil(round(low / RESOLUTION, 6)) * RESOLUTION),
                _grid(math.floor(round(high / RESOLUTION, 6)) * RESOLUTION))
        if span[0] > span[1]:
            span = (_grid((low + high) / 2),) * 2
        if span[0] > ratio_limit(wn_um):
            raise SweepError(f"at Wn {wn_um:g} um the template inverter's PMOS needs two fingers for s above "
                             f"{ratio_limit(wn_um):g}, under the s_bal span {span[0]:g} to {span[1]:g}")
        span = (span[0], min(span[1], ratio_limit(wn_um)))

        search = RatioSearch(runner, corners, units, wn_um, span)
        s = search.run(progress)
        points = search.points[s]
        kn2 = {cell: points[cell].kn2 for cell in SWEPT if "kn2" in FACTORS[cell]}
        kp2 = {cell: points[cell].kp2 for cell in SWEPT if "kp2" in FACTORS[cell]}
        skews = {}
        for cell in SWEPT:
            skews.update(skew_table(runner, points[cell], corners, units, wn_um, (cell,)))
        simulations = runner.done

    misses = []
    for cell in SWEPT:
        over = {corner: value for corner, value in skews[cell].items() if value > BOUND}
        if over:
            # The cell's least worst-corner skew over every s that the search tried,
            # each with the cell's own stack factors.
            least = min(max(table[cell].values()) for table in search.table.values())
            misses.append({"cell": cell, "skew": over, "least_over_s": round(least, 4)})
    progress(f"sweep-ratio: chose s {s:.2f}, Wn {wn_um:.2f} um, {simulations} simulations in "
             f"{time.monotonic() - start:.0f} s")
    return Template(
        s=s, kn2=kn2, kp2=kp2, wn_um=wn_um, l_um=kit.L_GATE,
        s_bal={label: round(value, 3) for label, value in s_bal.items()},
        supplies={"vdd": vdd, "vdd_low": vdd_low},
        vth=vth, skew=skews, bound=BOUND, misses=misses,
        made_by={"simulations": simulations, "commit": commit},
    )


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
