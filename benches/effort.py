import sys
import time
from pathlib import Path

from wolt import effort, spice, template
from wolt.kit import KitError
from wolt.library import CELLS, CellError, lookup
from wolt.template import TemplateError

# The template inverter for the delay unit and the ramp, as `signoff extract` writes it
INVERTER = Path("build/extracted/wolt_inv_1.spice")


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: effort.py CELL", file=sys.stderr)
        return 2
    try:
        given = spice.signoff_run()
    except spice.BenchEnvironmentError as error:
        print(f"effort: {error}", file=sys.stderr)
        return 2
    start = time.monotonic()
    cell = lookup([argv[1]])[0]
    if not cell.inputs or cell.sequential:
        print(f"effort: {cell.name} is not a timed combinational cell", file=sys.stderr)
        return 2
    netlist, corner = given.netlist, given.corner
    inverter = netlist if cell.short == effort.TEMPLATE_CELL else INVERTER
    for path in (netlist, inverter):
        if not path.is_file():
            print(f"effort: missing netlist {path}", file=sys.stderr)
            return 2
    effort.check_netlist(cell, netlist)
    effort.check_netlist(CELLS[effort.TEMPLATE_CELL], inverter)
    simulate = given.simulate

    unit, rows = effort.cell_rows(cell, netlist.resolve(), inverter.resolve(), corner, template.load(), simulate)
    print(effort.heading(cell, unit))
    for line in effort.table(rows):
        print(line)
    print("gaps are the fanout fit's difference from the RC fit, in percent of the RC fit; "
          "the step and estimate columns are not judged")
    print(f"bench time {time.monotonic() - start:.0f} s")
    g_gap, p_gap = effort.gaps(rows)
    print(f"g_gap_pct = {g_gap:.2f}")
    print(f"p_gap_pct = {p_gap:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SpiceError, CellError, KitError, TemplateError) as error:
        print(f"effort: {error}", file=sys.stderr)
        sys.exit(1)
