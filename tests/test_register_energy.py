import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from wolt import benches, kit, spice
from wolt.char import liberty, register, tables
from wolt.char.register import RegisterData
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_LIB = ROOT / "build" / "lib" / "wolt_tt_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
REGISTER = CELLS["dfrbp_1"]
SCALE = tables.Scale(1.2, 100e-12, 70e-12, 2e-15)
INPUTS = ("CLK", "D", "RESET_B")


# LIBERTY READER
@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)  # simple and complex, as text
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise ValueError(f"{self.kind} ({self.name}) has {len(found)} {kind} groups named {name!r}, not one")
        return found[0]

    def numbers(self, key: str = "values") -> list[float]:
        if key not in self.attributes:
            raise ValueError(f"{self.kind} ({self.name}) has no {key}")
        return [float(value) for value in re.findall(r"[^\s,\"]+", self.attributes[key])]


TOKEN = re.compile(r'"[^"]*"|[{}();:]|[^\s{}();:"]+')


def parse(text: str) -> Group:
    """The Liberty file's groups; anything out of place is an error."""
    tokens = TOKEN.findall(re.sub(r"/\*.*?\*/", " ", text.replace("\\\n", " "), flags=re.S))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise ValueError("the Liberty file ends inside a group")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise ValueError(f"expected {expected!r} at token {position}, found {token!r}")
        return token

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            separator = take()
            if separator == ":":
                value = []
                while (token := take()) != ";":
                    value.append(token)
                group.attributes[name] = " ".join(value)
                continue
            if separator != "(":
                raise ValueError(f"expected ':' or '(' after {name!r}, found {separator!r}")
            arguments = []
            while (token := take()) != ")":
                arguments.append(token)
            following = take()
            if following == "{":
                group.groups.append(body(Group(name, " ".join(arguments).strip('"'))))
            elif following == ";":
                group.attributes[name] = " ".join(arguments)
            else:
                raise ValueError(f"expected '{{' or ';' after {name} (...), found {following!r}")

    kind = take()
    take("(")
    name = take()
    take(")")
    take("{")
    found = body(Group(kind, name))
    if position != len(tokens):
        raise ValueError(f"{len(tokens) - position} tokens after the library's group")
    return found


def holds(when: str, levels: dict) -> bool:
    """A `when` of terms joined by & (each a pin, or ! and a pin) at the given levels."""
    result = True
    for term in when.strip('"').split("&"):
        match = re.fullmatch(r"(!?)(CLK|D|RESET_B|Q|Q_N)", term)
        if not match:
            raise ValueError(f"unreadable term {term!r} in when {when!r}")
        level = levels[match.group(2)]
        result = result and (not level if match.group(1) else bool(level))
    return result


def power_groups(cell: Group, pin: str) -> list[Group]:
    return cell.one("pin", pin).find("internal_power")


def entry(cell: Group, pin: str, edge: str, levels: dict) -> tuple[int, list[float]]:
    """The group of an input pin whose `when` holds before the edge, and its values; exactly one must."""
    matching = [(index, group) for index, group in enumerate(power_groups(cell, pin))
                if "related_pin" not in group.attributes and holds(group.attributes["when"], levels)]
    assert len(matching) == 1, (pin, edge, levels, [index for index, _ in matching])
    index, group = matching[0]
    return index, group.one(f"{edge}_power").numbers()


def arc_power(cell: Group, output: str, related: str) -> list[Group]:
    return [group for group in cell.one("pin", output).find("internal_power")
            if group.attributes.get("related_pin") == f'"{related}"']


def fires(pin: str, edge: str, levels: dict) -> tuple[str, str] | None:
    """(related pin, Q's edge) of the output arc that an input edge fires in a state, or None."""
    if pin == "CLK" and edge == "rise" and levels["RESET_B"] and levels["D"] != levels["Q"]:
        return "CLK", "rise" if levels["D"] else "fall"
    if pin == "RESET_B" and edge == "fall" and levels["Q"]:
        return "RESET_B", "fall"
    return None


# MADE-UP DATA
KEYS = sorted({key for groups in liberty.REGISTER_POWER.values() for _, *pair in groups for key in pair if key})


def _distinct(first: float, size: int = tables.SIZE) -> list[float]:
    return [first * (1 + 0.01 * k) for k in range(size)]


