import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches
from ..library import Cell
from .tables import Measured, Scale

TIME = 1e-9  # s, Liberty's time unit
CAPACITANCE = 1e-12  # F
POWER = 1e-12  # W, leakage
ENERGY = 1e-12  # J, capacitance unit times volt squared
ENERGY_STEP = 1e-7  # pJ; energies near zero are written at this resolution
LOWER, UPPER = 20, 80  # slew thresholds, percent


class LibertyError(Exception):
    pass


@dataclass
class CellData:
    cell: Cell
    area: float  # um2
    capacitance: dict = field(default_factory=dict)  # pin -> (rise, fall) in F
    leakage: dict = field(default_factory=dict)  # input state, first input highest -> W
    arcs: list = field(default_factory=list)  # Measured, with their side states
    when: dict = field(default_factory=dict)  # Arc -> Liberty condition, where a pin has several states
    register: object = None  # register.RegisterData of a sequential cell


def condition(arc) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in arc.side)


def _state_condition(cell: Cell, state: str) -> str:
    if not cell.inputs:
        return ""
    return "&".join(pin if level == "1" else f"!{pin}" for pin, level in zip(cell.inputs, state))


def _number(value: float) -> str:
    return f"{value:.6g}"


def _energy(value: float) -> str:
    return _number(round(value / ENERGY / ENERGY_STEP) * ENERGY_STEP)


def _row(values, scale) -> str:
    return ", ".join(_number(value / scale) for value in values)


def _table(kind: str, template: str, scale: Scale, values, unit: float, writer=None) -> list[str]:
    rows = [", ".join(writer(value) for value in row) if writer else _row(row, unit) for row in values]
    lines = [f"{kind} ({template}) {{",
             f'  index_1 ("{_row(scale.slews, TIME)}");',
             f'  index_2 ("{_row(scale.loads, CAPACITANCE)}");',
             "  values ( \\"]
    lines += [f'    "{row}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines += ["  );", "}"]
    return lines


def _indent(lines, depth: int) -> list[str]:
    return [("  " * depth + line) if line else line for line in lines]


def library(name: str, corner, scale: Scale, cells: list[CellData]) -> str:
    """One Liberty file of the given cells at one corner."""
    lines = [f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  capacitive_load_unit (1, pf);",
             "  leakage_power_unit : \"1pW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  nom_process : 1;",
             f"  nom_voltage : {_number(corner.vdd)};",
             f"  nom_temperature : {_number(corner.temp)};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    voltage : {_number(corner.vdd)};",
             f"    temperature : {_number(corner.temp)};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             f"  slew_lower_threshold_pct_rise : {LOWER};",
             f"  slew_lower_threshold_pct_fall : {LOWER};",
             f"  slew_upper_threshold_pct_rise : {UPPER};",
             f"  slew_upper_threshold_pct_fall : {UPPER};",
             f"  slew_derate_from_library : {_number(benches.SWING)};",
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {_number(scale.slews[-1] / TIME)};",
             "  lu_table_template (delay_7x7) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(scale.slews, TIME)}");',
             f'    index_2 ("{_row(scale.loads, CAPACITANCE)}");',
             "  }",
             "  power_lut_template (energy_7x7) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(scale.slews, TIME)}");',
             f'    index_2 ("{_row(scale.loads, CAPACITANCE)}");',
             "  }"]
    if any(data.register for data in cells):
        lines += _register_templates(scale)
    for data in cells:
        lines += _indent(_register(data, scale) if data.register else _cell(data, scale), 1)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(data: CellData, scale: Scale) -> list[str]:
    cell = data.cell
    if not data.leakage:
        raise LibertyError(f"{cell.name} has no leakage")
    lines = [f"cell ({cell.name}) {{", f"  area : {_number(data.area)};",
             f"  cell_leakage_power : {_number(sum(data.leakage.values()) / len(data.leakage) / POWER)};"]
    for state, value in data.leakage.items():
        lines += ["  leakage_power () {"]
        when = _state_condition(cell, state)
        if when:
            lines.append(f'    when : "{when}";')
        lines += [f"    value : {_number(value / POWER)};", "  }"]
    for pin in cell.inputs:
        if pin not in data.capacitance:
            raise LibertyError(f"{cell.name} has no capacitance for pin {pin}")
        rise, fall = data.capacitance[pin]
        lines += [f"  pin ({pin}) {{", "    direction : input;",
                  f"    capacitance : {_number((rise + fall) / 2 / CAPACITANCE)};",
                  f"    rise_capacitance : {_number(rise / CAPACITANCE)};",
                  f"    fall_capacitance : {_number(fall / CAPACITANCE)};", "  }"]
    for output in cell.outputs:
        lines += [f"  pin ({output}) {{", "    direction : output;",
                  f'    function : "{cell.function[output]}";',
                  f"    max_capacitance : {_number(scale.loads[-1] / CAPACITANCE)};"]
        for table in data.arcs:
            lines += _indent(_timing(table, data.when.get(table.arc), scale), 2)
        lines.append("  }")
    lines.append("}")
    return lines


