import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import run_bench

from wolt import benches, chain, cli, kit, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "chain.py"
EXTRACTED = ROOT / "build" / "extracted"
SKEWED = ROOT / "tests" / "cases" / "skewed_inverter.sp"
PATCH = ROOT / "tests" / "faults" / "chain_rise_fall.patch"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CORNER = "tt_1p20V_25C"

TAU = 10e-12  # s
C_IN = 2e-15  # F
INVERTER = """* made-up inverter
.subckt wolt_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.145u
X1 Y A VDD VDD sg13_lv_pmos w=0.54u l=0.13u
.ends wolt_inv_1
"""


def _values(g_rise=1.2, g_fall=0.9, p_rise=4.0, p_fall=3.5, corner=CORNER, stage_effort=4.0, capacitance=C_IN,
            tau=TAU) -> chain.Values:
    return chain.Values(corner, stage_effort, tau, capacitance, 60e-12, {"rise": g_rise, "fall": g_fall},
                        {"rise": p_rise, "fall": p_fall})


def _fit(corner=CORNER, **given):
    """A fit that gives the same made-up values at every stage effort, and records what it was asked for."""
    asked = []

    def fit(wanted):
        asked.append(list(wanted))
        return {value: _values(corner=corner, stage_effort=value, **given) for value in wanted}

    fit.asked = asked
    return fit


def _totals(values, sizes, load) -> dict:
    return {edge: sum(chain.delays(values, sizes, load, edge)) for edge in chain.INPUTS}


# HAND CALCULATION
def test_three_stages_take_opposite_edges_in_odd_and_even_stages():
    values = _values(g_rise=1.2, g_fall=0.9, p_rise=4.0, p_fall=3.5)
    sizes, load = (1, 4, 15), 120e-15

    # worked out here: h = 4, 3.75 and 120 fF / (15 x 2 fF) = 4; tau (g h + p) with tau = 10 ps
    rising_input = (10 * (0.9 * 4 + 3.5), 10 * (1.2 * 3.75 + 4.0), 10 * (0.9 * 4 + 3.5))  # fall, rise, fall
    falling_input = (10 * (1.2 * 4 + 4.0), 10 * (0.9 * 3.75 + 3.5), 10 * (1.2 * 4 + 4.0))  # rise, fall, rise
    assert rising_input == pytest.approx((71.0, 85.0, 71.0), abs=1e-9)
    assert falling_input == pytest.approx((88.0, 68.75, 88.0), abs=1e-9)

    assert chain.electrical(values, sizes, load) == pytest.approx((4.0, 3.75, 4.0), rel=1e-12)
    for edge, by_hand in (("rise", rising_input), ("fall", falling_input)):
        found = chain.delays(values, sizes, load, edge)
        assert found == pytest.approx(tuple(value * 1e-12 for value in by_hand), rel=1e-12, abs=0)
    assert chain.outputs(3, "rise") == ("fall", "rise", "fall")
    assert chain.outputs(3, "fall") == ("rise", "fall", "rise")

    found = chain.Candidate(values, load, sizes, sizes)
    assert found.slower == "fall"
    assert found.delay == pytest.approx(244.75e-12, rel=1e-12, abs=0)


def test_unknown_input_edge_fails():
    with pytest.raises(chain.ChainError, match="unknown input edge 'up'"):
        chain.outputs(3, "up")


