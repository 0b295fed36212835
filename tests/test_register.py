import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from wolt import benches, kit, pool, spice
from wolt.char import liberty, register, run, tables
from wolt.char.register import Setting
from wolt.char.session import Session
from wolt.library import CELLS
from wolt.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
REGISTER = CELLS["dfrbp_1"]
NAN = float("nan")

SETUP_RISE = register.SCENARIOS["setup_rise"]  # Q rises
SETUP_FALL = register.SCENARIOS["setup_fall"]  # Q falls
REMOVAL = register.SCENARIOS["removal"]  # Q holds at 0


# PASS RULE
@pytest.mark.parametrize("vdd", [1.2, 0.45])
@pytest.mark.parametrize("scenario", [SETUP_RISE, SETUP_FALL], ids=["q1", "q0"])
def test_delay_9_percent_late_passes_and_11_percent_late_fails(scenario, vdd):
    settled = vdd if scenario.q else 0.0
    relaxed = 180e-12
    assert register.passed(scenario, vdd, {"qend": settled, "delay": 1.09 * relaxed}, relaxed) is True
    assert register.passed(scenario, vdd, {"qend": settled, "delay": 1.11 * relaxed}, relaxed) is False


# Levels that a threshold in volts rather than in shares of the supply would judge the other way
# are marked.
@pytest.mark.parametrize("scenario, vdd, level, expected", [
    pytest.param(SETUP_RISE, 1.2, 0.91 * 1.2, True, id="q1 at 91 %"),
    pytest.param(SETUP_RISE, 1.2, 0.89 * 1.2, False, id="q1 at 89 %"),
    pytest.param(SETUP_RISE, 1.2, 1.0, False, id="q1 at 1.0 V of 1.2 V"),  # over 0.9 V
    pytest.param(SETUP_RISE, 0.45, 0.0, False, id="q1 at 0 V"),
    pytest.param(SETUP_FALL, 0.45, 0.09 * 0.45, True, id="q0 at 9 %"),
    pytest.param(SETUP_FALL, 0.45, 0.11 * 0.45, False, id="q0 at 11 %"),
    pytest.param(SETUP_FALL, 0.45, 0.05, False, id="q0 at 0.05 V of 0.45 V"),  # under 0.1 V
    pytest.param(SETUP_FALL, 1.2, 0.11, True, id="q0 at 0.11 V of 1.2 V"),  # over 0.1 V
    pytest.param(SETUP_FALL, 1.2, 1.2, False, id="q0 at 1.2 V"),
])
def test_q_on_the_wrong_side_of_its_threshold_fails(scenario, vdd, level, expected):
    assert register.passed(scenario, vdd, {"qend": level, "delay": 100e-12}, 100e-12) is expected


@pytest.mark.parametrize("values", [
    {"qend": 1.2, "delay": None},
    {"qend": 1.2, "delay": NAN},
    {"qend": 1.2},
    {"qend": None, "delay": 100e-12},
    {"qend": NAN, "delay": 100e-12},
    {"delay": 100e-12},
    {"qend": 1.2, "delay": 0.0},
    {"qend": 1.2, "delay": -5e-12},
], ids=["no delay", "nan delay", "delay missing", "no level", "nan level", "level missing", "zero delay",
        "negative delay"])
def test_trial_without_a_delay_or_a_level_fails(values):
    assert register.passed(SETUP_RISE, 1.2, values, 100e-12) is False


@pytest.mark.parametrize("vdd", [1.2, 0.45])
def test_removal_fails_once_q_peaks_past_a_tenth_of_the_supply(vdd):
    assert register.passed(REMOVAL, vdd, {"qend": 0.0, "qpeak": 0.09 * vdd}, None) is True
    assert register.passed(REMOVAL, vdd, {"qend": 0.0, "qpeak": 0.11 * vdd}, None) is False


@pytest.mark.parametrize("values", [{"qend": 0.0, "qpeak": None}, {"qend": 0.0, "qpeak": NAN}, {"qend": 0.0},
                                    {"qend": None, "qpeak": 0.0}, {"qend": 0.5, "qpeak": 0.0}],
                         ids=["no peak", "nan peak", "peak missing", "no level", "level high"])
def test_removal_without_a_peak_or_a_low_q_fails(values):
    assert register.passed(REMOVAL, 1.2, values, None) is False


@pytest.mark.parametrize("relaxed", [None, 0.0, -100e-12, NAN])
def test_trial_without_a_relaxed_delay_raises(relaxed):
    with pytest.raises(register.SearchError, match="no relaxed delay"):
        register.passed(SETUP_RISE, 1.2, {"qend": 1.2, "delay": 100e-12}, relaxed)


# SEARCH
UNIT = 100e-12
FLOOR = register.FLOOR_UNITS * UNIT
LIMITS = (-20 * UNIT, 20 * UNIT)
FIRST = register.neighbour_bracket(None, UNIT)
LEAST = register.BRACKET_UNITS * UNIT  # least half width of a bracket


def _recorded(boundary, fault_at=None):
    """A made-up trial that passes at and above boundary, and the results it gave, by skew."""
    calls = {}

    def trial(skew):
        if fault_at is not None and len(calls) == fault_at:
            raise spice.SpiceError("ngspice ended before the point")
        calls[skew] = skew >= boundary
        return calls[skew]

    return trial, calls


def test_boundary_at_zero_ends_after_the_count_that_bracket_and_floor_set():
    trial, calls = _recorded(0.0)
    found = register.search(trial, FIRST, FLOOR, LIMITS)

    # Both ends once, then one halving per trial until the bracket is no wider than the floor,
    # because a relative stop near zero never comes.
    expected = 2 + math.ceil(math.log2((FIRST[1] - FIRST[0]) / FLOOR))
    assert expected == 13
    assert found.trials == len(calls) == expected
    assert 0.0 <= found.value <= FLOOR


