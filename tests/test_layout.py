import dataclasses

import klayout.db as db
import pytest

from wolt import kit, schematic, sizing
from wolt.layout import cells, columns, row
from wolt.layout.row import RowError, nm, rule
from wolt.template import GROUP_ROLES, Template, TemplateError, load
from wolt.views import gds

DRAWN = tuple(cells.RECIPES)
AOI21_GATES = ("B1", "A1", "A2")  # gate columns of aoi21_1, left to right


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


class _Built(dict):
    def __init__(self, folder):
        super().__init__()
        self.folder = folder

    # a cell that cannot be drawn fails its own tests only
    def __missing__(self, short):
        self[short] = _read(gds.write(short, load(), self.folder))
        return self[short]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return _Built(tmp_path_factory.mktemp("gds"))


def _groups(**roles):
    """Groups of aoi21_1 from (factor, length_um) by role."""
    return {"aoi21_1": {role: {"factor": factor, "length_um": length} for role, (factor, length) in roles.items()}}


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


def _pins(layout):
    """Width of the cell, its labels, and the Metal1 pin shape under each signal label."""
    top = layout.top_cell()
    pins = _region(layout, top, "Metal1.pin")
    texts = top.shapes(layout.layer(*kit.layer("Metal1.text")))
    labels = {shape.text_string: shape.text for shape in texts.each()}
    width = top.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width()
    shapes = {port: pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
              for port, text in labels.items() if port not in ("VDD", "VSS")}
    return width, set(labels), shapes


@pytest.mark.parametrize("short", DRAWN)
def test_every_pin_holds_a_via_on_a_track_crossing(built, short):
    width, labels, shapes = _pins(built[short])
    ports = [port for port in cells.CELLS[short].ports if port not in ("VDD", "VSS")]
    assert labels == set(ports) | {"VDD", "VSS"}
    for port in ports:
        pin = shapes[port]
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
def _gates(layout, cell, kind):
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    psd = _region(layout, cell, "pSD")
    return gates & psd if kind == "p" else gates - psd


def _gate_width(layout, cell, kind):
    return sum(polygon.bbox().height() for polygon in _gates(layout, cell, kind).each())


def _columns(layout, kind):
    """Width and length in nm of each drawn gate of one kind, left to right."""
    boxes = sorted((polygon.bbox() for polygon in _gates(layout, layout.top_cell(), kind).each()),
                   key=lambda box: box.left)
    return [(box.height(), box.width()) for box in boxes]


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


# aoi21_1 with every group at its own width and length: B1 is narrower than A1 and A2 in both rows
UNEQUAL_GROUPS = Template(s=1.3, kn2=2.1, kp2=2.0, wn_um=0.45, ln_um=0.155,
                          groups=_groups(nA=(2.1, 0.175), nB=(1.0, 0.16), pA=(2.0, 0.16), pB=(1.5, 0.13)))


def test_writer_draws_each_group_of_aoi21_at_its_own_size(tmp_path):
    layout = _read(gds.write("aoi21_1", UNEQUAL_GROUPS, tmp_path))
    assert _columns(layout, "n") == [(nm(0.45), nm(0.16))] + [(nm(0.945), nm(0.175))] * 2
    assert _columns(layout, "p") == [(nm(0.88), nm(0.13))] + [(nm(1.17), nm(0.16))] * 2


def test_writer_needs_every_group_of_aoi21(tmp_path):
    with pytest.raises(TemplateError, match="no groups for aoi21_1"):
        gds.write("aoi21_1", dataclasses.replace(UNEQUAL_GROUPS, groups={}), tmp_path)
    partial = {"aoi21_1": {role: entry for role, entry in UNEQUAL_GROUPS.groups["aoi21_1"].items() if role != "pB"}}
    with pytest.raises(TemplateError, match="no group pB for aoi21_1"):
        gds.write("aoi21_1", dataclasses.replace(UNEQUAL_GROUPS, groups=partial), tmp_path)
    assert not list(tmp_path.iterdir())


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
                    columns.place(*n, *p)
            else:
                columns.place(*n, *p)


# LENGTHS
def _drawn(placement):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trial")
    row.draw(layout, top, placement.width)
    placement.draw(layout, top)
    return layout, top


def _inverter(n_length, p_length):
    n = columns.device("VSS", "A", "Y", sizing.Width("n", 1, 0.5, n_length))
    p = columns.device("VDD", "A", "Y", sizing.Width("p", 1, 0.8, p_length))
    return columns.place(*n, *p)


