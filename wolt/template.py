from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .kit import GRID, L_GATE, ROOT, KitError, corners

PATH = ROOT / "spec" / "template.yaml"
REQUIRED = ("s", "kn2", "kp2", "wn_um", "ln_um", "s_bal", "supplies")
FACTORS = ("kn2", "kp2")
LENGTHS = ("ln_um", "ln2_um", "lp2_um")
DEVICES = ("nmos", "pmos")

# Cells sized per device group, and their groups: the A pair and the lone B1 device in each network
GROUP_CELLS = ("aoi21_1", "oai21_1")
GROUP_ROLES = ("nA", "nB", "pA", "pB")
GROUP_KEYS = ("factor", "length_um")


class TemplateError(Exception):
    pass


@dataclass
class Template:
    s: float
    kn2: float | dict  # one value, or one per cell with an NMOS 2-stack
    kp2: float | dict  # the same for PMOS 2-stacks
    wn_um: float
    ln_um: float = L_GATE  # NMOS outside a stack
    ln2_um: float | dict = field(default_factory=dict)  # NMOS 2-stacks; Ln where a cell has none
    lp2_um: float | dict = field(default_factory=dict)  # PMOS 2-stacks; the kit's minimum where a cell has none
    groups: dict = field(default_factory=dict)  # {cell: {role: {factor, length_um}}} of the group cells
    s_bal: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)
    vth: dict = field(default_factory=dict)  # {corner: {device: V}} at the kit's minimum length
    vth_ln: dict = field(default_factory=dict)  # length_um, and the same at Ln
    skew: dict = field(default_factory=dict)
    in_context: dict = field(default_factory=dict)
    bound: float = 1.20
    misses: list = field(default_factory=list)
    made_by: dict = field(default_factory=dict)


def _entries(data: dict, key: str):
    value = data[key]
    if isinstance(value, dict):
        return [(f"{key} of {name}", item) for name, item in value.items()]
    return [(key, value)]