@pytest.mark.parametrize("boundary", [-1.37 * UNIT, 0.0, 2.21 * UNIT], ids=["negative", "zero", "positive"])
def test_search_returns_the_least_skew_that_passed(boundary):
    trial, calls = _recorded(boundary)
    found = register.search(trial, FIRST, FLOOR, LIMITS)
    low, high = found.bracket
    assert high == found.value
    assert calls[high] is True and calls[low] is False
    assert not any(result for skew, result in calls.items() if skew < high)
    assert low < boundary <= high
    assert high - low <= max(register.RELATIVE_STOP * abs(high), FLOOR)


@pytest.mark.parametrize("relative", [register.RELATIVE_STOP, 0.001])
def test_search_stops_at_the_relative_share_it_is_given(relative):
    boundary = 2.21 * UNIT
    found = register.search(_recorded(boundary)[0], FIRST, 1e-18, LIMITS, relative=relative)
    low, high = found.bracket
    assert low < boundary <= high
    assert relative * abs(high) / 2 < high - low <= relative * abs(high)


@pytest.mark.parametrize("boundary", [5.5, -4.5])
def test_widening_reaches_a_boundary_several_brackets_away(boundary):
    trial, calls = _recorded(boundary * UNIT)
    found = register.search(trial, (0.0, UNIT), FLOOR, LIMITS)
    assert found.bracket[0] < boundary * UNIT <= found.value
    assert calls[found.value] is True and calls[found.bracket[0]] is False


# From the bracket (0, 1) the passing end moves up to 1 + WIDEN brackets and the failing end
# down to -WIDEN brackets. A boundary a hundredth of a bracket past either is out of reach.
@pytest.mark.parametrize("boundary, expected", [
    (1 + register.WIDEN - 0.01, None),
    (1 + register.WIDEN + 0.01, "above"),
    (-register.WIDEN + 0.01, None),
    (-register.WIDEN - 0.01, "below"),
])
def test_boundary_just_past_the_widening_raises(boundary, expected):
    trial, calls = _recorded(boundary * UNIT)
    if expected is None:
        found = register.search(trial, (0.0, UNIT), FLOOR, LIMITS)
        assert found.bracket[0] < boundary * UNIT <= found.value
        return
    with pytest.raises(register.SearchError, match=f"boundary lies {expected}"):
        register.search(trial, (0.0, UNIT), FLOOR, LIMITS)
    assert len(calls) == register.WIDEN + 1 + (expected == "below")


@pytest.mark.parametrize("boundary, expected", [(3.5, "above"), (-3.5, "below")])
def test_widening_stops_at_the_limits(boundary, expected):
    trial, calls = _recorded(boundary * UNIT)
    limits = (-3 * UNIT, 3 * UNIT)
    with pytest.raises(register.SearchError, match=f"boundary lies {expected}"):
        register.search(trial, (0.0, UNIT), FLOOR, limits)
    assert limits[0] <= min(calls) and max(calls) <= limits[1]


@pytest.mark.parametrize("fault_at", [0, 1, 5])
def test_trial_that_raises_propagates(fault_at):
    trial, calls = _recorded(0.3 * UNIT, fault_at)
    with pytest.raises(spice.SpiceError, match="ngspice ended before the point") as error:
        register.search(trial, FIRST, FLOOR, LIMITS)
    assert type(error.value) is spice.SpiceError
    assert len(calls) == fault_at


def test_search_stops_at_max_trials():
    # a boundary at zero with a negligible floor would halve for ever
    trial, calls = _recorded(0.0)
    with pytest.raises(register.SearchError, match=f"no boundary within {register.MAX_TRIALS} trials"):
        register.search(trial, FIRST, 1e-30, LIMITS)
    assert len(calls) == register.MAX_TRIALS


def test_search_needing_exactly_max_trials_ends():
    needed = register.search(_recorded(0.0)[0], FIRST, FLOOR, LIMITS).trials
    assert register.search(_recorded(0.0)[0], FIRST, FLOOR, LIMITS, max_trials=needed).trials == needed
    with pytest.raises(register.SearchError, match=f"no boundary within {needed - 1} trials"):
        register.search(_recorded(0.0)[0], FIRST, FLOOR, LIMITS, max_trials=needed - 1)


@pytest.mark.parametrize("start, floor, message", [
    ((2 * UNIT, UNIT), FLOOR, "not inside"),
    ((UNIT, UNIT), FLOOR, "not inside"),
    ((-30 * UNIT, UNIT), FLOOR, "not inside"),
    ((NAN, UNIT), FLOOR, "not inside"),
    (FIRST, 0.0, "least step must be positive"),
    (FIRST, NAN, "least step must be positive"),
])
def test_garbled_search_inputs_raise_before_any_trial(start, floor, message):
    trial, calls = _recorded(0.0)
    with pytest.raises(register.SearchError, match=message):
        register.search(trial, start, floor, LIMITS)
    assert not calls


def test_first_entry_is_bracketed_in_fo4_delays():
    assert FIRST == (register.FIRST[0] * UNIT, register.FIRST[1] * UNIT)


# A quarter of the neighbour's value either side, but at least the least half width, so the two
# meet at four times that.
@pytest.mark.parametrize("value, half", [
    (1.01 * 4 * LEAST, 0.25 * 1.01 * 4 * LEAST),
    (0.99 * 4 * LEAST, LEAST),
    (-1.01 * 4 * LEAST, 0.25 * 1.01 * 4 * LEAST),
    (-0.99 * 4 * LEAST, LEAST),
    (0.0, LEAST),
    (3 * UNIT, 0.75 * UNIT),
])
def test_neighbour_bracket_is_centred_on_the_neighbour(value, half):
    low, high = register.neighbour_bracket(value, UNIT)
    assert low == pytest.approx(value - half, rel=1e-12, abs=0)
    assert high == pytest.approx(value + half, rel=1e-12, abs=0)