@pytest.mark.parametrize("sizes, load, message", [
    ((), 1e-15, "at least one stage"),
    ((1, 0, 4), 1e-15, "sizes must be positive"),
    ((1, 4), 0.0, "positive capacitance"),
    ((1, 4), -1e-15, "positive capacitance"),
])
def test_garbled_chain_fails(sizes, load, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.delays(_values(), sizes, load, "rise")


@pytest.mark.parametrize("field, value, message", [
    ("tau", 0.0, "tau 0.0 is not a positive number"),
    ("capacitance", math.nan, "capacitance nan is not"),
    ("g", {"rise": 1.0}, r"g is given for \['rise'\]"),
    ("p", {"rise": 4.0, "fall": -1.0}, "p of the fall output -1.0 is not"),
])
def test_garbled_values_fail(field, value, message):
    given = dict(corner=CORNER, effort=4.0, tau=TAU, capacitance=C_IN, transition=60e-12,
                 g={"rise": 1.0, "fall": 1.0}, p={"rise": 4.0, "fall": 4.0})
    given[field] = value
    with pytest.raises(chain.ChainError, match=message):
        chain.Values(**given)


# SIZING FOR THE SLOWER EDGE
def _stage_efforts(values, sizes, load) -> list[float]:
    """g h of every stage for the given input edge's output edges."""
    return [chain.electrical(values, sizes, load)[index] for index in range(len(sizes))]


@pytest.mark.parametrize("g_rise, g_fall, slower", [(1.3, 0.8, "fall"), (0.8, 1.3, "rise")])
def test_three_stages_are_sized_for_the_slower_edge_in_either_order(g_rise, g_fall, slower):
    values = _values(g_rise=g_rise, g_fall=g_fall, p_rise=4.0, p_fall=4.0)
    load = 64 * C_IN
    sizes = chain.ideal(values, 1, load, 3)
    totals = _totals(values, sizes, load)
    assert max(totals, key=totals.get) == slower

    # the slower edge's stages share one g h, so odd and even stages differ in h
    efforts = chain.electrical(values, sizes, load)
    stage_efforts = [values.g[output] * h for output, h in zip(chain.outputs(3, slower), efforts)]
    assert stage_efforts == pytest.approx([stage_efforts[0]] * 3, rel=1e-9)
    assert efforts[0] == pytest.approx(efforts[2], rel=1e-9)
    assert abs(efforts[0] / efforts[1] - 1) > 0.2

    # no other split of the electrical effort between the parities is faster on its slower edge
    best = max(totals.values())
    for odd in [efforts[0] * 1.02 ** step for step in range(-30, 31) if step]:
        even = 64 / odd ** 2
        other = _totals(values, (1, odd, odd * even), load)
        assert max(other.values()) > best


@pytest.mark.parametrize("g_rise, g_fall", [(1.3, 0.8), (0.8, 1.3)])
def test_two_stages_cross_where_both_edges_are_equal(g_rise, g_fall):
    values = _values(g_rise=g_rise, g_fall=g_fall, p_rise=4.0, p_fall=4.0)
    load = 64 * C_IN
    sizes = chain.ideal(values, 1, load, 2)
    # neither edge is the slower at its own optimum, so the sizes do not depend on g
    assert sizes == pytest.approx((1, 8), rel=1e-9)
    totals = _totals(values, sizes, load)
    assert totals["rise"] == pytest.approx(totals["fall"], rel=1e-9, abs=0)


@pytest.mark.parametrize("g_rise, g_fall, p_rise, p_fall", [(1.1, 0.9, 5.0, 3.0), (0.9, 1.1, 3.0, 5.0)])
def test_unequal_parasitics_move_the_crossing_in_either_order(g_rise, g_fall, p_rise, p_fall):
    values = _values(g_rise=g_rise, g_fall=g_fall, p_rise=p_rise, p_fall=p_fall)
    load = 64 * C_IN
    sizes = chain.ideal(values, 1, load, 4)
    totals = _totals(values, sizes, load)
    best = max(totals.values())
    for odd in (sizes[1] * 1.05, sizes[1] / 1.05):
        even = (64 / odd ** 2) ** 0.5
        other = _totals(values, (1, odd, odd * even, odd * even * odd), load)
        assert max(other.values()) > best


@pytest.mark.parametrize("g_rise, g_fall", [(1.3, 0.8), (0.8, 1.3)])
def test_search_chooses_for_the_slower_edge_in_either_order(g_rise, g_fall):
    fit = _fit(g_rise=g_rise, g_fall=g_fall, p_rise=4.0, p_fall=4.0)
    chosen, tried, unit = chain.search(1, 64, CORNER, fit)
    assert unit.effort == chain.UNIT_EFFORT
    assert chosen.delay == min(item.delay for item in tried)
    counts = [item.count for item in tried]
    assert counts == sorted(counts) and counts == list(range(counts[0], counts[-1] + 1))
    assert counts[0] < chosen.count < counts[-1] or chosen.count == counts[0] == 1
    assert chosen.ideal == pytest.approx(chain.ideal(chosen.values, 1, 64 * C_IN, chosen.count), rel=1e-12)
    mean = chain.candidate(chosen.values, 1, chosen.load, chosen.count, sizing=chosen.values.mean())
    assert chosen.delay <= mean.delay


def test_each_candidate_takes_its_own_stage_effort_and_one_load():
    asked = []

    def fit(wanted):
        asked.extend(wanted)
        return {value: _values(stage_effort=value, capacitance=C_IN * (1 + value / 100), tau=TAU * value ** 0.2)
                for value in wanted}

    chosen, tried, unit = chain.search(1, 64, CORNER, fit)
    assert unit.capacitance == pytest.approx(C_IN * 1.04, rel=1e-12)
    for item in tried:
        assert item.values.effort == chain.nominal(1, 64, item.count)
        assert item.load == pytest.approx(64 * C_IN * 1.04, rel=1e-12, abs=0)
    assert sorted(asked) == sorted({chain.UNIT_EFFORT} | {item.values.effort for item in tried})
    assert chain.nominal(1, 64, 3) == 4.0 and chain.nominal(1, 64, 2) == 8.0


def test_load_equal_to_the_input_gives_one_stage():
    chosen, tried, _ = chain.search(1, 1, CORNER, _fit())
    assert chosen.count == 1 and chosen.sizes == (1,)
    assert [item.count for item in tried] == [1, 2]


@pytest.mark.parametrize("cin, cload, message", [
    (2, 1.99, "Cload 1.99 is below Cin 2"),
    (0, 64, "Cin must be a positive capacitance"),
    (1, 0, "Cload must be a positive capacitance"),
    (-1, 64, "Cin must be a positive capacitance"),
    (1, -64, "Cload must be a positive capacitance"),
    (1, math.nan, "Cload must be"),
    (1, math.inf, "Cload must be"),
])
def test_impossible_capacitances_fail(cin, cload, message):
    fit = _fit()
    with pytest.raises(chain.ChainError, match=message):
        chain.search(cin, cload, CORNER, fit)
    assert not fit.asked


def test_values_of_another_corner_are_refused():
    with pytest.raises(chain.ChainError, match="fitted at tt_1p20V_25C cannot size a chain at ss_0p45V_m40C"):
        chain.search(1, 64, "ss_0p45V_m40C", _fit(corner="tt_1p20V_25C"))


def test_values_of_another_stage_effort_are_refused():
    def fit(wanted):
        return {value: _values(stage_effort=4.0) for value in wanted}

    with pytest.raises(chain.ChainError, match="fitted at stage effort 4 were given for 2.82843"):
        chain.search(1, 64, CORNER, fit)


def test_search_refuses_to_go_past_its_candidate_count(monkeypatch):
    # with almost no parasitic delay the best chain of 64 has four stages, one past the first three tried
    monkeypatch.setattr(chain, "MAX_CANDIDATES", 4)
    chosen, tried, _ = chain.search(1, 64, CORNER, _fit(p_rise=0.01, p_fall=0.01))
    assert chosen.count == 4 and [item.count for item in tried] == [2, 3, 4, 5]
    monkeypatch.setattr(chain, "MAX_CANDIDATES", 3)
    with pytest.raises(chain.ChainError, match="no best stage count among 3 candidates"):
        chain.search(1, 64, CORNER, _fit(p_rise=0.01, p_fall=0.01))


# ROUNDING
def test_sizes_round_to_whole_multiples_of_at_least_one():
    assert chain.rounded((0.4, 1.49, 2.5, 3.5, 15.51)) == (1, 1, 3, 4, 16)


def test_sizes_that_round_alike_are_predicted_as_rounded():
    values, load = _values(), 64 * C_IN
    low = chain.Candidate(values, load, (1, 3.6, 16.4), chain.rounded((1, 3.6, 16.4)))
    high = chain.Candidate(values, load, (1, 4.4, 15.6), chain.rounded((1, 4.4, 15.6)))
    assert low.sizes == high.sizes == (1, 4, 16)
    for edge in chain.INPUTS:
        assert low.predicted(edge) == high.predicted(edge) == chain.delays(values, (1, 4, 16), load, edge)
        assert sum(low.predicted(edge)) != pytest.approx(sum(chain.delays(values, low.ideal, load, edge)),
                                                         rel=1e-3, abs=0)


def test_printed_prediction_is_the_rounded_chains():
    result = _result(chain.Candidate(_values(), 64 * C_IN, (1, 3.6, 16.4), (1, 4, 16)))
    text = "\n".join(chain.report(result))
    row = next(line for line in text.splitlines() if line.startswith("3 "))
    rounded = {edge: sum(chain.delays(_values(), (1, 4, 16), 64 * C_IN, edge)) * 1e12 for edge in chain.INPUTS}
    ideal = {edge: sum(chain.delays(_values(), (1, 3.6, 16.4), 64 * C_IN, edge)) * 1e12 for edge in chain.INPUTS}
    assert f"{rounded['rise']:.4g}" in row.split() and f"{rounded['fall']:.4g}" in row.split()
    assert f"{ideal['rise']:.4g}" not in row.split() and f"{ideal['fall']:.4g}" not in row.split()
    assert "1 4 16" in row and "before rounding 1 3.6 16.4" in text


# SHAPING STAGES
@pytest.mark.parametrize("first, load", [(1, 64), (1, 2.83), (1, 8.4), (3, 40), (2, 2.05), (1, 1.4), (5, 4.4),
                                         (1, 0.6), (8, 7)])
def test_shaping_load_is_stage_ones_effort_within_one_rounding_step(first, load):
    values = _values(capacitance=C_IN)
    found = chain.Candidate(values, load * first * C_IN, (first,), (first,))
    target = found.efforts[0]
    stage = chain.shaping(found)
    assert len(stage.sizes) == chain.SHAPING_STAGES
    for size, driven, electrical in zip(stage.sizes, stage.loads, stage.efforts):
        assert driven == pytest.approx(electrical * size, rel=1e-12)
        assert abs(driven - target * size) <= 0.5
    assert stage.loads[-1] - stage.side == first


def test_shaping_side_gates_drive_their_own_load():
    stage = chain.shaping(chain.Candidate(_values(), 4 * 16 * C_IN, (1, 4, 16), (1, 4, 16)))
    assert stage == chain.Shaping((1, 1), 1, 3, 12)
    assert stage.efforts == (4.0, 4.0)


# BUILT CHAIN
def test_chain_deck_has_one_instance_per_stage_with_its_multiplier():
    found = chain.Candidate(_values(), 64 * C_IN, (1, 4, 16), (1, 4, 16))
    built = chain.chain_bench(INVERTER, found, 1.2)
    lines = built.bench.netlist.splitlines()
    assert "xshape1 s1 s0 vdd 0 wolt_inv_1 m=1" in lines and "xshape2 c0 s1 vdd 0 wolt_inv_1 m=1" in lines
    assert "xside2 d2 c0 vdd 0 wolt_inv_1 m=3" in lines and "xend2 e2 d2 vdd 0 wolt_inv_1 m=12" in lines
    assert [line for line in lines if line.startswith("xstage")] == [
        "xstage1 c1 c0 vdd 0 wolt_inv_1 m=1", "xstage2 c2 c1 vdd 0 wolt_inv_1 m=4",
        "xstage3 c3 c2 vdd 0 wolt_inv_1 m=16"]
    assert "cload c3 0 1.28e-13" in lines
    assert "meas tran rise_1 trig v(c0) val=0.6 rise=1 targ v(c1) val=0.6 fall=1" in built.bench.measures
    assert "meas tran fall_2 trig v(c1) val=0.6 rise=1 targ v(c2) val=0.6 fall=1" in built.bench.measures
    assert built.stimulus.transition == 60e-12


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n", "no .subckt"),
    (INVERTER.replace("Y A VDD VSS", "Y A B VDD VSS", 1), "has ports Y A B VDD VSS"),
])
def test_garbled_inverter_fails(tmp_path, text, message):
    path = tmp_path / "inverter.spice"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        chain.template_netlist(path)
    with pytest.raises(chain.ChainError, match="missing netlist"):
        chain.template_netlist(tmp_path / "none.spice")


