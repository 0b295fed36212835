import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wolt import flipflop, kit, pool, schematic, sizing, spice
from wolt import template as templates
from wolt.kit import KitError
from wolt.template import TemplateError

WIDTHS = (0.15, 0.20, 0.25, 0.30, None)  # um, candidate feedback widths; None for the drawn ones
CORNER = "ss_0p45V_m40C"
FOLDER = Path("build/dfrbp_hold")
JOBS = min(4, pool.cores())  # ngspice processes at once

# CONTROL
# Near threshold and cold, leakage is too small to upset even a latch with no feedback, so the
# study also holds the drawn schematic and the same schematic without its feedback devices for a
# fixed time at the hot nominal corner, where the second must lose its state.
CONTROL_CORNER = "ss_1p20V_125C"
CONTROL_HOLD = 400e-6  # s, each long hold of the control
CONTROL_STEPS = 1000  # largest time step as a share of a long hold
FEEDBACK = ("XMN3", "XMP3", "XMN6", "XMP6", "XMN8", "XMP8")  # feedback gates and the master's feedback inverter

# Node of the schematic that holds the state in each long hold, and its level when Q is 1
HELD = {"CLK high": ("m1", 1), "CLK low": ("s1", 0)}


def held_node(name: str) -> tuple[str, int]:
    for phase, (node, level) in HELD.items():
        if name.endswith(phase):
            return node, level
    raise KeyError(name)


def probed(trial: flipflop.Trial) -> tuple[flipflop.Trial, dict]:
    """The trial with the held node's worst level measured over every long hold."""
    holds = {step.expect.name for step in flipflop.LONG_HOLDS if step.long}
    measures, names, probes = list(trial.bench.measures), list(trial.bench.names), {}
    for index, (expect, start, sample) in enumerate(trial.windows):
        if expect.name not in holds:
            continue
        node, level = held_node(expect.name)
        high = level == expect.q
        name = f"held{index}"
        measures.append(f"meas tran {name} {'min' if high else 'max'} v(xdut.{node}) "
                        f"from={spice._format(start)} to={spice._format(sample)}")
        names.append(name)
        probes[expect.name] = (name, node, high)
    bench = dataclasses.replace(trial.bench, measures=tuple(measures), names=tuple(names))
    return dataclasses.replace(trial, bench=bench), probes


def label(width: float | None) -> str:
    if width is None:
        return "drawn " + "/".join(f"{sizing.FEEDBACK_WIDTH[kind]:g}" for kind in "np")
    return f"{width:.2f} um"


def without_feedback(netlist: str) -> str:
    kept = [line for line in netlist.splitlines() if line.split()[:1] and line.split()[0] not in FEEDBACK]
    if len(netlist.splitlines()) - len(kept) != len(FEEDBACK):
        raise spice.SpiceError("the schematic does not hold every feedback device of the control")
    return "\n".join(kept) + "\n"


def study(width: float | None, corner: kit.Corner, chain, hold: int, template, folder: Path,
          netlist: str | None = None, largest: float | None = None) -> tuple[flipflop.Outcome, dict]:
    netlist = netlist or schematic.spice("dfrbp_1", template, wf=width)
    trial, probes = probed(flipflop.trial(netlist, corner.vdd, chain, hold, largest))
    values = spice.simulate([trial.bench], corner.process, corner.temp, folder, "dfrbp")[0]
    held = {}
    for expect, (name, node, high) in probes.items():
        value = flipflop.measured(values, name)
        held[expect] = (node, value, flipflop.margin(value, high, corner.vdd))
    return flipflop.outcome(trial, values), held


def table(widths, results) -> list[str]:
    names = [check.name for check in results[0][0].checks]
    size = max(len(name) for name in names + ["held node, worst margin"])
    lines = [f"{'feedback width':<{size}}" + "".join(f"{label(width):>16}" for width in widths)]
    for position, name in enumerate(names):
        cells = []
        for outcome, _ in results:
            check = outcome.checks[position]
            cells.append(f"{'pass' if check.passed else 'FAIL'} {outcome.margins[name] * 1e3:7.1f} mV")
        lines.append(f"{name:<{size}}" + "".join(f"{cell:>16}" for cell in cells))
    worst = [min(outcome.margins.values()) * 1e3 for outcome, _ in results]
    lines.append(f"{'output, worst margin':<{size}}" + "".join(f"{value:13.1f} mV" for value in worst))
    held = [min(margin for _, _, margin in found.values()) * 1e3 for _, found in results]
    lines.append(f"{'held node, worst margin':<{size}}" + "".join(f"{value:13.1f} mV" for value in held))
    return lines


