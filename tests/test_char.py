import re
from pathlib import Path

import pytest

from wolt import benches, cli, kit, spice
from wolt.benches import Arc
from wolt.char import liberty, run, tables
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
SCALE = tables.Scale(1.2, 100e-12, 70e-12, 2e-15)


# INDEX POINTS
def test_index_points_scale_with_the_corner():
    slow = tables.Scale(0.45, 100e-9, 190e-9, 1.5e-15)
    assert SCALE.slews[3] == pytest.approx(100e-12, rel=1e-6, abs=0) and slow.slews[3] == pytest.approx(100e-9, rel=1e-6, abs=0)
    assert SCALE.loads[3] == pytest.approx(8e-15, rel=1e-6, abs=0) and slow.loads[3] == pytest.approx(6e-15, rel=1e-6, abs=0)
    for scale in (SCALE, slow):
        assert len(scale.slews) == len(scale.loads) == tables.SIZE
        assert all(b / a == pytest.approx(2.0, rel=1e-6, abs=0) for a, b in zip(scale.slews, scale.slews[1:]))
        assert all(b / a == pytest.approx(2.0, rel=1e-6, abs=0) for a, b in zip(scale.loads, scale.loads[1:]))


def test_window_grows_with_the_load():
    small = SCALE.stimulus(SCALE.slews[0], tables.WINDOW_LOAD * SCALE.capacitance)
    large = SCALE.stimulus(SCALE.slews[0], 8 * tables.WINDOW_LOAD * SCALE.capacitance)
    assert small.unit == pytest.approx(SCALE.unit, rel=1e-6, abs=0)
    assert large.unit == pytest.approx(8 * SCALE.unit, rel=1e-6, abs=0)
    # the ramp's 20 % to 80 % time is the derated slew
    assert small.transition == pytest.approx(SCALE.slews[0] * benches.SWING, rel=1e-6, abs=0)


def test_non_positive_scale_is_refused():
    with pytest.raises(spice.SpiceError, match="capacitance must be positive"):
        tables.Scale(1.2, 1e-10, 7e-11, 0.0)


# INTERNAL ENERGY
def _results(charge_up, charge_down, ground_up=0.0, ground_down=0.0):
    return [{"up": 5e-11, "down": 6e-11, "slew_up": 3e-11, "slew_down": 4e-11, "charge_up": charge_up,
             "charge_down": charge_down, "ground_up": ground_up, "ground_down": ground_down, "after_up": 0.0,
             "after_down": 1.2}] * (tables.SIZE ** 2)


def test_energy_against_a_hand_calculation():
    arc = Arc("A", (), inverting=True)
    table = tables.ArcTable(arc, SCALE, "", (), tuple((i, j) for i in range(7) for j in range(7)))
    leakage = {"up": 50e-12, "down": 30e-12}
    load = SCALE.loads[2]
    # Output falls on the rising input: VDD gives 1 fC of crowbar charge, VSS takes that and the
    # load's C VDD. Output rises on the falling input: VDD charges the load and gives 3 fC more,
    # VSS takes 2 fC. ngspice counts a source's current into its positive node, so VDD's is negative.
    found = tables.measured(table, _results(-1e-15, -(load * 1.2 + 3e-15), 1e-15 + load * 1.2, 2e-15), leakage)
    stimulus = SCALE.stimulus(SCALE.slews[1], load)
    half_load = load * 1.2 ** 2 / 2
    fall = (1e-15 + 1e-15 + load * 1.2) / 2 * 1.2 - 50e-12 * (stimulus.fall_at - stimulus.rise_at) - half_load
    rise = (load * 1.2 + 3e-15 + 2e-15) / 2 * 1.2 - 30e-12 * (stimulus.stop - stimulus.fall_at) - half_load
    assert fall == pytest.approx(1.2e-15 - 50e-12 * (stimulus.fall_at - stimulus.rise_at), rel=1e-6, abs=0)
    assert found.fall_energy[1][2] == pytest.approx(fall, rel=1e-9, abs=0)
    assert found.rise_energy[1][2] == pytest.approx(rise, rel=1e-9, abs=0)
    assert found.rise[1][2] == 6e-11 and found.fall[1][2] == 5e-11
    assert found.rise_transition[1][2] == pytest.approx(4e-11 / benches.SWING, rel=1e-6, abs=0)