# The least step is a share of the FO4 delay up to FLOOR_TIME, so that a value near zero ends
# within the 2 ps that a re-simulation may miss it by at any corner.
@pytest.mark.parametrize("share, expected", [(0.99, 0.99), (1.01, 1.0), (1000.0, 1.0)])
def test_least_step_is_the_fo4_share_up_to_the_floor_time(share, expected):
    unit = share * register.FLOOR_TIME / register.FLOOR_UNITS
    setting = Setting(0.45, unit, clock=unit, data=unit, reset=unit, load=6e-15)
    assert setting.floor() == pytest.approx(expected * register.FLOOR_TIME, rel=1e-12, abs=0)


# unequal ramps, so that the largest sets the spare room
UNEQUAL = Setting(1.2, 100e-12, clock=50e-12, data=400e-12, reset=120e-12, load=7e-15)
PIN_RAMPS = {"CLK": UNEQUAL.clock, "D": UNEQUAL.data, "RESET_B": UNEQUAL.reset}


@pytest.mark.parametrize("kind", register.PULSES)
def test_pulse_limits_start_above_zero(kind):
    low, high = register.limits(register.SCENARIOS[kind], UNEQUAL)
    assert low == pytest.approx(register.PULSE_LEAST * UNEQUAL.data, rel=1e-12, abs=0)
    assert 0 < low < high


@pytest.mark.parametrize("kind", register.TABLES + register.PULSES)
def test_constrained_edge_never_meets_another_edge_of_its_pin(kind):
    scenario = register.SCENARIOS[kind]
    spacing = UNEQUAL.spacing
    (moved,) = [edge for edge in scenario.edges if edge.skewed]
    ramp = PIN_RAMPS[moved.pin]
    pulse = moved.pin == scenario.edge().pin
    others = [edge for edge in scenario.edges if edge.pin == moved.pin and edge is not moved]
    for skew in register.limits(scenario, UNEQUAL):
        at = scenario.time(moved, spacing, skew)
        for other in others:
            distance = at - scenario.time(other, spacing, skew)
            if pulse and other.at == moved.at:
                assert distance >= register.PULSE_LEAST * ramp > 0, (kind, skew)
                continue
            assert abs(distance) >= ramp, (kind, skew, other)
            assert (distance > 0) == (moved.at > other.at), (kind, skew, other)


# WORST PICKS
SCALE = tables.Scale(1.2, 100e-12, 70e-12, 2e-15)
PHASES = ("clk_low", "clk_high")
PHASE_STATE = {"clk_low": "0100", "clk_high": "1100"}  # CLK D RESET_B Q after each clear


def _grid(values):
    return [[values] * tables.SIZE for _ in range(tables.SIZE)]


def _clock_values() -> dict:
    values = {}
    for key in ("q_rise", "q_fall", "qn_rise", "qn_fall"):
        values[key], values[f"{key}_slew"] = 200e-12, 60e-12
    for name, *_ in register.CLOCK_WINDOWS:
        values[f"supply_{name}"], values[f"ground_{name}"] = -3e-15, 3e-15
        if name.startswith("clk_"):
            values[f"clk_{name}"] = -2e-15 if "rise" in name else 2e-15
    return values


def _reset_values(slower: str) -> dict:
    """RESET_B to Q figures in which every figure of the slower phase is larger."""
    values = {"supply_release": -1e-15, "ground_release": 1e-15}
    for phase in PHASES:
        factor = 1.5 if phase == slower else 1.0
        values[f"q_fall_{phase}"], values[f"q_fall_{phase}_slew"] = 200e-12 * factor, 60e-12 * factor
        values[f"qn_rise_{phase}"], values[f"qn_rise_{phase}_slew"] = 230e-12 * factor, 70e-12 * factor
        values[f"supply_clear_{phase}"], values[f"ground_clear_{phase}"] = -4e-15 * factor, 5e-15 * factor
    return values


def _results(slower="clk_low", pulses=None, constraints=None) -> dict:
    leakage = {register.state_name(state): 1e-11 for state in register.states()}
    leakage.update({PHASE_STATE["clk_low"]: 2e-11, PHASE_STATE["clk_high"]: 3e-11})
    results = {"leakage": leakage, "clock": _grid(_clock_values()), "reset": _grid(_reset_values(slower)),
               "pins": {"d_d_rise_clk_low": -2e-15, "d_d_fall_clk_low": 2e-15, "reset_b_reset_rise": -1e-15,
                        "reset_b_reset_fall": 1e-15},
               "events": _events_results({})}
    for kind in register.TABLES:
        values = (constraints or {}).get(kind, [[10e-12] * 3 for _ in range(3)])
        results[kind] = register.Constraint(kind, values, [[200e-12] * 3 for _ in range(3)])
    for kind in register.PULSES:
        results[kind] = (pulses or {}).get(kind, [100e-12, 120e-12, 140e-12])
    return results


def _clear_energy(values, phase, i, j, leakage) -> float:
    """Internal energy of a clear, from the clear's first ramp point to the next event's."""
    point = register.setting(SCALE, reset=i, load=j)
    spacing, half = point.spacing, point.reset / 2
    spans = {"clk_low": (3 * spacing - half, 4 * spacing - half), "clk_high": (6 * spacing - half, 7 * spacing)}
    start, end = spans[phase]
    charge = (values[f"ground_clear_{phase}"] - values[f"supply_clear_{phase}"]) / 2
    return charge * SCALE.vdd - leakage[PHASE_STATE[phase]] * (end - start) - point.load * SCALE.vdd ** 2


@pytest.mark.parametrize("slower", PHASES)
def test_reset_arc_takes_every_figure_from_the_slower_clock_phase(slower):
    results = _results(slower)
    data = register.assemble(SCALE, results)
    values = results["reset"][0][0]
    faster = next(phase for phase in PHASES if phase != slower)
    for i in range(tables.SIZE):
        for j in range(tables.SIZE):
            assert data.reset["q_fall"][i][j] == values[f"q_fall_{slower}"]
            assert data.reset["qn_rise"][i][j] == values[f"qn_rise_{slower}"]
            assert data.reset["q_fall_slew"][i][j] == pytest.approx(values[f"q_fall_{slower}_slew"] / benches.SWING,
                                                                    rel=1e-12, abs=0)
            assert data.reset["qn_rise_slew"][i][j] == pytest.approx(values[f"qn_rise_{slower}_slew"] / benches.SWING,
                                                                     rel=1e-12, abs=0)
            energy = data.reset["energy"][i][j]
            assert energy == pytest.approx(_clear_energy(values, slower, i, j, results["leakage"]), rel=1e-9, abs=0)
            assert energy != pytest.approx(_clear_energy(values, faster, i, j, results["leakage"]), rel=1e-3, abs=0)


