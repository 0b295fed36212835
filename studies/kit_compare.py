import argparse
import sys
from pathlib import Path

from wolt import benches, kit, spice
from wolt.char import run, tables
from wolt.library import lookup

EXTRACTED = Path("build/extracted")
FOLDER = Path("build/compare")


def figures(cell, path: Path, corner, scale: tables.Scale, folder: Path) -> dict:
    """Delay, internal energy and leakage of a netlist with the cell's pins, at the middle index point."""
    text = path.read_text()
    leak = benches.leakage(cell, spice.simulate([benches.leakage_bench(cell, text, corner.vdd)], corner.process,
                                                corner.temp, folder, f"{path.stem}_leakage")[0])
    found = []
    for arc in benches.arcs(cell):
        table = tables.arc_table(cell, text, arc, scale, str(path.resolve()))
        name = f"{path.stem}_{arc.pin.lower()}_{arc.state or 'x'}"
        log = spice.run(table.deck(corner.process, corner.temp), folder, name)
        after = {"up": leak[run._state(cell, arc, 1)], "down": leak[run._state(cell, arc, 0)]}
        found.append(tables.measured(table, spice.parse(log, len(table.points), tables.NAMES), after))
    return picks(found, leak)


def picks(arcs: list[tables.Measured], leakage: dict[str, float]) -> dict:
    """The worst arc's delay and energy at the middle index point, and the mean and worst leakage."""
    if not arcs or not leakage:
        raise spice.SpiceError("no arc or no leakage state to compare")
    middle = tables.SIZE // 2
    delays = [max(found.rise[middle][middle], found.fall[middle][middle]) for found in arcs]
    energies = [(found.rise_energy[middle][middle] + found.fall_energy[middle][middle]) / 2 for found in arcs]
    return {"delay": max(delays), "energy": max(energies), "leakage": sum(leakage.values()) / len(leakage),
            "worst_leakage": max(leakage.values())}


def netlists(cells) -> list[tuple]:
    """(cell, name, path) of every WOLT cell with an arc and of its kit counterpart, each with its subcircuit."""
    found = []
    for cell in cells:
        if not cell.inputs:
            continue
        for name in (cell.name, cell.kit):
            path = EXTRACTED / f"{name}.spice"
            if not path.is_file():
                raise spice.SpiceError(f"missing {path}; run signoff extract for it")
            try:
                subckt, _ = benches.subckt_ports(path.read_text())
            except spice.SpiceError as error:
                raise spice.SpiceError(f"{path}: {error}") from None
            if subckt != name:
                raise spice.SpiceError(f"{path} holds subcircuit {subckt}, not {name}")
            found.append((cell, name, path))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="WOLT cells against the kit's cells of the same function")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt_1p20V_25C")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    try:
        compared = netlists(lookup(args.cells))
    except spice.SpiceError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 2
    folder = FOLDER / corner.name
    spice.prepare(folder)
    _, scale = run._measure(run.Job("scale", corner))
    middle = tables.SIZE // 2
    print(f"{corner.name}: input transition {scale.slews[middle] * 1e12:.4g} ps (full swing), load "
          f"{scale.loads[middle] * 1e15:.4g} fF, the middle point of WOLT's Liberty")
    for cell, name, path in compared:
        found = figures(cell, path, corner, scale, folder)
        print(f"{name}: worst delay {found['delay'] * 1e12:.4g} ps, internal energy per output edge "
              f"(worst arc, mean of rise and fall) {found['energy'] * 1e15:.4g} fJ, leakage mean "
              f"{found['leakage'] * 1e12:.4g} pW, worst {found['worst_leakage'] * 1e12:.4g} pW")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError, run.CharError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        sys.exit(1)
