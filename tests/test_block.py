import re
from pathlib import Path

import klayout.db as db
import pytest

from wolt import block, cli, kit, sizing
from wolt.block import BlockError
from wolt.library import CELLS
from wolt.views import gds, lef

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "tests" / "cases" / "block_timing.txt"
PLATFORM_CELLS = ("inv_1", "buf_2", "tiehi", "tielo")


# PLATFORM GENERATOR
def _macro(name):
    cell = CELLS[name.removeprefix("wolt_")]
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  SIZE 1.440 BY 3.780 ;", f"  SITE {kit.SITE} ;"]
    for pin in cell.ports:
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;" if pin in cell.inputs else "    DIRECTION OUTPUT ;"]
        if pin in cell.inputs:
            lines.append("      ANTENNAGATEAREA 0.1250 LAYER Metal1 ;")
        if pin in cell.outputs:
            lines.append("    ANTENNADIFFAREA 0.3128 LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;", "        RECT 0.1 0.1 0.2 0.2 ;", "    END", f"  END {pin}"]
    return "\n".join(lines + [f"END {name}", ""])


@pytest.fixture
def views(tmp_path):
    found = block.Views(tmp_path / "lef", tmp_path / "lib", tmp_path / "cdl", tmp_path / "gds")
    for folder in (found.lef, found.lib, found.cdl, found.gds):
        folder.mkdir()
    for short in PLATFORM_CELLS:
        name = f"wolt_{short}"
        (found.lef / f"{name}.lef").write_text(f'VERSION 5.7 ;\n\n{_macro(name)}END LIBRARY\n')
        (found.cdl / f"{name}.cdl").write_text(f".SUBCKT {name} {' '.join(CELLS[short].ports)}\n.ENDS\n")
        layout = db.Layout()
        layout.create_cell(name)
        layout.write(str(found.gds / f"{name}.gds"))
    for corner in kit.corners():
        found.liberty(corner.name).write_text(f"library (wolt_{corner.name}) {{\n}}\n")
    return found


def _kit_cells():
    text = (block.flow_home() / "platforms" / kit.KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    return set(re.findall(r"^MACRO (\S+)", text, re.M))


def test_platform_names_no_kit_logic_cell(tmp_path, views):
    platform = block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)
    config = (platform / "config.mk").read_text()
    dont_use = set(re.search(r"^export DONT_USE_CELLS =(.*)$", config, re.M).group(1).split())
    allowed = set(block.FILL_CELLS) | dont_use
    kit_cells = _kit_cells()
    assert set(block.FILL_CELLS) <= kit_cells
    named = set()
    for path in platform.rglob("*"):
        if path.suffix == ".gds":
            layout = db.Layout()
            layout.read(str(path))
            named |= {cell.name for cell in layout.each_cell()}
        elif path.is_file():
            named |= set(re.findall(r"\bsg13g2_\w+", path.read_text(errors="replace")))
    assert not (named & kit_cells) - allowed
    assert set(block.FILL_CELLS) <= named
    for key, cell in (("TIEHI_CELL_AND_PORT", "wolt_tiehi L_HI"), ("TIELO_CELL_AND_PORT", "wolt_tielo L_LO"),
                      ("MIN_BUF_CELL_AND_PORTS", "wolt_buf_2 A X"), ("ABC_DRIVER_CELL", "wolt_buf_2"),
                      ("CTS_BUF_LIST", "wolt_buf_2")):
        assert f"export {key} = {cell}\n" in config
    assert f"export FILL_CELLS = {' '.join(block.FILL_CELLS)}\n" in config


def test_platform_defines_the_site_before_the_cells(tmp_path, views):
    platform = block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)
    text = (platform / "lef" / "wolt_stdcell.lef").read_text()
    assert text.index(f"SITE {kit.SITE}") < text.index("MACRO wolt_inv_1")
    assert "SITE CoreSite" not in (platform / "lef" / "sg13g2_tech.lef").read_text()


