from dataclasses import dataclass
from pathlib import Path

from . import kit, sizing
from .library import CELLS, PREFIX
from .template import Template

# Diffusion of a contacted source or drain (Cnt.c + Cnt.a + Cnt.f) and of a
# shared, uncontacted node between two gates (Gat.b), in um. Only the ngspice
# view carries these areas, so that a schematic-level sweep sees junction load.
CONTACTED = 0.34
SHARED = 0.18


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    role: str  # sizing role; its first letter is the kind


# NETLISTS
# Each stack is listed from the output towards the rail.
NETLISTS = {
    "inv_1": (
        Transistor("MN0", "Y", "A", "VSS", "VSS", "n"),
        Transistor("MP0", "Y", "A", "VDD", "VDD", "p"),
    ),
    "nand2_1": (
        Transistor("MN0", "Y", "A", "n0", "VSS", "n"),
        Transistor("MN1", "n0", "B", "VSS", "VSS", "n"),
        Transistor("MP0", "Y", "A", "VDD", "VDD", "p"),
        Transistor("MP1", "Y", "B", "VDD", "VDD", "p"),
    ),
    "nor2_1": (
        Transistor("MN0", "Y", "A", "VSS", "VSS", "n"),
        Transistor("MN1", "Y", "B", "VSS", "VSS", "n"),
        Transistor("MP0", "Y", "B", "p0", "VDD", "p"),
        Transistor("MP1", "p0", "A", "VDD", "VDD", "p"),
    ),
    # roles by device group: nA and pA take A1 and A2, nB and pB take B1
    "aoi21_1": (
        Transistor("MN0", "Y", "A1", "n0", "VSS", "nA"),
        Transistor("MN1", "n0", "A2", "VSS", "VSS", "nA"),
        Transistor("MN2", "Y", "B1", "VSS", "VSS", "nB"),
        Transistor("MP0", "Y", "B1", "p0", "VDD", "pB"),
        Transistor("MP1", "p0", "A1", "VDD", "VDD", "pA"),
        Transistor("MP2", "p0", "A2", "VDD", "VDD", "pA"),
    ),
    "oai21_1": (
        Transistor("MN0", "Y", "B1", "n0", "VSS", "nB"),
        Transistor("MN1", "n0", "A1", "VSS", "VSS", "nA"),
        Transistor("MN2", "n0", "A2", "VSS", "VSS", "nA"),
        Transistor("MP0", "Y", "A1", "p0", "VDD", "pA"),
        Transistor("MP1", "p0", "A2", "VDD", "VDD", "pA"),
        Transistor("MP2", "Y", "B1", "VDD", "VDD", "pB"),
    ),
}
NETLISTS.update({
    "buf_2": (
        Transistor("MN0", "A_N", "A", "VSS", "VSS", "n1"),
        Transistor("MP0", "A_N", "A", "VDD", "VDD", "p1"),
        Transistor("MN1", "X", "A_N", "VSS", "VSS", "n2"),
        Transistor("MP1", "X", "A_N", "VDD", "VDD", "p2"),
    ),
    # Cross-coupled ties: the output's own level holds the internal node that turns its driver on.
    "tiehi": (
        Transistor("MN0", "hold", "L_HI", "VSS", "VSS", "n"),
        Transistor("MP0", "L_HI", "hold", "VDD", "VDD", "p"),
    ),
    "tielo": (
        Transistor("MN0", "L_LO", "hold", "VSS", "VSS", "n"),
        Transistor("MP0", "hold", "L_LO", "VDD", "VDD", "p"),
    ),
})
# Positive-edge master-slave register of two transmission-gate multiplexer latches, after
# Digital Integrated Circuits for Communication, lecture 3: Designing Sequential Logic
# (Multiplexer-Based Latches; Master Slave Edge-triggered Register). CLK drives one inverter
# (cn), which drives the other (cp). The master (m1, m2) is transparent while CLK is low and the
# slave (s1, s2) while CLK is high. RESET_B acts through the master's forward NAND2 (m2), which
# no clock phase switches off, and through the slave's feedback NAND2 (sf), which holds s1 while
# CLK is low; while CLK is high the slave passes the master's reset level. Q and Q_N come from
# their own inverters.
NETLISTS["dfrbp_1"] = (
    # clock phases
    Transistor("MN0", "cn", "CLK", "VSS", "VSS", "n"),
    Transistor("MP0", "cn", "CLK", "VDD", "VDD", "p"),
    Transistor("MN1", "cp", "cn", "VSS", "VSS", "n"),
    Transistor("MP1", "cp", "cn", "VDD", "VDD", "p"),
    # master: data gate (on while CLK is low) and feedback gate (on while CLK is high)
    Transistor("MN2", "m1", "cn", "D", "VSS", "n"),
    Transistor("MP2", "m1", "cp", "D", "VDD", "p"),
    Transistor("MN3", "m1", "cp", "mf", "VSS", "nF"),
    Transistor("MP3", "m1", "cn", "mf", "VDD", "pF"),
    # master forward NAND2: m2 = !(m1 & RESET_B)
    Transistor("MN4", "m2", "m1", "n0", "VSS", "nA"),
    Transistor("MN5", "n0", "RESET_B", "VSS", "VSS", "nA"),
    Transistor("MP4", "m2", "m1", "VDD", "VDD", "p"),
    Transistor("MP5", "m2", "RESET_B", "VDD", "VDD", "p"),
    # master feedback inverter
    Transistor("MN6", "mf", "m2", "VSS", "VSS", "nF"),
    Transistor("MP6", "mf", "m2", "VDD", "VDD", "pF"),
    # slave: data gate (on while CLK is high) and feedback gate (on while CLK is low)
    Transistor("MN7", "s1", "cp", "m2", "VSS", "nS"),
    Transistor("MP7", "s1", "cn", "m2", "VDD", "p"),
    Transistor("MN8", "s1", "cn", "sf", "VSS", "nF"),
    Transistor("MP8", "s1", "cp", "sf", "VDD", "pF"),
    # slave forward inverter
    Transistor("MN9", "s2", "s1", "VSS", "VSS", "n"),
    Transistor("MP9", "s2", "s1", "VDD", "VDD", "p"),
    # slave feedback NAND2: sf = !(s2 & RESET_B)
    Transistor("MN10", "sf", "s2", "n1", "VSS", "nFA"),
    Transistor("MN11", "n1", "RESET_B", "VSS", "VSS", "nFA"),
    Transistor("MP10", "sf", "s2", "VDD", "VDD", "pF"),
    Transistor("MP11", "sf", "RESET_B", "VDD", "VDD", "pF"),
    # output inverters
    Transistor("MN12", "Q", "s1", "VSS", "VSS", "n"),
    Transistor("MP12", "Q", "s1", "VDD", "VDD", "pQ"),
    Transistor("MN13", "Q_N", "s2", "VSS", "VSS", "nQN"),
    Transistor("MP13", "Q_N", "s2", "VDD", "VDD", "p"),
)
NETLISTS["inv_4"] = NETLISTS["inv_1"]


