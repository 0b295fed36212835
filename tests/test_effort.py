import math
import re
import tomllib
from pathlib import Path

import pytest
from conftest import run_bench

from wolt import benches, cli, effort, kit, spice
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "effort.py"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "wolt.limits.toml"

TAU = 5e-12  # s
C_INVERTER = 1.2e-15  # F
C_PIN = 1.5e-15
INVERTER_ARC = benches.arcs(CELLS["inv_1"])[0]
NAND_ARC = next(arc for arc in benches.arcs(CELLS["nand2_1"]) if arc.pin == "A")


# MADE-UP DELAY SETS
def _pin(g: dict, p: dict, corner="tt_1p20V_25C", c_in=C_PIN, arc=NAND_ARC, rc_scale=1.0) -> effort.Pin:
    """A pin whose delays lie on tau (g h + p), with the RC fit's slope times rc_scale."""
    pin_capacitance = 1.3 * c_in
    loads = tuple(multiple * pin_capacitance for multiple in effort.RC_LOADS)
    rc = {edge: tuple(TAU * (p[edge] + rc_scale * g[edge] * load / c_in) for load in loads) for edge in effort.EDGES}
    fanout = {edge: tuple(TAU * (p[edge] + g[edge] * copies) for copies in effort.FANOUTS) for edge in effort.EDGES}
    step_load = benches.FANOUT * pin_capacitance
    step = {edge: TAU * g[edge] * step_load / c_in for edge in effort.EDGES}
    return effort.Pin(corner, arc, pin_capacitance, c_in, loads, rc, fanout, step_load, step)


FAKE_CHAIN = benches.Chain(60e-12, 64e-12, 55e-12, 50e-12)


def _unit(corner="tt_1p20V_25C") -> effort.Unit:
    inverter = _pin({"rise": 1.25, "fall": 0.75}, {"rise": 5.0, "fall": 4.0}, corner, C_INVERTER, INVERTER_ARC)
    return effort.unit(inverter, effort.ramp_drive(FAKE_CHAIN, 1.2))


ESTIMATE = {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}


def _rows(pins, unit=None):
    return effort.efforts(CELLS["nand2_1"], pins, unit or _unit(), {pin.arc.pin: ESTIMATE for pin in pins})


def test_unit_is_the_inverters_mean_slope_per_own_capacitance():
    unit = _unit()
    assert unit.tau == pytest.approx(TAU, rel=1e-12, abs=0)
    assert unit.step == pytest.approx(TAU, rel=1e-12, abs=0)
    assert unit.fo4 == pytest.approx(62e-12, rel=1e-12, abs=0)
    inverter = _pin({"rise": 1.25, "fall": 0.75}, {"rise": 5.0, "fall": 4.0}, c_in=C_INVERTER, arc=INVERTER_ARC)
    rows = effort.efforts(CELLS["inv_1"], [inverter], unit, {"A": ESTIMATE})
    assert (rows[0].edges["rise"].g_rc + rows[0].edges["fall"].g_rc) / 2 == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("g, p", [
    ({"rise": 1.8, "fall": 1.2}, {"rise": 6.5, "fall": 5.5}),  # rise larger
    ({"rise": 1.2, "fall": 1.8}, {"rise": 5.5, "fall": 6.5}),  # fall larger
])
def test_both_fits_recover_a_linear_delay_set(g, p):
    row, = _rows([_pin(g, p)])
    for edge in effort.EDGES:
        item = row.edges[edge]
        assert item.g_rc == pytest.approx(g[edge], rel=1e-9, abs=0), edge
        assert item.g_fanout == pytest.approx(g[edge], rel=1e-9, abs=0), edge
        assert item.p_rc == pytest.approx(p[edge], rel=1e-9, abs=0), edge
        assert item.p_fanout == pytest.approx(p[edge], rel=1e-9, abs=0), edge
        assert item.g_step == pytest.approx(g[edge], rel=1e-9, abs=0), edge
        assert item.residual < 1e-12
    assert effort.gaps([row]) == pytest.approx((0.0, 0.0), abs=1e-9)


def _off(edge: str, g_scale: float, p_scale: float, pin="A") -> effort.Pin:
    """A pin whose RC-fit delays put one edge's g and p off the fanout fit by the given factors."""
    g, p = {"rise": 1.5, "fall": 1.5}, {"rise": 6.0, "fall": 6.0}
    pin_data = _pin(g, p, arc=next(arc for arc in benches.arcs(CELLS["nand2_1"]) if arc.pin == pin))
    loads = pin_data.loads
    rc = dict(pin_data.rc)
    rc[edge] = tuple(TAU * (p[edge] * p_scale + g[edge] * g_scale * load / C_PIN) for load in loads)
    return effort.Pin(pin_data.corner, pin_data.arc, pin_data.pin_capacitance, pin_data.capacitance, loads, rc,
                      pin_data.fanout, pin_data.step_load, pin_data.step)