def _positive(path, label, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise TemplateError(f"{path}: {label} must be a positive number, not {value!r}")


def check_length(label: str, value, where="template") -> None:
    """A channel length in um: a number, at least the kit's minimum, on the manufacturing grid."""
    _positive(where, label, value)
    if value < L_GATE - 1e-9:
        raise TemplateError(f"{where}: {label} {value:g} um is under the kit's minimum length {L_GATE:g} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise TemplateError(f"{where}: {label} {value:g} um is off the {GRID * 1000:g} nm grid")


def check_thresholds(path, key: str, value, with_length: bool) -> None:
    """{corner: {nmos: V, pmos: V}} at the kit's corners, with length_um beside them where with_length."""
    if not isinstance(value, dict):
        raise TemplateError(f"{path}: {key} must be a mapping, not {value!r}")
    if not value:
        return
    entries = dict(value)
    if with_length:
        if "length_um" not in entries:
            raise TemplateError(f"{path}: {key} lacks length_um")
        check_length(f"{key} length_um", entries.pop("length_um"), path)
        if not entries:
            raise TemplateError(f"{path}: {key} has a length but no corner")
    try:
        known = [corner.name for corner in corners()]
    except KitError as error:
        raise TemplateError(f"{path}: cannot check the corners of {key}: {error}") from None
    for name, devices in entries.items():
        if name not in known:
            raise TemplateError(f"{path}: {key} has unknown corner {name!r}; the library has {', '.join(known)}")
        if not isinstance(devices, dict) or set(devices) != set(DEVICES):
            raise TemplateError(f"{path}: {key} at {name} must give exactly {' and '.join(DEVICES)}, not {devices!r}")
        for device in DEVICES:
            _positive(path, f"{key} {device} at {name}", devices[device])


def check_groups(path, value) -> None:
    """{cell: {role: {factor: F, length_um: L}}} with every group of every group cell."""
    if not isinstance(value, dict):
        raise TemplateError(f"{path}: groups must be a mapping, not {value!r}")
    unknown = [str(cell) for cell in value if cell not in GROUP_CELLS]
    if unknown:
        raise TemplateError(f"{path}: groups has unknown cells {', '.join(unknown)}; "
                            f"only {' and '.join(GROUP_CELLS)} are sized by group")
    for cell in GROUP_CELLS:
        if cell not in value:
            raise TemplateError(f"{path}: groups lacks {cell}")
        roles = value[cell]
        if not isinstance(roles, dict):
            raise TemplateError(f"{path}: groups of {cell} must be a mapping, not {roles!r}")
        for role in GROUP_ROLES:
            if role not in roles:
                raise TemplateError(f"{path}: groups of {cell} lacks group {role}")
        extra = [str(role) for role in roles if role not in GROUP_ROLES]
        if extra:
            raise TemplateError(f"{path}: groups of {cell} has unknown groups {', '.join(extra)}")
        for role in GROUP_ROLES:
            entry = roles[role]
            if not isinstance(entry, dict) or set(entry) != set(GROUP_KEYS):
                raise TemplateError(f"{path}: group {role} of {cell} must give exactly "
                                    f"{' and '.join(GROUP_KEYS)}, not {entry!r}")
            _positive(path, f"factor of group {role} of {cell}", entry["factor"])
            check_length(f"length_um of group {role} of {cell}", entry["length_um"], path)


def load(path: Path = PATH) -> Template:
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"missing {path}: run `wolt sweep-ratio` first")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TemplateError(f"{path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise TemplateError(f"{path} does not hold a mapping")
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise TemplateError(f"{path} lacks {', '.join(missing)}")
    known = set(Template.__dataclass_fields__)
    unknown = sorted(set(data) - known)
    if unknown:
        raise TemplateError(f"{path}: unknown keys {', '.join(unknown)}")
    for key in ("s", "wn_um") + FACTORS:
        for label, value in _entries(data, key):
            _positive(path, label, value)
    for key in LENGTHS:
        if key in data:
            for label, value in _entries(data, key):
                check_length(label, value, path)
    for key, with_length in (("vth", False), ("vth_ln", True)):
        if key in data:
            check_thresholds(path, key, data[key], with_length)
    if "groups" in data:
        check_groups(path, data["groups"])
    return Template(**data)


def factor(template: Template, name: str, cell: str) -> float:
    """A stack factor ('kn2' or 'kp2') of one cell."""
    value = getattr(template, name)
    if not isinstance(value, dict):
        return value
    if cell not in value:
        raise TemplateError(f"the template has no {name} for {cell}; it has {', '.join(value) or 'none'}")
    return value[cell]


def group(template: Template, cell: str, role: str) -> dict:
    """{factor, length_um} of one device group of a group cell."""
    if cell not in template.groups:
        raise TemplateError(f"the template has no groups for {cell}; run `wolt sweep-ratio` to size it by group")
    roles = template.groups[cell]
    if role not in roles:
        raise TemplateError(f"the template has no group {role} for {cell}; it has {', '.join(roles) or 'none'}")
    return roles[role]


def length(template: Template, kind: str, cell: str, stacked: bool) -> float:
    """Channel length in um of a device of kind 'n' or 'p' in cell, in a 2-stack or not."""
    if not stacked:
        return template.ln_um if kind == "n" else L_GATE
    name, default = ("ln2_um", template.ln_um) if kind == "n" else ("lp2_um", L_GATE)
    value = getattr(template, name)
    if isinstance(value, dict):
        return value.get(cell, default)
    return value


def save(template: Template, path: Path = PATH, header: str = "") -> None:
    data = {key: getattr(template, key) for key in Template.__dataclass_fields__}
    # a template without groups leaves the key out, because an empty mapping does not load
    if not data["groups"]:
        del data["groups"]
    text = yaml.safe_dump(data, sort_keys=False, default_flow_style=False)
    Path(path).write_text(header + text)
