from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from ..sizing import Width
from .row import RowError, area, layer, nm, plan, rule, snap_down, snap_up, via_room, width_of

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


def devices(terminals: list, nets: list[str], widths: list[Width]) -> tuple[list, list[Gate]]:
    """Single-finger devices in diffusion order, with a width of its own for each gate."""
    if len(terminals) != len(nets) + 1 or len(nets) != len(widths):
        raise ValueError("a row of devices has one terminal more than it has gates, and one width per gate")
    for net, width in zip(nets, widths):
        if width.fingers != 1:
            raise RowError(f"the {net} {width.kind.upper()}MOS needs {width.fingers} fingers of "
                           f"{width.finger:g} um, and this cell draws single fingers only")
    return list(terminals), [Gate(net, nm(width.finger), _length(width)) for net, width in zip(nets, widths)]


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
    window: tuple[int, int]  # where the diffusion beside the column holds contacts
    boxes: list[db.Box] = field(default_factory=list)

    @property
    def metal(self) -> db.Box:
        """Metal1 over the contacts, with endcaps above and below."""
        half = rule("Cnt.a") // 2
        return db.Box(self.x - half, self.low - rule("M1.c1"), self.x + half, self.high + rule("M1.c1"))

    def spread(self, low: int, high: int) -> None:
        half = rule("Cnt.a") // 2
        centres = _centres(low, high)
        if not centres:
            raise RowError(f"no contact fits the {self.net} diffusion between y = {low / 1000:.3f} "
                           f"and {high / 1000:.3f}")
        self.boxes = [db.Box(self.x - half, y - half, self.x + half, y + half) for y in centres]
        self.low, self.high = centres[0] - half, centres[-1] + half


@dataclass
class Diffusion:
    kind: str  # "n" or "p"
    terminals: list
    gates: list  # Gate or None per column
    far: bool = False  # gates hang from the far edge of the widest gate, not from the channel's edge
    strips: list[db.Polygon] = field(default_factory=list)
    contacts: dict[int, Contacts] = field(default_factory=dict)

    def extent(self, gate: Gate) -> tuple[int, int]:
        row = plan()
        reach = max(other.width for other in self.gates if other is not None) if self.far else gate.width
        if self.kind == "n":
            bottom = row.n_high - reach
            return bottom, bottom + gate.width
        top = row.p_low + reach
        return top - gate.width, top


@dataclass
class Cut:
    """One row's half of a gate column cut between the rows, with its arm, pad and gate contact."""

    net: str
    poly: db.Polygon
    contact: db.Box | None  # None for a half whose gate is reached outside the channel
    landing: db.Box | None  # Metal1 over the contact, with endcaps left and right
    side: str | None = None  # of the pad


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
                raise RowError("a shared diffusion joins gates of one width only; contact it to change the width")
            return rule("Gat.b")
        if left.width != right.width:
            return max(2 * rule("Cnt.f") + rule("Cnt.a"), rule("Act.c") + rule("Gat.d"))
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


def _cut_levels() -> tuple[int, int, int, int]:
    """Top of the NMOS half, bottom of the PMOS half and the heights of their gate contacts in a cut column.

    The NMOS half turns right below the PMOS half and the PMOS half turns left above the NMOS half,
    each to a pad of its own, so the two halves keep Gat.b apart everywhere.
    """
    row = plan()
    half, reach = rule("Cnt.a") // 2, rule("Cnt.a") // 2 + rule("Cnt.d")
    n_y = row.n_high + rule("Cnt.e") + half
    p_y = row.p_low - rule("Cnt.e") - half
    n_top = max(row.n_high + rule("Gat.c"), n_y - reach + rule("Gat.a"))
    p_bottom = n_top + rule("Gat.b")
    if (n_y - reach < row.n_high + rule("Gat.d") or p_y + reach > row.p_low - rule("Gat.d")
            or p_bottom > row.p_low - rule("Gat.c") or p_y + reach - p_bottom < rule("Gat.a")):
        raise RowError(f"the {(row.p_low - row.n_high) / 1000:.3f} um channel has no room to cut a gate column")
    return n_top, p_bottom, n_y, p_y


PAD_SIDES = {"n": "right", "p": "left"}  # where a cut column's gate pads sit unless told otherwise