@pytest.mark.parametrize("edge", effort.EDGES)
@pytest.mark.parametrize("worst_last", [False, True])
def test_worst_gap_is_picked_in_either_order(edge, worst_last):
    other = "fall" if edge == "rise" else "rise"
    # g worst on one pin (RC fit 1.25 times the fanout fit's, 20 % of the RC fit), p worst on the other
    worst = _off(edge, 1.25, 1.02, "A")
    mild = _off(other, 1.05, 1.30, "B")
    pins = [mild, worst] if worst_last else [worst, mild]
    g_gap, p_gap = effort.gaps(_rows(pins))
    assert g_gap == pytest.approx(100 * 0.25 / 1.25, rel=1e-9, abs=0)
    assert p_gap == pytest.approx(100 * 0.30 / 1.30, rel=1e-9, abs=0)


def _bound(row: str) -> float:
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row]["max"]


def test_a_doubled_resistance_fails_the_agreement():
    g_gap, _ = effort.gaps(_rows([_pin({"rise": 1.4, "fall": 1.6}, {"rise": 6.0, "fall": 6.5}, rc_scale=2.0)]))
    assert g_gap == pytest.approx(50.0, rel=1e-9, abs=0)
    assert g_gap > _bound("effort_nand2_1_g")


def test_efforts_of_one_corner_refuse_the_unit_of_another():
    pin = _pin({"rise": 1.4, "fall": 1.6}, {"rise": 6.0, "fall": 6.5}, corner="ss_0p45V_m40C")
    with pytest.raises(effort.EffortError, match="measured at ss_0p45V_m40C and cannot take the delay unit of "
                                                  "tt_0p45V_25C"):
        _rows([pin], _unit("tt_0p45V_25C"))


@pytest.mark.parametrize("edge", effort.EDGES)
def test_p_just_above_zero_passes_and_below_fails(edge):
    other = "fall" if edge == "rise" else "rise"
    row, = _rows([_pin({"rise": 1.5, "fall": 1.5}, {edge: 0.001, other: 6.0})])
    assert row.edges[edge].p_rc == pytest.approx(0.001, rel=1e-6, abs=0)
    with pytest.raises(effort.EffortError, match=f"output {edge}: the delay at zero load extrapolates to -"):
        _rows([_pin({"rise": 1.5, "fall": 1.5}, {edge: -0.001, other: 6.0})])


# FIT LIMITS
def test_fit_of_two_loads_is_the_least():
    line = effort.fit([1e-15, 3e-15], [10e-12, 14e-12], "two")
    assert line.slope == pytest.approx(2e3, rel=1e-9, abs=0)
    assert line.intercept == pytest.approx(8e-12, rel=1e-9, abs=0)
    with pytest.raises(effort.EffortError, match="one: a fit needs at least two loads, not 1"):
        effort.fit([1e-15], [10e-12], "one")
    with pytest.raises(effort.EffortError, match="at least two loads, not 0"):
        effort.fit([], [], "none")


@pytest.mark.parametrize("delays", [[10e-12, 10e-12], [12e-12, 10e-12]])
def test_fit_refuses_delays_that_do_not_grow(delays):
    with pytest.raises(effort.EffortError, match="the delay does not grow with the load"):
        effort.fit([1e-15, 3e-15], delays, "flat")


def test_fit_refuses_a_zero_capacitance_difference():
    with pytest.raises(effort.EffortError, match="two loads of 3e-15 differ by zero"):
        effort.fit([3e-15, 3e-15], [10e-12, 12e-12], "same")


@pytest.mark.parametrize("loads, delays, message", [
    ([1e-15, 2e-15], [10e-12], "2 loads but 1 delays"),
    ([1e-15, 2e-15], [10e-12, math.nan], "delay nan"),
    ([1e-15, 2e-15], [0.0, 12e-12], "delay 0.0"),
    ([-1e-15, 2e-15], [10e-12, 12e-12], "load -1e-15"),
])
def test_fit_refuses_garbled_points(loads, delays, message):
    with pytest.raises(effort.EffortError, match=message):
        effort.fit(loads, delays, "garbled")


def test_fanout_fit_reports_its_residual():
    delays = [TAU * (1.5 * copies + 6) for copies in effort.FANOUTS]
    delays[0] *= 0.95
    assert 0.01 < effort.fit(effort.FANOUTS, delays, "bent").residual < 0.05


# SIDE STATE
@pytest.mark.parametrize("slow_last", [False, True])
def test_slowest_side_state_in_either_order(slow_last):
    arcs = [arc for arc in benches.arcs(CELLS["aoi21_1"]) if arc.pin == "B1"]
    fast, slow = (arcs[0], 30e-12, 20e-12, 1.5), (arcs[1], 26e-12, 28e-12, 1.08)
    rows = [fast, slow] if slow_last else [slow, fast]
    assert effort.slowest(rows) == {"B1": arcs[1]}


def test_no_arcs_give_no_side_state():
    with pytest.raises(effort.EffortError, match="no arcs"):
        effort.slowest([])


# BENCH DECKS
def _stimulus():
    return effort.stimuli(1.2, FAKE_CHAIN)