def test_platform_tracks(tmp_path, views):
    platform = block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)
    lines = (platform / "make_tracks.tcl").read_text().splitlines()
    for index in range(1, 6):
        assert f"make_tracks Metal{index} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42" in lines


def test_core_fits_the_power_ring_and_sits_on_the_tracks():
    left, bottom, right, top = block.CORE
    assert right - left >= 100 and top - bottom >= 100
    for value in (left, right):
        assert value / kit.TRACK_X == pytest.approx(round(value / kit.TRACK_X), abs=1e-9)
    for value in (bottom, top):
        assert value / kit.TRACK_Y == pytest.approx(round(value / kit.TRACK_Y), abs=1e-9)
    for value in (bottom, top):
        assert value / kit.ROW_HEIGHT == pytest.approx(round(value / kit.ROW_HEIGHT), abs=1e-9)
    assert kit.ROW_HEIGHT / kit.TRACK_Y == pytest.approx(round(kit.ROW_HEIGHT / kit.TRACK_Y), abs=1e-9)
    die_left, die_bottom, die_right, die_top = block.DIE
    assert min(left - die_left, bottom - die_bottom, die_right - right, die_top - top) >= 20
    assert block.PLACE_DENSITY >= 0.65


def test_missing_view_fails(tmp_path, views):
    (views.cdl / "wolt_buf_2.cdl").unlink()
    with pytest.raises(BlockError, match="missing file .*wolt_buf_2.cdl"):
        block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)


def test_missing_corner_liberty_fails(tmp_path, views):
    views.liberty("ss_0p45V_m40C").unlink()
    with pytest.raises(BlockError, match="missing file .*wolt_ss_0p45V_m40C.lib"):
        block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)


def test_garbled_lef_fails(tmp_path, views):
    path = views.lef / "wolt_inv_1.lef"
    path.write_text(path.read_text().replace("END wolt_inv_1", "END"))
    with pytest.raises(BlockError, match="no complete MACRO wolt_inv_1"):
        block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)


@pytest.mark.parametrize("line, message", [
    ("      ANTENNAGATEAREA 0.1250 LAYER Metal1 ;\n", "input A of wolt_inv_1 has no ANTENNAGATEAREA"),
    ("    ANTENNADIFFAREA 0.3128 LAYER Metal1 ;\n", "output Y of wolt_inv_1 has no ANTENNADIFFAREA"),
])
def test_lef_without_antenna_data_fails(tmp_path, views, line, message):
    (views.lef / "wolt_inv_1.lef").write_text(_macro("wolt_inv_1").replace(line, ""))
    with pytest.raises(BlockError, match=message):
        block.write_platform(tmp_path / "platform", views, PLATFORM_CELLS)


def test_platform_without_a_tie_cell_fails(tmp_path, views):
    with pytest.raises(BlockError, match="needs wolt_tielo"):
        block.write_platform(tmp_path / "platform", views, ("inv_1", "buf_2", "tiehi"))


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        block.flow_home()
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(BlockError, match="FLOW_HOME=/nonexistent/flow has no Makefile"):
        block.flow_home()


@pytest.mark.parametrize("options", [[], ["--kit"]])
def test_block_command_without_the_flow_is_a_clear_error(monkeypatch, capsys, options):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert cli.main(["block", "--threads", "1"] + options) == 2
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_missing_tool_fails():
    with pytest.raises(BlockError, match="missing tool no-such-router"):
        block.require_tools(("make", "no-such-router"))


def test_kit_wrapper_takes_the_kit_cells():
    text = block.kit_wrapper((ROOT / "rtl" / "counter_mux_top.v").read_text())
    assert "wolt_" not in text
    assert "sg13g2_buf_2 drive_0" in text and "sg13g2_tiehi tie_1" in text and "sg13g2_tielo tie_0" in text
    with pytest.raises(BlockError, match="wolt_xor2_1"):
        block.kit_wrapper("wolt_xor2_1 gate (.A(a));")