def _events_results(windows: dict) -> list[dict]:
    values = {}
    for name, _ in register.EVENT_WINDOWS:
        supply, ground = windows.get(name, (-1e-15, 1e-15))
        values[f"supply_{name}"], values[f"ground_{name}"] = supply, ground
    return [dict(values) for _ in range(tables.SIZE)]


# The CLK fall with D = 1 and Q = 0 leaves the register in state 0110 and starts from 1110; their
# leakages differ, so a window charged to the wrong state misses.
@pytest.mark.parametrize("after, before", [(3e-6, 1e-6), (1e-6, 3e-6)], ids=["after higher", "before higher"])
def test_event_energy_is_the_mean_charge_less_the_leakage_of_the_state_after_it(after, before):
    results = _results()
    results["leakage"].update({"0110": after, "1110": before})
    results["events"] = _events_results({"clk_fall_d1_q0": (-5e-15, 3e-15)})
    data = register.assemble(SCALE, results)
    for i in (0, tables.SIZE - 1):
        point = register.setting(SCALE, clock=i, data=i, reset=i, load=0)
        assert register.event_setting(SCALE, i).spacing == point.spacing
        spacing, ramp = point.spacing, SCALE.slews[i]
        start, end = 20 * spacing - ramp / 2, 21 * spacing - ramp / 2
        expected = 4e-15 * SCALE.vdd - after * (end - start)
        assert data.passive["clk_fall_d1_q0"][i] == pytest.approx(expected, rel=1e-9, abs=0)
        assert data.passive["clk_fall_d1_q0"][i] != pytest.approx(4e-15 * SCALE.vdd - before * (end - start),
                                                                 rel=1e-6, abs=0)
    assert sorted(data.passive) == sorted(key for groups in liberty.REGISTER_POWER.values()
                                          for _, *keys in groups for key in keys if key)


def _liberty_widths(text: str, pin: str, kind: str) -> list[float]:
    block = text[text.index(f"pin ({pin})"):]
    block = block[block.index("timing_type : min_pulse_width;"):]
    block = block[block.index(f"{kind} (width_3)"):]
    row = re.search(r'values \( \\\n\s*"([^"]*)"', block).group(1)
    return [float(value) for value in row.split(",")]


@pytest.mark.parametrize("swap", [False, True], ids=["clk low wider first", "clk high wider first"])
def test_liberty_reset_width_is_the_wider_clock_phase(swap):
    low, high = [300e-12, 150e-12, 250e-12], [200e-12, 310e-12, 250.5e-12]
    if swap:
        low, high = high, low
    data = register.assemble(SCALE, _results(pulses={"reset_low": low, "reset_low_clk_high": high}))
    text = "\n".join(liberty._register(liberty.CellData(REGISTER, 30.0, register=data), SCALE))
    assert _liberty_widths(text, "RESET_B", "fall_constraint") == [0.3, 0.31, 0.2505]


def _numbered(first: float):
    return [[first + 1e-12 * (7 * i + j) for j in range(tables.SIZE)] for i in range(tables.SIZE)]


@pytest.mark.parametrize("swap", [False, True], ids=["clk low wider", "clk high wider"])
def test_specify_takes_the_middle_entries(swap):
    constraints = {kind: [[(100 * index + 10 * row + column) * 1e-12 for column in range(3)] for row in range(3)]
                   for index, kind in enumerate(register.TABLES)}
    low, high = [1e-9, 61e-12, 2e-9], [3e-9, 57e-12, 4e-9]
    if swap:
        low, high = high, low
    pulses = {"clk_high": [1e-9, 41e-12, 2e-9], "clk_low": [1e-9, 43e-12, 2e-9], "reset_low": low,
              "reset_low_clk_high": high}
    data = register.assemble(SCALE, _results(pulses=pulses, constraints=constraints))
    for key, first in (("q_rise", 100e-12), ("q_fall", 200e-12), ("qn_rise", 300e-12), ("qn_fall", 400e-12)):
        data.clock[key] = _numbered(first)
    data.reset["q_fall"], data.reset["qn_rise"] = _numbered(500e-12), _numbered(600e-12)
    found = register.specify(data)

    # the middle of 0 to 48 ps added is 24 ps
    expected = {"q_rise": 0.124, "q_fall": 0.224, "qn_rise": 0.324, "qn_fall": 0.424, "clear": 0.524,
                "preset": 0.624, "clk_high": 0.041, "clk_low": 0.043, "reset_low": 0.061}
    expected.update({kind: (100 * index + 11) / 1000 for index, kind in enumerate(register.TABLES)})
    assert set(found) == set(verilog.REGISTER_TIMING)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=1e-9, abs=0), key

    model = verilog.register("dfrbp_1", found)
    assert "$setuphold (posedge CLK, posedge D, 0.011, 0.211);" in model
    assert "$width (negedge RESET_B, 0.061);" in model
    assert "(posedge CLK => (Q : D)) = (0.124, 0.224);" in model


def test_specify_without_a_key_is_refused_by_the_model():
    data = register.assemble(SCALE, _results())
    found = register.specify(data)
    del found["removal"]
    with pytest.raises(ValueError, match="no removal"):
        verilog.register("dfrbp_1", found)


# PWL AND DECK
RAMP = 80e-12
PARAMS = {"sp": 1e-9, "rc": RAMP, "rd": 1.5 * RAMP, "rr": 0.7 * RAMP}


