from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from ..sizing import Width
from .row import RowError, layer, nm, plan, rule, snap_down, snap_up, width_of

SHARED = None  # diffusion between two gates of a stack, with no contact


@dataclass(frozen=True)
class Gate:
    net: str
    width: int  # nm
    length: int  # nm


@dataclass(frozen=True)
class Break:
    """The diffusion ends on the left with one contacted net and starts again with another."""

    left: str
    right: str


def stack(terminals: list, gates: list[str], width: Width) -> tuple[list, list[Gate]]:
    """Devices in diffusion order, folded into width.fingers mirrored copies."""
    if len(terminals) != len(gates) + 1:
        raise ValueError("a stack has one terminal more than it has gates")
    finger, length = nm(width.finger), _length(width)
    forward_terms, forward_gates = list(terminals), list(gates)
    backward_terms, backward_gates = forward_terms[::-1], forward_gates[::-1]
    out_terms, out_gates = [forward_terms[0]], []
    for index in range(width.fingers):
        terms, nets = (forward_terms, forward_gates) if index % 2 == 0 else (backward_terms, backward_gates)
        out_terms += terms[1:]
        out_gates += [Gate(net, finger, length) for net in nets]
    return out_terms, out_gates


def device(source: str, gate: str, drain: str, width: Width) -> tuple[list, list[Gate]]:
    return stack([source, drain], [gate], width)


def _length(width: Width) -> int:
    """Gate length in nm, refused under the kit's minimum or off the grid."""
    kind = width.kind.upper()
    least = rule("Gat.a1" if width.kind == "n" else "Gat.a2")
    grid = nm(kit.GRID)
    exact = width.length * 1000
    if abs(exact - round(exact / grid) * grid) > 1e-3:
        raise RowError(f"{kind}MOS length {width.length:g} um is off the {grid} nm grid")
    if round(exact) < least:
        raise RowError(f"{kind}MOS length {width.length:g} um is under the kit's minimum {least / 1000:g} um")
    return round(exact)


@dataclass
class Contacts:
    net: str
    x: int  # centre
    low: int  # lowest and highest contact edge
    high: int
    boxes: list[db.Box] = field(default_factory=list)

    @property
    def metal(self) -> db.Box:
        """Metal1 over the contacts, with endcaps above and below."""
        half = rule("Cnt.a") // 2
        return db.Box(self.x - half, self.low - rule("M1.c1"), self.x + half, self.high + rule("M1.c1"))


@dataclass
class Diffusion:
    kind: str  # "n" or "p"
    terminals: list
    gates: list  # Gate or None per column
    strips: list[db.Box] = field(default_factory=list)
    contacts: dict[int, Contacts] = field(default_factory=dict)

    def extent(self, gate: Gate) -> tuple[int, int]:
        row = plan()
        if self.kind == "n":
            return row.n_high - gate.width, row.n_high
        return row.p_low, row.p_low + gate.width


def _check(diffusion: Diffusion) -> None:
    row = plan()
    limit = row.n_max if diffusion.kind == "n" else row.p_max
    for gate in diffusion.gates:
        if gate is not None and gate.width > limit:
            raise RowError(f"{diffusion.kind.upper()}MOS finger {gate.width / 1000:.3f} um is wider than the "
                           f"{limit / 1000:.3f} um that the row holds")
        if gate is not None and gate.width < rule("Cnt.a") + 2 * rule("Cnt.c"):
            raise RowError(f"{diffusion.kind.upper()}MOS finger {gate.width / 1000:.3f} um has no room for a contact")
    if len(diffusion.terminals) != len(diffusion.gates) + 1:
        raise RowError("a row has one terminal more than it has gate columns")


def _gap(diffusion: Diffusion, index: int) -> int:
    """Least poly-to-poly gap that this row needs between gate columns index - 1 and index."""
    left, right = diffusion.gates[index - 1], diffusion.gates[index]
    term = diffusion.terminals[index]
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    if left is not None and right is not None:
        if isinstance(term, Break):
            return 2 * end + rule("Act.b")
        if term is SHARED:
            if left.width != right.width:
                raise RowError("a shared diffusion joins gates of one width only")
            return rule("Gat.b")
        if left.width != right.width:
            raise RowError(f"gates of unequal width share the {term} contact; put a Break there")
        return 2 * rule("Cnt.f") + rule("Cnt.a")
    if left is None and right is None:
        if term is not None:
            raise RowError(f"{term} sits between two columns with no gate in the {diffusion.kind} row")
        return 0
    if term is SHARED or isinstance(term, Break):
        raise RowError(f"a diffusion end in the {diffusion.kind} row needs a contacted net")
    return end + rule("Gat.d")


