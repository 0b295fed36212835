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
@pytest.fixture
def report():
    return TIMING.read_text()


def test_timing_figures(report):
    found = block.read_timing(report)
    assert found.slack == pytest.approx(0.65873)
    assert (found.startpoint, found.endpoint) == ("core.count[2]$_DFF_PN0_", "out[2]")
    assert (found.rising, found.falling) == (2, 4)
    assert found.slowest_rise == pytest.approx(0.72911)
    assert found.slowest_fall == pytest.approx(0.69503)
    assert found.ratio == pytest.approx(0.72911 / 0.69503)
    assert found.power == pytest.approx(7.590401e-05)


def _section(text, name):
    return re.search(rf"^== {name}\n(.*?)(?=^== )", text, re.M | re.S).group(1)


def test_rise_fall_ratio_with_the_slower_edge_on_either_side(report):
    rising, falling = _section(report, "rising ends"), _section(report, "falling ends")
    swapped = report.replace(rising, "@@").replace(falling, rising).replace("@@", falling)
    assert block.read_timing(report).ratio > 1
    assert block.read_timing(swapped).ratio < 1
    assert block.read_timing(swapped).ratio == pytest.approx(1 / block.read_timing(report).ratio)


def test_worst_path_is_the_least_slack_in_either_order(report):
    worst = _section(report, "worst path")
    paths = re.split(r"^(?=Startpoint: )", worst, flags=re.M)
    reordered = report.replace(worst, paths[0] + paths[2] + paths[1])
    assert block.read_timing(report).slack == block.read_timing(reordered).slack == pytest.approx(0.65873)


def test_slowest_arrival_in_either_order(report):
    rising = _section(report, "rising ends")
    lines = rising.splitlines(keepends=True)
    reordered = report.replace(rising, "".join(lines[:5] + lines[5:][::-1]))
    assert block.read_timing(reordered).slowest_rise == block.read_timing(report).slowest_rise
    assert block.read_timing(report).slowest_rise == pytest.approx(0.72911)


def test_report_without_the_path_section_fails(report):
    with pytest.raises(BlockError, match="no worst path section"):
        block.read_timing(report.replace("== worst path\n", ""))
    with pytest.raises(BlockError, match="the worst path section has no path"):
        block.read_timing(report.replace(_section(report, "worst path"), "\n"))


def test_report_without_an_edge_listing_fails(report):
    with pytest.raises(BlockError, match="the falling ends section lists no path"):
        block.read_timing(report.replace(_section(report, "falling ends"), "max_delay/setup group clk\n\n"))


def test_report_with_a_nan_slack_fails(report):
    with pytest.raises(BlockError, match="slack is nan"):
        block.read_timing(report.replace("0.65873   slack (MET)", "nan   slack (MET)"))


def test_report_without_power_fails(report):
    with pytest.raises(BlockError, match="no Total line"):
        block.read_timing(re.sub(r"^Total .*\n", "", report, flags=re.M))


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
