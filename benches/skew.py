import sys
from pathlib import Path

from wolt import benches, flipflop, spice
from wolt.kit import KitError
from wolt.library import CellError, lookup

# The template inverter for the other cells' ramps, as `signoff extract` writes it
INVERTER = Path("build/extracted/wolt_inv_1.spice")


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: skew.py CELL", file=sys.stderr)
        return 2
    try:
        given = spice.signoff_run()
    except spice.BenchEnvironmentError as error:
        print(f"skew: {error}", file=sys.stderr)
        return 2
    cell = lookup([argv[1]])[0]
    netlist, vdd = given.netlist, given.corner.vdd
    inverter = netlist if cell.short == "inv_1" else INVERTER
    for path in (netlist, inverter):
        if not path.is_file():
            print(f"skew: missing netlist {path}", file=sys.stderr)
            return 2
    simulate = given.simulate

    if cell.short == "dfrbp_1":
        flipflop.ports(netlist.read_text())
    chain = benches.settle_chain(lambda bench: simulate(bench, "chain"), inverter.read_text(), vdd,
                                 benches.first_guess(vdd),
                                 include=str(inverter.resolve()))
    stimulus = chain.stimulus(vdd)
    if cell.short == "dfrbp_1":
        return register(netlist, inverter, chain, simulate, vdd, given.corner.name)
    balance = benches.balance_bench(cell, netlist.read_text(), stimulus, include=str(netlist.resolve()))
    values = simulate(balance.bench, "balance")
    rows = balance.skews(values)

    corner = given.corner.name
    print(f"{cell.name} at {corner}: ramp {stimulus.transition * 1e12:.4g} ps (20 % to 80 %), "
          f"FO4 delay {chain.unit * 1e12:.4g} ps")
    for pin, capacitance in balance.capacitance(values).items():
        print(f"pin {pin}: {capacitance * 1e15:.4g} fF, load {benches.FANOUT * capacitance * 1e15:.4g} fF")
    for arc, tplh, tphl, skew in rows:
        print(f"arc {arc.pin} side {arc.state or '-'}: tpLH {tplh * 1e12:.5g} ps, tpHL {tphl * 1e12:.5g} ps, "
              f"skew {skew:.4f}")
    print(f"in-context FO4 chain of wolt_inv_1: tpLH/tpHL {chain.ratio:.4f}, not judged")
    print(f"ratio = {balance.skew(values):.4f}")
    return 0


def register(netlist: Path, inverter: Path, chain: benches.Chain, simulate, vdd: float, corner: str) -> int:
    stimulus = chain.stimulus(vdd)
    load = flipflop.balance_load(lambda bench: simulate(bench, "load"), inverter.read_text(), stimulus,
                                 include=str(inverter.resolve()))
    balance = flipflop.balance_bench(netlist.read_text(), vdd, chain, load, include=str(netlist.resolve()))
    found = flipflop.figure(balance, simulate(balance.trial.bench, "balance"))

    print(f"{flipflop.NAME} at {corner}: CLK ramp {flipflop.time_text(stimulus.transition)} (20 % to 80 %), "
          f"FO4 delay {flipflop.time_text(chain.unit)}")
    print(f"pin A of wolt_inv_1: {load / benches.FANOUT * 1e15:.4g} fF, load {load * 1e15:.4g} fF on Q and on Q_N")
    for labels in flipflop.PAIRS.values():
        for label in labels:
            print(f"{label}: {flipflop.time_text(found.delays[label])}")
    for output in flipflop.PAIRS:
        rising, falling = found.pair(output)
        print(f"{output}: rise over fall {rising / falling:.4f}, skew {found.skew(output):.4f}")
    print(f"ratio = {found.ratio:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SpiceError, CellError, KitError) as error:
        print(f"skew: {error}", file=sys.stderr)
        sys.exit(1)
