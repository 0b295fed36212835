import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wolt import benches, flipflop, kit, pool, schematic, sizing, spice
from wolt import template as templates
from wolt.kit import KitError
from wolt.template import TemplateError

CORNERS = ("tt_1p20V_25C", "ss_1p20V_125C", "tt_0p45V_25C", "ss_0p45V_m40C")
FOLDER = Path("build/dfrbp_balance")
EXTRACTED = Path("build/extracted")
JOBS = min(2, pool.cores())  # ngspice processes at once
BOUND = 1.20  # skew_dfrbp_1
# Largest rise of any clock-to-output delay over the same edge of the drawn cell. Each edge is
# judged on its own because setup differs between the two captures, so a faster slow edge does
# not pay for a slower fast one.
GROWTH = 0.10
CONTACTABLE = {"n": 0.325, "p": 0.30}  # um, narrowest device whose diffusion the row can contact
CLOCK = ("MN0", "MP0", "MN1", "MP1")  # clock inverters, which move setup as well

# OPTIONS
# Overrides by schematic device name: a width in um, or (width, length) in um.
OPTIONS = {
    "drawn": {},
    "MP12 0.84": {"MP12": 0.84},
    "MP12 1.24": {"MP12": 1.24},
    "MN12 0.325": {"MN12": 0.325},
    "MN13 0.60": {"MN13": 0.60},
    "MN13 0.96": {"MN13": 0.96},
    "MP13 0.30": {"MP13": 0.30},
    "MN7 0.60": {"MN7": 0.60},
    "MN7 0.96": {"MN7": 0.96},
    "MP1 0.84": {"MP1": 0.84},
    "MP1 1.24": {"MP1": 1.24},
    "MN1 0.54, MP1 0.84": {"MN1": 0.54, "MP1": 0.84},
    "MP12 0.84, MN13 0.60": {"MP12": 0.84, "MN13": 0.60},
    "MN7 0.96, MP12 0.84, MN13 0.48": {"MN7": 0.96, "MP12": 0.84, "MN13": 0.48},
    "MN7 0.96, MP12 0.84, MN13 0.60": {"MN7": 0.96, "MP12": 0.84, "MN13": 0.60},
    "MP1 1.24, MN7 0.96": {"MP1": 1.24, "MN7": 0.96},
    "MP1 1.24, MP12 0.84, MN13 0.60": {"MP1": 1.24, "MP12": 0.84, "MN13": 0.60},
    # MN7 under band A: its poly run leaves room for NMOS up to 0.73 um in the register's row
    "MN7 0.73, MP12 0.835, MN13 0.60": {"MN7": 0.73, "MP12": 0.835, "MN13": 0.60},
    "MN7 0.73, MP12 0.96, MN13 0.60": {"MN7": 0.73, "MP12": 0.96, "MN13": 0.60},
    "MN7 0.73, MP12 0.835, MN13 0.48": {"MN7": 0.73, "MP12": 0.835, "MN13": 0.48},
    "MN7 0.73, MP12 0.96, MN13 0.48": {"MN7": 0.73, "MP12": 0.96, "MN13": 0.48},
}


# NETLISTS
def _kind(line: str) -> str:
    models = [field.lower() for field in line.split() if field.lower() in (kit.NMOS, kit.PMOS)]
    if len(models) != 1:
        raise spice.SpiceError(f"no single lv MOSFET model on {line!r}")
    return "n" if models[0] == kit.NMOS else "p"


def _sizes(line: str) -> dict[str, float]:
    return {match.group(1).lower(): spice.number(match.group(2)) for match in spice.SIZE.finditer(line)}


def _on_grid(value: float) -> bool:
    return abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6


def checked(device: str, kind: str, width: float, length: float) -> None:
    """Refuse a size that the models or a single finger of the row cannot take."""
    if not (_on_grid(width) and _on_grid(length)):
        raise spice.SpiceError(f"{device}: {width:g} um by {length:g} um is off the {kit.GRID} um grid")
    if not sizing.MIN_WIDTH <= width <= sizing.MAX_FINGER[kind]:
        raise spice.SpiceError(f"{device}: width {width:g} um outside {sizing.MIN_WIDTH} to "
                               f"{sizing.MAX_FINGER[kind]} um, the models' least and one finger")
    if length < kit.L_GATE:
        raise spice.SpiceError(f"{device}: length {length:g} um under the models' {kit.L_GATE} um")


def _size(value) -> tuple[float, float | None]:
    return (float(value), None) if isinstance(value, (int, float)) else (float(value[0]), float(value[1]))