# CELL USE
def test_cell_use_with_one_cell_used_and_one_unused():
    built = ("inv_1", "nand2_1")
    first = block.cell_use(["wolt_inv_1", "sg13g2_fill_2", "wolt_inv_1"], built)
    assert first.used == {"wolt_inv_1": 2} and first.unused == ("wolt_nand2_1",)
    second = block.cell_use(["wolt_nand2_1", "sg13g2_fill_2"], built)
    assert second.used == {"wolt_nand2_1": 1} and second.unused == ("wolt_inv_1",)
    assert first.fill == second.fill == {"sg13g2_fill_2": 1}
    assert "wolt_mux2_1" in first.not_built and "wolt_inv_1" not in first.not_built


def test_cell_use_does_not_depend_on_instance_order():
    masters = ["wolt_nand2_1", "wolt_inv_1", "wolt_inv_1", "sg13g2_fill_1"]
    assert block.cell_use(masters) == block.cell_use(masters[::-1])
    lines = block.cell_use(masters).lines()
    assert lines[0] == "block: uses wolt_inv_1 x2, wolt_nand2_1 x1"
    assert "wolt_inv_4" in lines[-1]


def test_a_kit_logic_cell_in_the_block_fails():
    with pytest.raises(BlockError, match="sg13g2_decap_8"):
        block.cell_use(["wolt_inv_1", "sg13g2_decap_8"])
    with pytest.raises(BlockError, match="unknown cells wolt_xor2_1"):
        block.cell_use(["wolt_xor2_1"])


# TIMING READER
HOLD_SLACK = 0.20481
HOLD_PATH = ("core.count[0]$_DFF_PN0_", "core.count[0]$_DFF_PN0_", "hold")
HOLD_LINE = "   0.04972    0.21104   library hold time"


@pytest.fixture
def report():
    return TIMING.read_text()


def test_timing_figures(report):
    found = block.read_timing(report)
    assert found.slack == pytest.approx(0.65873, abs=0)
    assert (found.startpoint, found.endpoint) == ("core.count[2]$_DFF_PN0_", "out[2]")
    assert (found.rising, found.falling) == (2, 4)
    assert found.slowest_rise == pytest.approx(0.72911, abs=0)
    assert found.slowest_fall == pytest.approx(0.69503, abs=0)
    assert found.ratio == pytest.approx(0.72911 / 0.69503)
    assert found.power == pytest.approx(7.590401e-05)
    assert found.hold_slack == pytest.approx(HOLD_SLACK, abs=0)
    assert (found.hold_startpoint, found.hold_endpoint, found.hold_check) == HOLD_PATH


def _section(text, name):
    return re.search(rf"^== {name}\n(.*?)(?=^== )", text, re.M | re.S).group(1)


def test_rise_fall_ratio_with_the_slower_edge_on_either_side(report):
    rising, falling = _section(report, "rising ends"), _section(report, "falling ends")
    swapped = report.replace(rising, "@@").replace(falling, rising).replace("@@", falling)
    assert block.read_timing(report).ratio > 1
    assert block.read_timing(swapped).ratio < 1
    assert block.read_timing(swapped).ratio == pytest.approx(1 / block.read_timing(report).ratio)


def test_a_register_input_sets_the_rise_over_fall_ratio(report):
    line = "core.count[3]$_DFF_PN0_/D (wolt_dfrbp_1)    1.86359    0.72911    1.13448 (MET)\n"
    assert _section(report, "rising ends").count(line) == 1
    assert block.read_timing(report).ratio == pytest.approx(0.72911 / 0.69503)
    outputs_only = block.read_timing(report.replace(line, ""))
    assert outputs_only.slowest_rise == pytest.approx(0.67357, abs=0)
    assert outputs_only.ratio == pytest.approx(0.67357 / 0.69503)


def test_worst_path_is_the_least_slack_in_either_order(report):
    worst = _section(report, "worst path")
    paths = re.split(r"^(?=Startpoint: )", worst, flags=re.M)
    reordered = report.replace(worst, paths[0] + paths[2] + paths[1])
    assert block.read_timing(report).slack == block.read_timing(reordered).slack == pytest.approx(0.65873, abs=0)