def _timing(table: Measured, when: str | None, scale: Scale) -> list[str]:
    arc = table.arc
    head = [f'related_pin : "{arc.pin}";']
    if when:
        head += [f'when : "{when}";', f'sdf_cond : "{when}";']
    lines = ["timing () {", *("  " + line for line in head),
             f"  timing_sense : {'negative_unate' if arc.inverting else 'positive_unate'};",
             "  timing_type : combinational;"]
    for kind, values in (("cell_rise", table.rise), ("rise_transition", table.rise_transition),
                         ("cell_fall", table.fall), ("fall_transition", table.fall_transition)):
        lines += _indent(_table(kind, "delay_7x7", scale, values, TIME), 1)
    lines += ["}", "internal_power () {", *("  " + line for line in head)]
    for kind, values in (("rise_power", table.rise_energy), ("fall_power", table.fall_energy)):
        lines += _indent(_table(kind, "energy_7x7", scale, values, ENERGY, _energy), 1)
    lines.append("}")
    return lines


# REGISTER
CONSTRAINT_INDEX = (1, 3, 5)  # slews of the 3 by 3 constraint tables, as register.CONSTRAINT_SLEWS
# Internal energy of the register's inputs, in groups whose `when` is the state before the edge: the
# condition, then the keys of the rising and the falling edge's energy. None stands where an output
# arc holds the event, and the group then writes a zero, because a timing tool adds the input pin's
# internal power to that of any arc the same edge fires. A condition names no more pins than it needs
# (no Q_N, and no Q under reset): OpenSTA weights a `when` by the product of its pins' duties, as if
# they were independent, so a redundant Q_N would halve a group's weight.
REGISTER_POWER = {
    "CLK": (({"D": 1, "RESET_B": 1, "Q": 1}, "clk_rise_d1_q1", "clk_fall_d1_q1"),
            ({"D": 1, "RESET_B": 1, "Q": 0}, None, "clk_fall_d1_q0"),
            ({"D": 0, "RESET_B": 1, "Q": 1}, None, "clk_fall_d0_q1"),
            ({"D": 0, "RESET_B": 1, "Q": 0}, "clk_rise_d0_q0", "clk_fall_d0_q0"),
            ({"D": 1, "RESET_B": 0}, "clk_rise_reset_d1", "clk_fall_reset_d1"),
            ({"D": 0, "RESET_B": 0}, "clk_rise_reset_d0", "clk_fall_reset_d0")),
    "D": (({"CLK": 1}, "d_rise_clk_high", "d_fall_clk_high"),
          ({"CLK": 0, "RESET_B": 1}, "d_rise_clk_low", "d_fall_clk_low"),
          ({"CLK": 0, "RESET_B": 0}, "d_rise_clk_low_reset", "d_fall_clk_low_reset")),
    # RESET_B never rises with Q high, and its fall from there is the clear arc on Q
    "RESET_B": (({"CLK": 1, "D": 1, "Q": 0}, "reset_rise_clk_high_d1", "reset_fall_clk_high_d1"),
                ({"CLK": 1, "D": 0, "Q": 0}, "reset_rise_clk_high_d0", "reset_fall_clk_high_d0"),
                ({"CLK": 0, "D": 1, "Q": 0}, "reset_rise_clk_low_d1", "reset_fall_clk_low_d1"),
                ({"CLK": 0, "D": 0, "Q": 0}, "reset_rise_clk_low_d0", "reset_fall_clk_low_d0"),
                ({"Q": 1}, None, None)),
}


def _register_templates(scale: Scale) -> list[str]:
    slews = [scale.slews[index] for index in CONSTRAINT_INDEX]
    return ["  lu_table_template (constraint_3x3) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{_row(slews, TIME)}");',
            f'    index_2 ("{_row(slews, TIME)}");',
            "  }",
            "  lu_table_template (width_3) {",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{_row(slews, TIME)}");',
            "  }",
            "  power_lut_template (passive_7) {",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{_row(scale.slews, TIME)}");',
            "  }"]


