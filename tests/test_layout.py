import klayout.db as db
import pytest

from wolt import kit, sizing
from wolt.layout import cells, columns, row
from wolt.layout.row import RowError, nm, rule
from wolt.template import Template, load
from wolt.views import gds

DRAWN = tuple(cells.RECIPES)


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {short: _read(gds.write(short, load(), folder)) for short in DRAWN}


# WRITER
@pytest.mark.parametrize("short", DRAWN)
def test_one_flat_static_top_cell(built, short):
    layout = built[short]
    assert [cell.name for cell in layout.each_cell()] == [f"wolt_{short}"]
    top = layout.top_cell()
    assert top.child_cells() == 0
    assert not top.is_proxy()


def test_file_holds_no_library_reference(tmp_path, template):
    path = gds.write("inv_1", template, tmp_path)
    assert path.name == "wolt_inv_1.gds"
    assert cells.NAME.encode() not in path.read_bytes()


def test_unknown_cell_is_refused(tmp_path, template):
    with pytest.raises(gds.GdsError, match="nor3_1"):
        gds.write("nor3_1", template, tmp_path)
    assert not list(tmp_path.iterdir())


# ROW
@pytest.mark.parametrize("short", DRAWN)
def test_width_is_whole_sites(built, short):
    layout = built[short]
    boundary = _region(layout, layout.top_cell(), "prBoundary.boundary").bbox()
    assert boundary.height() == nm(kit.ROW_HEIGHT)
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.width() % nm(kit.SITE_WIDTH) == 0


def test_width_of_rounds_up_to_a_site():
    site = nm(kit.SITE_WIDTH)
    assert row.width_of(site) == site
    assert row.width_of(site + 5) == 2 * site


def test_unknown_rule_is_an_error():
    with pytest.raises(RowError, match="Cnt.zz"):
        rule("Cnt.zz")


def test_missing_and_garbled_rule_files(tmp_path, monkeypatch):
    missing = tmp_path / "none.json"
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{drc_rules: ")
    for path, message in ((missing, "missing"), (garbled, "no rule table")):
        monkeypatch.setattr(row, "rules_path", lambda path=path: path)
        row.rules.cache_clear()
        with pytest.raises(RowError, match=message):
            row.rules()
    monkeypatch.undo()
    row.rules.cache_clear()


# PINS
def _crossings(width, height):
    for x in range(nm(kit.TRACK_X), width, nm(kit.TRACK_X)):
        for y in range(0, height, nm(kit.TRACK_Y)):
            yield x, y


def _holds_via(pin, x, y):
    across, along = row.via_room()
    for half_x, half_y in ((across, along), (along, across)):
        room = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
        if (room - pin).is_empty():
            return True
    return False


@pytest.mark.parametrize("short", DRAWN)
def test_every_pin_holds_a_via_on_a_track_crossing(built, short):
    layout = built[short]
    top = layout.top_cell()
    pins = _region(layout, top, "Metal1.pin")
    texts = top.shapes(layout.layer(*kit.layer("Metal1.text")))
    labels = {shape.text_string: shape.text for shape in texts.each()}
    ports = [port for port in cells.CELLS[short].ports if port not in ("VDD", "VSS")]
    assert set(labels) == set(ports) | {"VDD", "VSS"}
    width = top.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width()
    for port in ports:
        text = labels[port]
        pin = pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        assert not pin.is_empty(), port
        assert any(_holds_via(pin, x, y) for x, y in _crossings(width, nm(kit.ROW_HEIGHT))), port


@pytest.mark.parametrize("short", DRAWN)
def test_no_inner_wire_reaches_a_side(built, short):
    layout = built[short]
    top = layout.top_cell()
    plan = row.plan()
    metal = _region(layout, top, "Metal1")
    inner = metal & db.Region(db.Box(-1, plan.rail + 1, 10**6, plan.height - plan.rail - 1))
    width = top.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width()
    assert inner.bbox().left >= rule("M1.b") // 2
    assert inner.bbox().right <= width - rule("M1.b") // 2


# DEVICES
def _gate_width(layout, cell, kind):
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    psd = _region(layout, cell, "pSD")
    gates = gates & psd if kind == "p" else gates - psd
    return sum(polygon.bbox().height() for polygon in gates.each())


@pytest.mark.parametrize("short, template", [
    ("inv_1", Template(s=2.2, kn2=2.0, kp2=2.0, wn_um=0.45)),
    ("inv_1", Template(s=3.0, kn2=2.0, kp2=2.0, wn_um=0.45)),
    ("nand2_1", Template(s=2.2, kn2=2.0, kp2=2.0, wn_um=0.45)),
], ids=["inv_1", "inv_1_two_pmos_fingers", "nand2_1"])
def test_fingers_add_up_to_the_sized_width(tmp_path, short, template):
    layout = _read(gds.write(short, template, tmp_path))
    size = sizing.widths(short, template)
    for kind in ("n", "p"):
        devices = 2 if short == "nand2_1" else 1
        assert _gate_width(layout, layout.top_cell(), kind) == devices * nm(size[kind].total)


def test_stack_folds_mirrored():
    width = sizing.Width("n", 2, 0.5)
    terms, gates = columns.stack(["VSS", columns.SHARED, "Y"], ["B", "A"], width)
    assert terms == ["VSS", None, "Y", None, "VSS"]
    assert [gate.net for gate in gates] == ["B", "A", "A", "B"]
    assert {gate.width for gate in gates} == {500}


def test_widest_finger_draws_and_one_step_more_is_refused():
    plan = row.plan()
    for kind, limit in (("n", plan.n_max), ("p", plan.p_max)):
        other = "p" if kind == "n" else "n"
        fit = {kind: sizing.Width(kind, 1, limit / 1000), other: sizing.Width(other, 1, 0.5)}
        wide = dict(fit, **{kind: sizing.Width(kind, 1, (limit + nm(kit.GRID)) / 1000)})
        for size, fails in ((fit, False), (wide, True)):
            n = columns.device("VSS", "A", "Y", size["n"])
            p = columns.device("VDD", "A", "Y", size["p"])
            if fails:
                with pytest.raises(RowError, match="wider than"):
                    columns.place(*n, *p, 0.13)
            else:
                columns.place(*n, *p, 0.13)
