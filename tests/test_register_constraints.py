import re
from pathlib import Path

import pytest

from wolt import kit, spice
from test_register_energy import parse

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
PORTS = ".subckt wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
LATE = 1.10  # the register's pass rule: Q settles right, at most 10 % over its delay with an ample skew
MIDDLE = 1  # of the 3 by 3 constraint tables
SETTLE = 16  # FO4 delays between events
AMPLE = 6  # FO4 delays of skew for the relaxed delay
STEPS = (0.005, 0.01)  # largest time steps in FO4 delays; the finer judges, the coarser shows it has converged
CONVERGED = 0.002  # of the delay, the most the two steps may differ

# Our own transient of the hold trial with D falling: RESET_B is released, D rises one event
# before the rising CLK edge and falls the skew after CLK's 50 % point, and Q must rise in time.
DECK = """* wolt_dfrbp_1 hold trial, D falling, at {corner}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
.options reltol=1e-4 trtol=1
.include {netlist}

vsupply vdd 0 {vdd}
vreset reset_b 0 pwl({reset})
vclk clk 0 pwl({clock})
vd d 0 pwl({data})
xdut q q_n clk d reset_b vdd 0 wolt_dfrbp_1
cq q 0 {load:.6e}
cqn q_n 0 {load:.6e}

.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.meas tran delay trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1
.meas tran before find v(q) at={before:.6e}
.meas tran after find v(q) at={after:.6e}
.end
"""


def _ramps(edges, ramp: float, vdd: float) -> str:
    """A source from 0 V with a full ramp centred on each (time, level) edge."""
    points, level = ["0 0"], 0
    for at, new in edges:
        points += [f"{at - ramp / 2:.9e} {level * vdd:g}", f"{at + ramp / 2:.9e} {new * vdd:g}"]
        level = new
    return " ".join(points)


def _number(text: str, name: str) -> float:
    match = re.search(rf"^{name}\s+=\s+(\S+)", text, re.M)
    if match is None:
        raise spice.SpiceError(f"the hold trial has no value of {name}")
    return float(match.group(1))


def _constraint(library, timing_type: str, kind: str) -> list[list[float]]:
    cell = library.one("cell", "wolt_dfrbp_1")
    groups = [timing for timing in cell.one("pin", "D").find("timing")
              if timing.attributes.get("timing_type") == timing_type and timing.attributes.get("related_pin") == '"CLK"']
    if len(groups) != 1:
        raise ValueError(f"wolt_dfrbp_1 pin D has {len(groups)} {timing_type} groups on CLK, not one")
    values = groups[0].one(kind).numbers()
    if len(values) != 9:
        raise ValueError(f"{timing_type} {kind} of wolt_dfrbp_1 has {len(values)} values, not 9")
    return [values[row * 3:row * 3 + 3] for row in range(3)]


def _hold_trial(folder, name: str, corner, ramp: float, load: float, unit: float, skew: float,
                step: float) -> tuple[float, float]:
    """CLK to Q and Q at the end, with D falling skew after the CLK edge."""
    vdd = corner.vdd
    spacing = SETTLE * unit + 2 * ramp
    clock = 3 * spacing
    deck = DECK.format(corner=corner.name, process=corner.process, temp=corner.temp, netlist=NETLIST, vdd=vdd,
                       reset=_ramps([(spacing, 1)], ramp, vdd), clock=_ramps([(clock, 1)], ramp, vdd),
                       data=_ramps([(2 * spacing, 1), (clock + skew, 0)], ramp, vdd), load=load,
                       step=step * unit, stop=4 * spacing, half=vdd / 2, before=clock - ramp,
                       after=4 * spacing * 0.9999)
    log = spice.run(deck, folder, name)
    before, after = _number(log, "before"), _number(log, "after")
    if before > 0.1 * vdd:
        raise spice.SpiceError(f"{name}: Q is {before:.4g} V before the CLK edge, not low")
    match = re.search(r"^delay\s+=\s+(\S+)", log, re.M)
    return (float(match.group(1)) if match else None), after


# The hold with D falling at the middle entry, which the bisection's steps once left 4.3 ns short
# at ss_0p45V_m40C. The Liberty's value must pass the pass rule once the tolerance of a
# re-simulation is added, and fail once it is taken off.
@pytest.mark.ngspice
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss: the Liberty's hold with D falling is short at the middle entry near threshold")
@pytest.mark.parametrize("name", ["tt_0p45V_25C", "ss_0p45V_m40C"])
def test_hold_with_d_falling_at_the_middle_entry_against_a_converged_trial(name, tmp_path, capsys):
    path = ROOT / "lib" / f"wolt_{name}.lib"
    assert NETLIST.is_file(), f"missing {NETLIST}; run `signoff extract signoff/wolt.toml wolt_dfrbp_1`"
    assert PORTS in NETLIST.read_text().splitlines(), f"{NETLIST} has other ports than {PORTS}"
    library = parse(path.read_text())
    assert library.attributes["time_unit"] == '"1ns"'
    derate = float(library.attributes["slew_derate_from_library"])
    share = (float(library.attributes["slew_upper_threshold_pct_rise"])
             - float(library.attributes["slew_lower_threshold_pct_rise"])) / 100
    template = library.one("lu_table_template", "constraint_3x3")
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    ramp = template.numbers("index_1")[MIDDLE] * 1e-9 * derate / share
    assert template.numbers("index_2")[MIDDLE] == template.numbers("index_1")[MIDDLE]
    load = library.one("lu_table_template", "delay_7x7").numbers("index_2")[3] * 1e-12
    value = _constraint(library, "hold_rising", "fall_constraint")[MIDDLE][MIDDLE] * 1e-9
    corner = kit.corner(name)
    unit = ramp  # the middle transition is the FO4 transition, close to the FO4 delay at each corner
    tolerance = max(0.05 * abs(value), 2e-12)

    def trial(label, skew, step=STEPS[0]):
        return _hold_trial(tmp_path, label, corner, ramp, load, unit, skew, step)

    relaxed, after = trial("relaxed", AMPLE * unit)
    assert relaxed is not None and after > 0.9 * corner.vdd
    found = {}
    for label, skew in (("late", value + tolerance), ("early", value - tolerance)):
        found[label] = trial(label, skew)
    coarse, _ = trial("late_coarse", value + tolerance, STEPS[1])
    with capsys.disabled():
        print(f"\n{name}: hold, D falling, middle entry {value * 1e9:.4g} ns; relaxed CLK to Q "
              f"{relaxed * 1e9:.5g} ns; " + ", ".join(
                  f"at {label} {(value + sign * tolerance) * 1e9:.4g} ns: "
                  + (f"{found[label][0] / relaxed:.4f} of it" if found[label][0] else "no Q edge")
                  for label, sign in (("late", 1), ("early", -1))))
    late, late_after = found["late"]
    assert late is not None and coarse is not None
    assert coarse == pytest.approx(late, rel=CONVERGED, abs=0)
    assert late_after > 0.9 * corner.vdd and late <= LATE * relaxed, "the Liberty's hold is short"
    early, early_after = found["early"]
    assert not (early_after > 0.9 * corner.vdd and early is not None and early <= LATE * relaxed), \
        "the Liberty's hold is long"