@pytest.mark.parametrize("n_length, p_length", [(0.18, 0.13), (0.13, 0.16), (0.155, 0.145)])
def test_unequal_lengths_step_between_the_diffusions(n_length, p_length):
    placement = _inverter(n_length, p_length)
    layout, top = _drawn(placement)
    poly = _region(layout, top, "GatPoly")
    activ = _region(layout, top, "Activ")
    psd = _region(layout, top, "pSD")

    gates = poly & activ
    assert all(polygon.is_box() for polygon in gates.each())
    assert [polygon.bbox().width() for polygon in (gates - psd).each()] == [nm(n_length)]
    assert [polygon.bbox().width() for polygon in (gates & psd).each()] == [nm(p_length)]
    for polygon in gates.each():
        cap = db.Region(polygon.bbox().enlarged(0, rule("Gat.c")))
        assert (cap - poly).is_empty()

    steps = poly.edges().with_angle(0, False)
    assert (steps & activ).is_empty()
    column = placement.poly[0].bbox()
    left = [edge for edge in poly.edges().each() if edge.x1 == edge.x2 == column.left]
    assert [abs(edge.dy()) for edge in left] == [column.height()]


@pytest.mark.parametrize("length, pitch", [(0.13, 0.51), (0.145, 0.525), (0.15, 0.53), (0.155, 0.535)])
def test_contacted_pitch_follows_the_length(length, pitch):
    n = columns.stack(["VSS", "Y", "VSS"], ["A", "A"], sizing.Width("n", 1, 0.5, length))
    p = columns.stack(["VDD", "Y", "VDD"], ["A", "A"], sizing.Width("p", 1, 0.8))
    placement = columns.place(*n, *p)
    assert placement.gates[1] - placement.gates[0] == nm(pitch)

    contact = placement.contacts("n", 1)
    half = rule("Cnt.a") // 2
    assert contact.x - half - (placement.gates[0] + nm(length)) >= rule("Cnt.f")
    assert placement.gates[1] - (contact.x + half) >= rule("Cnt.f")


def test_each_row_sets_the_pitch_from_its_own_length():
    n = columns.stack(["VSS", "Y", "VSS"], ["B", "A"], sizing.Width("n", 1, 0.5, 0.13))
    p = columns.stack(["VDD", "Y", "VDD"], ["B", "A"], sizing.Width("p", 1, 0.8, 0.16))
    assert columns.place(*n, *p).gates[1] - columns.place(*n, *p).gates[0] == nm(0.54)
    n = columns.stack(["VSS", "Y", "VSS"], ["B", "A"], sizing.Width("n", 1, 0.5, 0.175))
    p = columns.stack(["VDD", "Y", "VDD"], ["B", "A"], sizing.Width("p", 1, 0.8, 0.13))
    assert columns.place(*n, *p).gates[1] - columns.place(*n, *p).gates[0] == nm(0.555)


@pytest.mark.parametrize("length, message", [(0.125, "under the kit's minimum"), (0.1475, "off the 5 nm grid")])
def test_length_under_the_minimum_or_off_the_grid_is_refused(tmp_path, length, message):
    for kind in ("n", "p"):
        with pytest.raises(RowError, match=message):
            columns.device("VSS", "A", "Y", sizing.Width(kind, 1, 0.5, length))
    cases = [("inv_1", {"ln_um": length}), ("nand2_1", {"ln2_um": {"nand2_1": length}})]
    for short, lengths in cases:
        with pytest.raises(TemplateError, match=message):
            gds.write(short, Template(s=2.0, kn2=2.0, kp2=2.0, wn_um=0.4, **lengths), tmp_path)
    for role in GROUP_ROLES:
        roles = UNEQUAL_GROUPS.groups["aoi21_1"]
        groups = {"aoi21_1": dict(roles, **{role: dict(roles[role], length_um=length)})}
        with pytest.raises(TemplateError, match=f"group {role} {length:g} um is {message}"):
            gds.write("aoi21_1", dataclasses.replace(UNEQUAL_GROUPS, groups=groups), tmp_path)
    assert not list(tmp_path.iterdir())


def _schematic_devices(short, template):
    """Kind, gate net, width and length in nm of each transistor of the schematic."""
    devices = []
    for line in schematic.cdl(short, template).splitlines():
        if line.startswith("M"):
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            kind = "n" if kit.NMOS in line else "p"
            devices.append((kind, line.split()[2], nm(float(fields["w"].rstrip("u"))),
                            nm(float(fields["l"].rstrip("u")))))
    return devices