def _resized(line: str, width: float, length: float | None) -> str:
    """The device line at a new width (and length).

    Each junction keeps its extent along the channel, so its area scales with the width and
    its perimeter grows by twice the change of width.
    """
    sizes = _sizes(line)
    old = sizes["w"] * 1e6
    new = {"w": f"{width:.3f}u", "l": f"{(sizes['l'] * 1e6 if length is None else length):.3f}u"}
    for side in "ds":
        if f"a{side}" in sizes and f"p{side}" in sizes:
            perimeter = sizes[f"p{side}"] * 1e6 + 2 * (width - old)
            if not perimeter > 0:
                raise spice.SpiceError(f"no junction perimeter left at {width:g} um on {line!r}")
            new[f"a{side}"] = f"{sizes[f'a{side}'] * 1e12 * width / old:.4g}p"
            new[f"p{side}"] = f"{perimeter:.4g}u"
    return spice.SIZE.sub(lambda match: f"{match.group(1)}={new.get(match.group(1).lower(), match.group(2))}", line)


def names(netlist: str) -> dict[str, str]:
    """Schematic name of every MOSFET line, by its instance name.

    A schematic line carries the name itself. An extracted line is matched by its kind, gate
    and pair of channel nets, since extraction keeps the schematic's net names.
    """
    signatures = {(transistor.role[0], transistor.gate, frozenset((transistor.drain, transistor.source))):
                  transistor.name for transistor in schematic.NETLISTS["dfrbp_1"]}
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][:1] not in "xXmM" or not any(f.lower() in (kit.NMOS, kit.PMOS) for f in fields):
            continue
        if fields[0][1:] in signatures.values():
            found[fields[0]] = fields[0][1:]
            continue
        key = (_kind(line), fields[2], frozenset((fields[1], fields[3])))
        if key not in signatures:
            raise spice.SpiceError(f"no schematic device of wolt_dfrbp_1 matches {fields[0]}: {' '.join(fields[1:5])}")
        found[fields[0]] = signatures[key]
    if sorted(found.values()) != sorted(transistor.name for transistor in schematic.NETLISTS["dfrbp_1"]):
        raise spice.SpiceError("the netlist does not hold each schematic device of wolt_dfrbp_1 exactly once")
    return found


def resized(netlist: str, overrides: dict) -> str:
    """The netlist with the overridden devices, by schematic name, resized on one finger each."""
    table = names(netlist) if overrides else {}
    unknown = sorted(set(overrides) - set(table.values()))
    if unknown:
        raise spice.SpiceError(f"the netlist has no device {', '.join(unknown)}")
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        device = table.get(fields[0]) if fields else None
        if device in overrides:
            width, length = _size(overrides[device])
            checked(device, _kind(line), width, _sizes(line)["l"] * 1e6 if length is None else length)
            line = _resized(line, width, length)
        lines.append(line)
    return "\n".join(lines) + "\n"


def narrow(overrides: dict) -> list[str]:
    """Overridden devices under the row's contactable width."""
    return [device for device, value in overrides.items() if _size(value)[0] < CONTACTABLE[device[1].lower()]]


# STUDY
@dataclass(frozen=True)
class Run:
    view: str
    corner: kit.Corner
    unit: float  # s, FO4 delay of the view's own wolt_inv_1
    transition: float  # s
    load: float  # F on each output
    figures: dict  # flipflop.Figure by option


def _simulate(corner: kit.Corner, folder: Path):
    def simulate(bench, name):
        return spice.simulate([bench], corner.process, corner.temp, folder, name)[0]
    return simulate


def study(view: str, register: str, inverter: str, corner: kit.Corner, options: dict, folder: Path) -> Run:
    """Every option of one view at one corner, on the ramp and load of the view's own inverter."""
    simulate = _simulate(corner, folder)
    chain = benches.settle_chain(lambda bench: simulate(bench, "chain"), inverter, corner.vdd,
                                 benches.first_guess(corner.vdd))
    load = flipflop.balance_load(lambda bench: simulate(bench, "load"), inverter, chain.stimulus(corner.vdd))
    built = {name: flipflop.balance_bench(resized(register, overrides), corner.vdd, chain, load)
             for name, overrides in options.items()}
    values = spice.simulate([balance.trial.bench for balance in built.values()], corner.process, corner.temp,
                            folder, "options")
    figures = {name: flipflop.figure(balance, found) for (name, balance), found in zip(built.items(), values)}
    return Run(view, corner, chain.unit, chain.transition, load, figures)


# REPORT
def worst_delay(figure: flipflop.Figure) -> float:
    return max(figure.delays.values())


def growth(figure: flipflop.Figure, drawn: flipflop.Figure) -> float:
    """The largest relative rise of one clock-to-output delay over the same edge of the drawn cell."""
    return max(figure.delays[label] / drawn.delays[label] - 1 for label in drawn.delays)