def _poly_width(rows: dict[str, Diffusion], index: int, kind: str) -> int:
    """Poly width of a gate column beside one row; a column with no gate there has the other row's length."""
    gate = rows[kind].gates[index]
    if gate is None:
        gate = rows["p" if kind == "n" else "n"].gates[index]
    return gate.length


def _column(left: int, bottom: int, top: int, lower: int, upper: int, step: int) -> db.Polygon:
    """Gate column with a straight left edge, lower wide below step and upper wide above it."""
    if lower == upper:
        return db.Polygon(db.Box(left, bottom, left + lower, top))
    points = [(left, bottom), (left, top), (left + upper, top), (left + upper, step), (left + lower, step),
              (left + lower, bottom)]
    return db.Polygon([db.Point(x, y) for x, y in points])


@dataclass
class Placement:
    width: int
    gates: list[int]  # left edge of each gate column, straight through both rows
    rows: dict[str, Diffusion]
    poly: list[db.Polygon]

    def contacts(self, kind: str, slot) -> Contacts:
        return self.rows[kind].contacts[slot]

    def draw(self, layout: db.Layout, cell: db.Cell) -> None:
        for diffusion in self.rows.values():
            for strip in diffusion.strips:
                cell.shapes(layer(layout, "Activ")).insert(strip)
            for column in diffusion.contacts.values():
                for box in column.boxes:
                    cell.shapes(layer(layout, "Cont")).insert(box)
        for column in self.poly:
            cell.shapes(layer(layout, "GatPoly")).insert(column)

    def pad(self, gates: list[int], x: int) -> tuple[db.Box, db.Box, db.Box]:
        """Poly, contact and Metal1 of a gate contact on the channel track at x, joined to the gate columns."""
        row = plan()
        half = rule("Cnt.a") // 2
        reach = half + rule("Cnt.d")
        polys = [self.poly[column].bbox() for column in gates]
        for gate in polys:
            if gate.bottom > row.channel - reach or gate.top < row.channel + reach:
                raise RowError(f"a gate at x = {gate.left / 1000:.3f} does not cross the channel")
        left, right = min(box.left for box in polys), max(box.right for box in polys)
        poly = db.Box(min(x - reach, left), row.channel - reach, max(x + reach, right), row.channel + reach)
        contact = db.Box(x - half, row.channel - half, x + half, row.channel + half)
        return poly, contact, db.Box(x - row.pin_half, row.pin_low, x + row.pin_half, row.pin_high)