# Every PMOS stays a single finger, which nor2_1 and buf_2 need. The register's NAND2 stack at
# kn2 = 2.1 and wn = 0.45 um is too wide for the poly under it, so it takes only the second.
OWN_STACK_LENGTH = Template(s=1.3, kn2=2.1, kp2=2.0, wn_um=0.45, ln_um=0.155,
                            ln2_um={"nand2_1": 0.17}, lp2_um={"nor2_1": 0.145})
FALLS_BACK = Template(s=1.7, kn2=1.5, kp2=2.0, wn_um=0.36, ln_um=0.18)
LONG_GROUPS = dataclasses.replace(FALLS_BACK, groups=_groups(nA=(1.5, 0.2), nB=(1.0, 0.2), pA=(2.0, 0.2),
                                                             pB=(2.0, 0.2)))
UNGROUPED = [short for short in DRAWN if short != "aoi21_1"]


@pytest.mark.parametrize("short, template",
                         [(short, OWN_STACK_LENGTH) for short in UNGROUPED if short != "dfrbp_1"]
                         + [(short, FALLS_BACK) for short in UNGROUPED]
                         + [("aoi21_1", UNEQUAL_GROUPS), ("aoi21_1", LONG_GROUPS)],
                         ids=[f"{short}-own_stack_length" for short in UNGROUPED if short != "dfrbp_1"]
                         + [f"{short}-stack_length_falls_back" for short in UNGROUPED]
                         + ["aoi21_1-unequal_group_lengths", "aoi21_1-long_group_lengths"])
def test_drawn_lengths_match_the_schematic(tmp_path, short, template):
    layout = _read(gds.write(short, template, tmp_path))
    devices = _schematic_devices(short, template)
    drawn = {kind: sorted(length for _, length in _columns(layout, kind)) for kind in "np"}
    expected = {kind: sorted(length for device, _, _, length in devices if device == kind) for kind in "np"}
    assert drawn == expected

    # aoi21_1 draws one device per gate column, so each column matches its own transistor
    if short == "aoi21_1":
        for kind in "np":
            by_gate = {gate: (width, length) for device, gate, width, length in devices if device == kind}
            assert _columns(layout, kind) == [by_gate[gate] for gate in AOI21_GATES], kind


def test_declaration_takes_the_stack_lengths_of_its_cell():
    layout = cells.library().layout()
    names = {short: {parameter.name for parameter in layout.pcell_declaration(f"wolt_{short}").get_parameters()}
             for short in DRAWN}
    group_names = {f"{role}_{key}" for role in GROUP_ROLES for key in ("factor", "length_um")}
    assert names["nand2_1"] == {"s", "kn2", "wn_um", "ln_um", "ln2_um"}
    assert "ln_um" in names["inv_1"] and not names["inv_1"] & {"ln2_um", "lp2_um", "l_um"}
    assert cells.stack_lengths("nor2_1") == {"lp2_um": "p"}

    # aoi21_1 is sized by its groups alone
    assert len(group_names) == 8
    assert names["aoi21_1"] == {"s", "wn_um", "ln_um"} | group_names
    assert cells.stack_lengths("aoi21_1") == {}
    assert all(not names[short] & group_names for short in DRAWN if short != "aoi21_1")


# DIFFUSION STEPS
def _stepped(widths, far=()):
    n = columns.devices(["VSS", "Y", "VSS"], ["A", "B"], [sizing.Width("n", 1, width, 0.145) for width in widths])
    p = columns.devices(["VDD", "Y", "VDD"], ["A", "B"], [sizing.Width("p", 1, 0.6)] * 2)
    return columns.place(*n, *p, far=far)


@pytest.mark.parametrize("far", [(), ("n",)], ids=["from_the_channel", "from_the_far_side"])
def test_diffusion_steps_at_a_contact_between_unequal_widths(far):
    placement = _stepped((0.4, 0.7), far)
    layout, top = _drawn(placement)
    plan = row.plan()
    activ = _region(layout, top, "Activ") & db.Region(db.Box(0, plan.n_low, placement.width, plan.n_high))
    (strip,) = activ.each()
    assert not strip.is_box()
    edges = {edge.x1 for edge in strip.each_edge() if edge.x1 == edge.x2}
    assert placement.gates[1] - rule("Act.c") in edges

    gates = _region(layout, top, "GatPoly") & activ
    assert all(polygon.is_box() for polygon in gates.each())
    narrow, wide = (placement.rows["n"].extent(gate) for gate in placement.rows["n"].gates)
    assert narrow[0 if far else 1] == wide[0 if far else 1]
    contact = placement.contacts("n", 1)
    assert narrow[0] + rule("Cnt.c") <= contact.low and contact.high <= narrow[1] - rule("Cnt.c")