def test_other_inverter_is_fitted_under_the_templates_name(tmp_path):
    copy = chain.fitting_copy(SKEWED, tmp_path)
    assert copy.parent == tmp_path.resolve()
    assert benches.subckt_ports(copy.read_text()) == ("wolt_inv_1", ["Y", "A", "VDD", "VSS"])
    assert copy.read_text().count("sg13_lv_") == 2 and "skewed_inverter" not in copy.read_text()
    named = tmp_path / "named.sp"
    named.write_text(INVERTER.replace("wolt_inv_1", "other_inverter"))
    assert ".ends wolt_inv_1" in chain.fitting_copy(named, tmp_path).read_text()
    template = tmp_path / "wolt_inv_1.spice"
    template.write_text(INVERTER)
    assert chain.fitting_copy(template, tmp_path / "other") == template.resolve()


# COMPARISON
def _built(sizes=(1, 4, 16)):
    return chain.chain_bench(INVERTER, chain.Candidate(_values(), 64 * C_IN, sizes, sizes), 1.2)


def _measured(built, scale=None, after_up=0.0, after_down=1.2) -> dict:
    """ngspice values equal to the prediction, stage by stage times scale."""
    found = {"input_rise": 60e-12, "input_fall": 55e-12, "after_up": after_up, "after_down": after_down}
    for edge in chain.INPUTS:
        for index, delay in enumerate(built.chain.predicted(edge), 1):
            found[f"{edge}_{index}"] = delay * (scale or {}).get((edge, index), 1.0)
    return found


