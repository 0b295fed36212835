import re

import klayout.db as db
import pytest

from wolt import kit, sizing
from wolt.views import gds, lef, verilog


def _box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def _cell(tmp_path, name="wolt_inv_1", labels=("A", "Y", "VDD", "VSS"), bent=False, upper=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    metal = layout.layer(*kit.layer("Metal1"))
    pin = layout.layer(*kit.layer("Metal1.pin"))
    text = layout.layer(*kit.layer("Metal1.text"))
    top.shapes(layout.layer(*kit.layer("prBoundary.boundary"))).insert(_box(0, 0, 0.96, 3.78))
    shapes = {
        "VSS": _box(0, -0.22, 0.96, 0.22),
        "VDD": _box(0, 3.56, 0.96, 4.0),
        "A": _box(0.1, 1.5, 0.4, 1.9),
        "Y": _box(0.6, 0.6, 0.8, 3.2),
    }
    for net, box in shapes.items():
        top.shapes(metal).insert(box)
        top.shapes(pin).insert(box)
        if net in labels:
            top.shapes(text).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    top.shapes(metal).insert(_box(0.1, 2.5, 0.4, 3.0))  # an inner wire
    if bent:
        top.shapes(metal).insert(db.DPolygon([db.DPoint(0.1, 0.5), db.DPoint(0.3, 0.5), db.DPoint(0.1, 0.7)]))
    for box in upper:
        top.shapes(layout.layer(*kit.layer("Metal2"))).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_abstract_has_pins_and_obstruction(tmp_path):
    text = lef.abstract(_cell(tmp_path))
    assert "SIZE 0.960 BY 3.780 ;" in text
    assert "SITE CoreSite ;" in text
    pin_a = text[text.index("PIN A"):text.index("END A")]
    assert "DIRECTION INPUT" in pin_a and "RECT 0.100 1.500 0.400 1.900 ;" in pin_a
    pin_y = text[text.index("PIN Y"):text.index("END Y")]
    assert "DIRECTION OUTPUT" in pin_y
    assert "USE GROUND" in text[text.index("PIN VSS"):]
    obstruction = text[text.index("OBS"):]
    assert "RECT 0.100 2.500 0.400 3.000 ;" in obstruction


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.ViewError, match="missing layout"):
        lef.abstract(tmp_path / "wolt_inv_1.gds")


def test_missing_label_fails(tmp_path):
    with pytest.raises(lef.ViewError, match="no Metal1 label Y"):
        lef.abstract(_cell(tmp_path, labels=("A", "VDD", "VSS")))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "wolt_inv_1.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        lef.abstract(path)


def test_cell_outside_the_library_fails(tmp_path):
    with pytest.raises(lef.ViewError, match="not a cell"):
        lef.abstract(_cell(tmp_path, name="wolt_xor2_1"))


def test_slanted_metal_fails(tmp_path):
    with pytest.raises(lef.ViewError, match="not rectilinear"):
        lef.abstract(_cell(tmp_path, bent=True))


def test_functional_verilog():
    text = verilog.functional("nand2_1")
    assert "module wolt_nand2_1 (Y, A, B);" in text
    assert "assign Y = ~(A&B);" in text
    assert "assign L_HI = 1'b1;" in verilog.functional("tiehi")


def test_metal2_is_an_obstruction(tmp_path):
    text = lef.abstract(_cell(tmp_path, upper=(_box(0.1, 0.5, 0.3, 2.0), _box(0.1, 1.8, 0.8, 2.0))))
    obstruction = text[text.index("  OBS"):]
    upper = obstruction[obstruction.index("LAYER Metal2"):]
    rects = [line for line in upper.splitlines() if "RECT" in line]
    area = sum((float(x2) - float(x1)) * (float(y2) - float(y1))
               for x1, y1, x2, y2 in (line.split()[1:5] for line in rects))
    assert area == pytest.approx(0.2 * 1.5 + 0.5 * 0.2, rel=1e-6, abs=0)
    assert "LAYER Metal1 ;" in obstruction.split("LAYER Metal2")[0]
    assert text.rstrip().endswith("END wolt_inv_1")