def test_contact_between_unequal_widths_needs_the_narrower_to_hold_it():
    plan = row.plan()
    least = plan.n_high - plan.n_contact_top + rule("Cnt.a") + rule("Cnt.c")
    _stepped((least / 1000, 0.7))
    with pytest.raises(RowError, match="no contact fits"):
        _stepped(((least - nm(kit.GRID)) / 1000, 0.7))


def test_uncontacted_diffusion_between_unequal_widths_is_refused():
    widths = [sizing.Width("n", 1, 0.4), sizing.Width("n", 1, 0.7)]
    n = columns.devices(["VSS", columns.SHARED, "Y"], ["A", "B"], widths)
    p = columns.devices(["VDD", "Y", "VDD"], ["A", "B"], [sizing.Width("p", 1, 0.6)] * 2)
    with pytest.raises(RowError, match="one width only"):
        columns.place(*n, *p)


# ONE-ROW AND CUT COLUMNS
def test_gate_in_one_row_stops_in_the_channel():
    n = (["VSS", "Y", None], [columns.Gate("A", 400, 145), None])
    p = (["VDD", "Y", "VDD"], [columns.Gate("A", 600, 130)] * 2)
    placement = columns.place(*n, *p)
    plan = row.plan()
    column = placement.poly[1].bbox()
    assert column.bottom == plan.channel - rule("Cnt.a") // 2 - rule("Cnt.d")
    assert column.bottom >= plan.n_high + rule("Gat.d")
    with pytest.raises(RowError, match="needs a contacted net"):
        columns.place(["VSS", columns.SHARED, None], n[1], *p)


def _tie():
    n = columns.devices(["hold", "VSS"], ["L_HI"], [sizing.Width("n", 1, 0.36, 0.145)])
    p = columns.devices(["VDD", "L_HI"], ["hold"], [sizing.Width("p", 1, 0.56)])
    return columns.place(*n, *p)


def test_cut_column_keeps_its_halves_apart():
    placement = _tie()
    layout, top = _drawn(placement)
    poly = _region(layout, top, "GatPoly")
    activ = _region(layout, top, "Activ")
    assert poly.count() == 2
    assert poly.space_check(rule("Gat.b")).is_empty()
    for kind, half in placement.cuts[0].items():
        low, high = placement.rows[kind].extent(placement.rows[kind].gates[0])
        column = half.poly.bbox()
        assert column.bottom <= low - rule("Gat.c") and column.top >= high + rule("Gat.c")
        assert (db.Region(half.contact).sized(rule("Cnt.e") - 1) & activ).is_empty()
        assert not (db.Region(half.contact) - db.Region(half.poly).sized(-rule("Cnt.d"))).count()


def test_cut_needs_room_between_the_diffusions(monkeypatch):
    plan = row.plan()
    half, reach = rule("Cnt.a") // 2, rule("Cnt.a") // 2 + rule("Cnt.d")
    # the NMOS half turns below the PMOS half, which turns to a pad that stays Cnt.e off its Activ
    n_top = max(plan.n_high + rule("Gat.c"), plan.n_high + rule("Cnt.e") + half - reach + rule("Gat.a"))
    least = n_top + rule("Gat.b") + max(rule("Gat.c"), rule("Gat.a") + rule("Cnt.e") + half - reach)
    monkeypatch.setattr(columns, "plan", lambda: dataclasses.replace(plan, p_low=least))
    _tie()
    monkeypatch.setattr(columns, "plan", lambda: dataclasses.replace(plan, p_low=least - nm(kit.GRID)))
    with pytest.raises(RowError, match="no room to cut"):
        _tie()


# CELL LIMITS
def _draw(short, template):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"wolt_{short}")
    cells.RECIPES[short](layout, top, template)
    return top.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width()


def _widest_aoi21(template, grown=None):
    """Groups of aoi21_1 with every device at the widest single finger, and one group a grid step wider."""
    roles = {}
    for role in GROUP_ROLES:
        width = sizing.MAX_FINGER[role[0]] + (kit.GRID if role == grown else 0)
        roles[role] = (width / sizing.group_base(role[0], template.s, template.wn_um), kit.L_GATE)
    return dataclasses.replace(template, groups=_groups(**roles))