def _points(source: str, **params) -> list[tuple[float, float]]:
    """(time, volts) of a pwl() with its expressions evaluated."""
    body = source[source.index("(") + 1:source.rindex(")")]
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    values = [eval(token.strip("{}"), {"__builtins__": {}, "min": min}, params) for token in tokens]
    return list(zip(values[::2], values[1::2]))


def _crossings(points, level) -> list[tuple[float, str]]:
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


PULSE_PINS = {"clk_high": ("CLK", "rc"), "clk_low": ("CLK", "rc"), "reset_low": ("RESET_B", "rr"),
              "reset_low_clk_high": ("RESET_B", "rr")}


@pytest.mark.parametrize("share", [register.PULSE_LEAST, 0.5, 0.999])
@pytest.mark.parametrize("kind", register.PULSES)
def test_narrow_pulse_has_its_skew_as_50_percent_width(kind, share):
    pin, ramp_name = PULSE_PINS[kind]
    ramp = PARAMS[ramp_name]
    skew = share * ramp
    vdd = 1.2
    points = _points(register.pwl(register.SCENARIOS[kind], pin, vdd), sk=skew, **PARAMS)
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    crossings = _crossings(points, vdd / 2)
    (first, _), (second, _) = crossings[-2:]

    # the top's flat thousandth of a ramp keeps the times increasing and widens the pulse by less
    assert second - first == pytest.approx(skew, rel=0, abs=0.001 * ramp)
    assert abs(points[-3][1] - points[-4][1]) == pytest.approx(vdd * (0.5 + share / 2), rel=1e-9, abs=0)

    # the leading edge keeps the ramp's slope
    (t0, v0), (t1, v1) = points[-4:-2]
    assert abs(v1 - v0) / (t1 - t0) == pytest.approx(vdd / ramp, rel=1e-9, abs=0)


@pytest.mark.parametrize("share", [1.0, 1.001, 3.0])
@pytest.mark.parametrize("kind", register.PULSES)
def test_wide_pulse_has_full_swing_edges(kind, share):
    pin, ramp_name = PULSE_PINS[kind]
    ramp = PARAMS[ramp_name]
    vdd = 1.2
    points = _points(register.pwl(register.SCENARIOS[kind], pin, vdd), sk=share * ramp, **PARAMS)
    (t0, v0), (t1, v1), (t2, v2), (t3, v3) = points[-4:]
    assert abs(v1 - v0) == abs(v2 - v3) == pytest.approx(vdd, rel=1e-9, abs=0)
    assert t1 - t0 == pytest.approx(ramp, rel=1e-9, abs=0)
    assert t3 - t2 == pytest.approx(ramp, rel=0.002, abs=0)
    assert t2 - t1 == pytest.approx((share - 1) * ramp, rel=0, abs=0.002 * ramp)
    (first, _), (second, _) = _crossings(points, vdd / 2)[-2:]
    assert second - first == pytest.approx(share * ramp, rel=0, abs=0.001 * ramp)


def test_single_edge_is_one_full_ramp_centred_on_its_time():
    points = _points(register.pwl(SETUP_RISE, "D", 1.2), sk=30e-12, **PARAMS)
    centre = 3e-9 - 30e-12
    assert points == [(0, 0), pytest.approx((centre - 0.75 * RAMP, 0), rel=1e-9, abs=0),
                      pytest.approx((centre + 0.75 * RAMP, 1.2), rel=1e-9, abs=0)]


@pytest.mark.ngspice
def test_narrow_pulse_width_in_ngspice(tmp_path):
    skew = 0.3 * RAMP
    source = register.pwl(register.SCENARIOS["clk_high"], "CLK", 1.2)
    deck = "\n".join(["* CLK high pulse of the register's constraint search, alone",
                      f".param sp={PARAMS['sp']} sk={skew} rc={RAMP} rd={PARAMS['rd']} rr={PARAMS['rr']}",
                      f"vclk clk 0 {source}", "rload clk 0 1meg", ".tran 1p 3n 0 1p",
                      ".meas tran width trig v(clk) val=0.6 rise=1 targ v(clk) val=0.6 fall=1",
                      ".meas tran peak max v(clk)", ".end", ""])
    log = spice.run(deck, tmp_path, "pulse")
    found = dict(re.findall(r"^(width|peak)\s+=\s+(\S+)", log, re.M))
    assert set(found) == {"width", "peak"}, log[-2000:]
    assert float(found["width"]) == pytest.approx(skew, rel=0, abs=0.001 * RAMP)
    assert float(found["peak"]) == pytest.approx(1.2 * 0.65, rel=1e-4, abs=0)


def _netlist(ports: str) -> str:
    return f".subckt wolt_dfrbp_1 {ports}\nX0 VSS D Q VSS sg13_lv_nmos w=0.36u l=0.13u\n.ends\n"


@pytest.mark.parametrize("ports", ["Q Q_N CLK D VDD VSS", "Q Q_N CLK D RESET_B SET_B VDD VSS",
                                   "Q CLK D RESET_B VDD VSS", "Q Q_N CLK D RESET VDD VSS"])
def test_deck_refuses_a_netlist_with_other_ports(ports):
    with pytest.raises(spice.SpiceError, match="has ports"):
        register.deck(REGISTER, _netlist(ports), "dut.spice", SETUP_RISE, 1.2, register.models("tt", 25))


def test_deck_refuses_a_netlist_without_a_subcircuit():
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        register.deck(REGISTER, "X0 VSS D Q VSS sg13_lv_nmos w=0.36u l=0.13u\n", "dut.spice", SETUP_RISE, 1.2,
                      register.models("tt", 25))


def test_deck_connects_ports_by_name():
    text = register.deck(REGISTER, _netlist("VDD VSS RESET_B D CLK Q_N Q"), "dut.spice", SETUP_RISE, 1.2,
                         register.models("tt", 25))
    assert "xdut vdd vss reset_b d clk q_n q wolt_dfrbp_1" in text.splitlines()
    assert [line.split()[0] for line in text.splitlines() if line.startswith("v")] == [
        "vsupply", "vground", "vclk", "vd", "vreset_b"]