def _made_up() -> RegisterData:
    """A register whose every energy is distinct and nonzero; some passive ones are negative."""
    grid = [[1e-12 * (7 * i + j + 1) for j in range(tables.SIZE)] for i in range(tables.SIZE)]
    names = ("q_rise", "q_fall", "qn_rise", "qn_fall")
    clock = {key: grid for key in names + tuple(f"{name}_slew" for name in names)}
    clock["q_rise_energy"] = [[30e-15 + 1e-17 * (7 * i + j) for j in range(tables.SIZE)] for i in range(tables.SIZE)]
    clock["q_fall_energy"] = [[20e-15 + 1e-17 * (7 * i + j) for j in range(tables.SIZE)] for i in range(tables.SIZE)]
    reset = {key: grid for key in ("q_fall", "qn_rise", "q_fall_slew", "qn_rise_slew")}
    reset["energy"] = [[25e-15 + 1e-17 * (7 * i + j) for j in range(tables.SIZE)] for i in range(tables.SIZE)]
    passive = {key: _distinct((-1) ** n * (n + 1) * 1e-15) for n, key in enumerate(KEYS)}
    states = {register.state_name(state): 1e-11 for state in register.states()}
    return RegisterData(clock=clock, reset=reset,
                        constraints={kind: [[10e-12] * 3 for _ in range(3)] for kind in register.TABLES},
                        pulses={kind: [100e-12, 120e-12, 140e-12] for kind in register.PULSES},
                        capacitance={pin: (1e-15, 1.1e-15) for pin in INPUTS}, passive=passive, leakage=states)


def _written(data: RegisterData) -> str:
    cell = liberty.CellData(REGISTER, 30.0, register=data)
    return liberty.library("wolt_test", kit.corner("tt_1p20V_25C"), SCALE, [cell])


def _cell(text: str) -> Group:
    return parse(text).one("cell", REGISTER.name)


# WRITER
@pytest.mark.parametrize("key", KEYS)
def test_missing_event_energy_raises_naming_its_key(key):
    data = _made_up()
    del data.passive[key]
    with pytest.raises(liberty.LibertyError, match=rf"no internal energy {key} "):
        _written(data)


@pytest.mark.parametrize("values", [_distinct(1e-15, tables.SIZE - 1), _distinct(1e-15)[:-1] + [math.nan],
                                    _distinct(1e-15)[:-1] + [None]], ids=["six values", "nan", "none"])
def test_garbled_event_energy_raises(values):
    data = _made_up()
    data.passive["d_rise_clk_high"] = values
    with pytest.raises(liberty.LibertyError, match="internal energy d_rise_clk_high is"):
        _written(data)


def test_every_event_of_every_input_is_counted_exactly_once():
    data = _made_up()
    cell = _cell(_written(data))
    used = set()
    for state in register.states():
        levels = dict(zip(("CLK", "D", "RESET_B", "Q"), state), Q_N=1 - state[3])
        for pin in INPUTS:
            edge = "fall" if levels[pin] else "rise"
            index, values = entry(cell, pin, edge, levels)
            arc = fires(pin, edge, levels)
            if arc is None:
                assert len(values) == tables.SIZE and all(value != 0 for value in values), (pin, edge, state)
                used.add((pin, index, edge))
                continue

            # the arc on Q holds the whole event, the pin nothing and Q_N nothing
            related, output_edge = arc
            assert values == [0.0], (pin, edge, state)
            (group,) = arc_power(cell, "Q", related)
            table = group.one(f"{output_edge}_power").numbers()
            assert len(table) == tables.SIZE ** 2 and all(value != 0 for value in table)
            assert arc_power(cell, "Q_N", related) == []

    # every written table serves a state, and every measured energy is written once
    tables_found = [(pin, index, edge) for pin in INPUTS for index, group in enumerate(power_groups(cell, pin))
                    for edge in ("rise", "fall") if group.one(f"{edge}_power").name == "passive_7"]
    assert sorted(tables_found) == sorted(used)
    written = [tuple(power_groups(cell, pin)[index].one(f"{edge}_power").numbers()) for pin, index, edge in used]
    expected = [tuple(float(liberty._energy(value)) for value in data.passive[key]) for key in KEYS]
    assert sorted(written) == sorted(expected)