def _values(kind: str, template: str, rows, unit: float, writer=None) -> list[str]:
    write = writer or (lambda value: _number(value / unit))
    lines = [f"{kind} ({template}) {{", "  values ( \\"]
    lines += [f'    "{", ".join(write(value) for value in row)}"' + (", \\" if index < len(rows) - 1 else " \\")
              for index, row in enumerate(rows)]
    return lines + ["  );", "}"]


def _timing_group(related: str, kind: str, tables_of, sense: str | None = None, template: str = "delay_7x7",
                  scale: Scale | None = None) -> list[str]:
    lines = ["timing () {", f'  related_pin : "{related}";', f"  timing_type : {kind};"]
    if sense:
        lines.append(f"  timing_sense : {sense};")
    for name, values in tables_of:
        if template == "delay_7x7":
            lines += _indent(_table(name, template, scale, values, TIME), 1)
        else:
            lines += _indent(_values(name, template, values, TIME), 1)
    return lines + ["}"]


def _when(condition: dict) -> str:
    return "&".join(("" if condition[pin] else "!") + pin for pin in ("CLK", "D", "RESET_B", "Q") if pin in condition)


def _passive(cell: Cell, pin: str, passive: dict, size: int) -> list[str]:
    """The internal_power groups of one input of the register."""
    lines = []
    for condition, rise, fall in REGISTER_POWER[pin]:
        lines += ["internal_power () {", f'  when : "{_when(condition)}";']
        for kind, key in (("rise_power", rise), ("fall_power", fall)):
            if key is None:
                lines += _indent(_values(kind, "scalar", [[0.0]], ENERGY, _energy), 1)
                continue
            if key not in passive:
                raise LibertyError(f"{cell.name} has no internal energy {key} for pin {pin}")
            values = passive[key]
            if len(values) != size or not all(isinstance(value, float) and math.isfinite(value) for value in values):
                raise LibertyError(f"{cell.name}: internal energy {key} is {values!r}, not {size} finite values")
            lines += _indent(_values(kind, "passive_7", [values], ENERGY, _energy), 1)
        lines.append("}")
    return lines