@pytest.mark.parametrize("coupled", [0.2e-15, -0.2e-15])
def test_input_coupling_splits_between_the_edges(coupled):
    # Charge that the input driver pushes through the gate into VDD on one edge and into VSS on
    # the other changes each edge by half of it and leaves their sum alone.
    arc = Arc("A", (), inverting=True)
    table = tables.ArcTable(arc, SCALE, "", (), ((3, 3),))
    load = SCALE.loads[3]
    plain = tables.measured(table, _results(-1e-15, -(load * 1.2 + 1e-15), 1e-15 + load * 1.2, 1e-15)[:1],
                            {"up": 0.0, "down": 0.0})
    kicked = tables.measured(table, _results(-1e-15 + coupled, -(load * 1.2 + 1e-15), 1e-15 + load * 1.2,
                                             1e-15 - coupled)[:1], {"up": 0.0, "down": 0.0})
    assert kicked.fall_energy[3][3] - plain.fall_energy[3][3] == pytest.approx(-coupled * 1.2 / 2, rel=1e-9, abs=0)
    assert kicked.rise_energy[3][3] - plain.rise_energy[3][3] == pytest.approx(-coupled * 1.2 / 2, rel=1e-9, abs=0)
    assert plain.fall_energy[3][3] == pytest.approx(1.2e-15, rel=1e-6, abs=0) and plain.rise_energy[3][3] == pytest.approx(1.2e-15, rel=1e-6, abs=0)


# The kit's typical Liberty at its middle index point: 0.3294 ns (20 % to 80 %, derate 1) and
# 0.0648 pF. The bench runs on the kit's cells as `signoff extract` writes them.
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLEW, KIT_LOAD = 0.3294e-9, 0.0648e-12
KIT_ENERGY_MARGIN = 0.20


def _liberty_group(text: str, start: int) -> str:
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise liberty.LibertyError("unclosed group in the kit's Liberty")


def kit_internal_power(text: str, cell: str, pin: str) -> dict[str, float]:
    """rise_power and fall_power in pJ at the middle index point of a kit cell's pin."""
    found = re.search(rf'\bcell\s*\(\s*"?{cell}"?\s*\)', text)
    if not found:
        raise liberty.LibertyError(f"no cell {cell} in the kit's Liberty")
    body = _liberty_group(text, found.start())
    for group in re.finditer(r"\binternal_power\s*\(", body):
        inside = _liberty_group(body, group.start())
        if not re.search(rf'related_pin\s*:\s*"{pin}"', inside):
            continue
        values = {}
        for kind in ("rise_power", "fall_power"):
            table = _liberty_group(inside, re.search(rf"\b{kind}\s*\(", inside).start())
            rows = re.findall(r'"([^"]+)"', table.split("values", 1)[1])
            values[kind] = float(rows[3].split(",")[3])
        return values
    raise liberty.LibertyError(f"{cell} has no internal_power of pin {pin}")


def test_kit_internal_power_reader_refuses_what_it_cannot_read():
    text = (kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY).read_text()
    assert kit_internal_power(text, "sg13g2_inv_1", "A") == {"rise_power": 0.00168889, "fall_power": 0.00172062}
    with pytest.raises(liberty.LibertyError, match="no cell nokit_inv_1"):
        kit_internal_power(text, "nokit_inv_1", "A")
    with pytest.raises(liberty.LibertyError, match="no internal_power of pin C"):
        kit_internal_power(text, "sg13g2_inv_1", "C")