def has_netlist(short: str) -> bool:
    return short in NETLISTS


def _devices(short, template, **overrides):
    if short not in NETLISTS:
        raise KeyError(f"{PREFIX}{short} has no schematic yet")
    sizes = sizing.widths(short, template, **overrides)
    for transistor in NETLISTS[short]:
        width = sizes[transistor.role]
        for finger in range(width.fingers):
            suffix = f"_{finger}" if width.fingers > 1 else ""
            yield transistor, transistor.name + suffix, width


def _model(role: str) -> str:
    return kit.NMOS if role[0] == "n" else kit.PMOS


def _um(value: float) -> str:
    return f"{value:.3f}u"


def cdl(short: str, template: Template) -> str:
    """The cell's transistor netlist for LVS, as CDL."""
    cell = CELLS[short]
    lines = [
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        "*.PININFO " + " ".join([f"{p}:I" for p in cell.inputs] + [f"{p}:O" for p in cell.outputs] + ["VDD:B", "VSS:B"]),
    ]
    for transistor, name, width in _devices(short, template):
        lines.append(f"{name} {transistor.drain} {transistor.gate} {transistor.source} {transistor.bulk} "
                     f"{_model(transistor.role)} m=1 w={_um(width.finger)} l={_um(width.length)} ng=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def spice(short: str, template: Template, name: str | None = None, **overrides) -> str:
    """The same netlist as an ngspice subcircuit, with estimated junction areas."""
    cell = CELLS[short]
    shared_nodes = {t.source for t in NETLISTS[short]} - {"VDD", "VSS"} - set(cell.ports)
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)}"]
    for transistor, device_name, width in _devices(short, template, **overrides):
        geometry = []
        for side, node in (("d", transistor.drain), ("s", transistor.source)):
            extent = SHARED if node in shared_nodes else CONTACTED
            geometry.append(f"a{side}={width.finger * extent:.4g}p p{side}={2 * (width.finger + extent):.4g}u")
        lines.append(f"X{device_name} {transistor.drain} {transistor.gate} {transistor.source} {transistor.bulk} "
                     f"{_model(transistor.role)} w={_um(width.finger)} l={_um(width.length)} ng=1 "
                     + " ".join(geometry))
    lines += [".ends", ""]
    return "\n".join(lines)


def write(shorts, template: Template, folder: Path) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for short in shorts:
        path = folder / f"{PREFIX}{short}.cdl"
        path.write_text(cdl(short, template))
        written.append(path)
    return written