def test_without_metal2_there_is_no_metal2_obstruction(tmp_path):
    text = lef.abstract(_cell(tmp_path))
    assert "LAYER Metal2" not in text
    assert text.rstrip().endswith("END wolt_inv_1")


def test_register_model():
    text = verilog.functional("dfrbp_1")
    assert "module wolt_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);" in text
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "state <= 1'b0;" in text and "state <= D;" in text
    assert "assign Q = state;" in text and "assign Q_N = ~state;" in text


def test_register_specify_block_carries_its_timing():
    timing = {key: 0.01 * (index + 1) for index, key in enumerate(verilog.REGISTER_TIMING)}
    text = verilog.functional("dfrbp_1", timing)
    assert "(posedge CLK => (Q : D)) = (0.01, 0.02);" in text
    assert "(posedge CLK => (Q_N : D)) = (0.03, 0.04);" in text
    assert "(negedge RESET_B => (Q : 1'b0)) = (0.05, 0.05);" in text
    assert "$setuphold (posedge CLK, posedge D, 0.07, 0.09);" in text
    assert "$setuphold (posedge CLK, negedge D, 0.08, 0.1);" in text
    assert "$recrem (posedge RESET_B, posedge CLK, 0.11, 0.12);" in text
    assert "$width (negedge RESET_B, 0.15);" in text
    assert "specify" not in verilog.functional("dfrbp_1")
    del timing["removal"]
    with pytest.raises(ValueError, match="no removal"):
        verilog.functional("dfrbp_1", timing)


def test_only_a_register_gets_a_register_model():
    with pytest.raises(ValueError, match="not a register"):
        verilog.register("nand2_1")


# ANTENNA DATA
def _area(text, pin, key):
    block = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
    found = re.search(rf"{key} ([0-9.]+) LAYER Metal1 ;", block)
    return float(found.group(1)) if found else None


def test_pins_carry_antenna_areas(tmp_path):
    text = lef.abstract(_cell(tmp_path))
    assert _area(text, "A", "ANTENNAGATEAREA") == 0
    assert _area(text, "Y", "ANTENNADIFFAREA") == 0
    assert "ANTENNAMODEL OXIDE1" in text[text.index("PIN A"):text.index("END A")]


def test_writer_refuses_pins_that_reach_no_device(tmp_path):
    _cell(tmp_path)
    with pytest.raises(lef.ViewError, match="no gate or drain area under input A, output Y"):
        lef.write("inv_1", tmp_path, tmp_path / "lef")
    assert not (tmp_path / "lef" / "wolt_inv_1.lef").exists()


def test_missing_antenna_lines_are_named():
    text = "  PIN Y\n    ANTENNADIFFAREA 0.3 LAYER Metal1 ;\n  END Y\n  PIN A\n  END A\n"
    assert lef.missing_antenna(text, "inv_1") == ["input A"]
    text = "  PIN Y\n  END Y\n  PIN A\n    ANTENNAGATEAREA 0.1 LAYER Metal1 ;\n  END A\n"
    assert lef.missing_antenna(text, "inv_1") == ["output Y"]


def test_nand2_input_counts_its_own_gates_only(tmp_path, template):
    text = lef.abstract(gds.write("nand2_1", template, tmp_path))
    devices = sizing.widths("nand2_1", template)
    hand = sum(device.total * device.length for device in devices.values())
    assert _area(text, "A", "ANTENNAGATEAREA") == pytest.approx(hand, abs=1e-4)
    assert _area(text, "B", "ANTENNAGATEAREA") == pytest.approx(hand, abs=1e-4)
    assert _area(text, "A", "ANTENNADIFFAREA") is None


def test_register_data_pin_reaches_diffusion_only(tmp_path, template):
    text = lef.abstract(gds.write("dfrbp_1", template, tmp_path))
    assert _area(text, "D", "ANTENNAGATEAREA") == 0
    assert _area(text, "D", "ANTENNADIFFAREA") > 0
    assert _area(text, "CLK", "ANTENNAGATEAREA") > 0
    assert lef.missing_antenna(text, "dfrbp_1") == []