def test_gap_is_the_prediction_over_ngspice():
    assert chain.gap(105e-12, 100e-12) == pytest.approx(5.0, rel=1e-12, abs=0)
    assert chain.gap(95e-12, 100e-12) == pytest.approx(-5.0, rel=1e-12, abs=0)
    with pytest.raises(chain.ChainError, match="gives no gap"):
        chain.gap(1e-12, 0.0)


@pytest.mark.parametrize("worst_edge", chain.INPUTS)
@pytest.mark.parametrize("worst_part", ["rise", "fall"])
def test_worst_gap_is_picked_in_either_order(worst_edge, worst_part):
    built = _built()
    other = "fall" if worst_edge == "rise" else "rise"
    # one stage of the worst part 8 % slow in ngspice, one stage of the other edge 3 % fast
    stage = 1 + chain.outputs(3, worst_edge).index(worst_part)
    found = chain.compare(built, _measured(built, {(worst_edge, stage): 1.08, (other, 2): 0.97}))
    parts = [index for index, output in enumerate(chain.outputs(3, worst_edge)) if output == worst_part]
    predicted = sum(built.chain.predicted(worst_edge)[index] for index in parts)
    measured = predicted + built.chain.predicted(worst_edge)[stage - 1] * 0.08
    assert found.gap == pytest.approx(abs(chain.gap(predicted, measured)), rel=1e-9, abs=0)
    assert found.stage_gap == pytest.approx(100 * (1 - 1 / 1.08), rel=1e-9, abs=0)
    assert found.gaps(worst_edge)["total"] != found.gaps(worst_edge)[worst_part]