def test_worst_hold_is_the_least_slack_in_either_order(report):
    hold = _section(report, "worst hold")
    head, first, second = re.split(r"^(?=Startpoint: )", hold, flags=re.M)
    slacks = [float(re.search(r"^\s+(\S+)\s+slack", path, re.M).group(1)) for path in (first, second)]
    assert slacks[0] != slacks[1]
    for order in (first + second, second + first):
        assert block.read_timing(report.replace(hold, head + order)).hold_slack == pytest.approx(min(slacks), abs=0)


def test_slowest_arrival_in_either_order(report):
    rising = _section(report, "rising ends")
    lines = rising.splitlines(keepends=True)
    reordered = report.replace(rising, "".join(lines[:5] + lines[5:][::-1]))
    assert block.read_timing(reordered).slowest_rise == block.read_timing(report).slowest_rise
    assert block.read_timing(report).slowest_rise == pytest.approx(0.72911, abs=0)


def test_report_without_the_path_section_fails(report):
    with pytest.raises(BlockError, match="no worst path section"):
        block.read_timing(report.replace("== worst path\n", ""))
    with pytest.raises(BlockError, match="the worst path section has no path"):
        block.read_timing(report.replace(_section(report, "worst path"), "\n"))


def test_report_without_hold_fails(report):
    with pytest.raises(BlockError, match="no worst hold section"):
        block.read_timing(report.replace("== worst hold\n", ""))
    with pytest.raises(BlockError, match="the worst hold section has no path"):
        block.read_timing(report.replace(_section(report, "worst hold"), "No paths found.\n\n"))


def test_report_without_an_edge_listing_fails(report):
    with pytest.raises(BlockError, match="the falling ends section lists no path"):
        block.read_timing(report.replace(_section(report, "falling ends"), "max_delay/setup group clk\n\n"))


def test_report_with_a_nan_slack_fails(report):
    with pytest.raises(BlockError, match="slack is nan"):
        block.read_timing(report.replace("0.65873   slack (MET)", "nan   slack (MET)"))


def test_report_without_power_fails(report):
    with pytest.raises(BlockError, match="no Total line"):
        block.read_timing(re.sub(r"^Total .*\n", "", report, flags=re.M))
    with pytest.raises(BlockError, match="2 Total lines"):
        block.read_timing(re.sub(r"^(Total .*\n)", r"\1\1", report, flags=re.M))


@pytest.mark.parametrize("line, garbled", [
    ("core.count[3]$_DFF_PN0_/D (wolt_dfrbp_1)    1.86359    0.72911    1.13448 (MET)",
     "core.count[3]$_DFF_PN0_/D (wolt_dfrbp_1)    1.86359    0.72911    1.13448"),
    ("out[2] (output)                         1.35376    0.69503    0.65873 (MET)",
     "out[2] (output)                         1.35376    0.69503"),
    ("   0.08182    0.48869 ^ _35_/Y (wolt_inv_1)", "   0.08182    0.48869 ^ _35_/Y"),
    ("   0.01836    1.88644   library recovery time", "   0.01836    1.88644   library recovery"),
    (HOLD_LINE, HOLD_LINE.replace("time", "tim")),
    ("Combinational        5.260454e-06 7.084955e-06 2.388759e-09 1.234780e-05  16.3%",
     "Combinational        5.260454e-06 7.084955e-06 2.388759e-09 1.234780e-05"),
])
def test_unrecognised_line_fails(report, line, garbled):
    assert report.count(line + "\n") == 1
    with pytest.raises(BlockError, match=re.escape(repr(garbled))):
        block.read_timing(report.replace(line + "\n", garbled + "\n"))


def test_path_without_a_stage_fails():
    path = """\
Startpoint: select (input port clocked by clk)
Endpoint: out[1] (output port clocked by clk)
---------------------------------------------------------------
   0.00000    0.33844 ^ select (in)
   0.00018    0.33862 ^ out[1] (out)
              0.33862   data arrival time
"""
    with pytest.raises(BlockError, match="no stage"):
        block.path_edges(path)
    with pytest.raises(BlockError, match=re.escape(repr("   0.00018    0.33862 ^ out[1]"))):
        block.path_edges(path.replace("out[1] (out)", "out[1]"))