def _recorded_edges() -> benches.Stimulus:
    """Edges with a slow tail near the end rail, 50 % at 30 ps from the start of each record."""
    times = tuple(index * 10e-12 for index in range(9))
    shares = (0.0, 0.05, 0.3, 0.5, 0.75, 0.9, 0.96, 0.99, 1.0)
    rising = benches.Wave(times, tuple(1.2 * share for share in shares), 1.2, True)
    falling = benches.Wave(times, tuple(1.2 * (1 - share) for share in shares), 1.2, False)
    return benches.Stimulus.recording(rising, falling, 62e-12)


NAND = ".subckt wolt_nand2_1 Y A B VDD VSS\n.ends\n"


def test_each_fanout_copy_is_a_loaded_gate():
    ramp, _ = _stimulus()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, ramp, {"A": (NAND_ARC, 2e-15)})
    lines = built.bench.netlist.splitlines()
    for copies in effort.FANOUTS:
        gates = [line for line in lines if re.match(rf"xfan{copies}_a_\d+ ", line)]
        assert len(gates) == copies
        assert all(line.split()[2] == f"fy{copies}_a" and line.split()[3] == "vdd" for line in gates)
        loads = [line for line in lines if re.match(rf"cfan{copies}_a_\d+ ", line)]
        assert [line.split()[-1] for line in loads] == ["8e-15"] * copies
    assert "crc0_a ry0_a 0 4e-15" in lines and "crc1_a ry1_a 0 1.2e-14" in lines


def test_charge_is_read_at_the_ramps_50_percent_points():
    ramp, _ = _stimulus()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, ramp, {"A": (NAND_ARC, 2e-15)})
    times = dict(re.findall(r"meas tran (q[rf][01])_a find v\(q_a\) at=(\S+)", "\n".join(built.bench.measures)))
    assert float(times["qr0"]) == pytest.approx(ramp.rise_at, rel=1e-9, abs=0)
    assert float(times["qr1"]) == pytest.approx(ramp.rise_at + ramp.ramp / 2, rel=1e-9, abs=0)
    assert float(times["qf0"]) == pytest.approx(ramp.fall_at, rel=1e-9, abs=0)
    assert float(times["qf1"]) == pytest.approx(ramp.fall_at + ramp.ramp / 2, rel=1e-9, abs=0)
    assert ramp.transition == pytest.approx(55e-12 / 2 + 50e-12 / 2, rel=1e-9, abs=0)


def test_charge_is_read_from_the_start_of_a_recorded_edge_to_its_50_percent_point():
    edges = _recorded_edges()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, edges, {"A": (NAND_ARC, 2e-15)})
    times = dict(re.findall(r"meas tran (q[rf][01])_a find v\(q_a\) at=(\S+)", "\n".join(built.bench.measures)))
    assert float(times["qr0"]) == pytest.approx(edges.rise_at, rel=1e-8, abs=0)
    assert float(times["qr1"]) == pytest.approx(edges.rise_at + 30e-12, rel=1e-8, abs=0)
    assert float(times["qf0"]) == pytest.approx(edges.fall_at, rel=1e-8, abs=0)
    assert float(times["qf1"]) == pytest.approx(edges.fall_at + 30e-12, rel=1e-8, abs=0)
    source = next(line for line in built.bench.netlist.splitlines() if line.startswith("vramp "))
    assert source == edges.source("vramp", "ramp")


def _values(built, up: float, down: float, after_rise: float, vdd=1.2) -> dict:
    """Measures of every copy with the given delays, and settled outputs for an inverting cell."""
    values = {}
    for name in built.bench.names:
        if name.startswith("cin_"):
            values[name] = 1.5e-15
        elif name.startswith("up_"):
            values[name] = up
        elif name.startswith("down_"):
            values[name] = down
        elif name.startswith("after_up_"):
            fanout_copy = re.search(r"fan\d+_\w+_0$", name)
            values[name] = vdd if fanout_copy else after_rise
        elif name.startswith("after_down_"):
            fanout_copy = re.search(r"fan\d+_\w+_0$", name)
            values[name] = 0.0 if fanout_copy else vdd - after_rise
    return values


@pytest.mark.parametrize("cell, arc", [("nand2_1", NAND_ARC), ("buf_2", benches.arcs(CELLS["buf_2"])[0])])
def test_input_edges_become_the_right_output_edges(cell, arc):
    ramp, step = _stimulus()
    dut = f".subckt wolt_{cell} {' '.join(CELLS[cell].ports)}\n.ends\n"
    built = effort.effort_bench(CELLS[cell], dut, ramp, {arc.pin: (arc, 2e-15)})
    stepped = effort.step_bench(CELLS[cell], dut, step, {arc.pin: (arc, 2e-15)})
    after_rise = 0.0 if arc.inverting else 1.2
    found, = effort.pins("tt_1p20V_25C", built, _values(built, 30e-12, 40e-12, after_rise),
                         stepped, _values(stepped, 3e-12, 4e-12, after_rise))
    rising_input = "fall" if arc.inverting else "rise"
    falling_input = "rise" if arc.inverting else "fall"
    assert found.rc[rising_input] == (30e-12, 30e-12) and found.rc[falling_input] == (40e-12, 40e-12)
    assert found.step == {rising_input: 3e-12, falling_input: 4e-12}