@pytest.mark.ngspice
@pytest.mark.parametrize("short, pin", [("inv_1", "A"), ("nand2_1", "A")])
def test_internal_energy_against_the_kits_liberty(short, pin, tmp_path, capsys):
    cell = CELLS[short]
    path = ROOT / "build" / "extracted" / f"{cell.kit}.spice"
    assert path.is_file(), f"missing {path}; run `signoff extract signoff/wolt.toml {cell.kit}`"
    corner = kit.corner("tt_1p20V_25C")
    expected = kit_internal_power((kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY).read_text(),
                                  cell.kit, pin)
    text = path.read_text()
    leak = benches.leakage(cell, spice.simulate([benches.leakage_bench(cell, text, corner.vdd)], corner.process,
                                                corner.temp, tmp_path, "leakage")[0])
    # a unit of 100 ps scales the bench's window only
    scale = tables.Scale(corner.vdd, KIT_SLEW / benches.SWING, 100e-12, KIT_LOAD / 4)
    middle = tables.SIZE // 2
    assert scale.slews[middle] * benches.SWING == pytest.approx(KIT_SLEW, rel=1e-6, abs=0)
    assert scale.loads[middle] == pytest.approx(KIT_LOAD, rel=1e-6, abs=0)
    (arc,) = [arc for arc in benches.arcs(cell) if arc.pin == pin]
    table = tables.arc_table(cell, text, arc, scale, str(path), only={(middle, middle)})
    log = spice.run(table.deck(corner.process, corner.temp), tmp_path, "arc")
    after = {"up": leak[run._state(cell, arc, 1)], "down": leak[run._state(cell, arc, 0)]}
    found = tables.measured(table, spice.parse(log, 1, tables.NAMES), after)
    measured = {"rise_power": found.rise_energy[middle][middle] / liberty.ENERGY,
                "fall_power": found.fall_energy[middle][middle] / liberty.ENERGY}
    with capsys.disabled():
        print(f"\n{cell.kit} {pin}: " + ", ".join(f"{kind} {measured[kind]:.6f} pJ against the kit's "
                                                  f"{expected[kind]:.6f}" for kind in expected))
    for kind in ("rise_power", "fall_power"):
        assert measured[kind] == pytest.approx(expected[kind], rel=KIT_ENERGY_MARGIN, abs=0), kind


def test_unsettled_point_fails():
    arc = Arc("A", (), inverting=True)
    table = tables.ArcTable(arc, SCALE, "", (), ((0, 0),))
    results = _results(-1e-15, -2e-15)[:1]
    results[0] = dict(results[0], after_down=0.5)
    with pytest.raises(spice.MeasureError, match="not at 1.2 V"):
        tables.measured(table, results, {"up": 0.0, "down": 0.0})


# LIBERTY
def _cell_data(short, delays):
    """Cell data whose tables all hold one value per arc: {(pin, state): (rise, fall)}."""
    cell = CELLS[short]
    data = liberty.CellData(cell, 7.2576, leakage={format(code, f"0{len(cell.inputs)}b"): 1e-11 * (code + 1)
                                                   for code in range(2 ** len(cell.inputs))},
                            capacitance={pin: (2e-15, 2.1e-15) for pin in cell.inputs})
    pins = [arc.pin for arc in benches.arcs(cell)]
    for arc in benches.arcs(cell):
        rise, fall = delays.get((arc.pin, arc.state), (1e-10, 1e-10))
        grid = lambda value: [[value] * tables.SIZE for _ in range(tables.SIZE)]
        data.arcs.append(tables.Measured(arc, grid(rise), grid(fall), grid(3e-11), grid(3e-11), grid(1e-15),
                                         grid(1e-15)))
        if pins.count(arc.pin) > 1:
            data.when[arc] = liberty.condition(arc)
    return data


def _library(*cells):
    return liberty.library("wolt_tt_1p20V_25C", kit.corner("tt_1p20V_25C"), SCALE, list(cells))


def test_several_side_states_are_written_with_their_condition():
    text = _library(_cell_data("aoi21_1", {}))
    assert text.count('related_pin : "B1";') == 2 * 3  # timing and internal_power per state
    assert {'when : "!A1&!A2";', 'when : "!A1&A2";', 'when : "A1&!A2";'} <= set(
        line.strip() for line in text.splitlines())
    assert 'when : "A2"' not in text  # a pin with one sensitising state needs no condition


