import os
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wolt.limits.toml"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L_GATE = 0.13  # um, the lv devices' minimum length
GRID = 0.005  # um, manufacturing grid

SITE = "CoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
TRACK_X = 0.48
TRACK_Y = 0.42


class KitError(Exception):
    """A kit, file or name that this machine or this library does not have."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise KitError(f"PDK_ROOT={root} has no {KIT}")
    return root


def kit_dir(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: WOLT is drawn for {KIT} only")
    return pdk_root() / kit


def model_dir(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def layer_properties(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layers(kit: str = KIT) -> dict[str, tuple[int, int]]:
    """Layer and datatype of every 'Name.purpose' in the kit's layer properties."""
    path = layer_properties(kit)
    if not path.is_file():
        raise KitError(f"missing layer properties {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    return table


def layer(name: str, kit: str = KIT) -> tuple[int, int]:
    """Kit layer by its name, e.g. 'Activ' (drawing) or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    table = layers(kit)
    if key not in table:
        raise KitError(f"the kit has no layer {key!r}")
    return table[key]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@lru_cache(maxsize=None)
def corners(limits: Path = LIMITS) -> tuple[Corner, ...]:
    if not Path(limits).is_file():
        raise KitError(f"missing limits file {limits}")
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    if data.get("kit") != KIT:
        raise KitError(f"{limits} is for kit {data.get('kit')!r}, not {KIT}")
    return tuple(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data["corner"])


def corner(name: str) -> Corner:
    table = {c.name: c for c in corners()}
    if name not in table:
        raise KitError(f"unknown corner {name!r}; the library has {', '.join(table)}")
    return table[name]


def snap(value_um: float) -> float:
    """Snap to the manufacturing grid, returning um."""
    return round(round(value_um / GRID) * GRID, 4)