# The constraint trials run with the tighter truncation error test; the tables' transients keep the
# options that the other cells' tables use.
@pytest.mark.parametrize("kind", register.KINDS[1:])
def test_trials_alone_take_the_trial_options(kind):
    scenario = {"clock": register.CLOCK, "reset": register.RESET, "pins": register.PINS,
                "events": register.EVENTS}.get(kind) or register.SCENARIOS[kind]
    lines = register.deck(REGISTER, _netlist("Q Q_N CLK D RESET_B VDD VSS"), "dut.spice", scenario, 1.2,
                          register.models("tt", 25)).splitlines()
    options = [line for line in lines if line.startswith(".options")]
    expected = register.TRIAL_OPTIONS if kind in register.TABLES + register.PULSES else benches.OPTIONS
    assert options == [expected]


# SESSION
GOOD = "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"
NEVER = "meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"  # the output stays under 1 V
ANALYSIS = "tran 1p 10n"


def _session(tmp_path, limit=spice.MAX_POINTS) -> Session:
    return Session((CASES / "session_rc.sp").read_text(), tmp_path, "rc", limit=limit)


def _rc_delay(resistance: float) -> float:
    return resistance * 1e-12 * math.log(2)


@pytest.mark.ngspice
def test_session_gives_a_number_for_a_good_measure_and_none_for_a_failed_one(tmp_path):
    with _session(tmp_path) as session:
        values = session.point({"r": 2e3}, ANALYSIS, [GOOD, NEVER], ["delay", "never"])
    assert values["never"] is None
    assert values["delay"] == pytest.approx(_rc_delay(2e3), rel=1e-3, abs=0)


@pytest.mark.ngspice
def test_session_error_other_than_a_failed_measure_raises(tmp_path):
    with _session(tmp_path) as session:
        with pytest.raises(spice.SpiceError, match='RHS " = 1" invalid'):
            session.point({"r": 1e3}, ANALYSIS, [GOOD, "let never = = 1"], ["delay", "never"])
        with pytest.raises(spice.SpiceError, match="TSTOP is invalid"):
            session.point({"r": 1e3}, "tran 1p", [GOOD], ["delay"])


def _raised(session, line):
    try:
        session.point({"r": 1e3}, ANALYSIS, [GOOD, line], ["delay", "never"])
    except spice.SpiceError as error:
        return error
    return None


# ngspice-45 reports each of these as "Error: measure ... failed!", as it does a measure whose
# crossing never comes, but with another reason than "out of interval".
@pytest.mark.ngspice
@pytest.mark.parametrize("line", [
    "meas tran never trig v(in) val=0.5 rise=1 targ",
    "meas tran never trig v(nowhere) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
    "meas tran never when v(out)=0.5 rize=1",
    "meas tran never fnd v(out) at=1n",
], ids=["bad syntax", "no such vector", "no such parameter", "no such function"])
def test_session_garbled_measure_raises(tmp_path, line):
    with _session(tmp_path) as session:
        assert _raised(session, line) is not None


@pytest.mark.ngspice
def test_session_process_that_dies_raises(tmp_path):
    with _session(tmp_path) as session:
        session.point({"r": 1e3}, ANALYSIS, [GOOD], ["delay"])
        session.process.kill()
        session.process.wait()
        with pytest.raises(spice.SpiceError, match="ngspice ended"):
            session.point({"r": 1e3}, ANALYSIS, [GOOD], ["delay"])
    with _session(tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="ngspice ended with 0"):
            session.point({"r": 1e3}, ANALYSIS, [GOOD, "quit"], ["delay"])


@pytest.mark.ngspice
def test_session_restarts_after_its_point_limit(tmp_path):
    resistances = (1e3, 2e3, 3e3, 4e3, 5e3)
    found, processes = [], []
    with _session(tmp_path, limit=3) as session:
        for resistance in resistances:
            found.append(session.point({"r": resistance}, ANALYSIS, [GOOD], ["delay"])["delay"])
            processes.append(session.process.pid)
        assert session.starts == 2
    assert processes[0] == processes[1] == processes[2] != processes[3] == processes[4]
    for resistance, delay in zip(resistances, found):
        assert delay == pytest.approx(_rc_delay(resistance), rel=1e-3, abs=0)


# TYPICAL CORNER
VDD = 1.2
HALF = VDD / 2