@pytest.mark.parametrize("order", [0, 1])
def test_specify_takes_the_slowest_state(order):
    slow, fast = ((2e-10, 1e-10), (1e-10, 3e-10)) if order == 0 else ((1e-10, 3e-10), (2e-10, 1e-10))
    text = _library(_cell_data("aoi21_1", {("B1", "00"): slow, ("B1", "10"): fast}))
    delays = liberty.middle_delays(text, "wolt_aoi21_1")
    assert delays["B1"] == (pytest.approx(0.2, rel=1e-6, abs=0), pytest.approx(0.3, rel=1e-6, abs=0))
    assert delays["A1"] == (pytest.approx(0.1, rel=1e-6, abs=0), pytest.approx(0.1, rel=1e-6, abs=0))


def test_reader_refuses_what_it_cannot_read():
    text = _library(_cell_data("inv_1", {}))
    with pytest.raises(liberty.LibertyError, match="no cell wolt_nand2_1"):
        liberty.middle_delays(text, "wolt_nand2_1")
    garbled = text.replace("cell_fall (delay_7x7)", "cell_fell (delay_7x7)")
    with pytest.raises(liberty.LibertyError, match="no cell_fall table"):
        liberty.middle_delays(garbled, "wolt_inv_1")
    broken = re.sub(r'"(0\.1, )', '"x, ', text, count=4)
    with pytest.raises(liberty.LibertyError, match="unreadable"):
        liberty.middle_delays(broken, "wolt_inv_1")


def test_cell_without_leakage_or_capacitance_fails():
    data = _cell_data("inv_1", {})
    data.capacitance = {}
    with pytest.raises(liberty.LibertyError, match="no capacitance for pin A"):
        _library(data)
    data = _cell_data("inv_1", {})
    data.leakage = {}
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        _library(data)


def test_tie_cell_has_a_function_and_no_arc():
    text = _library(liberty.CellData(CELLS["tiehi"], 5.4432, leakage={"-": 2e-11}))
    assert 'function : "1";' in text and "timing ()" not in text
    assert "leakage_power () {\n      value" in text


def test_near_zero_energy_is_written_at_a_fixed_resolution():
    assert liberty._energy(3.4e-20) == "0"
    assert liberty._energy(1.23456789e-15) == "0.0012346"


# EXTRACTED NETLISTS
def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "EXTRACTED", tmp_path)
    with pytest.raises(run.CharError, match="missing extracted netlist"):
        run.extracted("wolt_inv_1")