def test_a_part_without_stages_has_no_gap():
    built = _built(sizes=(1,))
    found = chain.compare(built, _measured(built))
    assert set(found.gaps("rise")) == {"total", "fall"} and set(found.gaps("fall")) == {"total", "rise"}
    assert found.gap == 0.0


@pytest.mark.parametrize("after_up, after_down", [(0.121, 1.2), (0.0, 1.2 - 0.121)])
def test_output_just_off_its_rail_fails(after_up, after_down):
    # the ramp's rising edge makes c0 rise through two shaping stages, so stage 3's output ends low
    built = _built()
    with pytest.raises(spice.MeasureError, match="stage 3 of the chain"):
        chain.compare(built, _measured(built, after_up=after_up, after_down=after_down))
    chain.compare(built, _measured(built, after_up=0.119, after_down=1.2 - 0.119))


def test_delay_just_past_the_window_fails():
    built = _built()
    longest = built.stimulus.longest
    total = sum(built.chain.predicted("fall"))
    chain.compare(built, _measured(built, {("fall", 1): 1 + 0.999 * (longest - total) / built.chain.predicted(
        "fall")[0]}))
    with pytest.raises(spice.MeasureError, match="longer than the bench allows"):
        chain.compare(built, _measured(built, {("fall", 1): 1 + 1.001 * (longest - total) / built.chain.predicted(
            "fall")[0]}))


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_non_positive_delay_fails(value):
    built = _built()
    values = _measured(built)
    values["rise_2"] = value
    with pytest.raises(chain.ChainError, match="stage 2 of the chain, input rise"):
        chain.compare(built, values)