def _cut_sides(sides: dict | None) -> dict[str, str | None]:
    """Side of each half's pad ('left', 'right' or None for a half with no pad in the channel)."""
    sides = dict(PAD_SIDES, **(sides or {}))
    for kind, side in sides.items():
        if kind not in PAD_SIDES or side not in ("left", "right", None):
            raise RowError(f"a cut column's {kind} pad goes left, right or nowhere, not {side!r}")
    if sides["n"] is not None and sides["n"] == sides["p"]:
        raise RowError("the two halves of a cut column cannot both have their pads on the " + sides["n"])
    return sides


def _cut_reach(n_length: int, p_length: int, sides: dict | None = None) -> tuple[int, int]:
    """Poly of a cut column left and right of its left edge, pads included."""
    sides = _cut_sides(sides)
    pad = rule("Cnt.a") + 2 * rule("Cnt.d")
    left = -(rule("Gat.b") + pad) if "left" in sides.values() else 0
    right = max(n_length, p_length)
    for kind, side in sides.items():
        if side == "right":
            right = max(right, (p_length if kind == "n" else n_length) + rule("Gat.b") + pad)
    return left, right


def _cut(left: int, n_gate: Gate, p_gate: Gate, bottom: int, top: int, sides: dict | None = None) -> dict[str, Cut]:
    sides = _cut_sides(sides)
    row = plan()
    n_top, p_bottom, n_y, p_y = _cut_levels()
    if sides["n"] is None:
        n_top = row.n_high + rule("Gat.c")
    if sides["p"] is None:
        p_bottom = row.p_low - rule("Gat.c")
    half = rule("Cnt.a") // 2
    reach = half + rule("Cnt.d")
    halves = {}
    for kind, gate, y in (("n", n_gate, n_y), ("p", p_gate, p_y)):
        right = left + gate.length
        boxes = [db.Box(left, bottom, right, n_top) if kind == "n" else db.Box(left, p_bottom, right, top)]
        contact = landing = None
        side = sides[kind]
        if side is not None:
            # a pad on the right keeps Gat.b from the other half, which shares only the left edge
            other = p_gate if kind == "n" else n_gate
            x = left + other.length + rule("Gat.b") + reach if side == "right" else left - rule("Gat.b") - reach
            # the NMOS arm runs below the PMOS half's end, the PMOS arm above the NMOS half's end
            low, high = (y - reach, n_top) if kind == "n" else (p_bottom, y + reach)
            boxes += [db.Box(min(x, left), low, max(x, right), high),
                      db.Box(x - reach, y - reach, x + reach, y + reach)]
            contact = db.Box(x - half, y - half, x + half, y + half)
            landing = contact.enlarged(rule("M1.c1"), 0)
        (polygon,) = db.Region(boxes).merged().each()
        halves[kind] = Cut(gate.net, polygon, contact, landing, side)
    return halves