@dataclass
class Typical:
    scale: tables.Scale
    setup: dict  # kind -> (least passing skew, relaxed delay), s
    clock: dict  # clock_point values


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The register's own figures at tt_1p20V_25C, at the middle index point."""
    folder = tmp_path_factory.mktemp("register")
    corner = kit.corner("tt_1p20V_25C")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pool, "_folder", folder / "scale")
        patch.setattr(run, "EXTRACTED", EXTRACTED)
        _, scale = run._measure(run.Job("scale", corner))
    path = EXTRACTED / "wolt_dfrbp_1.spice"
    text = path.read_text()
    # the middle point of the CLK to Q table and the middle entry of the 3 by 3 tables
    middle = register.setting(scale)
    centre = register.CONSTRAINT_SLEWS[len(register.CONSTRAINT_SLEWS) // 2]
    assert register._constrained("setup_rise", scale, centre, centre) == middle
    models = register.models(corner.process, corner.temp)
    setup = {}
    for kind in ("setup_rise", "setup_fall"):
        scenario = register.SCENARIOS[kind]
        with Session(register.deck(REGISTER, text, str(path), scenario, scale.vdd, models), folder, kind) as session:
            found, relaxed = register.entry(session, scenario, middle, None)
        setup[kind] = (found.value, relaxed)
    clock_deck = register.deck(REGISTER, text, str(path), register.CLOCK, scale.vdd, models)
    with Session(clock_deck, folder, "clock") as session:
        clock = register.clock_point(session, middle)
    return Typical(scale, setup, clock)


# The register at the typical corner, apart from the library's benches.
DECK = """* wolt_dfrbp_1 at tt_1p20V_25C: {title}
.lib cornerMOSlv.lib mos_tt
.temp 25
.options reltol=1e-4
.include {netlist}

vsupply vdd 0 1.2
vreset reset_b 0 pwl({reset})
vclk clk 0 pwl({clock})
vd d 0 pwl({data})
xdut q q_n clk d reset_b vdd 0 wolt_dfrbp_1
cq q 0 {load:.6e}
cqn q_n 0 {load:.6e}

.tran 1p {stop:.6e} 0 1p
{measures}
.end
"""
PORTS = ".subckt wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"


def _ramps(edges, ramp: float) -> str:
    """A source from 0 V with a full ramp centred on each (time, level) edge."""
    points, level = ["0 0"], 0
    for at, new in edges:
        points += [f"{at - ramp / 2:.6e} {level * VDD:g}", f"{at + ramp / 2:.6e} {new * VDD:g}"]
        level = new
    return " ".join(points)


def _simulate(folder, name: str, title: str, clock, data, ramp: float, load: float, stop: float,
              measures: list[str]) -> dict[str, float | None]:
    """Measures of one batch run by name; a measure that failed gives None."""
    netlist = EXTRACTED / "wolt_dfrbp_1.spice"
    assert PORTS in netlist.read_text().splitlines(), f"{netlist} has other ports than {PORTS}"
    deck = DECK.format(title=title, netlist=netlist, reset=_ramps([(0.5e-9, 1)], ramp), clock=_ramps(clock, ramp),
                       data=_ramps(data, ramp), load=load, stop=stop, measures="\n".join(measures))
    log = spice.run(deck, folder, name)
    names = [line.split()[2] for line in measures]
    found = {}
    for label in names:
        match = re.search(rf"^{label}\s+=\s+(\S+)", log, re.M)
        failed = re.search(rf"^\s*\.meas tran {label} .* failed!$", log, re.M)
        if match is None and failed is None:
            raise spice.SpiceError(f"{folder}/{name}.log has neither a value nor a failure of {label}")
        found[label] = float(match.group(1)) if match else None
    return found


# Inner nodes of the extracted register. CLK drives the inverter to cn and cn the inverter to cp.
# The master's transmission gate (NMOS on cn, PMOS on cp) passes D to m1 while CLK is low, a NAND2
# with RESET_B drives m2 from m1 and an inverter mf from m2. The slave's gate (NMOS on cp, PMOS
# on cn) passes m2 to s1 while CLK is high, and Q is s1 inverted.
CROSSINGS = (("clk", "rise"), ("xdut.cn", "fall"), ("xdut.cp", "rise"), ("d", "rise"), ("d", "fall"),
             ("xdut.m1", "rise"), ("xdut.m1", "fall"), ("xdut.m2", "rise"), ("xdut.m2", "fall"),
             ("xdut.mf", "rise"), ("xdut.mf", "fall"), ("xdut.s1", "rise"), ("xdut.s1", "fall"),
             ("q", "rise"), ("q", "fall"))


@pytest.fixture(scope="module")
def inner(typical, tmp_path_factory):
    """50 % times of every node in our own transient: D rises 1 ns before the first CLK edge,
    which raises Q, and falls 1 ns before the second, which lowers it. Keys are (event, node, edge)."""
    middle = tables.SIZE // 2
    events = {"high": 2e-9, "low": 4.5e-9}
    measures, keys = [], {}
    for event, at in events.items():
        for node, edge in CROSSINGS:
            label = f"t_{event}_{node.replace('xdut.', '')}_{edge}"
            measures.append(f".meas tran {label} when v({node})={HALF:g} {edge}=1 td={at - 1.3e-9:.6e}")
            keys[(event, node.replace("xdut.", ""), edge)] = label
    found = _simulate(tmp_path_factory.mktemp("inner"), "inner", "inner nodes", [(2e-9, 1), (3e-9, 0), (4.5e-9, 1)],
                      [(1e-9, 1), (3.5e-9, 0)], typical.scale.slews[middle], typical.scale.loads[middle], 6e-9,
                      measures)
    return {key: found[label] for key, label in keys.items()}


@pytest.mark.ngspice
def test_lecture_estimates_against_the_register(typical, inner, capsys):
    def delay(event, start, end):
        first, second = inner[(event, *start)], inner[(event, *end)]
        assert first is not None and second is not None, (event, start, end)
        return second - first

    # Clock to Q. The lecture's tc-q = tpd_tx(T3) + tpd_inv(I6) takes the clock at the slave's
    # gate. Ours reaches it through the cn inverter, and for Q rising also through the cp inverter,
    # because the slave passes m2's 0 on its NMOS (gate cp) and m2's 1 on its PMOS (gate cn):
    #   tc-q(Q rise) = tpd_inv(CLK to cn fall) + tpd_inv(cn to cp rise) + tpd_tx(cp rise to s1 fall)
    #                  + tpd_inv(s1 fall to Q rise)
    #   tc-q(Q fall) = tpd_inv(CLK to cn fall) + tpd_tx(cn fall to s1 rise) + tpd_inv(s1 rise to Q fall)
    # The terms follow one another on the same path, so the sum is our transient's CLK to Q.
    clock_in = {event: delay(event, ("clk", "rise"), ("cn", "fall")) for event in ("high", "low")}
    clock_out = {event: delay(event, ("cn", "fall"), ("cp", "rise")) for event in ("high", "low")}
    terms = {
        "q_rise": (clock_in["high"], clock_out["high"], delay("high", ("cp", "rise"), ("s1", "fall")),
                   delay("high", ("s1", "fall"), ("q", "rise"))),
        "q_fall": (clock_in["low"], delay("low", ("cn", "fall"), ("s1", "rise")),
                   delay("low", ("s1", "rise"), ("q", "fall"))),
    }
    lecture_clock = {"q_rise": terms["q_rise"][2] + terms["q_rise"][3],
                     "q_fall": terms["q_fall"][1] + terms["q_fall"][2]}

    # Setup. The lecture's tsu = 3 tpd_inv + tpd_tx is the time D takes through I1, T1, I3 and I2
    # to the feedback gate's input. Ours has no I1 and a NAND2 as I3, so D passes the master's
    # gate, the NAND2 and the inverter to mf. Its master closes when the device that carries D
    # turns off, which happens after the clock inverters: the PMOS (gate cp) for D rising and the
    # NMOS (gate cn) for D falling, so their delay comes off the setup at the CLK pin:
    #   tsu(D rise) = tpd_tx(D to m1 rise) + tpd_nand(m1 rise to m2 fall) + tpd_inv(m2 fall to mf rise)
    #                 - tpd_inv(CLK to cn fall) - tpd_inv(cn fall to cp rise)
    #   tsu(D fall) = tpd_tx(D to m1 fall) + tpd_nand(m1 fall to m2 rise) + tpd_inv(m2 rise to mf fall)
    #                 - tpd_inv(CLK to cn fall)
    # All from the transient in which D comes 1 ns early.
    paths = {
        "setup_rise": (delay("high", ("d", "rise"), ("m1", "rise")), delay("high", ("m1", "rise"), ("m2", "fall")),
                       delay("high", ("m2", "fall"), ("mf", "rise"))),
        "setup_fall": (delay("low", ("d", "fall"), ("m1", "fall")), delay("low", ("m1", "fall"), ("m2", "rise")),
                       delay("low", ("m2", "rise"), ("mf", "fall"))),
    }
    closing = {"setup_rise": clock_in["high"] + clock_out["high"], "setup_fall": clock_in["low"]}
    adapted_setup = {kind: sum(path) - closing[kind] for kind, path in paths.items()}
    lecture_setup = {kind: 3 * path[2] + path[0] for kind, path in paths.items()}

    with capsys.disabled():
        print()
        for key, values in terms.items():
            print(f"{key}: terms {', '.join(f'{value * 1e12:.1f}' for value in values)} ps, adapted "
                  f"{sum(values) * 1e12:.1f} ps, lecture's unadapted {lecture_clock[key] * 1e12:.1f} ps, "
                  f"register {typical.clock[key] * 1e12:.1f} ps")
        for kind, path in paths.items():
            value, relaxed = typical.setup[kind]
            print(f"{kind}: path {', '.join(f'{term * 1e12:.1f}' for term in path)} ps less clock "
                  f"{closing[kind] * 1e12:.1f} ps, adapted {adapted_setup[kind] * 1e12:.1f} ps, lecture's unadapted "
                  f"{lecture_setup[kind] * 1e12:.1f} ps, register {value * 1e12:.2f} ps (relaxed CLK to Q "
                  f"{relaxed * 1e12:.1f} ps)")

    for key, values in terms.items():
        assert all(value > 0 for value in values), (key, values)
        assert sum(values) == pytest.approx(typical.clock[key], rel=0.02, abs=0), key
    for kind in paths:
        assert all(term > 0 for term in paths[kind]), (kind, paths[kind])

    # The formula puts D at mf as the master closes, where Q is already a little late. The pass
    # rule takes Q up to 10 % late, and past that point Q's delay follows D about one for one,
    # so the register's setup lies at most a tenth of the relaxed CLK to Q under the formula.
    for kind, estimate in adapted_setup.items():
        value, relaxed = typical.setup[kind]
        assert estimate - 0.1 * relaxed <= value <= estimate, kind


def _own_setup_trial(folder, scale: tables.Scale, skew: float, index: int) -> tuple[float | None, float]:
    """CLK to Q and Q at the end, with D rising skew before the CLK edge at 2 ns."""
    measures = [f".meas tran delay trig v(clk) val={HALF:g} rise=1 targ v(q) val={HALF:g} rise=1",
                ".meas tran before find v(q) at=1.9n", ".meas tran after find v(q) at=3.9n"]
    middle = tables.SIZE // 2
    found = _simulate(folder, f"setup_{index}", f"setup trial {index}", [(2e-9, 1)], [(2e-9 - skew, 1)],
                      scale.slews[middle], scale.loads[middle], 4e-9, measures)
    if found["before"] is None or found["after"] is None or found["before"] > 0.1 * VDD:
        raise spice.SpiceError(f"setup trial {index}: Q is {found['before']} V before the edge and "
                               f"{found['after']} V after it")
    return found["delay"], found["after"]


@pytest.mark.ngspice
def test_setup_and_clock_to_q_against_a_deck_of_our_own(typical, inner, tmp_path, capsys):
    count = 0

    def trial(skew):
        nonlocal count
        count += 1
        delay, after = _own_setup_trial(tmp_path, typical.scale, skew, count)
        return after > 0.9 * VDD and delay is not None and delay <= 1.1 * relaxed

    relaxed, after = _own_setup_trial(tmp_path, typical.scale, 1e-9, 0)
    assert relaxed is not None and after > 0.9 * VDD
    low, high = -100e-12, 100e-12
    assert trial(high) and not trial(low)
    while high - low > 0.05e-12:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    value, _ = typical.setup["setup_rise"]

    clock = {"q_rise": inner[("high", "q", "rise")] - inner[("high", "clk", "rise")],
             "q_fall": inner[("low", "q", "fall")] - inner[("low", "clk", "rise")]}
    with capsys.disabled():
        print(f"\nsetup, D rising: own {high * 1e12:.2f} ps in {count + 1} runs, register {value * 1e12:.2f} ps")
        for key, own in clock.items():
            print(f"{key}: own {own * 1e12:.2f} ps, register {typical.clock[key] * 1e12:.2f} ps")
    assert high == pytest.approx(value, rel=0, abs=max(0.02 * abs(value), 1e-12))
    for key, own in clock.items():
        assert own == pytest.approx(typical.clock[key], rel=0.01, abs=0), key