def least_width(widths, passed) -> float | None:
    """The least candidate width whose trials passed; the drawn widths (None) are not candidates."""
    passing = [width for width, ok in zip(widths, passed) if ok and width is not None]
    return min(passing) if passing else None


def sensitive(held: dict[str, bool]) -> bool:
    """Whether the control kept its state with feedback and lost it without."""
    return held["with feedback"] and not held["without feedback"]


def control(template) -> list[tuple[str, flipflop.Outcome]]:
    """The drawn schematic and the one without feedback, each holding for CONTROL_HOLD at the hot corner."""
    corner = kit.corner(CONTROL_CORNER)
    chain = flipflop.fo4(corner, FOLDER / "control_fo4")
    half = flipflop.HALF_PERIOD_UNITS * chain.unit
    hold = math.ceil(CONTROL_HOLD / half)
    drawn = schematic.spice("dfrbp_1", template)
    runs = {"with feedback": drawn, "without feedback": without_feedback(drawn)}
    with ThreadPoolExecutor(JOBS) as executor:
        found = executor.map(lambda item: study(None, corner, chain, hold, template, FOLDER / item[0].replace(" ", "_"),
                                            item[1], CONTROL_HOLD / CONTROL_STEPS), runs.items())
        return [(name, outcome) for name, (outcome, _) in zip(runs, found)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="least feedback width at which wolt_dfrbp_1 keeps its state")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--hold", type=int, default=flipflop.LONG_HOLD, help="half periods of each long hold")
    args = parser.parse_args(argv)
    if args.hold < 1:
        parser.error("--hold must be at least 1")
    corner = kit.corner(args.corner)
    template = templates.load()

    chain = flipflop.fo4(corner, FOLDER / "fo4")
    with ThreadPoolExecutor(JOBS) as executor:
        results = list(executor.map(lambda width: study(width, corner, chain, args.hold, template,
                                                    FOLDER / label(width).replace(" ", "_").replace("/", "_")),
                                WIDTHS))

    half = flipflop.HALF_PERIOD_UNITS * chain.unit
    print(f"wolt_dfrbp_1 schematic at {corner.name}: FO4 delay {flipflop.time_text(chain.unit)}, "
          f"half period {flipflop.time_text(half)}, long holds of {args.hold} half periods, "
          f"{flipflop.LOAD * 1e15:g} fF on Q and Q_N")
    print("Each margin is the least distance by which Q and Q_N clear 10 % or 90 % of the supply, "
          "negative when failing.")
    for line in table(WIDTHS, results):
        print(line)
    for width, (_, held) in zip(WIDTHS, results):
        print(f"{label(width)} held nodes: " + ", ".join(f"{name} {node} {value * 1e3:.1f} mV"
                                                         for name, (node, value, _) in held.items()))
    least = least_width(WIDTHS, [outcome.passed for outcome, _ in results])
    print(f"least feedback width with every expectation met: {f'{least:.2f} um' if least else 'none'}")

    print(f"control at {CONTROL_CORNER}, long holds of {flipflop.time_text(CONTROL_HOLD)} each:")
    held = {}
    for name, outcome in control(template):
        failed = [check for check in outcome.failed if check.startswith("long hold")]
        held[name] = not failed
        print(f"  {name}: " + ("every long hold met" if not failed else "failed " + ", ".join(failed)))
    if not sensitive(held):
        print("the control does not tell the two apart, so the study cannot see a latch that loses its state")
    return 0 if least and sensitive(held) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, KitError, TemplateError) as error:
        print(f"dfrbp_hold: {error}", file=sys.stderr)
        sys.exit(1)
