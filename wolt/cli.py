import argparse
import sys
import time
from pathlib import Path

from . import kit, library, pool, template
from .kit import KitError
from .library import CellError
from .template import TemplateError

BUILD = Path("build")
VIEWS = ("gds", "cdl", "lef", "verilog")


# SWEEP-RATIO
def sweep_ratio(args):
    from . import sweep

    start = time.monotonic()
    chosen = sweep.run(vdd=args.vdd, vdd_low=args.vdd_low, wn_um=args.wn, jobs=args.jobs)
    command = f"wolt sweep-ratio --vdd {args.vdd:g} --vdd-low {args.vdd_low:g} --wn {args.wn:g} --jobs {args.jobs}"
    sweep.write(chosen, Path(args.out), command)
    print(f"wrote {args.out} in {time.monotonic() - start:.0f} s")
    print("sweep-ratio: in-context FO4 chain tpLH/tpHL "
          + ", ".join(f"{value:.3f} at {name}" for name, value in chosen.in_context.items()))
    for miss in chosen.misses:
        points = ", ".join(f"{value:.3f} at {name}" for name, value in miss["skew"].items())
        print(f"sweep-ratio: {miss['cell']} misses the {chosen.bound:.2f} bound: {points}")
    # Misses are a result, not a failure of the run, but the status tells a script about them.
    return 1 if chosen.misses else 0


# BUILD
def build(args):
    cells = library.lookup(args.cells)
    chosen = template.load(Path(args.template))

    from . import schematic
    from .views import gds, lef, verilog

    out = Path(args.out)
    views = args.views.split(",")
    unknown = sorted(set(views) - set(VIEWS))
    if unknown:
        raise CellError(f"unknown view {', '.join(unknown)}; the views are {', '.join(VIEWS)}")
    for cell in cells:
        if "gds" in views:
            print(f"{cell.name}: {gds.write(cell.short, chosen, out / 'gds')}")
        if "cdl" in views:
            schematic.write([cell.short], chosen, out / "cdl")
        if "lef" in views:
            lef.write(cell.short, out / "gds", out / "lef")
        if "verilog" in views:
            verilog.write(cell.short, out / "verilog")
    return 0


