from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .kit import ROOT

PATH = ROOT / "spec" / "template.yaml"
REQUIRED = ("s", "kn2", "kp2", "wn_um", "l_um", "s_bal", "supplies")


class TemplateError(Exception):
    pass


@dataclass
class Template:
    s: float
    kn2: float | dict  # one value, or one per cell with an NMOS 2-stack
    kp2: float | dict  # the same for PMOS 2-stacks
    wn_um: float
    l_um: float = 0.13
    s_bal: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)
    vth: dict = field(default_factory=dict)
    skew: dict = field(default_factory=dict)
    bound: float = 1.20
    misses: list = field(default_factory=list)
    made_by: dict = field(default_factory=dict)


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
    for key in ("s", "kn2", "kp2", "wn_um", "l_um"):
        values = data[key].items() if key in ("kn2", "kp2") and isinstance(data[key], dict) else [(key, data[key])]
        for name, value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise TemplateError(f"{path}: {key} of {name} must be a positive number, not {value!r}"
                                    if name != key else f"{path}: {key} must be a positive number, not {value!r}")
    known = set(Template.__dataclass_fields__)
    unknown = sorted(set(data) - known)
    if unknown:
        raise TemplateError(f"{path}: unknown keys {', '.join(unknown)}")
    return Template(**data)


def factor(template: Template, name: str, cell: str) -> float:
    """A stack factor ('kn2' or 'kp2') of one cell."""
    value = getattr(template, name)
    if not isinstance(value, dict):
        return value
    if cell not in value:
        raise TemplateError(f"the template has no {name} for {cell}; it has {', '.join(value) or 'none'}")
    return value[cell]


def save(template: Template, path: Path = PATH, header: str = "") -> None:
    data = {key: getattr(template, key) for key in Template.__dataclass_fields__}
    text = yaml.safe_dump(data, sort_keys=False, default_flow_style=False)
    Path(path).write_text(header + text)