def test_timing_script_without_parasitics(tmp_path):
    block_script = block.timing_script(Path("a.lib"), tmp_path, 2.0, 0.1)
    assert f"read_verilog {tmp_path.resolve() / '6_final.v'}\n" in block_script
    assert f"read_spef {tmp_path.resolve() / '6_final.spef'}\n" in block_script
    assert f"link_design {block.TOP}\n" in block_script
    script = block.timing_script(Path("a.lib"), tmp_path, 2.0, 0.1, Path("two.v"), "two", None, "set_load 1 y\n")
    assert "read_spef" not in script and "link_design two\n" in script
    assert script.index("set_load 1 y\n") < script.index("set_propagated_clock")
    assert script.index("== falling ends") < script.index("== worst hold") < script.index("== power")
    assert "report_checks -path_delay min -group_path_count 1 -digits 5\n" in script


def test_liberty_slew_follows_the_derate(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text("  slew_derate_from_library : 0.6;\n  slew_lower_threshold_pct_rise : 20;\n"
                    "  slew_upper_threshold_pct_rise : 80;\n")
    assert block.library_slew(path, 60e-12) == pytest.approx(0.1)
    path.write_text("  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n")
    assert block.library_slew(path, 60e-12) == pytest.approx(0.06)
    path.write_text("  slew_lower_threshold_pct_rise : 10;\n  slew_upper_threshold_pct_rise : 90;\n")
    with pytest.raises(BlockError, match="20 % to 80 %"):
        block.library_slew(path, 60e-12)


def test_timing_without_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="missing tool sta"):
        block.time_corner(tmp_path, Path("a.lib"), "tt", 2.0, 60e-12)


# HAND-CALCULATED ARRIVAL
TWO_GATES = """\
module two_gates (clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  wire inverted;

  wolt_inv_1 first (.A(a), .Y(inverted));
  wolt_nand2_1 second (.A(inverted), .B(b), .Y(y));
endmodule
"""
LIBERTY = ROOT / "lib" / "wolt_tt_1p20V_25C.lib"
# A slow input ramp and a large load on y part the two edges by about 5 %, so that a swapped edge
# or a min in place of the max lands well outside the 1 % tolerance.
RAMP = 240e-12  # s, 20 % to 80 %, which is 0.4 ns on the Liberty's slew axis
LOAD = 0.04  # pF on y
PERIOD = 2.0  # ns
OTHER = {"rise": "fall", "fall": "rise"}


def _cell(text, cell):
    found = re.search(rf"^  cell \({cell}\) {{\n(.*?)^  }}\n", text, re.M | re.S)
    assert found, f"no cell {cell} in {LIBERTY}"
    return found.group(1)


def _capacitance(text, cell, pin, edge):
    found = re.search(rf"pin \({pin}\) {{[^}}]*?{edge}_capacitance : ([0-9.eE+-]+);", _cell(text, cell))
    return float(found.group(1))


def _table(text, cell, related, name):
    arc = re.search(rf'related_pin : "{related}";\s*timing_sense.*?(?=internal_power|timing \(\))', _cell(text, cell),
                    re.S).group(0)
    found = re.search(rf'\b{name} \(\w+\) {{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                      arc, re.S)
    slews = [float(value) for value in found.group(1).split(",")]
    loads = [float(value) for value in found.group(2).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(3))]
    assert len(slews) == len(loads) == len(rows) == 7 and all(len(row) == 7 for row in rows)
    return slews, loads, rows


def _segment(axis, value):
    assert axis[0] <= value <= axis[-1], f"{value} is outside the table"
    return max(index for index in range(len(axis) - 1) if axis[index] <= value)


