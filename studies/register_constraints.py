import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from wolt import benches, kit, pool
from wolt.char import register, run, tables
from wolt.char.session import Session
from wolt.kit import KitError
from wolt.library import CELLS

REGISTER = CELLS["dfrbp_1"]
FOLDER = Path("build/register_constraints")
KINDS = register.TABLES + register.PULSES

# REFERENCE SEARCH
# The same scenarios and pass rule as the library's search, with the bench's own ngspice options
# and a largest step of 0.005 FO4 delays, where the hold trials agree with 0.01 FO4 delays.
REFERENCE_STEP = 0.005  # FO4 delays
REFERENCE_STOP = 0.001  # of the value
REFERENCE_FLOOR = 0.2e-12  # s
START = 0.03  # of the library's value, the half width of the first bracket around it
START_UNITS = 0.002  # FO4 delays, the least half width of that bracket
REFERENCE_TRIALS = 60
REFERENCE_WIDEN = 20  # moves of the first bracket, so that a library value far off is still reached

# A re-simulated entry may miss the reference by this share of it, or by the time, whichever is larger
TOLERANCE = 0.05
TOLERANCE_TIME = 2e-12  # s


@dataclass(frozen=True)
class Row:
    corner: str
    kind: str
    position: tuple  # (row, column) of a 3 by 3 table; a pulse width's row is 0
    value: float  # s, the library's search
    reference: float  # s

    @property
    def tolerance(self) -> float:
        return max(TOLERANCE * abs(self.reference), TOLERANCE_TIME)

    @property
    def share(self) -> float:
        """The library's miss as a signed share of the tolerance."""
        return (self.value - self.reference) / self.tolerance


def worst(rows: list) -> Row:
    if not rows:
        raise ValueError("no entry to judge")
    return max(rows, key=lambda row: abs(row.share))


def settings(scale: tables.Scale, kind: str) -> dict:
    """The Setting of each entry of a table, as `wolt char` runs it."""
    slews = register.CONSTRAINT_SLEWS
    if kind in register.TABLES:
        return {(row, column): register._constrained(kind, scale, slews[row], slews[column])
                for row in range(len(slews)) for column in range(len(slews))}
    if kind in register.PULSES:
        return {(0, column): register._constrained(kind, scale, slews[column], 3) for column in range(len(slews))}
    raise KeyError(f"{kind} is not a constraint of {REGISTER.name}; the constraints are {', '.join(KINDS)}")


def netlist() -> Path:
    return run.extracted(REGISTER.name)


def library_table(item) -> tuple:
    """One table as `wolt char` finds it, {position: value}."""
    corner, scale, kind = item
    found = register.measure(kind, REGISTER, str(netlist()), corner, scale, pool.folder(FOLDER), f"{corner.name}_{kind}")
    values = found.values if kind in register.TABLES else [found]
    return {position: values[position[0]][position[1]] for position in settings(scale, kind)}


def reference(item) -> float:
    """The least passing skew of one entry at the reference's step and stop, from a bracket around value."""
    corner, scale, kind, position, value = item
    scenario = register.SCENARIOS[kind]
    setting = replace(settings(scale, kind)[position],
                      resolution=REFERENCE_STEP * scale.unit / register.STEP_UNITS)
    path = netlist()
    deck = register.deck(REGISTER, path.read_text(), str(path), scenario, scale.vdd,
                         register.models(corner.process, corner.temp))
    if register.TRIAL_OPTIONS not in deck:
        raise register.SearchError(f"the {kind} deck has no line {register.TRIAL_OPTIONS!r} to replace")
    deck = deck.replace(register.TRIAL_OPTIONS, benches.OPTIONS)
    vdd = scale.vdd
    name = f"reference_{corner.name}_{kind}_{position[0]}{position[1]}"
    with Session(deck, pool.folder(FOLDER), name) as session:
        def simulate(skew):
            lines, names = register.judged_measures(scenario, setting, skew)
            found = session.point(setting.params(skew), setting.analysis(scenario.end * setting.spacing), lines, names)
            register.check_start(scenario, vdd, found)
            return found

        relaxed = None
        if not scenario.steady:
            relaxed = simulate(register.AMPLE * setting.spacing)["delay"]
        span = register.limits(scenario, setting)
        half = max(START * abs(value), START_UNITS * scale.unit)
        low, high = max(value - half, span[0]), min(value + half, span[1])
        found = register.search(lambda skew: register.passed(scenario, vdd, simulate(skew), relaxed), (low, high),
                                REFERENCE_FLOOR, span, max_trials=REFERENCE_TRIALS, widen=REFERENCE_WIDEN, relative=REFERENCE_STOP)
    return found.value


def scale_of(corner: kit.Corner) -> tables.Scale:
    _, scale = run._measure(run.Job("scale", corner))
    return scale


def lines(rows: list) -> list[str]:
    found = [f"{'corner':<14} {'constraint':<18} {'entry':<6} {'library':>12} {'reference':>12} {'miss':>10} "
             f"{'of tolerance':>12}"]
    for row in rows:
        found.append(f"{row.corner:<14} {row.kind:<18} {row.position[0]},{row.position[1]:<4} "
                     f"{row.value * 1e9:12.5g} {row.reference * 1e9:12.5g} {(row.value - row.reference) * 1e12:10.4g} "
                     f"{row.share:+12.3f}")
    within = sum(abs(row.share) <= 1 for row in rows)
    last = worst(rows)
    found.append(f"times in ns, miss in ps. {within} of {len(rows)} entries within {TOLERANCE:.0%} or "
                 f"{TOLERANCE_TIME * 1e12:g} ps of the reference; worst {last.corner} {last.kind} "
                 f"{last.position[0]},{last.position[1]} at {last.share:+.3f} of its tolerance")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"{REGISTER.name}'s constraint and pulse-width entries as "
                                                 "`wolt char` finds them, against a search at a finer step")
    parser.add_argument("--corner", help="corner names, comma-separated (default: all)")
    parser.add_argument("--kind", help=f"constraints, comma-separated (default: all of {', '.join(KINDS)})")
    parser.add_argument("--jobs", type=int, default=pool.cores(), help="ngspice workers")
    args = parser.parse_args(argv)
    try:
        corners = [kit.corner(name) for name in args.corner.split(",")] if args.corner else list(kit.corners())
    except KitError as error:
        parser.error(str(error))
    kinds = args.kind.split(",") if args.kind else list(KINDS)
    for kind in kinds:
        if kind not in KINDS:
            parser.error(f"{kind} is not a constraint of {REGISTER.name}; the constraints are {', '.join(KINDS)}")
    netlist()

    with pool.Runner(args.jobs, print, FOLDER / "workers", "constraints") as runner:
        scales = dict(zip([corner.name for corner in corners], runner.run(scale_of, corners)))
        items = [(corner, scales[corner.name], kind) for corner in corners for kind in kinds]
        tables_found = runner.run(library_table, items)
        entries = [(corner, scale, kind, position, value)
                   for (corner, scale, kind), found in zip(items, tables_found) for position, value in found.items()]
        references = runner.run(reference, entries)
    rows = [Row(corner.name, kind, position, value, found)
            for (corner, _, kind, position, value), found in zip(entries, references)]
    print("\n".join(lines(rows)))
    return 0 if all(abs(row.share) <= 1 for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
