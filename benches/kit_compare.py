import argparse
import sys
from pathlib import Path

from wolt import benches, kit, spice
from wolt.library import lookup

EXTRACTED = Path("build/extracted")


def measure(cell, path: Path, corner, stimulus, load, folder):
    text = path.read_text()
    balance = benches.balance_bench(cell, text, stimulus, load=load)
    values = spice.simulate([balance.bench], corner.process, corner.temp, folder, f"{path.stem}_delay")[0]
    rows = balance.skews(values)
    leak = benches.leakage(cell, spice.simulate([benches.leakage_bench(cell, text, corner.vdd)], corner.process,
                                                corner.temp, folder, f"{path.stem}_leakage")[0])
    return rows, balance.capacitance(values), leak


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="WOLT cells against the kit's cells of the same function")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt_1p20V_25C")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    folder = Path("build/compare") / corner.name
    inverter = EXTRACTED / "wolt_inv_1.spice"
    chain = benches.settle_chain(
        lambda bench: spice.simulate([bench], corner.process, corner.temp, folder, "chain")[0],
        inverter.read_text(), corner.vdd, benches.first_guess(corner.vdd))
    stimulus = chain.stimulus(corner.vdd)
    print(f"{corner.name}: ramp {stimulus.transition * 1e12:.4g} ps (20 % to 80 %) from wolt_inv_1's FO4 chain")
    for cell in lookup(args.cells):
        ours, theirs = EXTRACTED / f"{cell.name}.spice", EXTRACTED / f"{cell.kit}.spice"
        for path in (ours, theirs):
            if not path.is_file():
                print(f"kit_compare: missing {path}; run signoff extract for it", file=sys.stderr)
                return 2
        # one load for both: four times the WOLT cell's largest pin capacitance
        _, capacitance, _ = measure(cell, ours, corner, stimulus, None, folder)
        load = benches.FANOUT * max(capacitance.values())
        for name, path in ((cell.name, ours), (cell.kit, theirs)):
            rows, pins, leak = measure(cell, path, corner, stimulus, load, folder)
            worst = max(max(tplh, tphl) for _, tplh, tphl, _ in rows)
            print(f"{name}: load {load * 1e15:.3g} fF, worst delay {worst * 1e12:.4g} ps, skew "
                  f"{max(row[3] for row in rows):.3f}, pins "
                  + " ".join(f"{pin} {value * 1e15:.3g} fF" for pin, value in pins.items())
                  + f", leakage mean {sum(leak.values()) / len(leak) * 1e12:.4g} pW, worst "
                  f"{max(leak.values()) * 1e12:.4g} pW")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        sys.exit(1)