def _centres(low: int, high: int) -> list[int]:
    size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
    span = high - low
    if span < size:
        return []
    count = (span - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = snap_down(low + (span - used) // 2) + size // 2
    return [first + index * pitch for index in range(count)]


def place(n_terms: list, n_gates: list, p_terms: list, p_gates: list,
          on_track: tuple[tuple[str, int], ...] = ()) -> Placement:
    """Pack gate columns by the rules and centre them in the narrowest cell of whole sites.

    on_track names (row, slot) contact columns that should sit on a vertical routing track.
    """
    if len(n_gates) != len(p_gates):
        raise RowError(f"the n row has {len(n_gates)} gate columns and the p row {len(p_gates)}")
    rows = {"n": Diffusion("n", list(n_terms), list(n_gates)), "p": Diffusion("p", list(p_terms), list(p_gates))}
    for diffusion in rows.values():
        _check(diffusion)
    count = len(n_gates)
    if count == 0:
        raise RowError("a cell needs at least one gate column")
    if any(n is None and p is None for n, p in zip(n_gates, p_gates)):
        raise RowError("every gate column needs a gate in one row at least")

    # gate columns from the left end of the diffusion
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    for diffusion in rows.values():
        for index in (0, count):
            term = diffusion.terminals[index]
            present = diffusion.gates[0 if index == 0 else count - 1] is not None
            if present and (term is SHARED or isinstance(term, Break)):
                raise RowError(f"the {diffusion.kind} row must end in a contacted net")
    # Each row sets its own pitch from its own gate lengths, and the channel, where the
    # column is as wide as its longer gate, needs Gat.b as well.
    gates = [end]
    for index in range(1, count):
        widths = {kind: _poly_width(rows, index - 1, kind) for kind in rows}
        pitch = max(widths[kind] + _gap(diffusion, index) for kind, diffusion in rows.items())
        gates.append(gates[-1] + max(pitch, max(widths.values()) + rule("Gat.b")))
    span = gates[-1] + max(_poly_width(rows, count - 1, kind) for kind in rows) + end

    # centre in whole sites, then slide so that the wanted contact columns sit on tracks
    margin = -(-rule("Act.b") // 2)
    width = width_of(span + 2 * margin)
    track = nm(kit.TRACK_X)
    grid = nm(kit.GRID)
    centre = snap_down((width - span) // 2)
    best = None
    for offset in range(snap_up(margin), width - span - margin + 1, grid):
        miss = 0
        for kind, slot in on_track:
            x = offset + _slot_x(rows[kind], gates, slot)
            miss += abs(x - round(x / track) * track)
        score = (miss, abs(offset - centre))
        if best is None or score < best[0]:
            best = (score, offset)
    offset = best[1]
    gates = [offset + x for x in gates]

    # diffusion strips and contacts
    row = plan()
    half = rule("Cnt.a") // 2
    for diffusion in rows.values():
        runs = []
        for index, gate in enumerate(diffusion.gates):
            if gate is None:
                continue
            joined = index > 0 and diffusion.gates[index - 1] is not None
            if joined and not isinstance(diffusion.terminals[index], Break):
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            low, high = diffusion.extent(diffusion.gates[run[0]])
            last = gates[run[-1]] + diffusion.gates[run[-1]].length
            diffusion.strips.append(db.Box(gates[run[0]] - end, low, last + end, high))

        for index, term in enumerate(diffusion.terminals):
            if term is SHARED:
                continue
            sides = [(index, term, None)]
            if isinstance(term, Break):
                sides = [((index, "left"), term.left, "left"), ((index, "right"), term.right, "right")]
            for key, net, side in sides:
                x = _slot_x(diffusion, gates, index, side)
                beside = diffusion.gates[index - 1] if side == "left" or index == count else diffusion.gates[index]
                if beside is None:
                    beside = diffusion.gates[index - 1]
                low, high = diffusion.extent(beside)
                if diffusion.kind == "n":
                    window = (low + rule("Cnt.c"), min(high - rule("Cnt.c"), row.n_contact_top))
                else:
                    window = (max(low + rule("Cnt.c"), row.p_contact_bottom), high - rule("Cnt.c"))
                centres = _centres(*window)
                if not centres:
                    raise RowError(f"no contact fits the {net} diffusion of the {diffusion.kind} row")
                boxes = [db.Box(x - half, y - half, x + half, y + half) for y in centres]
                diffusion.contacts[key] = Contacts(net, x, centres[0] - half, centres[-1] + half, boxes)

    # poly through both rows and the channel
    # A column whose gates differ in length changes width on the gate-contact track, where the
    # pad covers the step, because a corner on Activ fails Gat.f and each wide part needs its end cap.
    poly = []
    pad = rule("Cnt.a") // 2 + rule("Cnt.d")
    step = row.channel
    for index in range(count):
        n_gate, p_gate = n_gates[index], p_gates[index]
        bottom = rows["n"].extent(n_gate)[0] - rule("Gat.c") if n_gate else row.channel - pad
        top = rows["p"].extent(p_gate)[1] + rule("Gat.c") if p_gate else row.channel + pad
        if n_gate and p_gate and n_gate.net != p_gate.net:
            raise RowError(f"gate column {index} joins {n_gate.net} and {p_gate.net}")
        lower, upper = _poly_width(rows, index, "n"), _poly_width(rows, index, "p")
        if lower != upper and min(step - row.n_high, row.p_low - step) < rule("Gat.c"):
            raise RowError(f"gate column {index} has no room between the diffusions to change its length")
        poly.append(_column(gates[index], bottom, top, lower, upper, step))

    return Placement(width, gates, rows, poly)


def _slot_x(diffusion: Diffusion, gates: list[int], slot: int, side: str | None = None) -> int:
    """Centre of the contact column in a slot, next to the gate or gates beside it."""
    count = len(diffusion.gates)
    reach = rule("Cnt.f") + rule("Cnt.a") // 2
    left = diffusion.gates[slot - 1] if slot > 0 and side != "right" else None
    right = diffusion.gates[slot] if slot < count and side != "left" else None
    if left is not None and right is not None:
        return snap_down((gates[slot - 1] + left.length + gates[slot]) // 2)
    if left is not None:
        return gates[slot - 1] + left.length + reach
    if right is not None:
        return gates[slot] - reach
    if slot == 0:
        return gates[0] - reach
    raise RowError(f"slot {slot} of the {diffusion.kind} row has no gate beside it")