# CHARACTERISATION
def select_corners(processes: str | None, vdd: float | None, low: bool) -> list:
    """The library's corners that the options name; an unknown process, corner or supply is an error."""
    corners = list(kit.corners())
    if processes:
        names = [name.strip() for name in processes.split(",") if name.strip()]
        known = {corner.process for corner in corners} | {corner.name for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise KitError(f"unknown corner {', '.join(unknown)}; the library has "
                           + ", ".join(corner.name for corner in corners) + " (or their processes "
                           + ", ".join(sorted({corner.process for corner in corners})) + ")")
        corners = [corner for corner in corners if corner.process in names or corner.name in names]
    supplies = sorted({corner.vdd for corner in kit.corners()})
    if low:
        vdd = supplies[0] if vdd is None else vdd
    if vdd is not None:
        if vdd not in supplies:
            raise KitError(f"no corner at {vdd:g} V; the library's supplies are "
                           + " V and ".join(f"{value:g}" for value in supplies) + " V")
        corners = [corner for corner in corners if corner.vdd == vdd]
    if not corners:
        raise KitError("no corner of the library has both that process and that supply")
    return corners


def char(args):
    cells = library.lookup(args.cells)
    corners = select_corners(args.corner, args.vdd, args.vdd_low)
    from .char import run

    skews = run.characterise(cells, corners, args.jobs)
    for line in run.summary(skews, library.BUILT, library.CELLS):
        print(line)
    return 0


# BLOCK
def block(args):
    from . import block as module

    start = time.monotonic()
    if args.kit:
        module.run_kit(args.threads)
    else:
        module.run(args.threads)
    print(f"block: finished in {time.monotonic() - start:.0f} s")
    return 0


# EFFORT
def effort(args):
    from . import effort as module

    start = time.monotonic()
    cells = library.lookup(args.cells)
    if not args.cells:
        cells = [cell for cell in cells if cell.inputs and not cell.sequential]
    corners = select_corners(args.corner, None, False)
    results = module.run(cells, corners, args.jobs, template.load(Path(args.template)), ramp=args.ramp)
    for cell in cells:
        for corner in corners:
            unit, rows = results[(cell.short, corner.name)]
            print()
            print(module.heading(cell, unit))
            for line in module.table(rows):
                print(line)
            g_gap, p_gap = module.gaps(rows)
            print(f"largest gap of the fanout fit from the RC fit: g {g_gap:.1f} %, p {p_gap:.1f} %")
    print()
    print("g and p are in units of tau, the template inverter's change of 50 % delay per unit of its own C_in; "
          "gaps are in percent of the RC fit; the step and estimate columns are for study and not judged")
    print(f"effort: finished in {time.monotonic() - start:.0f} s")
    return 0


# CHAIN
def chain(args):
    from . import chain as module
    from .effort import extracted
    from .library import CELLS

    start = time.monotonic()
    corners = select_corners(args.corner, None, args.vdd_low)
    inverter = Path(args.cell) if args.cell else extracted(CELLS["inv_1"])
    limits = module.bounds()
    results = module.run(inverter, corners, args.cin, args.cload, args.jobs)
    misses = []
    for result in results:
        print()
        for line in module.report(result):
            print(line)
        misses += module.misses(result, limits)
    print()
    print("gaps are the prediction's difference from ngspice in percent of ngspice; delays are 50 % to 50 %")
    for line in misses:
        print(line)
    print(f"chain: finished in {time.monotonic() - start:.0f} s")
    return 1 if misses else 0


def parser():
    top = argparse.ArgumentParser(prog="wolt", description="WOLT cell library for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep-ratio",
                                help="choose s, Ln, the stack factors and the device groups; write spec/template.yaml")
    sweep.add_argument("--vdd", type=float, default=1.2, help="nominal supply (V)")
    sweep.add_argument("--vdd-low", type=float, default=0.45, help="near-threshold supply (V)")
    sweep.add_argument("--wn", type=float, default=0.36, help="unit NMOS width (um)")
    sweep.add_argument("--jobs", type=int, default=pool.cores(), help="ngspice workers")
    sweep.add_argument("--out", default=str(template.PATH), help="template to write")
    sweep.set_defaults(run=sweep_ratio)

    make = commands.add_parser("build", help="layout, schematic, LEF and Verilog of cells")
    make.add_argument("cells", nargs="*", help="cells (default: every built cell)")
    make.add_argument("--template", default=str(template.PATH))
    make.add_argument("--out", default=str(BUILD))
    make.add_argument("--views", default=",".join(VIEWS), help=f"comma-separated, of {', '.join(VIEWS)}")
    make.set_defaults(run=build)

    characterise = commands.add_parser("char", help="characterise cells into Liberty at the library's corners")
    characterise.add_argument("cells", nargs="*", help="cells (default: every built cell)")
    characterise.add_argument("--corner", help="processes or corner names, comma-separated (default: all)")
    characterise.add_argument("--vdd", type=float, help="only the corners at this supply (V)")
    characterise.add_argument("--vdd-low", action="store_true", help="only the near-threshold corners")
    characterise.add_argument("--jobs", type=int, default=pool.cores(), help="ngspice workers")
    characterise.set_defaults(run=char)

    place = commands.add_parser("block", help="place and route the demonstration block, check and time it")
    place.add_argument("--kit", action="store_true",
                       help="the same RTL on the flow's stock platform with the kit's cells, into build/block-kit")
    place.add_argument("--threads", type=int, default=pool.cores(), help="the flow's NUM_CORES")
    place.set_defaults(run=block)

    logical = commands.add_parser("effort", help="rise and fall logical effort and parasitic delay, RC fit against "
                                                 "fanout fit, at the library's corners")
    logical.add_argument("cells", nargs="*", help="cells (default: every timed cell)")
    logical.add_argument("--corner", help="processes or corner names, comma-separated (default: all)")
    logical.add_argument("--jobs", type=int, default=pool.cores(), help="ngspice workers")
    logical.add_argument("--template", default=str(template.PATH), help="template that gives s and s_bal")
    logical.add_argument("--ramp", action="store_true",
                         help="fit on the balance bench's straight ramp instead of the recorded FO4 edge")
    logical.set_defaults(run=effort)

    sizer = commands.add_parser("chain", help="size an inverter chain for its slower input edge and compare the "
                                              "prediction with ngspice, at the library's corners")
    sizer.add_argument("--cin", type=float, required=True, help="input capacitance, in units of the template's C_in")
    sizer.add_argument("--cload", type=float, required=True, help="load, in units of the template's C_in")
    sizer.add_argument("--vdd-low", action="store_true", help="only the near-threshold corners")
    sizer.add_argument("--corner", help="processes or corner names, comma-separated (default: all)")
    sizer.add_argument("--cell", help="inverter netlist to build the chain from (default: the extracted wolt_inv_1)")
    sizer.add_argument("--jobs", type=int, default=pool.cores(), help="ngspice workers, one corner each")
    sizer.set_defaults(run=chain)
    return top


def main(argv=None):
    from .spice import SpiceError
    from .char.liberty import LibertyError
    from .char.run import CharError
    from .pool import PoolError
    from .sweep import SweepError
    from .views.gds import GdsError
    from .views.lef import ViewError
    from .block import BlockError

    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (KitError, CellError, TemplateError, SpiceError, SweepError, PoolError, GdsError, ViewError,
            CharError, LibertyError, BlockError) as error:
        print(f"wolt: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