def test_delay_just_past_the_window_fails():
    ramp, step = _stimulus()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, ramp, {"A": (NAND_ARC, 2e-15)})
    stepped = effort.step_bench(CELLS["nand2_1"], NAND, step, {"A": (NAND_ARC, 2e-15)})
    step_values = _values(stepped, 3e-12, 4e-12, 0.0)
    effort.pins("tt_1p20V_25C", built, _values(built, ramp.longest, 40e-12, 0.0), stepped, step_values)
    with pytest.raises(spice.MeasureError, match="longer than the bench allows"):
        effort.pins("tt_1p20V_25C", built, _values(built, ramp.longest * 1.001, 40e-12, 0.0), stepped, step_values)


def test_output_just_off_its_rail_fails():
    ramp, step = _stimulus()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, ramp, {"A": (NAND_ARC, 2e-15)})
    stepped = effort.step_bench(CELLS["nand2_1"], NAND, step, {"A": (NAND_ARC, 2e-15)})
    step_values = _values(stepped, 3e-12, 4e-12, 0.0)
    effort.pins("tt_1p20V_25C", built, _values(built, 30e-12, 40e-12, 0.119), stepped, step_values)
    with pytest.raises(spice.MeasureError, match="not at 0 V"):
        effort.pins("tt_1p20V_25C", built, _values(built, 30e-12, 40e-12, 0.121), stepped, step_values)


@pytest.mark.parametrize("value", [0.0, -1e-16, math.nan])
def test_non_positive_charge_fails(value):
    ramp, step = _stimulus()
    built = effort.effort_bench(CELLS["nand2_1"], NAND, ramp, {"A": (NAND_ARC, 2e-15)})
    stepped = effort.step_bench(CELLS["nand2_1"], NAND, step, {"A": (NAND_ARC, 2e-15)})
    values = _values(built, 30e-12, 40e-12, 0.0)
    values["cin_a"] = value
    with pytest.raises(effort.EffortError, match="not a positive one"):
        effort.pins("tt_1p20V_25C", built, values, stepped, _values(stepped, 3e-12, 4e-12, 0.0))


# THE LECTURE'S ESTIMATE
INVERTER = """.subckt wolt_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.145u
X1 Y A VDD VDD sg13_lv_pmos w=0.54u l=0.13u
.ends
"""
NAND2 = """.subckt wolt_nand2_1 Y A B VDD VSS
X0 n0 B VSS VSS sg13_lv_nmos w=0.52u l=0.16u
X1 Y A n0 VSS sg13_lv_nmos w=0.52u l=0.16u
X2 Y B VDD VDD sg13_lv_pmos w=0.54u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos w=0.54u l=0.13u
.ends
"""
BUFFER = """.subckt wolt_buf_2 X A VDD VSS
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u
MN1 X A_N VSS VSS sg13_lv_nmos m=2 w=0.360u l=0.145u
MP1 X A_N VDD VDD sg13_lv_pmos m=1 w=1.080u l=0.130u
.ends
"""


def _estimate(cell, text, arc, s_bal):
    return effort.estimate(CELLS[cell], text, arc, s_bal, 0.36e-6, 0.145e-6, 0.13e-6)


@pytest.mark.parametrize("s_bal", [1.785, 1.471])
def test_inverter_estimate_is_the_lectures_formula(s_bal):
    s = 1.5
    found = _estimate("inv_1", INVERTER, INVERTER_ARC, s_bal)
    assert found["fall"] == pytest.approx(((1 + s) / (1 + s_bal),) * 2, rel=1e-9)
    assert found["rise"] == pytest.approx((s_bal * (1 + s) / (s * (1 + s_bal)),) * 2, rel=1e-9)
    assert found["rise"][0] / found["fall"][0] == pytest.approx(s_bal / s, rel=1e-9)


def test_nand2_estimate_against_a_hand_calculation():
    s_bal = 1.785
    found = _estimate("nand2_1", NAND2, NAND_ARC, s_bal)
    c_in = (0.52 + 0.54) / 0.36
    c_out = (0.52 + 0.54 + 0.54) / 0.36
    fall = 2 * (0.36 / 0.52) * (0.16 / 0.145)  # two NMOS in series
    rise = s_bal * 0.36 / 0.54  # one PMOS; B's is off
    assert found["fall"] == pytest.approx((fall * c_in / (1 + s_bal), fall * c_out / (1 + s_bal)), rel=1e-9)
    assert found["rise"] == pytest.approx((rise * c_in / (1 + s_bal), rise * c_out / (1 + s_bal)), rel=1e-9)