@pytest.mark.parametrize("short, role", [("nor2_1", None), ("buf_2", None)]
                         + [("aoi21_1", role) for role in GROUP_ROLES],
                         ids=["nor2_1", "buf_2"] + [f"aoi21_1-{role}" for role in GROUP_ROLES])
def test_single_finger_cells_refuse_a_second_finger(short, role):
    # s = 1.55 and Wn = 0.4 um put the widest PMOS of nor2_1 and buf_2 at the widest finger
    widest = Template(s=1.55, kn2=1.45, kp2=2.0, wn_um=0.4)
    message = "single fingers only"
    if short == "aoi21_1":
        widest, wider = _widest_aoi21(widest), _widest_aoi21(widest, role)
        assert {name: (width.fingers, width.total) for name, width in sizing.widths(short, widest).items()} == {
            name: (1, sizing.MAX_FINGER[name[0]]) for name in GROUP_ROLES}
        assert sizing.widths(short, wider)[role].fingers == 2
        message = f"the {'B1' if role.endswith('B') else 'A1'} {role[0].upper()}MOS needs 2 fingers .* {message}"
    else:
        wider = dataclasses.replace(widest, **({"s": 1.55625} if short == "buf_2" else {"kp2": 2.0081}))
    _draw(short, widest)
    with pytest.raises(RowError, match=message):
        _draw(short, wider)


def test_aoi21_needs_room_for_y_p0_and_vdd_in_its_pmos():
    plan = row.plan()
    band = rule("M1.b") + rule("M1.a")
    # pB holds the p0 contact over a low pin and the Y band, and pA the VDD contact over the p0 band too
    p0 = plan.channel + row.via_room()[1] + band + rule("M1.b") + rule("M1.c1") + rule("Cnt.a") + rule("Cnt.c")
    least = {"pB": p0 - plan.p_low, "pA": p0 + band - plan.p_low}
    unit = 1.55 * 0.36

    def template(widths):
        roles = {role: (width / 1000 / unit, 0.13) for role, width in widths.items()}
        return Template(s=1.55, kn2=1.45, kp2=1.75, wn_um=0.36,
                        groups=_groups(nA=(1.45, 0.145), nB=(1.0, 0.145), **roles))

    assert {role: nm(width.total) for role, width in sizing.widths("aoi21_1", template(least)).items()
            if role in least} == least
    _draw("aoi21_1", template(least))
    for role, net in (("pB", "p0"), ("pA", "VDD")):
        with pytest.raises(RowError, match=f"no contact fits the {net} "):
            _draw("aoi21_1", template(dict(least, **{role: least[role] - nm(kit.GRID)})))


def test_buffer_input_nmos_leaves_room_for_a_n_over_its_vss_contact():
    _draw("buf_2", Template(s=1.55, kn2=1.75, kp2=1.95, wn_um=0.335))
    with pytest.raises(RowError, match="no contact fits the VSS"):
        _draw("buf_2", Template(s=1.55, kn2=1.75, kp2=1.95, wn_um=0.33))


@pytest.mark.parametrize("lone, pair, width", [(0.145, 0.155, 2.4), (0.13, 0.13, 2.4), (0.145, 0.2, 2.88)],
                         ids=["least_width", "short_columns_slide", "long_pair_grows"])
def test_aoi21_slides_and_grows_until_its_wiring_fits(lone, pair, width):
    groups = _groups(nA=(1.45, pair), nB=(1.0, lone), pA=(1.75, 0.13), pB=(1.75, 0.13))
    template = Template(s=1.55, kn2=1.45, kp2=1.75, wn_um=0.36, groups=groups)
    assert _draw("aoi21_1", template) == nm(width)


# CUT COLUMNS WITH CHOSEN PADS
def _pair(pads=None, n_terms=("D", "m1", "mf"), p_terms=("D", "m1", "mf")):
    n = [columns.Gate("cn", 360, 145), columns.Gate("cp", 325, 145)]
    p = [columns.Gate("cp", 560, 130), columns.Gate("cn", 300, 130)]
    return columns.place(list(n_terms), n, list(p_terms), p, pads=pads)


def _gap_between(box, other):
    return max(other.left - box.right, box.left - other.right, other.bottom - box.top, box.bottom - other.top)


