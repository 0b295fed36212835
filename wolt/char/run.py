import re
import resource
import time
from dataclasses import dataclass
from pathlib import Path

from .. import benches, kit, pool, spice
from ..library import CELLS, Cell
from ..sweep import BOUND, HOT
from ..views import verilog
from . import liberty, register, tables

EXTRACTED = Path("build/extracted")
LEF = Path("build/lef")
RUN = Path("build/char")
LIB = Path("build/lib")
VERILOG = Path("build/verilog")
TYPICAL = "tt_1p20V_25C"  # the corner whose middle points go into the Verilog specify blocks
TARGET_MISSES = 2  # at most, among the logic cells with an arc


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    kind: str  # "scale", "balance", "leakage", "table" or "register"
    corner: kit.Corner
    cell: str = ""
    arc: benches.Arc | None = None
    scale: tables.Scale | None = None
    stimulus: benches.Stimulus | None = None
    part: str = ""  # the register's job, one of register.KINDS

    @property
    def weight(self) -> int:
        if self.kind == "register":
            return register.weight(self.part)
        return tables.SIZE * tables.SIZE if self.kind == "table" else 1


def extracted(name: str) -> Path:
    """The netlist that `signoff extract` wrote for a cell, refused if missing or without its subcircuit."""
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"missing extracted netlist {path}; run `signoff extract signoff/wolt.toml {name}`")
    found, _ = benches.subckt_ports(path.read_text())
    if found != name:
        raise CharError(f"{path} holds subcircuit {found}, not {name}")
    return path.resolve()


def area(cell: Cell) -> float:
    path = LEF / f"{cell.name}.lef"
    if not path.is_file():
        raise CharError(f"missing {path}; run `wolt build {cell.short}`")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path} has no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _simulate(job: Job, folder: Path, bench: spice.Bench, name: str) -> dict:
    return spice.simulate([bench], job.corner.process, job.corner.temp, folder, name)[0]