def test_every_group_of_a_pin_is_disjoint_from_the_others_and_all_cover_every_state():
    cell = _cell(_written(_made_up()))
    for pin in INPUTS:
        groups = power_groups(cell, pin)
        assert all("related_pin" not in group.attributes and "when" in group.attributes for group in groups)
        for state in register.states():
            levels = dict(zip(("CLK", "D", "RESET_B", "Q"), state), Q_N=1 - state[3])
            assert sum(holds(group.attributes["when"], levels) for group in groups) == 1, (pin, state)


# MEASUREMENT AGAINST THE GROUPS
def _measured_events() -> dict[str, tuple[str, str, str]]:
    """{key: (pin, edge, state before it)} of every window that a passive energy is taken from."""
    found = {}
    for scenario, marks in ((register.CLOCK, register.CLOCK_WINDOWS), (register.EVENTS, register.EVENT_WINDOWS)):
        before = register.follow(scenario)
        for name, index, *_ in marks:
            edge = scenario.edges[index]
            found[name] = (edge.pin, "rise" if edge.level else "fall", before[index])
    return found


def test_each_energy_is_measured_in_a_state_that_its_group_covers():
    windows = _measured_events()
    sources = dict(register.CLOCK_PASSIVE)
    sources.update({name: (name,) for name, _ in register.EVENT_WINDOWS})
    assert sorted(sources) == KEYS
    for pin, groups in liberty.REGISTER_POWER.items():
        for condition, *keys in groups:
            for edge, key in zip(("rise", "fall"), keys):
                if key is None:
                    continue
                for name in sources[key]:
                    measured_pin, measured_edge, state = windows[name]
                    levels = dict(zip(("CLK", "D", "RESET_B", "Q"), (int(level) for level in state)))
                    assert (measured_pin, measured_edge) == (pin, edge), key
                    assert all(levels[name_of] == level for name_of, level in condition.items()), (key, state)
                    assert fires(pin, edge, levels) is None, key


def test_follow_gives_the_clock_tables_own_states():
    after = register.follow(register.CLOCK)[1:]
    for name, index, state in register.CLOCK_WINDOWS:
        assert after[index] == state, name


def test_follow_refuses_a_scenario_it_cannot_order():
    released = register.Scenario("released", {"CLK": 0, "D": 1, "RESET_B": 1}, (register.Edge("CLK", 1, 1),), 0, 1, 2)
    with pytest.raises(spice.SpiceError, match="starts with RESET_B high"):
        register.follow(released)
    with pytest.raises(spice.SpiceError, match="skewed or coinciding"):
        register.follow(register.SCENARIOS["setup_rise"])
    with pytest.raises(spice.SpiceError, match="skewed or coinciding"):
        register.follow(register.SCENARIOS["clk_high"])


def test_event_points_take_every_ramp_at_one_slew_the_smallest_load_and_the_unit_step():
    for i in (0, tables.SIZE - 1):
        point = register.event_setting(SCALE, i)
        assert (point.clock, point.data, point.reset) == (SCALE.slews[i],) * 3
        assert point.load == SCALE.loads[0] and point.resolution == SCALE.unit


class _Stub:
    """A session whose every measure gives a value, with Q at the levels the events should leave."""

    def __init__(self, change=None):
        self.change = change or {}

    def point(self, params, analysis, measures, names):
        levels = register.follow(register.EVENTS)
        found = {}
        for name in names:
            if name.startswith("q_at_"):
                found[name] = int(levels[int(name[5:])][3]) * 1.2
            else:
                found[name] = 1e-15
        found.update(self.change)
        return found


def test_event_point_checks_q_before_every_edge():
    setting = register.setting(SCALE, load=0)
    values = register.events_point(_Stub(), setting)
    assert len([name for name in values if name.startswith("q_at_")]) == len(register.EVENTS.edges) + 1

    # Q high before the CLK fall at 23 spacings, and low before the RESET_B release at 11
    assert register.follow(register.EVENTS)[22][3] == "1"
    with pytest.raises(spice.MeasureError, match="Q is 0.5 V at 22.95 spacings, not high"):
        register.events_point(_Stub({"q_at_22": 0.5}), setting)
    with pytest.raises(spice.MeasureError, match="Q is 0.2 V at 10.95 spacings, not low"):
        register.events_point(_Stub({"q_at_10": 0.2}), setting)
    with pytest.raises(spice.MeasureError, match="no value for ground_d_rise_clk_high"):
        register.events_point(_Stub({"ground_d_rise_clk_high": None}), setting)


