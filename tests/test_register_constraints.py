import importlib.util
import re
from pathlib import Path

import pytest

from wolt import kit, spice
from wolt.char import register, tables
from test_register_energy import parse

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
PORTS = ".subckt wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
LATE = 1.10  # the register's pass rule: Q settles right, at most 10 % over its delay with an ample skew
MIDDLE = 1  # of the 3 by 3 constraint tables
# Times in units of the middle transition, which is wolt_inv_1's FO4 output transition
SETTLE = 16  # between events
AMPLE = 6  # the skew for the relaxed delay
STEPS = (0.005, 0.01)  # largest time steps; the finer judges, the coarser shows that it has converged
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


def _hold_trial(folder, name: str, corner, ramp: float, load: float, skew: float, step: float) -> tuple[float, float]:
    """CLK to Q and Q at the end, with D falling skew after the CLK edge."""
    vdd = corner.vdd
    spacing = (SETTLE + 2) * ramp
    clock = 3 * spacing
    deck = DECK.format(corner=corner.name, process=corner.process, temp=corner.temp, netlist=NETLIST, vdd=vdd,
                       reset=_ramps([(spacing, 1)], ramp, vdd), clock=_ramps([(clock, 1)], ramp, vdd),
                       data=_ramps([(2 * spacing, 1), (clock + skew, 0)], ramp, vdd), load=load,
                       step=step * ramp, stop=4 * spacing, half=vdd / 2, before=clock - ramp,
                       after=4 * spacing * 0.9999)
    log = spice.run(deck, folder, name)
    before, after = _number(log, "before"), _number(log, "after")
    if before > 0.1 * vdd:
        raise spice.SpiceError(f"{name}: Q is {before:.4g} V before the CLK edge, not low")
    match = re.search(r"^delay\s+=\s+(\S+)", log, re.M)
    return (float(match.group(1)) if match else None), after


def _passes(trial: tuple, relaxed: float, vdd: float) -> bool:
    """The pass rule on a trial's (CLK to Q, Q at the end)."""
    delay, after = trial
    return after > 0.9 * vdd and delay is not None and delay <= LATE * relaxed


@pytest.mark.parametrize("trial, expected", [
    ((1.0999e-9, 0.41), True), ((1.1001e-9, 0.41), False), ((1.0e-9, 0.4049), False), ((1.0e-9, 0.4051), True),
    ((None, 0.45), False),
])
def test_trial_passes_at_most_10_percent_late_with_q_high(trial, expected):
    assert _passes(trial, 1e-9, 0.45) is expected


# The hold with D falling at the middle entry near threshold, where the trial's time step matters
# most. The Liberty's value must pass the pass rule once the tolerance of a re-simulation is added,
# and fail once it is taken off.
@pytest.mark.ngspice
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
    tolerance = max(0.05 * abs(value), 2e-12)

    def trial(label, skew, step=STEPS[0]):
        return _hold_trial(tmp_path, label, corner, ramp, load, skew, step)

    relaxed, after = trial("relaxed", AMPLE * ramp)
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
    late = found["late"][0]
    assert late is not None and coarse is not None
    assert coarse == pytest.approx(late, rel=CONVERGED, abs=0)
    assert _passes(found["late"], relaxed, corner.vdd), "the Liberty's hold is short"
    assert not _passes(found["early"], relaxed, corner.vdd), "the Liberty's hold is long"


# STUDY OF EVERY ENTRY
SPEC = importlib.util.spec_from_file_location("register_constraints", ROOT / "studies" / "register_constraints.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def _row(value: float, reference: float, kind: str = "hold_fall") -> "study.Row":
    return study.Row("ss_0p45V_m40C", kind, (1, 1), value, reference)


# 5 % of 100 ps is 5 ps, and 2 ps rules under 40 ps
@pytest.mark.parametrize("value, reference, within", [
    (104.9e-12, 100e-12, True), (105.1e-12, 100e-12, False), (95.1e-12, 100e-12, True), (94.9e-12, 100e-12, False),
    (-104.9e-12, -100e-12, True), (-105.1e-12, -100e-12, False),
    (11.9e-12, 10e-12, True), (12.1e-12, 10e-12, False), (-1.9e-12, 0.0, True), (-2.1e-12, 0.0, False),
])
def test_entry_within_five_percent_or_two_ps_of_the_reference(value, reference, within):
    assert (abs(_row(value, reference).share) <= 1) is within


def test_miss_is_signed_by_the_library_against_the_reference():
    assert _row(110e-12, 100e-12).share == pytest.approx(2.0, rel=1e-12, abs=0)
    assert _row(90e-12, 100e-12).share == pytest.approx(-2.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_worst_entry_is_the_largest_miss_of_either_sign(order):
    rows = [_row(101e-12, 100e-12, "setup_rise"), _row(96e-12, 100e-12, "hold_rise"), _row(103e-12, 100e-12)]
    assert study.worst(rows[::order]).kind == "hold_rise"
    assert study.lines(rows[::order])[-1].endswith("worst ss_0p45V_m40C hold_rise 1,1 at -0.800 of its tolerance")


def test_worst_of_no_entry_raises():
    with pytest.raises(ValueError, match="no entry"):
        study.worst([])


def test_summary_counts_the_entries_within_their_tolerance():
    rows = [_row(104.9e-12, 100e-12), _row(105.1e-12, 100e-12), _row(100e-12, 100e-12)]
    assert "2 of 3 entries within 5% or 2 ps" in study.lines(rows)[-1]


SCALE = tables.Scale(0.45, 195.6e-9, 193.1e-9, 1.48e-15)


def test_entries_of_each_table_are_those_that_char_searches():
    for kind in register.TABLES:
        assert sorted(study.settings(SCALE, kind)) == [(row, column) for row in range(3) for column in range(3)]
        assert study.settings(SCALE, kind)[(1, 1)] == register.setting(SCALE)
    for kind in register.PULSES:
        assert sorted(study.settings(SCALE, kind)) == [(0, 0), (0, 1), (0, 2)]


def test_unknown_constraint_is_refused():
    with pytest.raises(KeyError, match="not a constraint of wolt_dfrbp_1"):
        study.settings(SCALE, "setup_both")
    with pytest.raises(SystemExit):
        study.main(["--kind", "setup_both"])


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        study.main(["--corner", "ff_0p45V_125C"])
    assert "unknown corner 'ff_0p45V_125C'" in capsys.readouterr().err


def test_reference_refuses_a_deck_without_the_trial_options(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "netlist", lambda: NETLIST)
    monkeypatch.setattr(study.register, "deck", lambda *args: "* a deck without options\n.end\n")
    corner = kit.corner("ss_0p45V_m40C")
    with pytest.raises(register.SearchError, match="no line"):
        study.reference((corner, SCALE, "hold_fall", (1, 1), 9.5e-9))
