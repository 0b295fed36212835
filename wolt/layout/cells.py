import klayout.db as db

from .. import kit, sizing
from ..library import CELLS, PREFIX
from ..template import Template, check_length, factor, length, load
from . import columns, row
from .columns import SHARED, Contacts, Placement
from .row import RowError, layer, rule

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
    """Metal1 and gate pads of one cell, kept per net so that a wire too close to another net is refused."""

    def __init__(self, layout: db.Layout, cell: db.Cell, placement: Placement):
        self.layout, self.cell, self.placement = layout, cell, placement
        self.metal: dict[str, db.Region] = {}
        self.poly: dict[str, db.Region] = {}
        self.labels: dict[str, tuple[int, int]] = {}
        for net, shape in placement.poly_nets():
            self.poly.setdefault(net, db.Region()).insert(shape)

    def _clear(self, table: dict[str, db.Region], net: str, box: db.Box, space: int) -> bool:
        grown = db.Region(box).sized(space - 1)
        return all((grown & region).is_empty() for other, region in table.items() if other != net)

    def wire(self, net: str, box: db.Box) -> None:
        if not self._clear(self.metal, net, box, rule("M1.b")):
            raise Crowded(f"Metal1 of {net} at {box} comes too close to another net")
        self.metal.setdefault(net, db.Region()).insert(box)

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
        if shape != "landing":
            self.labels[net] = (x, row.plan().channel)
        return metal

    def finish(self, ports: tuple[str, ...]) -> None:
        metal = layer(self.layout, "Metal1")
        for net, region in self.metal.items():
            region.merge()
            self.cell.shapes(metal).insert(region)
            if net in ports:
                self.cell.shapes(layer(self.layout, "Metal1.pin")).insert(region)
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
    for role in size:
        kind, in_stack = role[0], role in stacked
        name = f"l{kind}2_um" if in_stack else f"l{kind}_um"
        check_length(name, length(template, kind, short, in_stack), PREFIX + short)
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
    p = columns.devices(["Y", "p0", "VDD", "p0"], nets, [size["p"]] * 3)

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


RECIPES = {"inv_1": inv_1, "nand2_1": nand2_1, "nor2_1": nor2_1, "aoi21_1": aoi21_1, "buf_2": buf_2,
           "tiehi": tiehi, "tielo": tielo}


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
        self.stacks = [name for name in ("kn2", "kp2") if short in sizing.STACKS[name]]
        self.lengths = stack_lengths(short)
        self.param("s", self.TypeDouble, "PMOS/NMOS ratio", default=defaults.s)
        for name in self.stacks:
            self.param(name, self.TypeDouble, f"{name} stack factor", default=factor(defaults, name, short))
        self.param("wn_um", self.TypeDouble, "unit NMOS width (um)", default=defaults.wn_um)
        self.param("ln_um", self.TypeDouble, "NMOS length outside a stack (um)", default=defaults.ln_um)
        for name, kind in self.lengths.items():
            self.param(name, self.TypeDouble, f"{kind.upper()}MOS 2-stack length (um)",
                       default=length(defaults, kind, short, True))

    def display_text_impl(self):
        return f"{PREFIX}{self.short}(s={self.s:g}, wn={self.wn_um:g}, ln={self.ln_um:g})"

    def produce_impl(self):
        stacks = {name: getattr(self, name) if name in self.stacks else {} for name in ("kn2", "kp2")}
        lengths = {name: getattr(self, name) if name in self.lengths else {} for name in ("ln2_um", "lp2_um")}
        template = Template(s=self.s, wn_um=self.wn_um, ln_um=self.ln_um, **stacks, **lengths)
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