def test_pads_go_where_told_and_keep_the_rules():
    placement = _pair({0: {"n": None, "p": "right"}})
    layout, top = _drawn(placement)
    poly = _region(layout, top, "GatPoly")
    activ = _region(layout, top, "Activ")
    assert poly.space_check(rule("Gat.b")).is_empty()
    first, second = placement.cuts[0], placement.cuts[1]
    assert first["n"].contact is None and first["n"].side is None
    assert first["p"].contact.left > placement.gates[0] + 145
    assert second["n"].contact.left > placement.gates[1] and second["p"].contact.right < placement.gates[1]
    for half in (first["p"], second["n"], second["p"]):
        assert (db.Region(half.contact).sized(rule("Cnt.e") - 1) & activ).is_empty()
        assert not (db.Region(half.contact) - db.Region(half.poly).sized(-rule("Cnt.d"))).count()


def test_a_half_without_a_pad_ends_at_its_end_cap():
    placement = _pair({0: {"n": None, "p": None}})
    plan = row.plan()
    assert placement.cuts[0]["n"].poly.bbox().top == plan.n_high + rule("Gat.c")
    assert placement.cuts[0]["p"].poly.bbox().bottom == plan.p_low - rule("Gat.c")


@pytest.mark.parametrize("pads, message", [
    ({0: {"n": "left", "p": "left"}}, "cannot both"),
    ({0: {"n": "up"}}, "left, right or nowhere"),
    ({0: {"q": "left"}}, "left, right or nowhere"),
])
def test_impossible_pads_are_refused(pads, message):
    with pytest.raises(RowError, match=message):
        _pair(pads)


def test_pads_on_a_column_that_is_not_cut_are_refused():
    n = columns.devices(["VSS", "Y", "VSS"], ["A", "B"], [sizing.Width("n", 1, 0.36, 0.145)] * 2)
    p = columns.devices(["VDD", "Y", "VDD"], ["A", "B"], [sizing.Width("p", 1, 0.56)] * 2)
    with pytest.raises(RowError, match="not cut"):
        columns.place(*n, *p, pads={1: {"n": "left"}})


def _pad_metal(half):
    x = half.contact.center().x
    return db.Box(x - columns.pad_metal(), half.contact.bottom, x + columns.pad_metal(), half.contact.top)


def test_a_contact_beside_one_pad_leans_away_at_the_least_pitch():
    # the pad of column 1 sits in slot 1, so the m1 contacts hug column 0
    placement = _pair({0: {"n": None, "p": None}, 1: {"n": "right", "p": "left"}})
    pad = _pad_metal(placement.cuts[1]["p"])
    for kind in "np":
        contacts = placement.contacts(kind, 1)
        assert contacts.x == placement.gates[0] + 145 + rule("Cnt.f") + rule("Cnt.a") // 2
        assert pad.left - contacts.metal.right == rule("M1.b")


def test_a_contact_between_two_pads_sits_in_the_middle():
    placement = _pair({0: {"n": None, "p": "right"}, 1: {"n": "right", "p": "left"}})
    left, right = _pad_metal(placement.cuts[0]["p"]), _pad_metal(placement.cuts[1]["p"])
    contacts = placement.contacts("n", 1)
    assert contacts.metal.left - left.right >= rule("M1.b")
    assert right.left - contacts.metal.right >= rule("M1.b")
    assert abs((contacts.metal.left - left.right) - (right.left - contacts.metal.right)) <= nm(kit.GRID)
    assert min(contacts.metal.left - left.right, right.left - contacts.metal.right) == rule("M1.b")


def test_a_break_beside_a_pad_keeps_its_contacts_in_line_with_the_other_row():
    n_terms = ("D", columns.Break("VSS", "m1"), "mf")
    placement = _pair({0: {"n": None, "p": None}, 1: {"n": "right", "p": "left"}}, n_terms=n_terms)
    pad = _pad_metal(placement.cuts[1]["p"])
    far, plain = placement.contacts("n", (1, "right")), placement.contacts("p", 1)
    assert far.x == plain.x
    assert pad.left - far.metal.right == rule("M1.b")
    near = placement.contacts("n", (1, "left"))
    layout, top = _drawn(placement)
    activ = _region(layout, top, "Activ") & db.Region(db.Box(near.x, row.plan().n_low, far.x, row.plan().n_high))
    assert activ.count() == 2
    assert activ.space_check(rule("Act.b")).is_empty()


def test_a_break_between_two_pads_is_refused():
    with pytest.raises(RowError, match="no room for its contacts"):
        _pair({0: {"n": None, "p": "right"}, 1: {"n": "right", "p": "left"}},
              n_terms=("D", columns.Break("VSS", "m1"), "mf"))


