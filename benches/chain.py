import sys
import time
from pathlib import Path

# signoff plants faults in a copy of the project whose build/venv still imports the package
# from the original tree, so the package is taken from the project that holds this script.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wolt import chain, effort, spice  # noqa: E402
from wolt.kit import KitError  # noqa: E402
from wolt.library import CELLS, CellError, lookup  # noqa: E402

CIN = 1  # stage 1 is one wolt_inv_1
CLOAD = 64  # in units of wolt_inv_1's C_in


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: chain.py CELL", file=sys.stderr)
        return 2
    try:
        given = spice.signoff_run()
    except spice.BenchEnvironmentError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 2
    template = CELLS[effort.TEMPLATE_CELL]
    if lookup([argv[1]])[0] != template:
        print(f"chain: the chain is built from {template.name} only", file=sys.stderr)
        return 2
    start = time.monotonic()
    netlist = given.netlist
    if not netlist.is_file():
        print(f"chain: missing netlist {netlist}", file=sys.stderr)
        return 2
    effort.check_netlist(template, netlist)

    result = chain.corner_run(netlist, given.corner, CIN, CLOAD, given.simulate, given.folder / "fits")
    for line in chain.report(result):
        print(line)
    print("gaps are the prediction's difference from ngspice in percent of ngspice")
    print(f"bench time {time.monotonic() - start:.0f} s")
    print(f"gap_pct = {result.comparison.gap:.2f}")
    print(f"stage_gap_pct = {result.comparison.stage_gap:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SpiceError, CellError, KitError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