def _register(data: CellData, scale: Scale) -> list[str]:
    """A rising-edge register with an active-low clear: CLK, D, RESET_B in, Q and Q_N out."""
    cell, found = data.cell, data.register
    states = found.leakage
    lines = [f"cell ({cell.name}) {{", f"  area : {_number(data.area)};",
             f"  cell_leakage_power : {_number(sum(states.values()) / len(states) / POWER)};"]
    for state, value in states.items():
        clk, d, reset, q = (level == "1" for level in state)
        when = "&".join([("" if clk else "!") + "CLK", ("" if d else "!") + "D", ("" if reset else "!") + "RESET_B",
                         ("" if q else "!") + "Q", ("!" if q else "") + "Q_N"])
        lines += ["  leakage_power () {", f'    when : "{when}";', f"    value : {_number(value / POWER)};", "  }"]
    lines += ["  ff (IQ, IQN) {", '    clocked_on : "CLK";', '    next_state : "D";', '    clear : "!RESET_B";', "  }"]

    def capacitance(pin):
        rise, fall = found.capacitance[pin]
        return [f"    capacitance : {_number((rise + fall) / 2 / CAPACITANCE)};",
                f"    rise_capacitance : {_number(rise / CAPACITANCE)};",
                f"    fall_capacitance : {_number(fall / CAPACITANCE)};"]

    pulses = found.pulses
    width_clk = _timing_group("CLK", "min_pulse_width", [("rise_constraint", [pulses["clk_high"]]),
                                                         ("fall_constraint", [pulses["clk_low"]])], template="width_3")
    size = len(scale.slews)
    lines += ["  pin (CLK) {", "    direction : input;", "    clock : true;", *capacitance("CLK"),
              *_indent(width_clk, 2), *_indent(_passive(cell, "CLK", found.passive, size), 2), "  }"]

    constraints = found.constraints
    setup = _timing_group("CLK", "setup_rising", [("rise_constraint", constraints["setup_rise"]),
                                                  ("fall_constraint", constraints["setup_fall"])],
                          template="constraint_3x3")
    hold = _timing_group("CLK", "hold_rising", [("rise_constraint", constraints["hold_rise"]),
                                                ("fall_constraint", constraints["hold_fall"])],
                         template="constraint_3x3")
    lines += ["  pin (D) {", "    direction : input;", "    nextstate_type : data;", *capacitance("D"),
              *_indent(setup, 2), *_indent(hold, 2), *_indent(_passive(cell, "D", found.passive, size), 2), "  }"]

    reset_width = [max(low, high) for low, high in zip(pulses["reset_low"], pulses["reset_low_clk_high"])]
    recovery = _timing_group("CLK", "recovery_rising", [("rise_constraint", constraints["recovery"])],
                             template="constraint_3x3")
    removal = _timing_group("CLK", "removal_rising", [("rise_constraint", constraints["removal"])],
                            template="constraint_3x3")
    width_reset = _timing_group("RESET_B", "min_pulse_width", [("fall_constraint", [reset_width])],
                                template="width_3")
    lines += ["  pin (RESET_B) {", "    direction : input;", *capacitance("RESET_B"), *_indent(recovery, 2),
              *_indent(removal, 2), *_indent(width_reset, 2),
              *_indent(_passive(cell, "RESET_B", found.passive, size), 2), "  }"]

    clock, reset = found.clock, found.reset
    for pin, function, prefix, clear_kind, clear_sense, clear_edge in (
            ("Q", "IQ", "q", "clear", "positive_unate", "fall"), ("Q_N", "IQN", "qn", "preset", "negative_unate", "rise")):
        arcs = _timing_group("CLK", "rising_edge", [("cell_rise", clock[f"{prefix}_rise"]),
                                                    ("rise_transition", clock[f"{prefix}_rise_slew"]),
                                                    ("cell_fall", clock[f"{prefix}_fall"]),
                                                    ("fall_transition", clock[f"{prefix}_fall_slew"])],
                             sense="non_unate", scale=scale)
        key = f"{prefix}_{clear_edge}"
        clear = _timing_group("RESET_B", clear_kind, [(f"cell_{clear_edge}", reset[key]),
                                                      (f"{clear_edge}_transition", reset[f"{key}_slew"])],
                              sense=clear_sense, scale=scale)
        lines += [f"  pin ({pin}) {{", "    direction : output;", f'    function : "{function}";',
                  f"    max_capacitance : {_number(scale.loads[-1] / CAPACITANCE)};", *_indent(arcs, 2),
                  *_indent(clear, 2)]
        if pin == "Q":
            # The whole cell's energy of each event goes on Q, so that a tool that adds up the
            # output pins' internal power counts it once.
            power = ["internal_power () {", '  related_pin : "CLK";']
            power += _indent(_table("rise_power", "energy_7x7", scale, clock["q_rise_energy"], ENERGY, _energy), 1)
            power += _indent(_table("fall_power", "energy_7x7", scale, clock["q_fall_energy"], ENERGY, _energy), 1)
            power += ["}", "internal_power () {", '  related_pin : "RESET_B";']
            power += _indent(_table("fall_power", "energy_7x7", scale, reset["energy"], ENERGY, _energy), 1)
            power.append("}")
            lines += _indent(power, 2)
        lines.append("  }")
    lines.append("}")
    return lines


# READING BACK
def middle_delays(text: str, cell_name: str) -> dict[str, tuple[float, float]]:
    """{related pin: (cell_rise, cell_fall) in ns} at the middle index point of each timing group of
    a cell in a Liberty file written here, the largest over a pin's side states."""
    start = re.search(rf"^\s*cell \({re.escape(cell_name)}\) \{{", text, re.M)
    if not start:
        raise LibertyError(f"no cell {cell_name} in the Liberty file")
    end = re.search(r"^  \}$", text[start.end():], re.M)
    if not end:
        raise LibertyError(f"cell {cell_name} is not closed in the Liberty file")
    body = text[start.end():start.end() + end.start()]
    found: dict[str, tuple[float, float]] = {}
    for group in re.finditer(r"timing \(\) \{(.*?)\n\s{6}\}", body, re.S):
        inside = group.group(1)
        pin = re.search(r'related_pin : "([^"]+)";', inside)
        if not pin:
            raise LibertyError(f"{cell_name}: a timing group without a related pin")
        delays = []
        for kind in ("cell_rise", "cell_fall"):
            table = re.search(rf"{kind} \(\w+\) \{{.*?values \( \\\n(.*?)\);", inside, re.S)
            if not table:
                raise LibertyError(f"{cell_name}: the {pin.group(1)} arc has no {kind} table")
            rows = re.findall(r'"([^"]*)"', table.group(1))
            middle = len(rows) // 2
            try:
                row = [float(value) for value in rows[middle].split(",")]
            except (ValueError, IndexError):
                raise LibertyError(f"{cell_name}: unreadable {kind} table of the {pin.group(1)} arc") from None
            delays.append(row[len(row) // 2])
        rise, fall = found.get(pin.group(1), (0.0, 0.0))
        found[pin.group(1)] = (max(rise, delays[0]), max(fall, delays[1]))
    return found


def write(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
