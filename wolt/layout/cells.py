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


class Drawing:
    """Metal1 and gate pads of one cell, kept per net so that a wire too close to another net is refused."""

    def __init__(self, layout: db.Layout, cell: db.Cell, placement: Placement, gates: dict[int, str]):
        self.layout, self.cell, self.placement = layout, cell, placement
        self.metal: dict[str, db.Region] = {}
        self.poly: dict[str, db.Region] = {}
        self.labels: dict[str, tuple[int, int]] = {}
        for column, net in gates.items():
            self.poly.setdefault(net, db.Region()).insert(placement.poly[column])

    def _clear(self, table: dict[str, db.Region], net: str, box: db.Box, space: int) -> bool:
        grown = db.Region(box).sized(space - 1)
        return all((grown & region).is_empty() for other, region in table.items() if other != net)

    def wire(self, net: str, box: db.Box) -> None:
        if not self._clear(self.metal, net, box, rule("M1.b")):
            raise RowError(f"Metal1 of {net} at {box} comes too close to another net")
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

    def trunk(self, net: str, x: int) -> None:
        """A vertical wire on track x through the channel, with every contact column of net jogged onto it."""
        plan = row.plan()
        half = row.via_room()[1]
        band = {"n": (plan.pin_low - rule("M1.b") - rule("M1.a"), plan.pin_low - rule("M1.b")),
                "p": (plan.pin_high + rule("M1.b"), plan.pin_high + rule("M1.b") + rule("M1.a"))}
        left, right = x - half, x + half
        low, high = plan.channel, plan.channel
        jogs = []
        for kind, contacts in self.columns(net):
            metal = contacts.metal
            if metal.right > x - half and metal.left < x + half:
                left, right = min(left, metal.left), max(right, metal.right)
                low, high = min(low, metal.bottom), max(high, metal.top)
                continue
            bottom, top = band[kind]
            jogs.append(db.Box(min(metal.left, x), bottom, max(metal.right, x), top))
            if kind == "n":
                jogs.append(db.Box(metal.left, metal.bottom, metal.right, max(metal.top, top)))
                low = min(low, bottom)
            else:
                jogs.append(db.Box(metal.left, min(metal.bottom, bottom), metal.right, metal.top))
                high = max(high, top)
        self.wire(net, db.Box(left, low, right, high))
        for box in jogs:
            self.wire(net, box)
        self.labels[net] = (x, plan.channel)

    def pad(self, net: str, gates: list[int]) -> None:
        """Contact the gate columns of net in the channel, on the nearest free track."""
        polys = [self.placement.poly[column].bbox() for column in gates]
        centre = (polys[0].left + polys[-1].right) // 2
        for x in sorted(range(TRACK, self.placement.width, TRACK), key=lambda x: abs(x - centre)):
            poly, contact, metal = self.placement.pad(gates, x)
            if self._clear(self.poly, net, poly, rule("Gat.b")) and self._clear(self.metal, net, metal, rule("M1.b")):
                break
        else:
            raise RowError(f"no free track for the {net} gate contact")
        self.cell.shapes(layer(self.layout, "GatPoly")).insert(poly)
        self.cell.shapes(layer(self.layout, "Cont")).insert(contact)
        self.poly.setdefault(net, db.Region()).insert(poly)
        self.wire(net, metal)
        self.labels[net] = (x, row.plan().channel)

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


def _finish(layout, cell, placement: Placement, output: str, anchor: tuple[str, int], inputs: tuple[str, ...],
            ports: tuple[str, ...]) -> None:
    row.draw(layout, cell, placement.width)
    placement.draw(layout, cell)
    nets = _gate_nets(placement)
    drawing = Drawing(layout, cell, placement, nets)
    drawing.straps()
    x = placement.contacts(*anchor).x
    drawing.trunk(output, round(x / TRACK) * TRACK)
    for net in inputs:
        drawing.pad(net, _columns_of(nets, net))
    drawing.finish(tuple(port for port in ports if port not in RAILS.values()))


RECIPES = {"inv_1": inv_1, "nand2_1": nand2_1}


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