@dataclass
class Placement:
    width: int
    gates: list[int]  # left edge of each gate column, straight through both rows
    rows: dict[str, Diffusion]
    poly: list[db.Polygon | None]  # None for a cut column
    cuts: dict[int, dict[str, Cut]] = field(default_factory=dict)  # by column, then row
    offset: int = 0  # of the diffusion's left end, nm
    offsets: range = range(0)  # every offset that keeps the cell's content inside it

    def contacts(self, kind: str, slot) -> Contacts:
        return self.rows[kind].contacts[slot]

    def limit(self, kind: str, slot, low: int | None = None, high: int | None = None) -> Contacts:
        """Respread the contacts of a slot between low and high (contact edges, nm) so that a wire passes by."""
        contacts = self.contacts(kind, slot)
        bottom, top = contacts.window
        contacts.spread(bottom if low is None else max(bottom, low), top if high is None else min(top, high))
        return contacts

    def poly_nets(self) -> list[tuple[str, db.Polygon]]:
        shapes = []
        for index, column in enumerate(self.poly):
            if index in self.cuts:
                shapes += [(half.net, half.poly) for half in self.cuts[index].values()]
                continue
            gate = self.rows["n"].gates[index] or self.rows["p"].gates[index]
            shapes.append((gate.net, column))
        return shapes

    def draw(self, layout: db.Layout, cell: db.Cell) -> None:
        for diffusion in self.rows.values():
            for strip in diffusion.strips:
                cell.shapes(layer(layout, "Activ")).insert(strip)
            for column in diffusion.contacts.values():
                for box in column.boxes:
                    cell.shapes(layer(layout, "Cont")).insert(box)
        for _, shape in self.poly_nets():
            cell.shapes(layer(layout, "GatPoly")).insert(shape)
        for halves in self.cuts.values():
            for half in halves.values():
                if half.contact is not None:
                    cell.shapes(layer(layout, "Cont")).insert(half.contact)

    def pad(self, gates: list[int], x: int, shape: str = "pin") -> tuple[db.Box, db.Box, db.Box]:
        """Poly, contact and Metal1 of a gate contact on the channel track at x, joined to the gate columns.

        The Metal1 is a pin that holds a Via1 ("pin"), a pin as low as the Via1 and widened to the left
        to the least Metal1 area ("low"), or only the landing over the contact with its endcaps above
        and below ("landing") or left and right ("across").
        """
        row = plan()
        half = rule("Cnt.a") // 2
        reach = half + rule("Cnt.d")
        if any(column in self.cuts for column in gates):
            raise RowError("a cut column brings its own gate contacts")
        polys = [self.poly[column].bbox() for column in gates]
        for gate in polys:
            if gate.bottom > row.channel - reach or gate.top < row.channel + reach:
                raise RowError(f"a gate at x = {gate.left / 1000:.3f} does not cross the channel")
        left, right = min(box.left for box in polys), max(box.right for box in polys)
        poly = db.Box(min(x - reach, left), row.channel - reach, max(x + reach, right), row.channel + reach)
        contact = db.Box(x - half, row.channel - half, x + half, row.channel + half)
        if shape == "landing":
            return poly, contact, contact.enlarged(0, rule("M1.c1"))
        if shape == "across":
            return poly, contact, contact.enlarged(rule("M1.c1"), 0)
        if shape == "low":
            across, along = via_room()
            width = max(2 * across, snap_up(-(-area("M1.d") // (2 * along))))
            return poly, contact, db.Box(x + across - width, row.channel - along, x + across, row.channel + along)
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


def pad_metal() -> int:
    """Half width of the Metal1 over a cut column's gate contact that also holds a Via1."""
    return max(rule("Cnt.a") // 2 + rule("M1.c1"), rule("V1.a") // 2 + rule("V1.c1"))


def _pad_room() -> int:
    """From a cut column's edge to the far side of the Metal1 over its pad, plus the Metal1 space."""
    return rule("Gat.b") + rule("Cnt.d") + rule("Cnt.a") // 2 + pad_metal() + rule("M1.b")


def _leaning(term, left_pad: bool, right_pad: bool) -> int:
    """Least gap between the gate columns of a contacted slot that a pad of either column reaches into."""
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    if left_pad and right_pad:
        if isinstance(term, Break):
            raise RowError("a diffusion break between two gate pads has no room for its contacts")
        return 2 * _pad_room() + rule("Cnt.a")
    if isinstance(term, Break):
        return end + rule("Act.b") + rule("Cnt.c") + rule("Cnt.a") + _pad_room()
    return rule("Cnt.f") + rule("Cnt.a") + _pad_room()


def _lean_x(term, side: str | None, left: int, right: int, left_pad: bool, right_pad: bool) -> int | None:
    """Contact centre in a slot between gate edges left and right, away from the pads; None where no pad leans."""
    if not (left_pad or right_pad):
        return None
    half = rule("Cnt.a") // 2
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    if left_pad and right_pad:
        return snap_down((left + right) // 2)
    if isinstance(term, Break):
        far = end + rule("Act.b") + rule("Cnt.c") + half
        if right_pad:
            return left + rule("Cnt.f") + half if side == "left" else left + far
        return right - rule("Cnt.f") - half if side == "right" else right - far
    return left + rule("Cnt.f") + half if right_pad else right - rule("Cnt.f") - half


def place(n_terms: list, n_gates: list, p_terms: list, p_gates: list,
          on_track: tuple[tuple[str, int], ...] = (), far: tuple[str, ...] = (), sites: int = 0,
          offset: int | None = None, pads: dict[int, dict] | None = None) -> Placement:
    """Pack gate columns by the rules and centre them in the narrowest cell of whole sites, plus sites more.

    on_track names (row, slot) contact columns or ("gate", column) gate columns that should sit on a
    vertical routing track, and far names the rows whose narrower gates hang from the far edge of the
    widest one. An offset from Placement.offsets overrides that choice.
    A column whose two gates are on different nets is cut between the rows. pads gives, by column,
    the side of each half's gate pad ({"n": "right", "p": "left"} unless given, None for no pad), and a
    contact beside a pad moves away from it.
    """
    if len(n_gates) != len(p_gates):
        raise RowError(f"the n row has {len(n_gates)} gate columns and the p row {len(p_gates)}")
    rows = {kind: Diffusion(kind, list(terms), list(gates), kind in far)
            for kind, terms, gates in (("n", n_terms, n_gates), ("p", p_terms, p_gates))}
    for diffusion in rows.values():
        _check(diffusion)
    count = len(n_gates)
    if count == 0:
        raise RowError("a cell needs at least one gate column")
    if any(n is None and p is None for n, p in zip(n_gates, p_gates)):
        raise RowError("every gate column needs a gate in one row at least")
    cut = {index for index, (n, p) in enumerate(zip(n_gates, p_gates)) if n and p and n.net != p.net}
    if cut:
        _cut_levels()
    pads = pads or {}
    stray = sorted(set(pads) - cut)
    if stray:
        raise RowError(f"gate columns {stray} are not cut, so they have no pads to place")
    cut_sides = {index: _cut_sides(pads.get(index)) for index in cut}
    pad_on = {(index, side): index in cut and side in cut_sides[index].values()
              for index in range(count) for side in ("left", "right")}

    # gate columns from the left end of the diffusion
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    for diffusion in rows.values():
        for index in (0, count):
            term = diffusion.terminals[index]
            present = diffusion.gates[0 if index == 0 else count - 1] is not None
            if present and (term is SHARED or isinstance(term, Break)):
                raise RowError(f"the {diffusion.kind} row must end in a contacted net")
    # Each row sets its own pitch from its own gate lengths, and the channel, where the
    # column is as wide as its longer gate or a cut column has its pads, needs Gat.b as well.
    reaches = [_cut_reach(n_gates[index].length, p_gates[index].length, pads.get(index)) if index in cut
               else (0, max(_poly_width(rows, index, kind) for kind in rows)) for index in range(count)]
    gates = [end]
    for index in range(1, count):
        widths = {kind: _poly_width(rows, index - 1, kind) for kind in rows}
        pitch = max(widths[kind] + _gap(diffusion, index) for kind, diffusion in rows.items())
        left_pad, right_pad = pad_on[(index - 1, "right")], pad_on[(index, "left")]
        if left_pad or right_pad:
            leaning = [widths[kind] + _leaning(diffusion.terminals[index], left_pad, right_pad)
                       for kind, diffusion in rows.items() if diffusion.terminals[index] is not SHARED
                       and diffusion.terminals[index] is not None]
            pitch = max([pitch] + leaning)
        gates.append(gates[-1] + max(pitch, reaches[index - 1][1] + rule("Gat.b") - reaches[index][0]))
    span = gates[-1] + max(_poly_width(rows, count - 1, kind) for kind in rows) + end

    # centre in whole sites, then slide so that the wanted contact columns sit on tracks
    margin, poly_margin = -(-rule("Act.b") // 2), rule("Gat.b") // 2
    leftmost = min(-margin, min(x + reach[0] for x, reach in zip(gates, reaches)) - poly_margin)
    rightmost = max(span + margin, max(x + reach[1] for x, reach in zip(gates, reaches)) + poly_margin)
    width = width_of(rightmost - leftmost) + sites * nm(kit.SITE_WIDTH)
    track = nm(kit.TRACK_X)
    grid = nm(kit.GRID)
    centre = snap_down((width - rightmost - leftmost) // 2)
    offsets = range(snap_up(-leftmost), width - rightmost + 1, grid)
    best = None
    for shift in offsets:
        miss = 0
        for kind, slot in on_track:
            if kind == "gate":
                x = shift + gates[slot] + max(_poly_width(rows, slot, side) for side in rows) // 2
            else:
                x = shift + _slot_x(rows[kind], gates, slot)
            miss += abs(x - round(x / track) * track)
        score = (miss, abs(shift - centre))
        if best is None or score < best[0]:
            best = (score, shift)
    if offset is None:
        offset = best[1]
    elif offset not in offsets:
        raise RowError(f"offset {offset / 1000:.3f} um is outside the cell")
    gates = [offset + x for x in gates]

    # contact centres that move away from a gate pad, with a row's plain contact in line with the
    # other row's contact on the far side of a break
    leans = {}
    for index in range(1, count):
        left_pad, right_pad = pad_on[(index - 1, "right")], pad_on[(index, "left")]
        if not (left_pad or right_pad):
            continue
        left = gates[index - 1] + max(_poly_width(rows, index - 1, kind) for kind in rows)
        far_side = "right" if right_pad and not left_pad else "left"
        plain = []
        for diffusion in rows.values():
            term = diffusion.terminals[index]
            if term is SHARED or term is None:
                continue
            for side in (("left", "right") if isinstance(term, Break) else (None,)):
                leans[(diffusion.kind, index, side)] = _lean_x(term, side, left, gates[index], left_pad, right_pad)
            if not isinstance(term, Break):
                plain.append(diffusion.kind)
        broken = [x for (kind, slot, side), x in leans.items() if slot == index and side == far_side]
        if broken and not (left_pad and right_pad):
            for kind in plain:
                x = leans[(kind, index, None)]
                leans[(kind, index, None)] = max([x] + broken) if far_side == "right" else min([x] + broken)

    # diffusion strips, which change width at a contact, and contacts
    row = plan()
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
        outer = rule("Cnt.a") // 2 + rule("Cnt.c")
        for run in runs:
            pieces = db.Region()
            first, last = leans.get((diffusion.kind, run[0], "right"), leans.get((diffusion.kind, run[0], None))), \
                leans.get((diffusion.kind, run[-1] + 1, "left"), leans.get((diffusion.kind, run[-1] + 1, None)))
            for index in run:
                gate = diffusion.gates[index]
                left = gates[index] - end if index == run[0] else _step(diffusion, gates, index)
                right = gates[index] + gate.length + end if index == run[-1] else _step(diffusion, gates, index + 1)
                if index == run[0] and first is not None:
                    left = min(left, first - outer)
                if index == run[-1] and last is not None:
                    right = max(right, last + outer)
                bottom, top = diffusion.extent(gate)
                pieces.insert(db.Box(left, bottom, right, top))
            diffusion.strips += list(pieces.merged().each())

        for index, term in enumerate(diffusion.terminals):
            if term is SHARED:
                continue
            sides = [(index, term, None)]
            if isinstance(term, Break):
                sides = [((index, "left"), term.left, "left"), ((index, "right"), term.right, "right")]
            for key, net, side in sides:
                x = leans.get((diffusion.kind, index, side), _slot_x(diffusion, gates, index, side))
                beside = {"left": [index - 1], "right": [index], None: [index - 1, index]}[side]
                extents = [diffusion.extent(diffusion.gates[column]) for column in beside
                           if 0 <= column < count and diffusion.gates[column] is not None]
                low, high = max(bottom for bottom, _ in extents), min(top for _, top in extents)
                if diffusion.kind == "n":
                    window = (low + rule("Cnt.c"), min(high - rule("Cnt.c"), row.n_contact_top))
                else:
                    window = (max(low + rule("Cnt.c"), row.p_contact_bottom), high - rule("Cnt.c"))
                contacts = Contacts(net, x, 0, 0, window)
                contacts.spread(*window)
                diffusion.contacts[key] = contacts

    # poly through both rows and the channel
    # A column whose gates differ in length changes width on the gate-contact track, where the
    # pad covers the step, because a corner on Activ fails Gat.f and each wide part needs its end cap.
    poly, cuts = [], {}
    pad = rule("Cnt.a") // 2 + rule("Cnt.d")
    step = row.channel
    for index in range(count):
        n_gate, p_gate = n_gates[index], p_gates[index]
        bottom = rows["n"].extent(n_gate)[0] - rule("Gat.c") if n_gate else row.channel - pad
        top = rows["p"].extent(p_gate)[1] + rule("Gat.c") if p_gate else row.channel + pad
        if index in cut:
            cuts[index] = _cut(gates[index], n_gate, p_gate, bottom, top, pads.get(index))
            poly.append(None)
            continue
        lower, upper = _poly_width(rows, index, "n"), _poly_width(rows, index, "p")
        if lower != upper and min(step - row.n_high, row.p_low - step) < rule("Gat.c"):
            raise RowError(f"gate column {index} has no room between the diffusions to change its length")
        poly.append(_column(gates[index], bottom, top, lower, upper, step))

    return Placement(width, gates, rows, poly, cuts, offset, offsets)


def _step(diffusion: Diffusion, gates: list[int], slot: int) -> int:
    """Where the diffusion changes width between the gates beside a slot: Act.c past the wider gate."""
    left, right = diffusion.gates[slot - 1], diffusion.gates[slot]
    if left.width > right.width:
        return gates[slot - 1] + left.length + rule("Act.c")
    if left.width < right.width:
        return gates[slot] - rule("Act.c")
    return _slot_x(diffusion, gates, slot)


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