def _lookup(table, slew, load):
    slews, loads, rows = table
    i, j = _segment(slews, slew), _segment(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def _hand_delay(text, output, slew):
    """Delay in ns from a to y for y's edge output: the inverter drives nand2's pin A and its output
    slew feeds the nand2's lookup."""
    inverted = OTHER[output]
    load = _capacitance(text, "wolt_nand2_1", "A", inverted)
    first = _lookup(_table(text, "wolt_inv_1", "A", f"cell_{inverted}"), slew, load)
    ramp = _lookup(_table(text, "wolt_inv_1", "A", f"{inverted}_transition"), slew, load)
    second = _lookup(_table(text, "wolt_nand2_1", "A", f"cell_{output}"), ramp, LOAD)
    return first + second


@pytest.mark.sta
def test_two_gate_arrival_against_the_liberty_tables(tmp_path):
    (tmp_path / "two_gates.v").write_text(TWO_GATES)
    # b arrives at the clock edge, so the latest arrivals at y come from a.
    extra = f"set_load {LOAD} [get_ports y]\nset_input_delay 0 -clock clk [get_ports b]\n"
    found = block.time_corner(tmp_path, LIBERTY, "two_gates", PERIOD, RAMP, netlist=Path("two_gates.v"),
                              top="two_gates", spef=None, extra=extra)
    assert (found.startpoint, found.endpoint, found.rising, found.falling) == ("a", "y", 1, 1)
    assert (found.hold_startpoint, found.hold_endpoint, found.hold_check) == ("b", "y", "output")
    assert "read_spef" not in (tmp_path / "timing_two_gates.tcl").read_text()

    text = LIBERTY.read_text()
    slew = block.library_slew(LIBERTY, RAMP)
    assert slew == pytest.approx(0.4, abs=0)
    hand = {edge: _hand_delay(text, edge, slew) for edge in ("rise", "fall")}
    delay = block.IO_SHARE * PERIOD
    reported = {"rise": found.slowest_rise - delay, "fall": found.slowest_fall - delay}
    worst = found.arrival - delay

    assert worst == pytest.approx(max(hand.values()), rel=0.01, abs=0)
    for edge in ("rise", "fall"):
        assert reported[edge] == pytest.approx(hand[edge], rel=0.01, abs=0)

    # wrong hand sums
    assert abs(min(hand.values()) - worst) > 0.01 * worst
    # A swap of every rise and fall table exchanges the two edges' sums and leaves their max as it
    # is, so a swap is caught edge by edge.
    for edge in ("rise", "fall"):
        swapped = _hand_delay(text, OTHER[edge], slew)
        assert abs(swapped - reported[edge]) > 0.01 * reported[edge]


# PHYSICAL READER
PHYSICAL = """\
master wolt_inv_1
master sg13g2_fill_8
cell_area_um2 500.8
core_area_um2 9854.9
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_physical_figures():
    found = block.read_physical(PHYSICAL)
    assert found.masters == ("wolt_inv_1", "sg13g2_fill_8")
    assert found.utilisation == pytest.approx(500.8 / 9854.9)
    assert (found.antenna_nets, found.antenna_pins) == (0, 0)


def test_physical_without_the_antenna_count_fails():
    with pytest.raises(BlockError, match="no check_antennas count"):
        block.read_physical(PHYSICAL.replace("[INFO ANT-0002] Found 0 net violations.\n", ""))


def test_physical_without_the_core_area_fails():
    with pytest.raises(BlockError, match="no core_area_um2"):
        block.read_physical(PHYSICAL.replace("core_area_um2 9854.9\n", ""))


# ANTENNA DATA
def test_inverter_gate_area_is_w_times_l(tmp_path, template):
    path = gds.write("inv_1", template, tmp_path)
    text = lef.abstract(path)
    devices = sizing.widths("inv_1", template)
    hand = sum(device.total * device.length for device in devices.values())
    gate = float(re.search(r"PIN A\n.*?ANTENNAGATEAREA ([0-9.]+)", text, re.S).group(1))
    assert gate == pytest.approx(hand, abs=1e-4)
    drain = float(re.search(r"PIN Y\n.*?ANTENNADIFFAREA ([0-9.]+)", text, re.S).group(1))
    assert 0 < drain < 2 * (devices["n"].total + devices["p"].total)
