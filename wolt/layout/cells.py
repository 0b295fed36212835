import klayout.db as db

from .. import kit, sizing
from ..library import CELLS, PREFIX
from ..template import GROUP_CELLS, GROUP_ROLES, Template, check_length, factor, group, length, load
from . import columns, row
from .columns import SHARED, Contacts, Placement
from .row import RowError, area, layer, rule

NAME = "WOLT"
RAILS = {"n": "VSS", "p": "VDD"}
TRACK = row.nm(kit.TRACK_X)
GROWTH = 2  # sites a cell may grow by when its wiring does not fit the least width


def _band(kind: str) -> tuple[int, int]:
    """Bottom and top of the horizontal Metal1 band just clear of the channel pins."""
    plan = row.plan()
    if kind == "n":
        top = plan.pin_low - rule("M1.b")
        return top - rule("M1.a"), top
    return _over(plan.pin_high)


def _over(top: int) -> tuple[int, int]:
    """The lowest horizontal Metal1 band over a wire that ends at top."""
    bottom = top + rule("M1.b")
    return bottom, bottom + rule("M1.a")


def _above(top: int) -> int:
    """Lowest contact edge whose Metal1 clears a wire that ends at top."""
    return top + rule("M1.b") + rule("M1.c1")


def _below(bottom: int) -> int:
    """Highest contact edge whose Metal1 clears a wire that starts at bottom."""
    return bottom - rule("M1.b") - rule("M1.c1")


class Crowded(RowError):
    """Wiring that does not fit where the columns stand, but may fit at another offset or width."""