# TOGGLE LOOP
SLEW, LOAD = 3, 3  # index points of the Liberty's tables
SETTLE, CYCLES = 4, 4  # clock cycles before the measured ones, and measured ones (even)
HALF = 2e-9  # s, half the clock period, many times the register's slowest event at tt_1p20V_25C
VDD = 1.2
PORTS = ".subckt wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
LOOP = """* wolt_dfrbp_1 at tt_1p20V_25C toggling with Q_N wired to D
.lib cornerMOSlv.lib mos_tt
.temp 25
{options}
.include {netlist}

vsupply vdd 0 {vdd}
vground vss 0 0
vreset reset_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
vclk clk 0 pulse(0 {vdd} {delay:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})
xdut q q_n clk q_n reset_b vdd vss wolt_dfrbp_1
cq q 0 {load:.6e}
cqn q_n 0 {load:.6e}

.tran 1p {stop:.6e} 0 1p
{measures}
.end
"""


def _table(group: Group, index: int, column: int | None = None) -> float:
    values = group.numbers()
    if column is None:
        if len(values) != tables.SIZE:
            raise ValueError(f"{group.kind} ({group.name}) has {len(values)} values, not {tables.SIZE}")
        return values[index]
    if len(values) != tables.SIZE ** 2:
        raise ValueError(f"{group.kind} ({group.name}) has {len(values)} values, not {tables.SIZE ** 2}")
    return values[index * tables.SIZE + column]


def _interpolated(points: list[float], values: list[float], at: float) -> float:
    """Linear between the index points; outside them is an error, as no table is read there."""
    for low, high, first, second in zip(points, points[1:], values, values[1:]):
        if low <= at <= high:
            return first + (second - first) * (at - low) / (high - low)
    raise ValueError(f"{at:.4g} lies outside the index {points[0]:.4g} to {points[-1]:.4g}")


def _loop(folder, ramp: float, load: float) -> dict:
    """Charges from both supplies over the measured cycles, D's transitions there, and Q after each rising edge."""
    period = 2 * HALF
    delay = 1e-9
    start = delay + SETTLE * period - HALF / 2
    end = start + CYCLES * period
    measures = [f".meas tran supply integ i(vsupply) from={start:.6e} to={end:.6e}",
                f".meas tran ground integ i(vground) from={start:.6e} to={end:.6e}"]
    for edge, first, second in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        measures.append(f".meas tran d_{edge} trig v(q_n) val={first * VDD:g} {edge}=1 td={start:.6e} "
                        f"targ v(q_n) val={second * VDD:g} {edge}=1 td={start:.6e}")
    for cycle in range(CYCLES):
        at = delay + (SETTLE + cycle) * period + HALF / 2
        measures.append(f".meas tran q_{cycle} find v(q) at={at:.6e}")
    if PORTS not in NETLIST.read_text().splitlines():
        raise spice.SpiceError(f"{NETLIST} has other ports than {PORTS}")
    deck = LOOP.format(options=benches.OPTIONS, netlist=NETLIST, vdd=VDD, delay=delay, ramp=ramp, width=HALF - ramp,
                       period=period, load=load, stop=end + HALF, measures="\n".join(measures))
    log = spice.run(deck, folder, "toggle")
    found = {}
    for line in measures:
        name = line.split()[2]
        match = re.search(rf"^{name}\s+=\s+(\S+)", log, re.M)
        if match is None:
            raise spice.SpiceError(f"{folder}/toggle.log has no value of {name}")
        found[name] = float(match.group(1))
    levels = [found[f"q_{cycle}"] > VDD / 2 for cycle in range(CYCLES)]
    for cycle in range(CYCLES):
        value = found[f"q_{cycle}"]
        if 0.1 * VDD < value < 0.9 * VDD or (cycle and levels[cycle] == levels[cycle - 1]):
            raise spice.SpiceError(f"the register does not toggle: Q is {value:.4g} V in cycle {cycle}")
    found["window"] = end - start
    return found


def _levels(name: str) -> dict:
    levels = dict(zip(("CLK", "D", "RESET_B", "Q"), (int(level) for level in name)))
    levels["Q_N"] = 1 - levels["Q"]
    return levels


