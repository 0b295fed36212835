import argparse
import os
import sys
import time
from pathlib import Path

from . import library, template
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
    print(f"sweep-ratio: in-context FO4 chain tpLH/tpHL "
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


def not_yet(args):
    print(f"wolt {args.command}: not built yet; signoff/pending lists it", file=sys.stderr)
    return 2


def parser():
    top = argparse.ArgumentParser(prog="wolt", description="WOLT cell library for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep-ratio", help="choose s, Ln and the stack factors and write spec/template.yaml")
    sweep.add_argument("--vdd", type=float, default=1.2, help="nominal supply (V)")
    sweep.add_argument("--vdd-low", type=float, default=0.45, help="near-threshold supply (V)")
    sweep.add_argument("--wn", type=float, default=0.36, help="unit NMOS width (um)")
    sweep.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    sweep.add_argument("--out", default=str(template.PATH), help="template to write")
    sweep.set_defaults(run=sweep_ratio)

    make = commands.add_parser("build", help="layout, schematic, LEF and Verilog of cells")
    make.add_argument("cells", nargs="*", help="cells (default: every built cell)")
    make.add_argument("--template", default=str(template.PATH))
    make.add_argument("--out", default=str(BUILD))
    make.add_argument("--views", default=",".join(VIEWS), help=f"comma-separated, of {', '.join(VIEWS)}")
    make.set_defaults(run=build)

    for name, text in (("char", "characterise cells into Liberty"), ("effort", "logical effort of cells"),
                       ("chain", "size an inverter chain"), ("block", "place and route the demonstration block")):
        later = commands.add_parser(name, help=f"{text} (not built yet)")
        later.add_argument("rest", nargs=argparse.REMAINDER)
        later.set_defaults(run=not_yet)
    return top


def main(argv=None):
    from .spice import SpiceError
    from .sweep import SweepError
    from .views.gds import GdsError
    from .views.lef import ViewError

    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (KitError, CellError, TemplateError, SpiceError, SweepError, GdsError, ViewError) as error:
        print(f"wolt: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