@pytest.mark.parametrize("text, message", [
    ("* extracted\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.145u\n", "no .subckt"),
    (".subckt wolt_nand2_1 Y A B VDD VSS\n.ends\n", "holds subcircuit wolt_nand2_1"),
])
def test_garbled_extracted_netlist_fails(tmp_path, monkeypatch, text, message):
    (tmp_path / "wolt_inv_1.spice").write_text(text)
    monkeypatch.setattr(run, "EXTRACTED", tmp_path)
    with pytest.raises((run.CharError, spice.SpiceError), match=message):
        run.extracted("wolt_inv_1")


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    (["--corner", "ff"], "unknown corner ff; the library has tt_1p20V_25C"),
    (["--vdd", "0.9"], "no corner at 0.9 V; the library's supplies are 0.45 V and 1.2 V"),
    (["--corner", "ss", "--vdd", "1.0"], "no corner at 1 V"),
])
def test_unknown_corner_or_supply_writes_nothing(arguments, message, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(run, "LIB", tmp_path)
    assert cli.main(["char", *arguments]) == 2
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_corner_selection():
    names = lambda corners: [corner.name for corner in corners]
    assert names(cli.select_corners("tt,ss", 1.2, False)) == ["tt_1p20V_25C", "ss_1p20V_125C"]
    assert names(cli.select_corners(None, None, True)) == ["tt_0p45V_25C", "ss_0p45V_m40C"]
    assert names(cli.select_corners("ss_0p45V_m40C", None, False)) == ["ss_0p45V_m40C"]


# SUMMARY
@pytest.mark.parametrize("order", [0, 1])
def test_summary_counts_misses_at_the_corners(order):
    rows = [{"tt_1p20V_25C": 1.21, "ss_0p45V_m40C": 1.05, "tt_0p45V_125C": 1.1},
            {"tt_1p20V_25C": 1.05, "ss_0p45V_m40C": 1.2, "tt_0p45V_125C": 1.25}]
    if order:
        rows.reverse()
    skews = dict(zip(("aoi21_1", "inv_1"), rows))
    text = "\n".join(run.summary(skews, (), CELLS))
    missing, passing = ("aoi21_1", "inv_1") if order == 0 else ("inv_1", "aoi21_1")
    assert f"1 of 2 characterised cells with an arc meet it at all four corners; misses: {missing}." in text
    assert f"Over the bound at a hot near-threshold point: {passing}." in text
    assert "at most 2 misses among the 8 with an arc" in text


# NGSPICE
def _interpolate(index, values, point):
    """Linear interpolation of a row or column."""
    for k in range(len(index) - 1):
        if index[k] <= point <= index[k + 1]:
            share = (point - index[k]) / (index[k + 1] - index[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise AssertionError(f"{point} lies outside the index")


def _table(text, cell, pin, kind):
    start = text.index(f"cell ({cell})")
    group = text.index(f'related_pin : "{pin}";', start)
    block = text[text.index(f"{kind} (", group):]
    index_1 = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', block).group(1).split(",")]
    index_2 = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
    start = block.index("values")
    rows = re.findall(r'"([^"]*)"', block[start:block.index(");", start)])
    return index_1, index_2, [[float(v) for v in row.split(",")] for row in rows]


@pytest.mark.ngspice
@pytest.mark.parametrize("short", ["inv_1", "nand2_1"])
def test_balance_figure_against_the_liberty_tables(short, tmp_path):
    # The committed typical Liberty, read at the bench's own ramp and load.
    corner = kit.corner("tt_1p20V_25C")
    text = (ROOT / "lib" / "wolt_tt_1p20V_25C.lib").read_text()
    inverter = ROOT / "build" / "extracted" / "wolt_inv_1.spice"
    netlist = ROOT / "build" / "extracted" / f"wolt_{short}.spice"

    def simulate(bench, name):
        return spice.simulate([bench], corner.process, corner.temp, tmp_path, name)[0]

    chain = benches.settle_chain(lambda bench: simulate(bench, "chain"), inverter.read_text(), corner.vdd,
                                 benches.first_guess(corner.vdd))
    balance = benches.balance_bench(CELLS[short], netlist.read_text(), chain.stimulus(corner.vdd))
    values = simulate(balance.bench, "balance")
    for arc, tplh, tphl, skew in balance.skews(values):
        slew = chain.transition / benches.SWING / 1e-9
        load = benches.FANOUT * balance.capacitance(values)[arc.pin] / 1e-12
        figures = {}
        for kind in ("cell_rise", "cell_fall"):
            index_1, index_2, rows = _table(text, f"wolt_{short}", arc.pin, kind)
            column = [_interpolate(index_2, row, load) for row in rows]
            figures[kind] = _interpolate(index_1, column, slew)
        assert figures["cell_rise"] * 1e-9 == pytest.approx(tplh, rel=0.03, abs=0)
        assert figures["cell_fall"] * 1e-9 == pytest.approx(tphl, rel=0.03, abs=0)
        table_skew = max(figures.values()) / min(figures.values())
        assert table_skew == pytest.approx(skew, abs=0.02)


@pytest.mark.ngspice
def test_two_runs_give_equal_liberty(tmp_path):
    corner = kit.corner("tt_1p20V_25C")
    texts = []
    for index in range(2):
        out = tmp_path / f"run{index}"
        run.characterise([CELLS["inv_1"]], [corner], 4, progress=lambda message: None, out=out / "lib",
                         runs=out / "runs", views=out / "verilog")
        texts.append((out / "lib" / "wolt_tt_1p20V_25C.lib").read_text())
    assert texts[0] == texts[1]
    assert "cell (wolt_inv_1)" in texts[0]


# SUMMARY AGAINST THE TARGET
def _corner_rows(missing):
    """Skews at the four corners and a hot point, over the bound at one corner for each cell in missing."""
    cells = ("inv_1", "nand2_1", "nor2_1", "aoi21_1")
    return {cell: {"tt_1p20V_25C": 1.05, "ss_1p20V_125C": 1.21 if cell in missing else 1.08,
                   "tt_0p45V_25C": 1.04, "ss_0p45V_m40C": 1.1, "tt_0p45V_125C": 1.12} for cell in cells}


def test_summary_three_misses_miss_the_target():
    text = "\n".join(run.summary(_corner_rows(("nand2_1", "nor2_1", "aoi21_1")), (), CELLS))
    assert "1 of 4 characterised cells with an arc meet it at all four corners; misses: nand2_1, nor2_1, aoi21_1." in text
    assert "The target is already missed." in text


def test_summary_two_misses_keep_the_target():
    text = "\n".join(run.summary(_corner_rows(("nor2_1", "aoi21_1")), (), CELLS))
    assert "2 of 4 characterised cells with an arc meet it at all four corners; misses: nor2_1, aoi21_1." in text
    assert "target is already missed" not in text


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows["nor2_1"].update(ss_1p20V_125C=float("nan")), "nor2_1 at ss_1p20V_125C is nan"),
    (lambda rows: rows["nor2_1"].update(ss_1p20V_125C=0.95), "nor2_1 at ss_1p20V_125C is 0.95"),
    (lambda rows: rows["nor2_1"].update(ss_1p20V_125C="1.1"), "not a skew of at least 1"),
    (lambda rows: rows["aoi21_1"].pop("tt_0p45V_125C"), "balance of aoi21_1 is given at tt_1p20V_25C"),
])
def test_summary_refuses_garbled_skews(change, message):
    rows = _corner_rows(())
    change(rows)
    with pytest.raises(run.CharError, match=message):
        run.summary(rows, (), CELLS)