def peak_memory() -> int:
    """Largest resident memory in kB of any ngspice process this worker has waited for."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss


def _work(job: Job):
    start = time.monotonic()
    value = _measure(job)
    return value, (peak_memory(), time.monotonic() - start)


def _measure(job: Job):
    corner = job.corner
    folder = pool.folder(RUN / "main")
    if job.kind == "scale":
        path = extracted(CELLS["inv_1"].name)
        text = path.read_text()
        chain = benches.settle_chain(lambda bench: _simulate(job, folder, bench, f"chain_{corner.name}"), text,
                                     corner.vdd, benches.first_guess(corner.vdd), include=str(path))
        balance = benches.balance_bench(CELLS["inv_1"], text, chain.stimulus(corner.vdd), include=str(path))
        values = _simulate(job, folder, balance.bench, f"pin_{corner.name}")
        return chain, tables.Scale(corner.vdd, chain.transition / benches.SWING, chain.unit,
                                   balance.capacitance(values)["A"])
    cell = CELLS[job.cell]
    path = extracted(cell.name)
    text = path.read_text()
    tag = f"{job.kind}_{cell.short}_{corner.name}"
    if job.kind == "balance":
        balance = benches.balance_bench(cell, text, job.stimulus, include=str(path))
        values = _simulate(job, folder, balance.bench, tag)
        rows = [(arc.pin, arc.state, tplh, tphl) for arc, tplh, tphl, _ in balance.skews(values)]
        return rows, balance.capacitance(values)
    if job.kind == "register":
        return register.measure(job.part, cell, str(path), corner, job.scale, folder, f"{tag}_{job.part}")
    if job.kind == "leakage":
        return benches.leakage(cell, _simulate(job, folder, benches.leakage_bench(cell, text, corner.vdd,
                                                                                   include=str(path)), tag))
    table = tables.arc_table(cell, text, job.arc, job.scale, str(path))
    name = f"{tag}_{job.arc.pin.lower()}_{job.arc.state or 'x'}"
    log = spice.run(table.deck(corner.process, corner.temp), folder, name)
    return table, spice.parse(log, len(table.points), tables.NAMES, source=str(folder / f"{name}.log"))


def _unzip(pairs) -> tuple[list, list]:
    return [first for first, _ in pairs], [second for _, second in pairs]


def _state(cell: Cell, arc: benches.Arc, level: int) -> str:
    levels = dict(arc.side, **{arc.pin: level})
    return "".join(str(levels[pin]) for pin in cell.inputs)


def characterise(cells: list[Cell], corners, jobs: int, progress=print, out: Path = LIB, runs: Path = RUN,
                 views: Path = VERILOG) -> dict:
    """Liberty of the cells at each corner, and every timed cell's balance at each corner and hot point.

    Returns {cell: {point: skew}}.
    """
    start = time.monotonic()
    for cell in cells:
        extracted(cell.name)
        area(cell)
    extracted(CELLS["inv_1"].name)
    timed = [cell for cell in cells if cell.inputs and not cell.sequential]
    balance_points = tuple(corners) + tuple(point for point in HOT if any(c.vdd == point.vdd for c in corners))

    with pool.Runner(jobs, progress, Path(runs) / "workers", "char") as runner:
        found, peaks = _unzip(runner.run(_work, [Job("scale", point) for point in balance_points], lambda job: job.weight))
        chains = {point.name: chain for point, (chain, _) in zip(balance_points, found)}
        scales = {point.name: scale for point, (_, scale) in zip(balance_points, found)}
        def balance(point, cell):
            return Job("balance", point, cell.short, stimulus=chains[point.name].stimulus(point.vdd))

        work = [balance(point, cell) for cell in timed for point in balance_points]
        for cell in cells:
            for corner in corners:
                if cell.sequential:
                    work += [Job("register", corner, cell.short, scale=scales[corner.name], part=part)
                             for part in register.KINDS]
                    continue
                work.append(Job("leakage", corner, cell.short))
                work += [Job("table", corner, cell.short, arc, scales[corner.name]) for arc in benches.arcs(cell)]
        # the longest jobs first, so that they do not end the run alone
        order = sorted(range(len(work)), key=lambda index: -work[index].weight)
        results = [None] * len(work)
        values, more = _unzip(runner.run(_work, [work[index] for index in order], lambda job: job.weight))
        for index, value in zip(order, values):
            results[index] = value
        peaks += more
    progress(f"char: largest ngspice resident memory {max(peak for peak, _ in peaks) / 1024:.0f} MB")
    spent: dict = {}
    for job, (_, seconds) in zip([work[index] for index in order], more):
        if job.kind == "register":
            spent.setdefault((job.cell, job.corner.name), []).append(seconds)
    for (short, corner), times in spent.items():
        progress(f"char: {CELLS[short].name} at {corner}: {len(times)} jobs, {sum(times):.0f} s of worker time, "
                 f"longest job {max(times):.0f} s")
    done = dict(zip(work, results))

    skews: dict = {}
    registers: dict = {}
    for corner in corners:
        data = []
        for cell in cells:
            if cell.sequential:
                found = register.assemble(scales[corner.name], {
                    part: done[Job("register", corner, cell.short, scale=scales[corner.name], part=part)]
                    for part in register.KINDS})
                registers[(cell.short, corner.name)] = found
                data.append(liberty.CellData(cell, area(cell), register=found))
                continue
            leak = done[Job("leakage", corner, cell.short)]
            entry = liberty.CellData(cell, area(cell), leakage=leak)
            if cell.inputs:
                _, capacitance = done[balance(corner, cell)]
                entry.capacitance = {pin: (value, value) for pin, value in capacitance.items()}
                pins = [arc.pin for arc in benches.arcs(cell)]
                for arc in benches.arcs(cell):
                    table, values = done[Job("table", corner, cell.short, arc, scales[corner.name])]
                    after = {"up": leak[_state(cell, arc, 1)], "down": leak[_state(cell, arc, 0)]}
                    entry.arcs.append(tables.measured(table, values, after))
                    if pins.count(arc.pin) > 1:
                        entry.when[arc] = liberty.condition(arc)
            data.append(entry)
        text = liberty.library(f"wolt_{corner.name}", corner, scales[corner.name], data)
        path = liberty.write(out / f"wolt_{corner.name}.lib", text)
        progress(f"char: wrote {path}")
    for cell in timed:
        skews[cell.short] = {}
        for point in balance_points:
            rows, _ = done[balance(point, cell)]
            skews[cell.short][point.name] = benches.worst((tplh, tphl) for _, _, tplh, tphl in rows)

    if TYPICAL in {corner.name for corner in corners}:
        text = (out / f"wolt_{TYPICAL}.lib").read_text()
        for cell in cells:
            if cell.sequential:
                verilog.write(cell.short, views, register.specify(registers[(cell.short, TYPICAL)]))
            else:
                verilog.write(cell.short, views, liberty.middle_delays(text, cell.name) if cell.inputs else {})
    else:
        progress(f"char: no {TYPICAL} in this run, so the Verilog models keep their specify blocks as they are")
    progress(f"char: {len(cells)} cells at {len(corners)} corner{'s' if len(corners) > 1 else ''} in "
             f"{time.monotonic() - start:.0f} s")
    return skews


def summary(skews: dict, built: tuple[str, ...], planned: dict) -> list[str]:
    """The balance summary: each timed cell at each point against the bound, and the count against
    the first-release target. Tie cells have no arc and so no skew to miss."""
    if not skews:
        return ["balance: no cell with an arc was characterised"]
    points = list(next(iter(skews.values())))
    for cell, row in skews.items():
        if list(row) != points:
            raise CharError(f"balance of {cell} is given at {', '.join(row) or 'no point'}, not at {', '.join(points)}")
        for point, value in row.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1 <= value < float("inf"):
                raise CharError(f"balance of {cell} at {point} is {value!r}, not a skew of at least 1")
    corners = [point for point in points if point not in {hot.name for hot in HOT}]
    width = max(len(point) for point in points)
    lines = ["balance: max(tpLH, tpHL) / min(tpLH, tpHL) on extracted netlists, bound " + f"{BOUND:.2f}",
             "  " + " " * 10 + " ".join(f"{point:>{width}}" for point in points)]
    misses = []
    for cell, row in skews.items():
        flags = " ".join(f"{value:>{width}.3f}" + ("*" if value > BOUND else " ")
                         for value in row.values()).rstrip()
        lines.append(f"  {cell:<10}" + flags)
        if any(row[point] > BOUND for point in corners):
            misses.append(cell)
    hot_misses = [cell for cell, row in skews.items() if any(row[point] > BOUND for point in row if point not in corners)]
    with_arcs = [short for short, cell in planned.items() if cell.inputs and not cell.sequential]
    missing = [short for short in with_arcs if short not in skews]
    lines.append(f"  * over the bound. {len(skews) - len(misses)} of {len(skews)} characterised cells with an arc meet "
                 f"it at all four corners; misses: {', '.join(misses) or 'none'}.")
    if hot_misses:
        lines.append(f"  Over the bound at a hot near-threshold point: {', '.join(hot_misses)}.")
    lines.append(f"  Target: at least 8 of the 10 logic cells, so at most {TARGET_MISSES} misses among the "
                 f"{len(with_arcs)} with an arc (tie cells have no arc). "
                 + (f"Not characterised yet: {', '.join(missing)}." if missing else "")
                 + (" The target is already missed." if len(misses) > TARGET_MISSES else ""))
    return lines
