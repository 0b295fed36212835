import klayout.db as db
import pytest

from wolt import kit
from wolt.views import lef, verilog


def _box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def _cell(tmp_path, name="wolt_inv_1", labels=("A", "Y", "VDD", "VSS"), bent=False):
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