# POLY BANDS, METAL2 AND VIAS
def test_band_a_takes_nmos_up_to_its_limit():
    plan = row.plan()
    least = plan.tap + rule("Gat.d") + rule("Gat.a")
    widest = plan.n_high - rule("Gat.c") - rule("Gat.b") - least
    cells._band_a(widest)
    with pytest.raises(RowError, match="band A"):
        cells._band_a(widest + nm(kit.GRID))


def test_band_b_takes_pmos_up_to_its_limit():
    plan = row.plan()
    widest = plan.height - plan.tap - rule("Gat.d") - rule("Gat.a") - rule("Gat.b") - rule("Gat.c") - plan.p_low
    cells._band_b(widest)
    with pytest.raises(RowError, match="band B"):
        cells._band_b(widest + nm(kit.GRID))


def _drawing():
    placement = _pair()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trial")
    return layout, top, cells.Drawing(layout, top, placement)


def test_metal2_keeps_its_width_and_space():
    _, _, drawing = _drawing()
    wide, space = rule("Mn.a"), rule("Mn.b")
    with pytest.raises(RowError, match="narrower"):
        drawing.wire2("a", db.Box(0, 0, 2000, wide - nm(kit.GRID)))
    drawing.wire2("a", db.Box(0, 0, 2000, wide))
    drawing.wire2("b", db.Box(0, wide + space, 2000, 2 * wide + space))
    with pytest.raises(cells.Crowded, match="Metal2 of c .* too close to b"):
        drawing.wire2("c", db.Box(0, 2 * wide + 2 * space - nm(kit.GRID), 2000, 3 * wide + 2 * space))


def test_metal2_under_its_least_area_is_refused():
    _, _, drawing = _drawing()
    drawing.wire2("a", db.Box(0, 0, rule("Mn.a"), rule("Mn.a")))
    with pytest.raises(RowError, match="least area"):
        drawing.finish(())


def test_via_meets_its_enclosures():
    layout, top, drawing = _drawing()
    metal = drawing.via("a", 5000, 1000)
    drawing.wire2("a", db.Box(4900, 1000, 5100, 2000))
    drawing.finish(())
    (via,) = drawing.vias
    assert via.width() == via.height() == rule("V1.a")
    assert metal.left == via.left - rule("V1.c1") and metal.bottom == via.bottom - rule("V1.c")
    upper = _region(layout, top, "Metal2")
    assert (db.Region(via.enlarged(rule("Mn.c"), rule("V1.c1"))) - upper).is_empty()
    assert _region(layout, top, "Via1").count() == 1


def test_poly_too_close_to_another_net_is_refused():
    _, _, drawing = _drawing()
    column = drawing.placement.poly_nets()[0][1].bbox()
    right = column.left - rule("Gat.b")
    drawing.poly_wire("x", db.Box(right - rule("Gat.a"), column.bottom, right, column.bottom + rule("Gat.a")))
    right += nm(kit.GRID)
    with pytest.raises(cells.Crowded, match="poly of y .* too close to cn"):
        drawing.poly_wire("y", db.Box(right - rule("Gat.a"), column.bottom + 2 * rule("Gat.a") + rule("Gat.b"),
                                      right, column.bottom + 3 * rule("Gat.a") + rule("Gat.b")))


# REGISTER
def test_feedback_width_is_the_least_that_holds_a_contact():
    plan = row.plan()
    least = {"n": plan.n_high - plan.n_contact_top + rule("Cnt.a") + rule("Cnt.c"),
             "p": plan.p_contact_bottom + rule("Cnt.a") + rule("Cnt.c") - plan.p_low}
    assert {kind: nm(width) for kind, width in sizing.FEEDBACK_WIDTH.items()} == least
    for kind, terms in (("n", ["VSS", "Y"]), ("p", ["VDD", "Y"])):
        narrow = columns.devices(terms, ["A"], [sizing.Width(kind, 1, least[kind] / 1000 - kit.GRID, 0.145)])
        other = columns.devices(["VDD" if kind == "n" else "VSS", "Y"], ["A"],
                                [sizing.Width("p" if kind == "n" else "n", 1, 0.56, 0.145)])
        rows = (narrow, other) if kind == "n" else (other, narrow)
        with pytest.raises(RowError, match="no contact fits|no room for a contact"):
            columns.place(*rows[0], *rows[1])