# TIME STEP AT SMALL LOADS
@pytest.mark.parametrize("pins, share", [(0.5, 0.25), (1.0, 0.25), (1.2, 0.3), (2.0, 0.5), (3.96, 0.99), (4.0, 1.0),
                                         (8.0, 1.0)])
def test_step_follows_the_load_under_a_fanout_of_four(pins, share):
    load = pins * SCALE.capacitance
    stimulus = SCALE.stimulus(SCALE.slews[6], load)
    assert stimulus.resolution == pytest.approx(share * stimulus.unit, rel=1e-9, abs=0)
    step = float(stimulus.analysis().split()[1])
    assert step == pytest.approx(min(stimulus.ramp, stimulus.resolution) / benches.STEPS, rel=1e-6, abs=0)


def test_resolution_past_the_unit_or_not_positive_is_refused():
    for value in (0.0, -1e-12, 2 * SCALE.unit):
        with pytest.raises(spice.SpiceError, match="resolution must be positive and at most the unit"):
            benches.Stimulus(1.2, 1e-10, SCALE.unit, value)


def test_register_points_take_the_same_step():
    from wolt.char import register

    small = register.setting(SCALE, load=0)
    middle = register.setting(SCALE, load=3)
    assert small.resolution == pytest.approx(tables.FINEST * small.unit, rel=1e-9, abs=0)
    assert middle.resolution == pytest.approx(middle.unit, rel=1e-9, abs=0)
    step = float(small.analysis(1e-9).split()[1])
    assert step == pytest.approx(register.STEP_UNITS * tables.FINEST * small.unit, rel=1e-6, abs=0)