class Drawing:
    """Metal1, Metal2 and gate poly of one cell, kept per net so that a wire too close to another net is refused."""

    def __init__(self, layout: db.Layout, cell: db.Cell, placement: Placement):
        self.layout, self.cell, self.placement = layout, cell, placement
        self.metal: dict[str, db.Region] = {}
        self.metal2: dict[str, db.Region] = {}
        self.poly: dict[str, db.Region] = {}
        self.vias: list[db.Box] = []
        self.labels: dict[str, tuple[int, int]] = {}
        for net, shape in placement.poly_nets():
            self.poly.setdefault(net, db.Region()).insert(shape)

    def _clear(self, table: dict[str, db.Region], net: str, box: db.Box, space: int) -> bool:
        return self._near(table, net, box, space) is None

    def _near(self, table: dict[str, db.Region], net: str, box: db.Box, space: int) -> str | None:
        grown = db.Region(box).sized(space - 1)
        return next((other for other, region in table.items() if other != net and not (grown & region).is_empty()),
                    None)

    def wire(self, net: str, box: db.Box) -> None:
        other = self._near(self.metal, net, box, rule("M1.b"))
        if other is not None:
            raise Crowded(f"Metal1 of {net} at {box} comes too close to {other}")
        self.metal.setdefault(net, db.Region()).insert(box)

    def wire2(self, net: str, box: db.Box) -> None:
        if min(box.width(), box.height()) < rule("Mn.a"):
            raise RowError(f"Metal2 of {net} at {box} is narrower than Mn.a")
        other = self._near(self.metal2, net, box, rule("Mn.b"))
        if other is not None:
            raise Crowded(f"Metal2 of {net} at {box} comes too close to {other}")
        self.metal2.setdefault(net, db.Region()).insert(box)

    def poly_wire(self, net: str, box: db.Box) -> None:
        """Gate poly of net outside the gate columns, such as a run beyond the diffusions."""
        other = self._near(self.poly, net, box, rule("Gat.b"))
        if other is not None:
            raise Crowded(f"poly of {net} at {box} comes too close to {other}")
        self.cell.shapes(layer(self.layout, "GatPoly")).insert(box)
        self.poly.setdefault(net, db.Region()).insert(box)

    def poly_contact(self, net: str, x: int, y: int) -> db.Box:
        """A poly pad with a contact centred at x, y; returns the contact."""
        half, reach = rule("Cnt.a") // 2, rule("Cnt.a") // 2 + rule("Cnt.d")
        self.poly_wire(net, db.Box(x - reach, y - reach, x + reach, y + reach))
        contact = db.Box(x - half, y - half, x + half, y + half)
        self.cell.shapes(layer(self.layout, "Cont")).insert(contact)
        return contact

    def via(self, net: str, x: int, y: int, vertical: bool = True) -> db.Box:
        """A Via1 at x, y with its Metal1 and a Metal2 landing whose endcaps run along a vertical
        or horizontal wire; returns the Metal1, endcaps across the other way."""
        half = rule("V1.a") // 2
        side, cap = rule("Mn.c"), rule("V1.c1")
        across, along = (side, cap) if vertical else (cap, side)
        across = max(across, (rule("Mn.a") - rule("V1.a") + 1) // 2)
        self.wire2(net, db.Box(x - half - across, y - half - along, x + half + across, y + half + along))
        metal = db.Box(x - half - rule("V1.c1"), y - half - rule("V1.c"),
                       x + half + rule("V1.c1"), y + half + rule("V1.c"))
        self.wire(net, metal)
        self.vias.append(db.Box(x - half, y - half, x + half, y + half))
        return metal

    def columns(self, net: str) -> list[tuple[str, Contacts]]:
        return [(kind, contacts) for kind, diffusion in self.placement.rows.items()
                for contacts in diffusion.contacts.values() if contacts.net == net]

    def straps(self) -> None:
        height = row.plan().height
        for kind, net in RAILS.items():
            for _, contacts in self.columns(net):
                metal = contacts.metal
                if kind == "n":
                    self.wire(net, db.Box(metal.left, 0, metal.right, metal.top))
                else:
                    self.wire(net, db.Box(metal.left, metal.bottom, metal.right, height))

    def trunk(self, net: str, x: int, bands: dict[str, tuple[int, int]] | None = None) -> None:
        """A vertical wire on track x through the channel, joined to every contact column of net.

        A contact column that touches the track joins it where it stands, and any other jogs onto
        it in the band beside the channel pins, or in the band that bands gives for its row.
        """
        plan = row.plan()
        half = row.via_room()[1]
        low, high = plan.channel, plan.channel
        wires = []
        for kind, contacts in self.columns(net):
            metal = contacts.metal
            wires.append(metal)
            if metal.right > x - half and metal.left < x + half:
                low, high = min(low, metal.bottom), max(high, metal.top)
                continue
            bottom, top = (bands or {}).get(kind) or _band(kind)
            wires.append(db.Box(min(metal.left, x), bottom, max(metal.right, x), top))
            if kind == "n":
                wires.append(db.Box(metal.left, metal.bottom, metal.right, max(metal.top, top)))
                low = min(low, bottom)
            else:
                wires.append(db.Box(metal.left, min(metal.bottom, bottom), metal.right, metal.top))
                high = max(high, top)
        self.wire(net, db.Box(x - half, low, x + half, high))
        for box in wires:
            self.wire(net, box)
        self.labels[net] = (x, plan.channel)

    def pad(self, net: str, gates: list[int], x: int | None = None, shape: str = "pin") -> db.Box:
        """Contact the gate columns of net in the channel at x, or on the nearest free track; returns the Metal1.

        shape is that of Placement.pad.
        """
        if x is None:
            polys = [self.placement.poly[column].bbox() for column in gates]
            centre = (polys[0].left + polys[-1].right) // 2
            for track in sorted(range(TRACK, self.placement.width, TRACK), key=lambda track: abs(track - centre)):
                poly, contact, metal = self.placement.pad(gates, track, shape)
                clear = self._clear(self.poly, net, poly, rule("Gat.b"))
                if clear and self._clear(self.metal, net, metal, rule("M1.b")):
                    x = track
                    break
            else:
                raise Crowded(f"no free track for the {net} gate contact")
        poly, contact, metal = self.placement.pad(gates, x, shape)
        if not self._clear(self.poly, net, poly, rule("Gat.b")):
            raise Crowded(f"the {net} gate pad at x = {x / 1000:.3f} comes too close to other poly")
        self.cell.shapes(layer(self.layout, "GatPoly")).insert(poly)
        self.cell.shapes(layer(self.layout, "Cont")).insert(contact)
        self.poly.setdefault(net, db.Region()).insert(poly)
        self.wire(net, metal)
        if shape not in ("landing", "across"):
            self.labels[net] = (x, row.plan().channel)
        return metal

    def finish(self, ports: tuple[str, ...]) -> None:
        metal = layer(self.layout, "Metal1")
        for net, region in self.metal.items():
            region.merge()
            self.cell.shapes(metal).insert(region)
            if net in ports:
                self.cell.shapes(layer(self.layout, "Metal1.pin")).insert(region)
        for net, region in self.metal2.items():
            region.merge()
            if any(polygon.area() < area("Mn.d") for polygon in region.each()):
                raise RowError(f"Metal2 of {net} is under the least area Mn.d")
            self.cell.shapes(layer(self.layout, "Metal2")).insert(region)
        for box in self.vias:
            self.cell.shapes(layer(self.layout, "Via1")).insert(box)
        for net in ports:
            if net not in self.labels:
                raise RowError(f"port {net} has no pin")
            x, y = self.labels[net]
            self.cell.shapes(layer(self.layout, "Metal1.text")).insert(db.Text(net, db.Trans(x, y)))


def _pair(n: tuple[list, list], p: tuple[list, list]) -> tuple[tuple[list, list], tuple[list, list]]:
    """Pad the row with fewer gate columns with empty columns on the right."""
    (n_terms, n_gates), (p_terms, p_gates) = n, p
    extra = len(p_gates) - len(n_gates)
    n_gates, n_terms = n_gates + [None] * max(0, extra), n_terms + [None] * max(0, extra)
    p_gates, p_terms = p_gates + [None] * max(0, -extra), p_terms + [None] * max(0, -extra)
    return (n_terms, n_gates), (p_terms, p_gates)


def _gate_nets(placement: Placement) -> dict[int, str]:
    nets = {}
    for diffusion in placement.rows.values():
        for column, gate in enumerate(diffusion.gates):
            if gate is not None:
                nets[column] = gate.net
    return nets


def _columns_of(nets: dict[int, str], net: str) -> list[int]:
    return sorted(column for column, name in nets.items() if name == net)


def _output_slot(terms: list, net: str) -> int:
    return next(index for index, term in enumerate(terms) if term == net)


def _sizes(short: str, template: Template) -> dict[str, sizing.Width]:
    """Device sizes of a cell, with its lengths checked before sizing snaps them to the grid."""
    size = sizing.widths(short, template)
    stacked = sizing.STACKED.get(short, ())
    check_length("ln_um", template.ln_um, PREFIX + short)
    if short in GROUP_CELLS:
        for role in GROUP_ROLES:
            check_length(f"length of group {role}", group(template, short, role)["length_um"], PREFIX + short)
        return size
    for role in size:
        kind, in_stack = role[0], role in stacked
        name = f"l{kind}2_um" if in_stack else f"l{kind}_um"
        check_length(name, length(template, kind, sizing.source(short), in_stack), PREFIX + short)
    return size


def _start(layout: db.Layout, cell: db.Cell, placement: Placement) -> Drawing:
    row.draw(layout, cell, placement.width)
    placement.draw(layout, cell)
    drawing = Drawing(layout, cell, placement)
    drawing.straps()
    return drawing


def _finish(layout, cell, placement: Placement, output: str, anchor: tuple[str, int], inputs: tuple[str, ...],
            ports: tuple[str, ...]) -> None:
    drawing = _start(layout, cell, placement)
    x = placement.contacts(*anchor).x
    drawing.trunk(output, round(x / TRACK) * TRACK)
    nets = _gate_nets(placement)
    for net in inputs:
        drawing.pad(net, _columns_of(nets, net))
    drawing.finish(_signals(ports))


def _signals(ports: tuple[str, ...]) -> tuple[str, ...]:
    return tuple(port for port in ports if port not in RAILS.values())


def _grown(layout: db.Layout, cell: db.Cell, placer, wiring) -> None:
    """Draw wiring(layout, cell, placement) on the first placer(sites, offset) where it fits.

    The cell tries its least width first, at the placer's own offset and then at the others nearest
    to it, and grows by a site at a time. Each try runs in a scratch layout, because a try that
    fails leaves shapes behind.
    """
    failures = []
    for sites in range(GROWTH + 1):
        preferred = placer(sites, None)
        for offset in sorted(preferred.offsets, key=lambda offset: abs(offset - preferred.offset)):
            trial = db.Layout()
            trial.dbu = layout.dbu
            try:
                wiring(trial, trial.create_cell(cell.name), placer(sites, offset))
            except Crowded as error:
                failures.append(error)
                continue
            wiring(layout, cell, placer(sites, offset))
            return
    raise Crowded(f"{failures[0]} (tried every offset, up to {GROWTH} sites wider)")


# RECIPES
def inv_1(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("inv_1", template)
    n, p = _pair(columns.device("VSS", "A", "Y", size["n"]), columns.device("VDD", "A", "Y", size["p"]))
    output = _output_slot(p[0], "Y")
    placement = columns.place(*n, *p, on_track=(("p", output),))
    _finish(layout, cell, placement, "Y", ("p", output), ("A",), CELLS["inv_1"].ports)


def nand2_1(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("nand2_1", template)
    n = columns.stack(["VSS", SHARED, "Y"], ["B", "A"], size["n"])
    p = columns.stack(["VDD", "Y", "VDD"], ["B", "A"], size["p"])
    placement = columns.place(*n, *p, on_track=(("p", 1),))
    _finish(layout, cell, placement, "Y", ("p", 1), ("B", "A"), CELLS["nand2_1"].ports)


def nor2_1(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("nor2_1", template)
    n = columns.devices(["VSS", "Y", "VSS"], ["A", "B"], [size["n"]] * 2)
    p = columns.devices(["VDD", SHARED, "Y"], ["A", "B"], [size["p"]] * 2)
    placement = columns.place(*n, *p, on_track=(("n", 1),))
    _finish(layout, cell, placement, "Y", ("n", 1), ("A", "B"), CELLS["nor2_1"].ports)


def aoi21_1(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("aoi21_1", template)
    nets = ["B1", "A1", "A2"]  # gate columns, left to right
    n = columns.devices(["VSS", "Y", SHARED, "VSS"], nets, [size["nB"], size["nA"], size["nA"]])
    p = columns.devices(["Y", "p0", "VDD", "p0"], nets, [size["pB"], size["pA"], size["pA"]])

    def placer(sites: int, offset: int | None) -> Placement:
        return columns.place(*n, *p, on_track=(("gate", 1), ("gate", 2)), sites=sites, offset=offset)

    def wiring(layout: db.Layout, cell: db.Cell, placement: Placement) -> None:
        # Y jogs to its PMOS drain over the low pin of the first column and under the first p0
        # contact, and p0 runs under the VDD contact, which leaves the PMOS the least width.
        y_band = _over(row.plan().channel + row.via_room()[1])
        p0_band = _over(y_band[1])
        first, last = placement.limit("p", 1, low=_above(y_band[1])), placement.contacts("p", 3)
        placement.limit("p", 2, low=_above(p0_band[1]))

        drawing = _start(layout, cell, placement)
        drawing.trunk("Y", round(placement.contacts("n", 1).x / TRACK) * TRACK, {"p": y_band})
        drawing.wire("p0", first.metal)
        drawing.wire("p0", last.metal)
        drawing.wire("p0", db.Box(first.metal.left, p0_band[0], last.metal.right, p0_band[1]))
        for column, net in enumerate(nets):
            drawing.pad(net, [column], shape="low" if column == 0 else "pin")
        drawing.finish(_signals(CELLS["aoi21_1"].ports))

    _grown(layout, cell, placer, wiring)


def buf_2(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("buf_2", template)
    nets = ["A", "A_N"]
    n = columns.devices(["A_N", "VSS", "X"], nets, [size["n1"], size["n2"]])
    p = columns.devices(["A_N", "VDD", "X"], nets, [size["p1"], size["p2"]])

    # The input stage hangs from the far side of each row, so A_N passes between its supply
    # contacts and the channel, round the A pin.
    def placer(sites: int, offset: int | None) -> Placement:
        return columns.place(*n, *p, on_track=(("p", 2),), far=("n", "p"), sites=sites, offset=offset)

    def wiring(layout: db.Layout, cell: db.Cell, placement: Placement) -> None:
        n_band, p_band = _band("n"), _band("p")
        placement.limit("n", 1, high=_below(n_band[0]))
        placement.limit("p", 1, low=_above(p_band[1]))

        drawing = _start(layout, cell, placement)
        drawing.trunk("X", round(placement.contacts("p", 2).x / TRACK) * TRACK)

        # A_N from both drains to its gate contact just clear of the A column
        reach = rule("Cnt.a") // 2 + rule("Cnt.d")
        x = placement.poly[0].bbox().right + rule("Gat.b") + reach
        landing = drawing.pad("A_N", [1], x, shape="landing")
        drawing.wire("A_N", db.Box(landing.left, n_band[0], landing.right, p_band[1]))
        for kind, (bottom, top) in (("n", n_band), ("p", p_band)):
            metal = placement.contacts(kind, 0).metal
            drawing.wire("A_N", db.Box(metal.left, bottom, landing.right, top))
            drawing.wire("A_N", db.Box(metal.left, min(metal.bottom, bottom), metal.right, max(metal.top, top)))

        drawing.pad("A", [0])
        drawing.finish(_signals(CELLS["buf_2"].ports))

    _grown(layout, cell, placer, wiring)


def _tie(layout: db.Layout, cell: db.Cell, placement: Placement, output: str, ports: tuple[str, ...]) -> None:
    """Join the left NMOS contact to the PMOS half of a cut column and the right PMOS contact to its NMOS half."""
    halves = placement.cuts[0]
    left, right = placement.contacts("n", 0), placement.contacts("p", 1)
    if left.net != halves["p"].net or right.net != halves["n"].net:
        raise RowError("a tie cell joins its left NMOS contact to the PMOS gate and its right PMOS contact "
                       "to the NMOS gate")
    placement.limit("p", 0, low=_above(halves["p"].landing.top))
    placement.limit("n", 1, high=_below(halves["n"].landing.bottom))

    drawing = _start(layout, cell, placement)
    for contacts, landing in ((left, halves["p"].landing), (right, halves["n"].landing)):
        metal = contacts.metal
        drawing.wire(contacts.net, landing)
        drawing.wire(contacts.net, db.Box(metal.left, min(metal.bottom, landing.bottom),
                                          metal.right, max(metal.top, landing.top)))

    # output pin on the track over its contact column
    plan = row.plan()
    across, along = row.via_room()
    x = round((left if left.net == output else right).x / TRACK) * TRACK
    drawing.wire(output, db.Box(x - across, plan.channel - along, x + across, plan.channel + along))
    drawing.labels[output] = (x, plan.channel)
    drawing.finish(_signals(ports))


def tiehi(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("tiehi", template)
    # one gate column cut between the rows: MN0's gate is L_HI, MP0's gate the held node
    n = columns.devices(["hold", "VSS"], ["L_HI"], [size["n"]])
    p = columns.devices(["VDD", "L_HI"], ["hold"], [size["p"]])
    placement = columns.place(*n, *p, on_track=(("p", 1),))
    _tie(layout, cell, placement, "L_HI", CELLS["tiehi"].ports)


def tielo(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    size = _sizes("tielo", template)
    n = columns.devices(["L_LO", "VSS"], ["hold"], [size["n"]])
    p = columns.devices(["VDD", "hold"], ["L_LO"], [size["p"]])
    placement = columns.place(*n, *p, on_track=(("n", 0),))
    _tie(layout, cell, placement, "L_LO", CELLS["tielo"].ports)


# FLIP-FLOP
# Gate poly runs beyond the diffusions in two bands: band A between the substrate tap and the
# NMOS, band B between the PMOS and the well tap. Poly passes under the rail straps there, so the
# clock phase cn, m1, RESET_B, s1 and s2 reach their gates without Metal1 crossings.
def _band_a(widest: int) -> tuple[int, int, int]:
    """Bottom and top of a poly run in band A, under NMOS no wider than widest nm, and the height of
    a gate contact there."""
    plan = row.plan()
    low = plan.tap + rule("Gat.d")
    if plan.n_high - widest - rule("Gat.c") - rule("Gat.b") < low + rule("Gat.a"):
        raise RowError(f"an NMOS {widest / 1000:.3f} um wide leaves no room for poly under it in band A")
    return low, low + rule("Gat.a"), plan.rail + rule("M1.b") + rule("Cnt.a") // 2


def _band_b(widest: int) -> tuple[int, int, int]:
    """The same for band B, above PMOS no wider than widest nm."""
    plan = row.plan()
    low = plan.p_low + widest + rule("Gat.c") + rule("Gat.b")
    top = plan.height - plan.rail - rule("M1.b") - rule("Cnt.a") // 2
    reach = rule("Cnt.a") // 2 + rule("Cnt.d")
    if max(low + rule("Gat.a"), top + reach) > plan.height - plan.tap - rule("Gat.d"):
        raise RowError(f"a PMOS {widest / 1000:.3f} um wide leaves no room for poly over it in band B")
    return low, low + rule("Gat.a"), top


def _pad_metal(contact: db.Box, kind: str) -> tuple[db.Box, int]:
    """Metal1 over a cut column's gate contact, grown into the channel to the least area, and the
    height of a Via1 on it."""
    half = columns.pad_metal()
    tall = row.snap_up(-(-area("M1.d") // (2 * half)))
    reach = rule("V1.a") // 2 + rule("V1.c")
    if kind == "n":
        box = db.Box(contact.center().x - half, contact.bottom, contact.center().x + half, contact.bottom + tall)
        return box, box.top - reach
    box = db.Box(contact.center().x - half, contact.top - tall, contact.center().x + half, contact.top)
    return box, box.bottom + reach


def dfrbp_1(layout: db.Layout, cell: db.Cell, template: Template) -> None:
    sizes = {role: (row.nm(width.finger), columns._length(width))
             for role, width in _sizes("dfrbp_1", template).items()}

    def g(net, role):
        return columns.Gate(net, *sizes[role])

    brk = columns.Break
    n_gates = [g("CLK", "n"), g("cn", "n"), g("cn", "n"), g("cp", "nF"), g("m2", "nF"), g("m1", "nA"),
               g("RESET_B", "nA"), g("cp", "nS"), g("cn", "nF"), g("s2", "nFA"), g("RESET_B", "nFA"), g("s1", "n"),
               g("s1", "n"), g("s2", "nQN")]
    p_gates = [g("CLK", "p"), g("cn", "p"), g("cp", "p"), g("cn", "pF"), g("m2", "pF"), g("m1", "p"),
               g("RESET_B", "p"), g("cn", "p"), g("cp", "pF"), g("s2", "pF"), g("RESET_B", "pF"), g("s1", "p"),
               g("s1", "pQ"), g("s2", "p")]
    n_terms = ["cn", "VSS", brk("cp", "D"), "m1", "mf", brk("VSS", "m2"), SHARED, brk("VSS", "m2"), "s1", "sf",
               SHARED, "VSS", brk("s2", "Q"), "VSS", "Q_N"]
    p_terms = ["cn", "VDD", brk("cp", "D"), "m1", "mf", brk("VDD", "m2"), "VDD", "m2", "s1", "sf", "VDD",
               brk("sf", "VDD"), brk("s2", "Q"), "VDD", "Q_N"]
    # the transmission gates' halves on cn reach band A or B, those on cp have pads for Metal2
    pads = {2: {"n": None, "p": "right"}, 3: {"n": "right", "p": "left"}, 7: {"n": "right", "p": "left"},
            8: {"n": None, "p": "right"}}

    def placer(sites: int, offset: int | None) -> Placement:
        return columns.place(n_terms, n_gates, p_terms, p_gates, on_track=(("n", 14),), sites=sites,
                             offset=offset, pads=pads)

    def wiring(layout: db.Layout, cell: db.Cell, placement: Placement) -> None:
        plan = row.plan()
        drawing = _start(layout, cell, placement)
        x_of = placement.gates
        n_len = [gate.length if gate else 0 for gate in n_gates]
        p_len = [gate.length if gate else 0 for gate in p_gates]
        a_low, a_high, a_y = _band_a(max(gate.width for gate in n_gates if gate))
        b_low, b_high, b_y = _band_b(max(gate.width for gate in p_gates if gate))
        reach = rule("Cnt.a") // 2 + rule("Cnt.d")
        half = rule("Cnt.a") // 2

        def contact(kind, key):
            return placement.contacts(kind, key)

        def bottom_of(column):
            return placement.rows["n"].extent(n_gates[column])[0] - rule("Gat.c")

        def top_of(column):
            return placement.rows["p"].extent(p_gates[column])[1] + rule("Gat.c")

        def down(net, column):
            drawing.poly_wire(net, db.Box(x_of[column], a_low, x_of[column] + n_len[column], bottom_of(column)))

        def up(net, column):
            drawing.poly_wire(net, db.Box(x_of[column], top_of(column), x_of[column] + p_len[column], b_high))

        def join(net, n_key, p_key):
            """Vertical Metal1 from an NMOS contact column to a PMOS one above it."""
            low, high = contact("n", n_key), contact("p", p_key)
            if abs(low.x - high.x) > half:
                raise RowError(f"the {net} contacts at x = {low.x / 1000:.3f} and {high.x / 1000:.3f} are not in line")
            drawing.wire(net, db.Box(min(low.x, high.x) - half, low.metal.bottom, max(low.x, high.x) + half,
                                     high.metal.top))

        def band_a_contact(net, x):
            """Gate contact on a band A run at x, its Metal1 grown to the least area; returns the Metal1."""
            drawing.poly_contact(net, x, a_y)
            drawing.poly_wire(net, db.Box(x - reach, a_low, x + reach, a_y))
            metal = db.Box(x - columns.pad_metal(), a_y - half, x + columns.pad_metal(),
                           a_y - half + row.snap_up(-(-area("M1.d") // (2 * columns.pad_metal()))))
            drawing.wire(net, metal)
            return metal

        def band_b_contact(net, x):
            drawing.poly_contact(net, x, b_y)
            drawing.poly_wire(net, db.Box(x - reach, b_low, x + reach, b_y + reach))
            metal = db.Box(x - half - rule("M1.c1"), b_y - half, x + half + rule("M1.c1"), b_y + half)
            drawing.wire(net, metal)
            return metal

        # supply-free verticals through the channel
        for net, n_key, p_key in (("cp", (2, "left"), (2, "left")), ("m1", 3, 3), ("mf", 4, 4),
                                  ("m2", (5, "right"), (5, "right")), ("m2", (7, "right"), 7), ("s1", 8, 8),
                                  ("sf", 9, 9), ("s2", (12, "left"), (12, "left"))):
            join(net, n_key, p_key)

        # cn: band A under the NMOS, from inv1's drain to inv2's gate and the NMOS halves of T1 and T4
        cn_metal = band_a_contact("cn", contact("n", 0).x)
        drawing.wire("cn", db.Box(contact("n", 0).x - half, cn_metal.top - half, contact("n", 0).x + half,
                                  contact("n", 0).metal.top))
        drawing.poly_wire("cn", db.Box(contact("n", 0).x - reach, a_low, x_of[8] + n_len[8], a_high))
        for column in (1, 2, 8):
            down("cn", column)
        # inv1's PMOS drain reaches inv2's gate through band B, which leaves the channel to the CLK pad
        driver = contact("p", 0)
        metal = band_b_contact("cn", driver.x)
        drawing.wire("cn", db.Box(driver.x - half, driver.metal.bottom, driver.x + half, metal.top))
        drawing.poly_wire("cn", db.Box(driver.x - reach, b_low, x_of[1] + p_len[1], b_high))
        up("cn", 1)
        # the PMOS halves of T2 and T3 come down in Metal2 from their pads
        for column in (3, 7):
            half_gate = placement.cuts[column]["p"]
            metal, via_y = _pad_metal(half_gate.contact, "p")
            drawing.wire("cn", metal)
            x = half_gate.contact.center().x
            drawing.via("cn", x, via_y)
            # the Via1 sits at the top of the contact's Metal1, so its Metal2 keeps off the VSS rail
            band = band_a_contact("cn", x)
            low_via = band.top - rule("V1.c") - rule("V1.a") // 2
            drawing.via("cn", x, low_via)
            drawing.wire2("cn", db.Box(x - rule("Mn.a") // 2, low_via, x + rule("Mn.a") // 2, via_y))

        # cp: one Metal2 run over the PMOS, fed at inv2's drain and taken down to the pads
        rb_via_y = (b_y - half - rule("M1.b")) // row.nm(kit.TRACK_Y) * row.nm(kit.TRACK_Y)
        cp_y = row.snap_down(rb_via_y - rule("V1.a") // 2 - rule("V1.c1") - rule("Mn.b") - rule("Mn.a") // 2)
        driver = contact("p", (2, "left"))
        drawing.via("cp", driver.x, cp_y)
        drawing.wire("cp", db.Box(driver.x - half, driver.metal.bottom, driver.x + half, cp_y))
        right = driver.x
        for column, kind in ((2, "p"), (3, "n"), (7, "n"), (8, "p")):
            half_gate = placement.cuts[column][kind]
            metal, via_y = _pad_metal(half_gate.contact, kind)
            drawing.wire("cp", metal)
            x = half_gate.contact.center().x
            drawing.via("cp", x, via_y)
            drawing.wire2("cp", db.Box(x - rule("Mn.a") // 2, via_y, x + rule("Mn.a") // 2, cp_y + rule("Mn.a") // 2))
            right = max(right, x)
        drawing.wire2("cp", db.Box(driver.x - rule("Mn.a") // 2, cp_y - rule("Mn.a") // 2,
                                   right + rule("Mn.a") // 2, cp_y + rule("Mn.a") // 2))

        # m1: band B from the TG pair's PMOS contact to the NAND2's gate
        m1 = contact("p", 3)
        metal = band_b_contact("m1", m1.x)
        drawing.wire("m1", db.Box(m1.x - half, m1.metal.top - half, m1.x + half, metal.top))
        drawing.poly_wire("m1", db.Box(m1.x - reach, b_low, x_of[5] + p_len[5], b_high))
        up("m1", 5)

        # m2: channel run from the feedback inverter's gate to T3
        landing = drawing.pad("m2", [4], x_of[4] + n_len[4] + rule("Gat.b") // 2 + reach - half, shape="across")
        drawing.wire("m2", db.Box(landing.left, landing.bottom, contact("p", 7).x + half, landing.top))

        # sf: channel run from the PMOS drain beyond RESET_B back to the TG
        sf = contact("p", (11, "left"))
        drawing.wire("sf", db.Box(contact("p", 9).x - half, plan.channel - rule("M1.a") // 2, sf.x + half,
                                  plan.channel + rule("M1.a") // 2))
        drawing.wire("sf", db.Box(sf.x - half, plan.channel - rule("M1.a") // 2, sf.x + half, sf.metal.top))

        # RESET_B: band B over the slave from one NAND2 to the other. Its pin takes the first track
        # with room, above the cp run, which keeps clear of a Via1 there.
        across, along = row.via_room()
        via_y = rb_via_y
        fits = [x for x in range(TRACK, placement.width, TRACK)
                if x_of[6] + p_len[6] + reach + rule("Gat.b") <= x <= x_of[10] - reach - rule("Gat.b")
                and drawing._clear(drawing.metal, "RESET_B", db.Box(x - across, via_y - along, x + across, b_y + half),
                                   rule("M1.b"))]
        if not fits:
            raise Crowded("no track for the RESET_B pin over the slave")
        rb_x = fits[0]
        drawing.poly_wire("RESET_B", db.Box(x_of[6], b_low, x_of[10] + p_len[10], b_high))
        up("RESET_B", 6)
        up("RESET_B", 10)
        pin = band_b_contact("RESET_B", rb_x)
        drawing.wire("RESET_B", db.Box(rb_x - across, via_y - along, rb_x + across, pin.top))
        drawing.labels["RESET_B"] = (rb_x, via_y)

        # s1: Metal2 under the channel from the slave's TGs to the inverter's pad, band B to the Q inverter
        s1 = contact("n", 8)
        s1_y = s1.metal.bottom + rule("V1.a") // 2 + rule("V1.c")
        drawing.via("s1", s1.x, s1_y, vertical=False)
        pad_x = contact("p", (11, "left")).x + half + rule("M1.b") + columns.pad_metal()
        pad_x = max(pad_x, x_of[10] + n_len[10] + rule("Gat.b") + reach)
        drawing.pad("s1", [11], pad_x, shape="across")
        metal = db.Box(pad_x - columns.pad_metal(), plan.pin_low, pad_x + columns.pad_metal(),
                       plan.pin_low + row.snap_up(-(-area("M1.d") // (2 * columns.pad_metal()))))
        drawing.wire("s1", metal)
        via_y = metal.bottom + rule("V1.a") // 2 + rule("V1.c")
        drawing.via("s1", pad_x, via_y)
        width = rule("Mn.a") // 2
        drawing.wire2("s1", db.Box(s1.x, s1_y - width, pad_x + width, s1_y + width))
        drawing.wire2("s1", db.Box(pad_x - width, s1_y - width, pad_x + width, via_y))
        drawing.poly_wire("s1", db.Box(x_of[11], b_low, x_of[12] + p_len[12], b_high))
        up("s1", 11)
        up("s1", 12)

        # s2: band A from the slave inverter's drain to the NAND2 and the Q_N inverter
        s2 = contact("n", (12, "left"))
        band_a_contact("s2", s2.x)
        drawing.wire("s2", db.Box(s2.x - half, a_y, s2.x + half, s2.metal.top))
        drawing.poly_wire("s2", db.Box(x_of[9], a_low, x_of[13] + n_len[13], a_high))
        down("s2", 9)
        down("s2", 13)

        # pins
        drawing.pad("CLK", [0])
        for net, key in (("D", (2, "right")), ("Q", (12, "right")), ("Q_N", 14)):
            drawing.trunk(net, round(contact("n", key).x / TRACK) * TRACK)
        drawing.finish(_signals(CELLS["dfrbp_1"].ports))

    _grown(layout, cell, placer, wiring)


RECIPES = {"inv_1": inv_1, "nand2_1": nand2_1, "nor2_1": nor2_1, "aoi21_1": aoi21_1, "buf_2": buf_2,
           "tiehi": tiehi, "tielo": tielo, "dfrbp_1": dfrbp_1}


# PCELLS
def stack_lengths(short: str) -> dict[str, str]:
    """Stack length parameters of a cell ('ln2_um', 'lp2_um') by the device kind they size."""
    kinds = sorted({role[0] for role in sizing.STACKED.get(short, ())})
    return {f"l{kind}2_um": kind for kind in kinds}


class CellDeclaration(db.PCellDeclarationHelper):
    def __init__(self, short: str):
        super().__init__()
        self.short = short
        defaults = load()
        self.stacks = sizing.stack_names(short)
        self.lengths = stack_lengths(short)
        self.param("s", self.TypeDouble, "PMOS/NMOS ratio", default=defaults.s)
        for name in self.stacks:
            self.param(name, self.TypeDouble, f"{name} stack factor",
                       default=factor(defaults, name, sizing.source(short)))
        self.param("wn_um", self.TypeDouble, "unit NMOS width (um)", default=defaults.wn_um)
        self.param("ln_um", self.TypeDouble, "NMOS length outside a stack (um)", default=defaults.ln_um)
        for name, kind in self.lengths.items():
            self.param(name, self.TypeDouble, f"{kind.upper()}MOS 2-stack length (um)",
                       default=length(defaults, kind, sizing.source(short), True))
        self.groups = GROUP_ROLES if short in GROUP_CELLS else ()
        for role in self.groups:
            # the writers pass every group's values, so a template without groups only leaves the defaults at zero
            entry = group(defaults, short, role) if short in defaults.groups else {"factor": 0.0, "length_um": 0.0}
            self.param(f"{role}_factor", self.TypeDouble, f"group {role} width factor", default=entry["factor"])
            self.param(f"{role}_length_um", self.TypeDouble, f"group {role} length (um)", default=entry["length_um"])

    def display_text_impl(self):
        return f"{PREFIX}{self.short}(s={self.s:g}, wn={self.wn_um:g}, ln={self.ln_um:g})"

    def produce_impl(self):
        stacks = {name: getattr(self, name) if name in self.stacks else {} for name in ("kn2", "kp2")}
        lengths = {name: getattr(self, name) if name in self.lengths else {} for name in ("ln2_um", "lp2_um")}
        groups = {self.short: {role: {"factor": getattr(self, f"{role}_factor"),
                                      "length_um": getattr(self, f"{role}_length_um")} for role in self.groups}}
        template = Template(s=self.s, wn_um=self.wn_um, ln_um=self.ln_um, **stacks, **lengths,
                            groups=groups if self.groups else {})
        RECIPES[self.short](self.layout, self.cell, template)


class WoltLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "WOLT standard cells for IHP SG13G2"
        for short in RECIPES:
            # KLayout keeps parameter accessors on the class, and the cells differ in their
            # stack factors, so each cell gets a class of its own.
            declaration = type(f"{short}_declaration", (CellDeclaration,), {})
            self.layout().register_pcell(PREFIX + short, declaration(short))
        self.register(NAME)


_library = None


def library() -> db.Library:
    global _library
    if _library is None:
        _library = WoltLibrary()
    return _library