def test_register_is_no_wider_than_the_kits(built):
    kit_layout = _read(kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds")
    kit_cell = kit_layout.cell("sg13g2_dfrbp_1")
    kit_width = kit_cell.bbox_per_layer(kit_layout.layer(*kit.layer("prBoundary.boundary"))).width()
    top = built["dfrbp_1"].top_cell()
    ours = top.bbox_per_layer(built["dfrbp_1"].layer(*kit.layer("prBoundary.boundary"))).width()
    assert ours <= kit_width


def test_register_metal2_stays_inside_and_off_the_rails(built):
    layout = built["dfrbp_1"]
    top = layout.top_cell()
    plan = row.plan()
    upper = _region(layout, top, "Metal2")
    assert not upper.is_empty()
    inside = db.Box(rule("Mn.b") // 2, plan.rail + rule("Mn.b"), 10**6, plan.height - plan.rail - rule("Mn.b"))
    assert (upper - db.Region(inside)).is_empty()


def _escapes(pin, upper, width, height, x, y):
    """Directions in which a Via1 at x, y on pin leads a vertical Metal2 wire out of the cell."""
    across, along = row.via_room()
    if not any((db.Region(box) - pin).is_empty() for box in (db.Box(x - across, y - along, x + across, y + along),
                                                             db.Box(x - along, y - across, x + along, y + across))):
        return set()
    half = rule("Mn.a") // 2
    found = set()
    for direction, box in (("down", db.Box(x - half, -height, x + half, y + half)),
                           ("up", db.Box(x - half, y - half, x + half, 2 * height))):
        if (db.Region(box).sized(rule("Mn.b") - 1) & upper).is_empty():
            found.add(direction)
    return found


def _ways_out(layout) -> dict[str, set]:
    width, _, shapes = _pins(layout)
    upper = _region(layout, layout.top_cell(), "Metal2")
    height = nm(kit.ROW_HEIGHT)
    return {port: set().union(*(_escapes(pin, upper, width, height, x, y) for x, y in _crossings(width, height)))
            for port, pin in shapes.items()}


@pytest.mark.parametrize("short", DRAWN)
def test_every_pin_has_a_metal2_way_out(built, short):
    ways = _ways_out(built[short])
    assert set(ways) == set(cells.CELLS[short].ports) - {"VDD", "VSS"}
    assert all(ways.values()), ways


def test_register_pins_leave_as_the_note_says(built):
    ways = _ways_out(built["dfrbp_1"])
    expected = {"D": {"down"}, "CLK": {"down"}, "RESET_B": {"up"}, "Q": {"up", "down"}, "Q_N": {"up", "down"}}
    assert all(expected[port] <= ways[port] for port in expected), ways


def test_a_pin_boxed_in_by_metal2_has_no_way_out():
    pin = db.Region(db.Box(1000, 1500, 1300, 1900))
    upper = db.Region(db.Box(0, 1000, 3000, 1200)) + db.Region(db.Box(0, 2300, 3000, 2500))
    assert _escapes(pin, upper, 3000, 3780, 1150, 1680) == set()
    assert _escapes(pin, upper - db.Region(db.Box(0, 2300, 3000, 2500)), 3000, 3780, 1150, 1680) == {"up"}


# DIFFUSION BREAKS
def _broken(n_terms=("VSS", columns.Break("Y", "Z"), "VSS")):
    n = [columns.Gate("A", 360, 145), columns.Gate("B", 360, 145)]
    p = [columns.Gate("A", 560, 130), columns.Gate("B", 560, 130)]
    return columns.place(list(n_terms), n, ["VDD", "Y", "VDD"], p)


def test_a_diffusion_break_leaves_act_b_between_two_contacted_ends():
    placement = _broken()
    layout, top = _drawn(placement)
    plan = row.plan()
    activ = _region(layout, top, "Activ") & db.Region(db.Box(0, plan.n_low, placement.width, plan.n_high))
    assert activ.count() == 2
    left, right = sorted((polygon.bbox() for polygon in activ.each()), key=lambda box: box.left)
    assert right.left - left.right == rule("Act.b")
    near, far = placement.contacts("n", (1, "left")), placement.contacts("n", (1, "right"))
    assert (near.net, far.net) == ("Y", "Z")
    assert near.x - placement.gates[0] - 145 == rule("Cnt.f") + rule("Cnt.a") // 2
    assert placement.gates[1] - far.x == rule("Cnt.f") + rule("Cnt.a") // 2


@pytest.mark.parametrize("n_terms", [(columns.Break("VSS", "Y"), "Y", "VSS"), ("VSS", "Y", columns.Break("Y", "VSS"))],
                         ids=["first", "last"])
def test_a_break_at_either_end_of_a_row_is_refused(n_terms):
    with pytest.raises(RowError, match="must end in a contacted net"):
        _broken(n_terms)