# BOUNDS
def test_bounds_are_the_specifications_rows():
    assert chain.bounds() == {"gap": 5.0, "stage_gap": 10.0}


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(chain.ChainError, match="missing limits file"):
        chain.bounds(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "chain_gap"\nmax = 5\n')
    with pytest.raises(chain.ChainError, match="no spec row chain_stage_gap with a max"):
        chain.bounds(path)


def _result(chosen=None, scale=None, cell="wolt_inv_1") -> chain.Result:
    chosen = chosen or chain.Candidate(_values(), 64 * C_IN, (1, 4, 16), (1, 4, 16))
    built = chain.chain_bench(INVERTER, chosen, 1.2)
    comparison = chain.compare(built, _measured(built, scale))
    return chain.Result(cell, kit.corner(CORNER), 1, 64, _values(), (chosen,), chosen, comparison, comparison, 1.0)


@pytest.mark.parametrize("scale, expected", [
    ({("rise", 2): 1 / 1.0499}, []),
    ({("rise", 2): 1 / 1.0501}, ["chain_gap"]),
    ({("rise", 1): 1 / 1.0999, ("rise", 3): 1 / 1.0999, ("fall", 1): 1.0999 / 1.1, ("fall", 3): 1.0999 / 1.1},
     ["chain_gap"]),
    ({("fall", 2): 1 / 1.1001}, ["chain_gap", "chain_stage_gap"]),
])
def test_a_gap_just_past_its_bound_is_a_miss(scale, expected):
    result = _result(scale=scale)
    found = chain.misses(result, chain.bounds())
    assert [re.search(r"(chain_\w+)", line).group(1) for line in found] == expected
    assert all("is past its bound" in line for line in found)


# COMMAND
def test_command_refuses_impossible_input_before_any_simulation(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(chain.pool, "Runner", lambda *args: pytest.fail("no simulation expected"))
    assert cli.main(["chain", "--cin", "1", "--cload", "64", "--cell", str(tmp_path / "none.sp")]) == 2
    assert "missing netlist" in capsys.readouterr().err
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* an inverter\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n")
    assert cli.main(["chain", "--cin", "1", "--cload", "64", "--cell", str(garbled)]) == 2
    assert "no .subckt" in capsys.readouterr().err
    assert cli.main(["chain", "--cin", "4", "--cload", "2", "--cell", str(SKEWED)]) == 2
    assert "Cload 2 is below Cin 4" in capsys.readouterr().err
    assert cli.main(["chain", "--cin", "1", "--cload", "64", "--corner", "ff"]) == 2
    assert "unknown corner ff" in capsys.readouterr().err


def test_command_refuses_no_workers(capsys):
    assert cli.main(["chain", "--cin", "1", "--cload", "64", "--cell", str(SKEWED), "--jobs", "0"]) == 2
    assert "jobs must be at least 1" in capsys.readouterr().err


@pytest.mark.parametrize("options, corners", [
    ([], ["tt_1p20V_25C", "ss_1p20V_125C", "tt_0p45V_25C", "ss_0p45V_m40C"]),
    (["--vdd-low"], ["tt_0p45V_25C", "ss_0p45V_m40C"]),
    (["--corner", "ss_0p45V_m40C"], ["ss_0p45V_m40C"]),
])
def test_command_runs_the_chosen_corners_and_fails_on_a_miss(monkeypatch, capsys, options, corners):
    taken = []

    def run(inverter, chosen, cin, cload, jobs):
        taken.extend(corner.name for corner in chosen)
        assert (inverter.name, cin, cload) == ("skewed_inverter.sp", 1.0, 64.0)
        return [_result(cell="skewed_inverter"), _result(scale={("fall", 3): 0.8}, cell="skewed_inverter")]

    monkeypatch.setattr(chain, "run", run)
    assert cli.main(["chain", "--cin", "1", "--cload", "64", "--cell", str(SKEWED)] + options) == 1
    assert taken == corners
    out = capsys.readouterr().out
    assert out.count("skewed_inverter at tt_1p20V_25C: chain_gap") == 1
    assert "chain_stage_gap 25.00 % is past its bound of 10 %" in out


WORKERS = """\
import os
os.sched_setaffinity(0, {0, 1})
from wolt import cli
print(cli.parser().parse_args(["chain", "--cin", "1", "--cload", "64"]).jobs)
"""


def test_worker_default_follows_a_mask_of_two_cores():
    found = subprocess.run([sys.executable, "-c", WORKERS], capture_output=True, text=True, check=True)
    assert found.stdout.split() == ["2"]


# SIGNOFF BENCH
def _run(tmp_path, netlist: str | None, cell="wolt_inv_1", drop=()):
    return run_bench(BENCH, tmp_path, netlist, cell, drop)


def test_bench_outside_signoff_is_refused(tmp_path):
    result = _run(tmp_path, INVERTER, drop=("SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    assert result.returncode == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_CORNER not set" in result.stderr
    assert "gap_pct" not in result.stdout


def test_bench_missing_netlist_fails(tmp_path):
    result = _run(tmp_path, None)
    assert result.returncode == 2 and "missing netlist" in result.stderr
    assert "gap_pct" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("* extracted\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.145u\n", "no .subckt"),
    (INVERTER.replace("wolt_inv_1", "wolt_inv_4"), "holds subcircuit wolt_inv_4, not wolt_inv_1"),
])
def test_bench_garbled_netlist_fails(tmp_path, text, message):
    result = _run(tmp_path, text)
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert "gap_pct" not in result.stdout


def test_bench_takes_the_package_beside_it(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "wolt", copy / "wolt", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", copy / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "wolt" / "chain.py").write_text("raise SystemExit('the copy was imported')\n")
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([str(PYTHON), str(copy / "benches" / "chain.py"), "wolt_inv_1"], cwd=copy, env=env,
                            capture_output=True, text=True)
    assert "the copy was imported" in result.stderr


@pytest.mark.parametrize("cell, status, message", [("wolt_xor2_1", 1, "unknown cell"),
                                                   ("wolt_nand2_1", 2, "built from wolt_inv_1 only")])
def test_bench_refuses_other_cells(tmp_path, cell, status, message):
    result = _run(tmp_path, INVERTER, cell=cell)
    assert result.returncode == status and message in result.stderr, result.stderr


@pytest.mark.ngspice
def test_bench_figures_are_the_worst_gaps(tmp_path):
    result = _run(tmp_path, (EXTRACTED / "wolt_inv_1.spice").read_text())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    gaps = [float(value) for line in lines for value in re.findall(r"([+-]\d+\.\d+)$", line)]
    stage_rows = [float(line.split()[-1]) for line in lines if re.match(r"^\d+\s+\d+\s+(rise|fall)\s", line)]
    assert len(stage_rows) >= 2 and set(stage_rows) <= set(gaps)
    assert lines[-2].startswith("gap_pct = ") and lines[-1].startswith("stage_gap_pct = ")
    assert float(lines[-2].split()[-1]) == pytest.approx(max(abs(value) for value in gaps), abs=0.0051)
    assert float(lines[-1].split()[-1]) == pytest.approx(max(abs(value) for value in stage_rows), abs=0.0051)
    assert float(lines[-2].split()[-1]) <= 5 and float(lines[-1].split()[-1]) <= 10


# SECOND SIMULATION
PLAIN = """* Plain transient: the chain 1, 4, 16 behind two shaping stages, crossing times of every net
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {inverter}
.options reltol=1e-4

vsupply vdd 0 1.2
vin s0 0 pwl(0 0 {start} 0 {top} 1.2 {down} 1.2 {bottom} 0)
xshape1 s1 s0 vdd 0 wolt_inv_1
xside1 d1 s1 vdd 0 wolt_inv_1 m=3
xend1 e1 d1 vdd 0 wolt_inv_1 m=12
xshape2 c0 s1 vdd 0 wolt_inv_1
xside2 d2 c0 vdd 0 wolt_inv_1 m=3
xend2 e2 d2 vdd 0 wolt_inv_1 m=12
xstage1 c1 c0 vdd 0 wolt_inv_1
xstage2 c2 c1 vdd 0 wolt_inv_1 m=4
xstage3 c3 c2 vdd 0 wolt_inv_1 m=16
cload c3 0 {load}

.tran {step} {stop} 0 {step}
.meas tran c0_rise when v(c0)=0.6 rise=1
.meas tran c1_fall when v(c1)=0.6 fall=1
.meas tran c2_rise when v(c2)=0.6 rise=1
.meas tran c3_fall when v(c3)=0.6 fall=1
.meas tran c0_fall when v(c0)=0.6 fall=1
.meas tran c1_rise when v(c1)=0.6 rise=1
.meas tran c2_fall when v(c2)=0.6 fall=1
.meas tran c3_rise when v(c3)=0.6 rise=1
.end
"""


@pytest.mark.ngspice
def test_stage_delays_against_a_plain_transient(tmp_path):
    inverter = (EXTRACTED / "wolt_inv_1.spice").resolve()
    corner = kit.corner(CORNER)
    found = chain.Candidate(_values(capacitance=1.26e-15), 64 * 1.26e-15, (1, 4, 16), (1, 4, 16))
    built = chain.chain_bench(inverter.read_text(), found, corner.vdd, include=str(inverter))
    values = spice.simulate([built.bench], corner.process, corner.temp, tmp_path / "bench", "chain")[0]
    comparison = chain.compare(built, values)

    stimulus = built.stimulus
    deck = PLAIN.format(inverter=inverter, start=stimulus.rise_at, top=stimulus.rise_at + stimulus.ramp,
                        down=stimulus.fall_at, bottom=stimulus.fall_at + stimulus.ramp, load=found.load,
                        step=stimulus.resolution / benches.STEPS, stop=stimulus.stop)
    log = spice.run(deck, tmp_path / "plain", "plain")
    times = {}
    for name in ("c0_rise", "c1_fall", "c2_rise", "c3_fall", "c0_fall", "c1_rise", "c2_fall", "c3_rise"):
        match = re.search(rf"^{name}\s+=\s+([-+0-9.eE]+)", log, re.M)
        assert match, f"the plain deck reports no crossing for {name}"
        times[name] = float(match.group(1))

    # worked out here: each stage's delay is the difference of two crossing times
    by_hand = {"rise": (times["c1_fall"] - times["c0_rise"], times["c2_rise"] - times["c1_fall"],
                        times["c3_fall"] - times["c2_rise"]),
               "fall": (times["c1_rise"] - times["c0_fall"], times["c2_fall"] - times["c1_rise"],
                        times["c3_rise"] - times["c2_fall"])}
    for edge in chain.INPUTS:
        assert comparison.measured[edge] == pytest.approx(by_hand[edge], rel=2e-3, abs=0)


# PLANTED FAULT
def test_fault_patch_says_what_it_is_and_applies_to_a_copy(tmp_path):
    assert PATCH.is_file(), f"missing {PATCH.relative_to(ROOT)}"
    head = PATCH.read_text().splitlines()[:3]
    assert "deliberate test bug" in head[0].lower()
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "wolt", copy / "wolt", ignore=shutil.ignore_patterns("__pycache__"))
    for shared in ("spec", "signoff"):
        (copy / shared).symlink_to(ROOT / shared, target_is_directory=True)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(PATCH)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    program = ("import json, sys\nfrom wolt import benches, chain, effort\n"
               "edge = lambda g, p: effort.Edge(g, p, g, p, 0.0, g, None, None)\n"
               "stage = effort.Stage(4.0, 'tt_1p20V_25C', benches.Chain(70e-12, 60e-12, 65e-12, 55e-12), 8e-12,"
               " 1.2e-15, {'rise': edge(1.2, 4.5), 'fall': edge(0.8, 4.0)})\n"
               "found = chain.values(stage)\n"
               "print(json.dumps([found.g, found.p, chain.__file__]))\n")
    outputs = {}
    for name, tree in (("clean", ROOT), ("patched", copy)):
        env = dict(os.environ, PYTHONPATH=str(tree))
        done = subprocess.run([str(PYTHON), "-c", program], cwd=tree, env=env, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        outputs[name] = json.loads(done.stdout)
    assert outputs["patched"][2].startswith(str(copy))
    assert outputs["clean"][:2] == [{"rise": 1.2, "fall": 0.8}, {"rise": 4.5, "fall": 4.0}]
    assert outputs["patched"][:2] == [{"rise": 0.8, "fall": 0.8}, {"rise": 4.0, "fall": 4.0}]
