import json
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from .. import kit

# ROW OF THE KIT
RAIL_HALF = 0.22  # um, Metal1 rails about y = 0 and y = height
TAP_HALF = 0.15  # um, Activ tap strips about the same lines
NWELL_BOTTOM = 1.75
PSD_OVERHANG = 0.07  # um past the cell's sides


class RowError(Exception):
    pass


def nm(um: float) -> int:
    return int(round(um * 1000))


def rules_path():
    return kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    path = rules_path()
    if not path.is_file():
        raise RowError(f"missing rule values {path}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RowError(f"{path} holds no rule table: {error}") from None


def rule(name: str) -> int:
    """A rule value in nm by its deck name, e.g. 'Cnt.f'."""
    key = name.replace(".", "_")
    table = rules()
    if key not in table:
        raise RowError(f"the kit's rule table has no {name}")
    return nm(table[key])


def area(name: str) -> int:
    """An area rule in nm2, e.g. 'M1.d'."""
    return int(round(rules()[name.replace(".", "_")] * 1e6))


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


def snap_up(value: int) -> int:
    grid = nm(kit.GRID)
    return -(-value // grid) * grid


def snap_down(value: int) -> int:
    grid = nm(kit.GRID)
    return value // grid * grid


def via_room() -> tuple[int, int]:
    """Half width and half height of Metal1 that holds a Via1, with the endcaps left and right."""
    half = rule("V1.a") // 2
    return half + rule("V1.c1"), half + rule("V1.c")


@dataclass(frozen=True)
class Row:
    """Vertical plan of the row in nm, derived from the kit's rules."""

    height: int
    rail: int
    tap: int
    nwell_bottom: int
    nwell_top: int
    psd_tap_top: int
    psd_bottom: int
    psd_top: int
    n_low: int
    n_high: int
    p_low: int
    p_high: int
    channel: int  # y of the gate-contact track
    pin_half: int  # Metal1 of a channel pin
    pin_low: int
    pin_high: int
    n_contact_top: int
    p_contact_bottom: int

    @property
    def n_max(self) -> int:
        return self.n_high - self.n_low

    @property
    def p_max(self) -> int:
        return self.p_high - self.p_low


@lru_cache(maxsize=None)
def plan() -> Row:
    height = nm(kit.ROW_HEIGHT)
    tap = nm(TAP_HALF)
    well_tap = height - tap

    # implants and well
    nwell_bottom = nm(NWELL_BOTTOM)
    nwell_top = height + tap + rule("NW.e")
    psd_tap_top = tap + rule("pSD.c1")
    psd_top = well_tap - rule("pSD.d1")

    # diffusion limits
    p_low = nwell_bottom + rule("NW.c")
    p_high = min(psd_top - rule("pSD.i"), well_tap - rule("Gat.d") - rule("Gat.c"), well_tap - rule("Act.b"))
    psd_bottom = p_low - rule("pSD.i")
    n_low = max(tap + rule("Gat.d") + rule("Gat.c"), psd_tap_top + rule("pSD.j"), psd_tap_top + rule("pSD.d"))
    n_high = min(nwell_bottom - rule("NW.d"), psd_bottom - rule("pSD.j"))

    # gate-contact channel on the horizontal track nearest its middle
    pitch = nm(kit.TRACK_Y)
    channel = round((n_high + p_low) / 2 / pitch) * pitch
    contact = rule("Cnt.a") // 2
    pad = contact + rule("Cnt.d")
    if channel - contact < n_high + rule("Cnt.e") or channel + contact > p_low - rule("Cnt.e"):
        raise RowError(f"no room for a gate contact on track y = {channel / 1000:.2f}")
    if channel - pad < n_high + rule("Gat.d") or channel + pad > p_low - rule("Gat.d"):
        raise RowError(f"no room for a gate pad on track y = {channel / 1000:.2f}")
    # channel pins grow towards the PMOS until they reach the least Metal1 area
    half_width = max(via_room()[0], contact + rule("M1.c1"))
    pin_low = channel - max(via_room()[1], contact)
    pin_high = max(channel + max(via_room()[1], contact), snap_up(pin_low + -(-area("M1.d") // (2 * half_width))))

    # contacts stop short of the channel pins
    n_contact_top = min(n_high - rule("Cnt.c"), pin_low - rule("M1.b") - rule("M1.c1"))
    p_contact_bottom = max(p_low + rule("Cnt.c"), pin_high + rule("M1.b") + rule("M1.c1"))

    return Row(height, nm(RAIL_HALF), tap, nwell_bottom, nwell_top, psd_tap_top, psd_bottom, psd_top,
               n_low, n_high, p_low, p_high, channel, half_width, pin_low, pin_high, n_contact_top, p_contact_bottom)


def width_of(span: int) -> int:
    """Smallest multiple of the site width that holds span nm."""
    site = nm(kit.SITE_WIDTH)
    return max(1, -(-span // site)) * site


def draw(layout: db.Layout, cell: db.Cell, width: int) -> None:
    row = plan()
    site = nm(kit.SITE_WIDTH)
    if width <= 0 or width % site:
        raise RowError(f"cell width {width / 1000:.3f} um is not a multiple of the {kit.SITE_WIDTH} um site")
    height = row.height

    def add(name, box):
        cell.shapes(layer(layout, name)).insert(box)

    add("prBoundary.boundary", db.Box(0, 0, width, height))

    # rails and taps
    for y, net in ((0, "VSS"), (height, "VDD")):
        rail = db.Box(0, y - row.rail, width, y + row.rail)
        add("Metal1", rail)
        add("Metal1.pin", rail)
        cell.shapes(layer(layout, "Metal1.text")).insert(db.Text(net, db.Trans(width // 2, y)))
        add("Activ", db.Box(0, y - row.tap, width, y + row.tap))
        half = rule("Cnt.a") // 2
        for x in range(site // 2, width, site):
            add("Cont", db.Box(x - half, y - half, x + half, y + half))

    # implants and well
    overhang = nm(PSD_OVERHANG)
    add("pSD", db.Box(-overhang, -row.psd_tap_top, width + overhang, row.psd_tap_top))
    add("pSD", db.Box(-overhang, row.psd_bottom, width + overhang, row.psd_top))
    well = rule("NW.e")
    add("NWell", db.Box(-well, row.nwell_bottom, width + well, row.nwell_top))
