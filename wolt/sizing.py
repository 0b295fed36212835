import math
from dataclasses import dataclass

from . import kit
from .template import GROUP_CELLS, GROUP_ROLES, Template, TemplateError, factor, group, length

# Widest single finger that the row template holds between the taps and the
# gate-contact channel. The layout and the schematic both split wider devices.
MAX_FINGER = {"n": 0.96, "p": 1.24}
MIN_WIDTH = 0.15  # um, smallest width of the lv models
BUFFER_RATIO = 2  # buf_2's output stage over its input stage, which is the template inverter

# Least width whose diffusion holds a contact in the row, by kind. The NMOS least is wider
# because its contacts stop short of the channel pins.
CONTACTED_WIDTH = {"n": 0.325, "p": 0.30}

# Width of the flip-flop's feedback devices (the master's feedback inverter, the slave's
# feedback NAND2 and both feedback transmission gates), by kind. studies/dfrbp_hold.py holds the
# schematic at ss_0p45V_m40C with narrower feedback, and it keeps its state down to the models'
# least width, so the drawn width is the least that the row can contact.
FEEDBACK_WIDTH = dict(CONTACTED_WIDTH)

# The flip-flop's balance stages. Capturing a 1 pulls s1 down through the slave data gate's NMOS,
# whose gate cp comes one inverter after cn, so Q rises and Q_N falls late. A wider NMOS in that gate,
# a wider PMOS in the Q inverter and a wider NMOS in the Q_N inverter bring the two edges together
# (studies/dfrbp_balance.py, doc/register.rst). The slave gate's NMOS is the widest that leaves room
# for the poly run of band A under it in the register's row.
SLAVE_GATE_N = 0.73  # um
Q_PULL_UP = 1.5  # times s Wn
Q_N_PULL_DOWN = 5 / 3  # times Wn


# Cells whose sizing uses each stack factor
STACKS = {
    "kn2": ("nand2_1", "dfrbp_1"),
    "kp2": ("nor2_1",),
}

# Roles that sit in a 2-stack, which take the stack lengths
STACKED = {
    "nand2_1": ("n",),
    "nor2_1": ("p",),
    "dfrbp_1": ("nA", "nFA"),
}

# Cells whose 2-stacks are those of another cell, and take its stack factor and stack length:
# the flip-flop's two NAND2 gates are sized as wolt_nand2_1.
BORROWED = {"dfrbp_1": "nand2_1"}


def source(cell: str) -> str:
    """The cell whose stack factors and stack lengths a cell takes."""
    return BORROWED.get(cell, cell)


def stack_names(cell: str) -> list[str]:
    """The stack factors ('kn2', 'kp2') that size a cell."""
    return [name for name in ("kn2", "kp2") if cell in STACKS[name]]


@dataclass(frozen=True)
class Width:
    kind: str  # "n" or "p"
    fingers: int
    finger: float  # um, snapped to the grid
    length: float = kit.L_GATE  # um

    @property
    def total(self) -> float:
        return round(self.fingers * self.finger, 4)


def shifted(length_um: float, steps: int) -> float:
    """A drawn length moved by steps of the grid, as a gate-length bias moves it; never under the kit's minimum."""
    if steps == 0:
        return length_um
    return max(kit.L_GATE, kit.snap(length_um + steps * kit.GRID))


def device(kind: str, width_um: float, length_um: float = kit.L_GATE) -> Width:
    if width_um < MIN_WIDTH:
        raise ValueError(f"{kind}MOS width {width_um:.3f} um is under the model's {MIN_WIDTH} um")
    fingers = max(1, math.ceil(round(width_um / MAX_FINGER[kind], 6)))
    return Width(kind, fingers, kit.snap(width_um / fingers), kit.snap(length_um))


def group_base(kind: str, s: float, wn: float) -> float:
    """Width in um that a group factor multiplies: Wn for NMOS, s Wn for PMOS."""
    return wn if kind == "n" else s * wn


def widths(cell: str, template: Template, s: float | None = None, kn2: float | None = None,
           kp2: float | None = None, wn: float | None = None, wf: float | None = None,
           shift: int = 0) -> dict[str, Width]:
    """Device widths of a cell by role; the keyword values override the template's (for the sweep).

    shift moves every drawn length by that many grid steps, as the sweep's length steps do.
    """
    s = template.s if s is None else s
    wn = template.wn_um if wn is None else wn
    wp = s * wn
    if cell in GROUP_CELLS:
        found = {}
        for role in GROUP_ROLES:
            entry = group(template, cell, role)
            width = kit.snap(entry["factor"] * group_base(role[0], s, wn))
            try:
                found[role] = device(role[0], width, shifted(entry["length_um"], shift))
            except ValueError as error:
                raise TemplateError(f"group {role} of {cell}: {error}") from None
        return found
    names = stack_names(cell)
    if kn2 is None and "kn2" in names:
        kn2 = factor(template, "kn2", source(cell))
    if kp2 is None and "kp2" in names:
        kp2 = factor(template, "kp2", source(cell))
    wfn, wfp = (FEEDBACK_WIDTH["n"], FEEDBACK_WIDTH["p"]) if wf is None else (wf, wf)
    rules = {
        "inv_1": lambda: {"n": wn, "p": wp},
        "inv_4": lambda: {"n": 4 * wn, "p": 4 * wp},
        "nand2_1": lambda: {"n": kn2 * wn, "p": wp},
        "nor2_1": lambda: {"n": wn, "p": kp2 * wp},
        "buf_2": lambda: {"n1": wn, "p1": wp, "n2": BUFFER_RATIO * wn, "p2": BUFFER_RATIO * wp},
        "tiehi": lambda: {"n": wn, "p": wp},
        "tielo": lambda: {"n": wn, "p": wp},
        # n, p: the template inverter (clock and slave inverters, data transmission gates, the other half
        # of each output inverter); nA: the master's forward NAND2 stack; nF, pF: feedback devices; nFA: the
        # slave's feedback NAND2 stack; nS, pQ, nQN: the balance stages
        "dfrbp_1": lambda: {"n": wn, "p": wp, "nA": kn2 * wn, "nF": wfn, "pF": wfp, "nFA": kn2 * wfn,
                            "nS": SLAVE_GATE_N, "pQ": Q_PULL_UP * wp, "nQN": Q_N_PULL_DOWN * wn},
    }
    if cell not in rules:
        raise KeyError(f"no sizing rule for {cell}")
    stacked = STACKED.get(cell, ())
    return {role: device(role[0], value, shifted(length(template, role[0], source(cell), role in stacked), shift))
            for role, value in rules[cell]().items()}