def test_buffer_estimate_adds_the_first_stage_to_p():
    s_bal = 1.471
    found = _estimate("buf_2", BUFFER, benches.arcs(CELLS["buf_2"])[0], s_bal)
    first, second = (0.36 + 0.54) / 0.36, (0.72 + 1.08) / 0.36  # gate and channel widths of each stage
    # output rise: the first stage falls through its NMOS, the second rises through its PMOS
    r_first, r_second = 1.0, s_bal * 0.36 / 1.08
    g = r_second * first / (1 + s_bal)
    p = (r_first * (first + second) + r_second * second) / (1 + s_bal)
    assert found["rise"] == pytest.approx((g, p), rel=1e-9)
    r_first, r_second = s_bal * 0.36 / 0.54, 0.5
    assert found["fall"] == pytest.approx((r_second * first / (1 + s_bal),
                                           (r_first * (first + second) + r_second * second) / (1 + s_bal)), rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("* no cell\n", "no MOS devices"),
    (".subckt wolt_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_hv_res w=1u l=1u\n.ends\n", "no MOS device"),
    (".subckt wolt_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u\n.ends\n", "no w or l"),
    (".subckt wolt_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.1x5u\n.ends\n", "not a SPICE number"),
])
def test_garbled_netlist_gives_no_estimate(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        _estimate("inv_1", text, INVERTER_ARC, 1.785)


def test_extracted_inverter_estimate_follows_s_bal_over_s(template):
    path = EXTRACTED / "wolt_inv_1.spice"
    assert path.is_file(), f"missing {path}"
    for key, s_bal in template.s_bal.items():
        found = _estimate("inv_1", path.read_text(), INVERTER_ARC, s_bal)
        assert found["rise"][0] / found["fall"][0] == pytest.approx(s_bal / template.s, rel=1e-3), key


# COMMAND LINE
def test_command_refuses_a_cell_without_arcs(capsys):
    assert cli.main(["effort", "tiehi", "--jobs", "1"]) == 2
    assert "wolt_tiehi is not a timed combinational cell" in capsys.readouterr().err


def test_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["effort", "inv_1", "--corner", "nokit", "--jobs", "1"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err


def test_command_refuses_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(effort, "EXTRACTED", tmp_path)
    assert cli.main(["effort", "nand2_1", "--jobs", "1"]) == 2
    assert "missing extracted netlist" in capsys.readouterr().err


def test_command_refuses_a_netlist_of_another_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(effort, "EXTRACTED", tmp_path)
    (tmp_path / "wolt_inv_1.spice").write_text(INVERTER)
    (tmp_path / "wolt_nand2_1.spice").write_text(INVERTER)
    assert cli.main(["effort", "nand2_1", "--jobs", "1"]) == 2
    assert "holds subcircuit wolt_inv_1, not wolt_nand2_1" in capsys.readouterr().err


@pytest.mark.parametrize("option, ramp", [([], False), (["--ramp"], True)])
def test_command_passes_the_choice_of_input(monkeypatch, capsys, option, ramp):
    chosen = []

    def run(cells, corners, jobs, template, ramp=False):
        chosen.append(ramp)
        raise effort.EffortError("stopped here")

    monkeypatch.setattr(effort, "run", run)
    assert cli.main(["effort", "inv_1", "--corner", "tt_1p20V_25C", "--jobs", "1"] + option) == 2
    assert chosen == [ramp] and "stopped here" in capsys.readouterr().err


@pytest.mark.ngspice
def test_command_prints_the_inverters_mean_g_of_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(effort, "RUN", tmp_path)
    assert cli.main(["effort", "inv_1", "--corner", "tt_1p20V_25C", "--jobs", "1"]) == 0
    out = capsys.readouterr().out
    assert "effort: delay units 1/1, delay unit at tt_1p20V_25C" in out
    assert re.search(r"^wolt_inv_1 at tt_1p20V_25C: .* input edges recorded at stage effort 4, [0-9.]+ ps rising "
                     r"and [0-9.]+ ps falling \(20 % to 80 %\)$", out, re.M)
    rows = {match[0]: float(match[1]) for match in re.findall(r"^A\s+-\s+(rise|fall)\s+\S+\s+(\S+)", out, re.M)}
    assert set(rows) == {"rise", "fall"} and rows["rise"] != rows["fall"]
    assert (rows["rise"] + rows["fall"]) / 2 == pytest.approx(1.0, abs=0.001)
    assert any(path.name.startswith("unit_tt_1p20V_25C") for path in (tmp_path / "workers" / "worker0").iterdir())


# SIGNOFF BENCH
def _run(tmp_path, netlist: str | None, cell="wolt_nand2_1", drop=()):
    return run_bench(BENCH, tmp_path, netlist, cell, drop)


def test_bench_outside_signoff_is_refused(tmp_path):
    result = _run(tmp_path, "", drop=("SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    assert result.returncode == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_CORNER not set" in result.stderr
    assert "gap_pct" not in result.stdout


def test_bench_missing_netlist_fails(tmp_path):
    result = _run(tmp_path, None)
    assert result.returncode == 2 and "missing netlist" in result.stderr
    assert "gap_pct" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("* extracted\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.145u\n", "no .subckt"),
    (INVERTER, "holds subcircuit wolt_inv_1, not wolt_nand2_1"),
    (NAND2.replace("Y A B VDD VSS", "Y A C VDD VSS", 1), "has ports Y A C VDD VSS"),
])
def test_bench_garbled_netlist_fails(tmp_path, text, message):
    result = _run(tmp_path, text)
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert "gap_pct" not in result.stdout


@pytest.mark.parametrize("cell, status, message", [("wolt_xor2_1", 1, "unknown cell"),
                                                   ("wolt_tielo", 2, "not a timed combinational cell"),
                                                   ("wolt_dfrbp_1", 2, "not a timed combinational cell")])
def test_bench_refuses_cells_it_cannot_time(tmp_path, cell, status, message):
    result = _run(tmp_path, "", cell=cell)
    assert result.returncode == status and message in result.stderr


@pytest.mark.ngspice
def test_bench_failed_simulation_fails(tmp_path):
    text = (EXTRACTED / "wolt_nand2_1.spice").read_text()
    broken = re.sub(r"^X1 Y A n0 VSS ", "X1 Y A n0 ", text, count=1, flags=re.M)
    assert broken != text
    result = _run(tmp_path, broken)
    assert result.returncode == 1 and "ngspice exited" in result.stderr, result.stderr
    assert "gap_pct" not in result.stdout


@pytest.mark.ngspice
def test_bench_figures_are_the_largest_gaps(tmp_path):
    result = _run(tmp_path, (EXTRACTED / "wolt_nand2_1.spice").read_text())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    header = next(line for line in lines if line.startswith("pin "))
    columns = re.split(r"\s{2,}", header)
    body = [re.split(r"\s{2,}", line) for line in lines if re.match(r"^[AB] ", line)]
    assert len(body) == 4 and all(len(row) == len(columns) for row in body)
    g_column, p_column = columns.index("g gap %"), columns.index("p gap %")
    assert lines[-2].startswith("g_gap_pct = ") and lines[-1].startswith("p_gap_pct = ")
    assert float(lines[-2].split()[-1]) == pytest.approx(max(float(row[g_column]) for row in body), abs=0.051)
    assert float(lines[-1].split()[-1]) == pytest.approx(max(float(row[p_column]) for row in body), abs=0.051)


# HAND CALCULATION
_MEASURED = {}


def _template_inverter(name: str, folder: Path, ramp: bool = False):
    """Inputs, unit and the template inverter's rows at a corner, measured once per session for each input."""
    if (name, ramp) not in _MEASURED:
        corner = kit.corner(name)
        path = EXTRACTED / "wolt_inv_1.spice"
        assert path.is_file(), f"missing {path}"

        def simulate(bench, label):
            return spice.simulate([bench], corner.process, corner.temp, folder, label)[0]

        drive, unit, pins = effort.corner_unit(path.resolve(), corner.vdd, corner.name, simulate, ramp)
        rows = effort.efforts(CELLS["inv_1"], pins, unit, {"A": ESTIMATE})
        _MEASURED[(name, ramp)] = (corner, drive, unit, rows[0], simulate)
    return _MEASURED[(name, ramp)]


def _fo4_from_effort(unit, row) -> float:
    """tau (4 g + p) of the template inverter, mean of both output edges, from the RC fit."""
    g = (row.edges["rise"].g_rc + row.edges["fall"].g_rc) / 2
    p = (row.edges["rise"].p_rc + row.edges["fall"].p_rc) / 2
    return unit.tau * (4 * g + p)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt_1p20V_25C", "tt_0p45V_25C"])
def test_fo4_of_the_in_context_chain_against_the_unit(tmp_path, name, capsys):
    _, drive, unit, row, _ = _template_inverter(name, tmp_path)
    predicted = _fo4_from_effort(unit, row)
    with capsys.disabled():
        print(f"\n{name}: in-context FO4 {drive.chain.unit * 1e12:.4g} ps, tau (4 g + p) {predicted * 1e12:.4g} ps, "
              f"tau {unit.tau * 1e12:.4g} ps")
    assert drive.chain.unit == pytest.approx(predicted, rel=0.10, abs=0)


RAMP_STAGE = ("meas tran ramp_fall trig v(c0) val={half} rise=1 targ v(c1) val={half} fall=1",
              "meas tran ramp_rise trig v(c0) val={half} fall=1 targ v(c1) val={half} rise=1")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt_1p20V_25C", "tt_0p45V_25C"])
def test_fo4_of_a_ramp_driven_stage_against_the_unit(tmp_path, name, capsys):
    corner, drive, unit, row, simulate = _template_inverter(name, tmp_path, ramp=True)
    chain = drive.chain
    path = (EXTRACTED / "wolt_inv_1.spice").resolve()
    ramp, _ = effort.stimuli(corner.vdd, chain)
    assert drive.fits == ramp
    # the chain's first stage, driven by the effort benches' ramp and loaded by real loaded gates
    bench = benches.chain_bench(path.read_text(), benches.Stimulus(corner.vdd, ramp.transition, chain.unit),
                                include=str(path))
    measures = tuple(line.format(half=corner.vdd / 2) for line in RAMP_STAGE)
    values = simulate(spice.Bench(bench.netlist, bench.analysis, bench.measures + measures,
                                  bench.names + ("ramp_fall", "ramp_rise")), "ramp_stage")
    stage = (values["ramp_fall"] + values["ramp_rise"]) / 2
    predicted = _fo4_from_effort(unit, row)
    with capsys.disabled():
        print(f"\n{name}: ramp-driven FO4 stage {stage * 1e12:.4g} ps, tau (4 g + p) {predicted * 1e12:.4g} ps")
    assert stage == pytest.approx(predicted, rel=0.05, abs=0)


# STAGE EFFORT
def _never(bench, label):
    raise AssertionError("no simulation expected")


@pytest.mark.parametrize("wanted, message", [
    ([4.0, 0.99], "stage effort 0.99 is not a number of at least 1"),
    ([0.0], "stage effort 0.0 is not"),
    ([math.nan], "stage effort nan is not"),
    (["4"], "stage effort '4' is not"),
    ([], "no stage efforts"),
])
def test_stage_effort_below_one_is_refused(wanted, message):
    with pytest.raises(effort.EffortError, match=message):
        effort.stage_efforts(EXTRACTED / "wolt_inv_1.spice", kit.corner("tt_1p20V_25C"), wanted, _never)


def test_stage_effort_of_one_is_taken_and_a_missing_netlist_fails(tmp_path):
    with pytest.raises(effort.EffortError, match="missing netlist .*none.spice of the template inverter"):
        effort.stage_efforts(tmp_path / "none.spice", kit.corner("tt_1p20V_25C"), [1.0], _never)


def test_stage_effort_refuses_a_netlist_of_another_cell(tmp_path):
    path = tmp_path / "wolt_inv_1.spice"
    path.write_text(NAND2)
    with pytest.raises(effort.EffortError, match="holds subcircuit wolt_nand2_1, not wolt_inv_1"):
        effort.stage_efforts(path, kit.corner("tt_1p20V_25C"), [4.0], _never)


_STAGES = {}


def _stages(name: str, wanted: tuple, folder: Path) -> dict:
    """stage_efforts of wolt_inv_1 at a corner, run once per session for each order of the efforts."""
    if (name, wanted) not in _STAGES:
        corner = kit.corner(name)

        def simulate(bench, label):
            return spice.simulate([bench], corner.process, corner.temp, folder, label)[0]

        _STAGES[(name, wanted)] = effort.stage_efforts((EXTRACTED / "wolt_inv_1.spice").resolve(), corner, wanted,
                                                       simulate)
    return _STAGES[(name, wanted)]


@pytest.mark.ngspice
def test_stage_efforts_are_keyed_by_effort_in_either_order(tmp_path):
    forward = _stages("tt_1p20V_25C", (4.0, 8.0), tmp_path / "forward")
    backward = _stages("tt_1p20V_25C", (8.0, 4.0), tmp_path / "backward")
    for found in (forward, backward):
        assert set(found) == {4.0, 8.0}
        assert all(stage.effort == value and stage.corner == "tt_1p20V_25C" for value, stage in found.items())
        # a stage of effort 8 is slower and sees a slower edge, which p holds
        assert found[8.0].chain.unit > 1.5 * found[4.0].chain.unit
        for output in effort.EDGES:
            assert found[8.0].edges[output].p_rc > found[4.0].edges[output].p_rc
    for value in (4.0, 8.0):
        assert backward[value].tau == pytest.approx(forward[value].tau, rel=1e-9, abs=0)
        assert backward[value].capacitance == pytest.approx(forward[value].capacitance, rel=1e-9, abs=0)
        for output in effort.EDGES:
            assert backward[value].edges[output] == forward[value].edges[output]


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt_1p20V_25C", "tt_0p45V_25C"])
def test_stage_delay_against_the_uniform_chain(tmp_path, name, capsys):
    found = _stages(name, (4.0, 8.0), tmp_path)
    for value, stage in found.items():
        measured = {"rise": stage.chain.tplh, "fall": stage.chain.tphl}
        # worked out here: tau (f g + p) from the RC fit's g and p at the same f
        by_hand = {output: stage.tau * (value * stage.edges[output].g_rc + stage.edges[output].p_rc)
                   for output in effort.EDGES}
        with capsys.disabled():
            print(f"\n{name} f = {value:g}: tau {stage.tau * 1e12:.4g} ps, " + ", ".join(
                f"{output} chain {measured[output] * 1e12:.4g} ps against tau (f g + p) "
                f"{by_hand[output] * 1e12:.4g} ps (g {stage.edges[output].g_rc:.3f}, p {stage.edges[output].p_rc:.3f})"
                for output in effort.EDGES))
        for output in effort.EDGES:
            assert by_hand[output] == pytest.approx(stage.delay(output, value), rel=1e-12, abs=0)
            assert measured[output] == pytest.approx(by_hand[output], rel=0.03, abs=0), f"f = {value}, {output}"


# SECOND SIMULATION
PLAIN = """* Plain transient: wolt_nand2_1 and wolt_inv_1 at two loads each, and their charge to the 50 % point
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {nand}
.include {inverter}
.options reltol=1e-4

vsupply vdd 0 {vdd}
{source}
xnand1 n1 in vdd vdd 0 wolt_nand2_1
cnand1 n1 0 {nand_load1}
xnand2 n2 in vdd vdd 0 wolt_nand2_1
cnand2 n2 0 {nand_load2}
xinv1 i1 in vdd 0 wolt_inv_1
cinv1 i1 0 {inverter_load1}
xinv2 i2 in vdd 0 wolt_inv_1
cinv2 i2 0 {inverter_load2}
vnand in qn 0
xnandq nq qn vdd vdd 0 wolt_nand2_1
cnandq nq 0 {nand_fo4}
vinv in qi 0
xinvq iq qi vdd 0 wolt_inv_1
cinvq iq 0 {inverter_fo4}

.tran {step} {stop} 0 {step}
.meas tran nand_fall1 trig v(in) val={half} rise=1 targ v(n1) val={half} fall=1
.meas tran nand_fall2 trig v(in) val={half} rise=1 targ v(n2) val={half} fall=1
.meas tran inv_fall1 trig v(in) val={half} rise=1 targ v(i1) val={half} fall=1
.meas tran inv_fall2 trig v(in) val={half} rise=1 targ v(i2) val={half} fall=1
.meas tran inv_rise1 trig v(in) val={half} fall=1 targ v(i1) val={half} rise=1
.meas tran inv_rise2 trig v(in) val={half} fall=1 targ v(i2) val={half} rise=1
.meas tran nand_q_rise integ i(vnand) from={rise_at} to={rise_half}
.meas tran nand_q_fall integ i(vnand) from={fall_at} to={fall_half}
.meas tran inv_q_rise integ i(vinv) from={rise_at} to={rise_half}
.meas tran inv_q_fall integ i(vinv) from={fall_at} to={fall_half}
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("ramp", [False, True])
def test_nand2_falling_g_against_a_plain_transient(tmp_path, capsys, ramp):
    corner, drive, unit, _, simulate = _template_inverter("tt_1p20V_25C", tmp_path / "unit", ramp)
    chain, fits = drive.chain, drive.fits
    nand_path, inverter_path = (EXTRACTED / "wolt_nand2_1.spice").resolve(), (EXTRACTED / "wolt_inv_1.spice").resolve()
    assert benches.subckt_ports(nand_path.read_text()) == ("wolt_nand2_1", ["Y", "A", "B", "VDD", "VSS"])
    pins = effort.measure(CELLS["nand2_1"], nand_path.read_text(), str(nand_path), drive, corner.vdd, corner.name,
                          simulate)
    nand = next(pin for pin in pins if pin.arc.pin == "A")
    assert dict(nand.arc.side) == {"B": 1}
    rows = effort.efforts(CELLS["nand2_1"], [nand], unit, {"A": ESTIMATE})
    product = rows[0].edges["fall"].g_rc

    inverter_pin = effort.measure(CELLS["inv_1"], inverter_path.read_text(), str(inverter_path), drive, corner.vdd,
                                  corner.name, simulate)[0]
    vdd = corner.vdd
    if ramp:
        start, end = fits.rise_at, fits.fall_at
        source = (f"vin in 0 pwl(0 0 {start} 0 {start + fits.ramp} {vdd} {end} {vdd} {end + fits.ramp} 0)")
        rise_half, fall_half = start + fits.ramp / 2, end + fits.ramp / 2
    else:
        source, rise_half, fall_half = fits.source("vin", "in"), fits.rise_half, fits.fall_half
    deck = PLAIN.format(
        nand=nand_path, inverter=inverter_path, vdd=vdd, half=vdd / 2, source=source, rise_at=fits.rise_at,
        fall_at=fits.fall_at, rise_half=rise_half, fall_half=fall_half,
        nand_load1=nand.loads[0], nand_load2=nand.loads[1], inverter_load1=inverter_pin.loads[0],
        inverter_load2=inverter_pin.loads[1], nand_fo4=4 * nand.pin_capacitance,
        inverter_fo4=4 * inverter_pin.pin_capacitance, step=min(fits.ramp, chain.unit) / 100, stop=fits.stop)
    log = spice.run(deck, tmp_path / "plain", "plain")
    found = {}
    for name in ("nand_fall1", "nand_fall2", "inv_fall1", "inv_fall2", "inv_rise1", "inv_rise2", "nand_q_rise",
                 "nand_q_fall", "inv_q_rise", "inv_q_fall"):
        match = re.search(rf"^{name}\s+=\s+([-+0-9.eE]+)", log, re.M)
        assert match, f"the plain deck reports no number for {name}"
        found[name] = float(match.group(1))

    # worked out here: delay slope per farad, C_in as charge to the 50 % point over half the swing
    nand_slope = (found["nand_fall2"] - found["nand_fall1"]) / (nand.loads[1] - nand.loads[0])
    inverter_span = inverter_pin.loads[1] - inverter_pin.loads[0]
    inverter_slope = ((found["inv_fall2"] - found["inv_fall1"]) + (found["inv_rise2"] - found["inv_rise1"])) \
        / (2 * inverter_span)
    nand_c = (found["nand_q_rise"] - found["nand_q_fall"]) / vdd
    inverter_c = (found["inv_q_rise"] - found["inv_q_fall"]) / vdd
    tau = inverter_c * inverter_slope
    resistance = nand_slope / math.log(2)
    by_hand = math.log(2) * resistance * nand_c / tau
    with capsys.disabled():
        print(f"\nnand2_1 A falling g on the {'ramp' if ramp else 'recorded edge'}: RC fit {product:.4f}, "
              f"plain deck {by_hand:.4f}; "
              f"tau {unit.tau * 1e12:.4g} ps against {tau * 1e12:.4g} ps")
    assert product == pytest.approx(by_hand, rel=0.02, abs=0)