@pytest.mark.ngspice
def test_toggle_loop_energy_per_cycle_against_the_liberty(tmp_path, capsys):
    assert TYPICAL_LIB.is_file(), f"missing {TYPICAL_LIB}; run `make library`"
    assert NETLIST.is_file(), f"missing {NETLIST}; run `signoff extract signoff/wolt.toml wolt_dfrbp_1`"
    library = parse(TYPICAL_LIB.read_text())
    cell = library.one("cell", REGISTER.name)
    template = library.one("power_lut_template", "energy_7x7")
    slews = [value * liberty.TIME for value in template.numbers("index_1")]
    loads = [value * liberty.CAPACITANCE for value in template.numbers("index_2")]
    passive = library.one("power_lut_template", "passive_7")
    assert [value * liberty.TIME for value in passive.numbers("index_1")] == slews
    ramp, load = slews[SLEW], loads[LOAD]
    found = _loop(tmp_path, ramp, load)

    # The loop passes through four states, each for half a period, and toggles Q, Q_N and D once a cycle.
    # A power tool puts D's pin capacitance into the Q_N net's switching energy, so it comes off with
    # the loads. That capacitance is taken with the master open, so it also holds the charge that the
    # D net gives the master's node once CLK falls with D apart from Q, which the CLK fall entries leave
    # out because a source drives D where they are measured.
    leakage = {}
    for group in cell.find("leakage_power"):
        for name in ("1011", "0011", "1110", "0110"):
            if holds(group.attributes["when"], _levels(name)):
                leakage[name] = float(group.attributes["value"]) * liberty.POWER
    assert sorted(leakage) == ["0011", "0110", "1011", "1110"]
    pin_d = cell.one("pin", "D")
    capacitance_d = (float(pin_d.attributes["rise_capacitance"]) + float(pin_d.attributes["fall_capacitance"])) / 2
    drawn = (found["ground"] - found["supply"]) / 2 * VDD - sum(leakage.values()) * found["window"] / 4
    loop = drawn / CYCLES - load * VDD ** 2 - capacitance_d * liberty.CAPACITANCE * VDD ** 2 / 2

    # THE LIBERTY'S SUM
    # Per two cycles: CLK rises with D = 1 and Q = 0 and raises Q (Q's arc, the CLK entry zero), D falls
    # with CLK high, CLK falls with D = 0 and Q = 1; then CLK rises with D = 0 and Q = 1 and lowers Q,
    # D rises with CLK high, and CLK falls with D = 1 and Q = 0.
    (arc,) = arc_power(cell, "Q", "CLK")
    q_rise = _table(arc.one("rise_power"), SLEW, LOAD) * liberty.ENERGY
    q_fall = _table(arc.one("fall_power"), SLEW, LOAD) * liberty.ENERGY

    def pin_energy(pin, edge, state, slew):
        _, values = entry(cell, pin, edge, _levels(state))
        if values == [0.0]:
            return 0.0
        return _interpolated(slews, values, slew) * liberty.ENERGY

    clock_rise = (pin_energy("CLK", "rise", "0110", ramp), pin_energy("CLK", "rise", "0011", ramp))
    clock_fall = (pin_energy("CLK", "fall", "1011", ramp), pin_energy("CLK", "fall", "1110", ramp))
    data = (pin_energy("D", "fall", "1111", found["d_fall"] / benches.SWING),
            pin_energy("D", "rise", "1010", found["d_rise"] / benches.SWING))
    total = (q_rise + q_fall + sum(clock_rise) + sum(clock_fall) + sum(data)) / 2
    assert clock_rise == (0.0, 0.0)

    # the whole event written on the CLK pin as well
    doubled = total + (q_rise + q_fall) / 2

    with capsys.disabled():
        print(f"\ntoggle loop at CLK ramp {ramp * 1e12:.1f} ps, load {load * 1e15:.2f} fF: {loop * 1e15:.3f} fJ "
              f"a cycle, Liberty {total * 1e15:.3f} fJ (Q arc {q_rise * 1e15:.3f}, {q_fall * 1e15:.3f}; CLK fall "
              f"{clock_fall[0] * 1e15:.3f}, {clock_fall[1] * 1e15:.3f}; D {data[0] * 1e15:.3f}, {data[1] * 1e15:.3f} "
              f"at {found['d_fall'] / benches.SWING * 1e12:.1f}, {found['d_rise'] / benches.SWING * 1e12:.1f} ps), "
              f"{total / loop - 1:+.1%}; with the CLK rise entry as the whole event {doubled / loop - 1:+.1%}")
    assert total == pytest.approx(loop, rel=0.10, abs=0)
    assert abs(doubled / loop - 1) > 0.10