def meets(name: str, runs) -> bool:
    """Under the bound at every corner, and no edge more than GROWTH slower than in the drawn cell."""
    return all(run.figures[name].ratio < BOUND and growth(run.figures[name], run.figures["drawn"]) <= GROWTH
               for run in runs)


def table(options: dict, runs) -> list[str]:
    size = max(len(name) for name in options) + 2
    lines = [f"{'option':<{size}}" + "".join(f"{run.corner.name:>26}" for run in runs) + "  meets"]
    for name in options:
        cells = []
        for run in runs:
            figure, drawn = run.figures[name], run.figures["drawn"]
            rise = growth(figure, drawn)
            cells.append(f"{figure.ratio:.4f} {flipflop.time_text(worst_delay(figure)):>10} {rise * 100:+5.1f} %")
        marks = ["yes" if meets(name, runs) else "no"]
        if narrow(options[name]):
            marks.append("under the contactable width: " + ", ".join(narrow(options[name])))
        if set(options[name]) & set(CLOCK):
            marks.append("clock inverters, setup to be measured")
        lines.append(f"{name:<{size}}" + "".join(f"{cell:>26}" for cell in cells) + "  " + "; ".join(marks))
    return lines


def edges(options: dict, runs) -> list[str]:
    lines = []
    for run in runs:
        lines.append(f"{run.view} at {run.corner.name}: FO4 delay {flipflop.time_text(run.unit)}, CLK ramp "
                     f"{flipflop.time_text(run.transition)}, load {run.load * 1e15:.3g} fF")
        for name in options:
            figure = run.figures[name]
            delays = ", ".join(f"{label[7:]} {flipflop.time_text(delay)}" for label, delay in figure.delays.items())
            lines.append(f"  {name}: {delays}; skew Q {figure.skew('Q'):.4f}, Q_N {figure.skew('Q_N'):.4f}")
    return lines


def tracking(runs) -> list[str]:
    """The drawn schematic against the drawn extracted cell at each corner."""
    figures = {(run.view, run.corner.name): run.figures["drawn"] for run in runs}
    lines = ["drawn cell, schematic against extracted:"]
    for corner in dict.fromkeys(run.corner.name for run in runs):
        schematic_figure, extracted = figures[("schematic", corner)], figures[("extracted", corner)]
        lines.append(f"  {corner}: figure {schematic_figure.ratio:.4f} and {extracted.ratio:.4f}, worst clock-to-output "
                     f"{flipflop.time_text(worst_delay(schematic_figure))} and "
                     f"{flipflop.time_text(worst_delay(extracted))}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="sizing options for the clock-to-output balance of wolt_dfrbp_1")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--options", nargs="+", default=list(OPTIONS), help="names from OPTIONS")
    args = parser.parse_args(argv)
    unknown = [name for name in args.options if name not in OPTIONS]
    if unknown:
        parser.error(f"unknown option {', '.join(unknown)}")
    options = {name: OPTIONS[name] for name in ["drawn"] + [name for name in args.options if name != "drawn"]}
    corners = [kit.corner(name) for name in args.corners]
    template = templates.load()

    # The schematic carries no wiring. The extracted cell, resized device by device, keeps the
    # drawn wiring, which sets most of the imbalance.
    views = {"schematic": (schematic.spice("dfrbp_1", template), schematic.spice("inv_1", template)),
             "extracted": (flipflop.read(EXTRACTED / "wolt_dfrbp_1.spice"),
                           flipflop.read(EXTRACTED / "wolt_inv_1.spice"))}
    for register, _ in views.values():
        names(register)
    jobs = [(view, corner) for view in views for corner in corners]
    with ThreadPoolExecutor(JOBS) as executor:
        runs = list(executor.map(lambda job: study(job[0], *views[job[0]], job[1], options,
                                               FOLDER / job[0] / job[1].name), jobs))

    print(f"wolt_dfrbp_1 balance bench, each view on its own wolt_inv_1's FO4 ramp and {benches.FANOUT} times its "
          "input capacitance on Q and on Q_N")
    print("Each cell: figure, worst clock-to-output delay, largest change of one edge against the drawn cell.")
    passing = {}
    for view in views:
        own = [run for run in runs if run.view == view]
        print(f"{view}:")
        for line in table(options, own):
            print("  " + line)
        passing[view] = [name for name in options if meets(name, own)]
    for line in edges(options, runs) + tracking(runs):
        print(line)
    for view, found in passing.items():
        print(f"{view}: under {BOUND} at every corner with no edge over {GROWTH:.0%} slower than drawn: "
              + ("; ".join(found) if found else "none"))
    return 0 if passing["extracted"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, KitError, TemplateError) as error:
        print(f"dfrbp_balance: {error}", file=sys.stderr)
        sys.exit(1)
