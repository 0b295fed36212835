from dataclasses import dataclass

from .. import benches
from ..benches import Arc, Stimulus, _check_ports, _connect, _format, _half, subckt_ports
from ..library import Cell
from ..spice import MAX_POINTS, SpiceError

SIZE = 7
SLEW_STEPS = tuple(2.0 ** (index - 3) for index in range(SIZE))  # times the FO4 transition
LOAD_STEPS = tuple(2.0 ** (index - 1) for index in range(SIZE))  # times wolt_inv_1's pin capacitance
WINDOW_LOAD = 2  # the window's unit grows with the load past this many inverter pins

# Under a fanout of four the output edge is faster than the FO4 delay that the step is scaled from,
# so the step shrinks with the load, to a quarter at one inverter pin or less. At ss_0p45V_m40C a
# step from the FO4 delay alone put output transitions at small loads 6 % high.
FINE_LOAD = 4  # inverter pins at and past which the step follows the FO4 delay
FINEST = 0.25  # of that step, at the smallest loads


def resolution(unit: float, load: float, capacitance: float) -> float:
    """The time that a point's largest step is scaled from: the unit, less under FINE_LOAD pins of load."""
    return unit * max(FINEST, min(1.0, load / (FINE_LOAD * capacitance)))


@dataclass(frozen=True)
class Scale:
    """A corner's index points, scaled from wolt_inv_1's FO4 chain and pin capacitance there."""

    vdd: float
    transition: float  # s, full swing, the library's view of the FO4 output transition
    unit: float  # s, FO4 delay
    capacitance: float  # F, wolt_inv_1's input pin

    def __post_init__(self):
        for name in ("vdd", "transition", "unit", "capacitance"):
            if not getattr(self, name) > 0:
                raise SpiceError(f"index scale {name} must be positive, not {getattr(self, name)!r}")

    @property
    def slews(self) -> tuple[float, ...]:
        """Input transitions as Liberty writes them: 20 % to 80 % over the derate, so a full swing."""
        return tuple(self.transition * step for step in SLEW_STEPS)

    @property
    def loads(self) -> tuple[float, ...]:
        return tuple(self.capacitance * step for step in LOAD_STEPS)

    def stimulus(self, slew: float, load: float) -> Stimulus:
        """The point's ramp, whose 20 % to 80 % time is the derated slew, with a window for its load."""
        unit = self.unit * max(1.0, load / (WINDOW_LOAD * self.capacitance))
        return Stimulus(self.vdd, slew * benches.SWING, unit, resolution(unit, load, self.capacitance))


NAMES = ("up", "down", "slew_up", "slew_down", "charge_up", "charge_down", "ground_up", "ground_down", "after_up",
         "after_down")


@dataclass(frozen=True)
class ArcTable:
    """The 7 by 7 points of one arc in one side state, all in one ngspice process."""

    arc: Arc
    scale: Scale
    netlist: str
    control: tuple[str, ...]
    points: tuple[tuple[int, int], ...]  # (slew index, load index) per point, in run order

    def deck(self, process: str, temp: float) -> str:
        return "\n".join([f"* {self.arc.pin} arc", f".lib cornerMOSlv.lib mos_{process}", f".temp {_format(temp)}",
                          self.netlist, ".control", *self.control, ".endc", ".end", ""])


def arc_table(cell: Cell, dut: str, arc: Arc, scale: Scale, include: str, only=None) -> ArcTable:
    """Every slew and load of one arc: the pin ramps up and down, the side inputs hold their state.

    Each point measures both 50 % delays, both output transitions from 20 % to 80 %, and the
    charge drawn from VDD and returned to VSS after each input edge. only limits the run to some
    (slew index, load index) points.
    """
    name, ports = subckt_ports(dut)
    _check_ports(name, ports, cell.ports)
    vdd = scale.vdd
    nets = {output: "out" for output in cell.outputs}
    nets[arc.pin] = "in"
    nets["VSS"] = "vss"
    for other, level in arc.side:
        nets[other] = "vdd" if level else "0"
    ports_line = _connect(ports, **nets)
    lines = [benches.OPTIONS, f".include {include}",
             ".param t1=1n t2=2n t3=3n t4=4n load=1f",
             f"vsupply vdd 0 {_format(vdd)}",
             "vground vss 0 0",
             f"vin in 0 pwl(0 0 {{t1}} 0 {{t2}} {_format(vdd)} {{t3}} {_format(vdd)} {{t4}} 0)",
             f"xdut {ports_line} {name}",
             "cload out 0 {load}"]
    out_up = "fall" if arc.inverting else "rise"
    out_down = "rise" if arc.inverting else "fall"
    half, low, high = _half(vdd), _format(0.2 * vdd), _format(0.8 * vdd)

    def slew(label, edge):
        start, end = (low, high) if edge == "rise" else (high, low)
        return f"meas tran {label} trig v(out) val={start} {edge}=1 targ v(out) val={end} {edge}=1"

    control, points = [], []
    for i, slew_value in enumerate(scale.slews):
        for j, load in enumerate(scale.loads):
            if only is not None and (i, j) not in only:
                continue
            stimulus = scale.stimulus(slew_value, load)
            t1, t3 = stimulus.rise_at, stimulus.fall_at
            control += [f"alterparam t1={_format(t1)}", f"alterparam t2={_format(t1 + stimulus.ramp)}",
                        f"alterparam t3={_format(t3)}", f"alterparam t4={_format(t3 + stimulus.ramp)}",
                        f"alterparam load={_format(load)}", "reset", stimulus.analysis(),
                        f"meas tran up trig v(in) val={half} rise=1 targ v(out) val={half} {out_up}=1",
                        f"meas tran down trig v(in) val={half} fall=1 targ v(out) val={half} {out_down}=1",
                        slew("slew_up", out_up), slew("slew_down", out_down),
                        f"meas tran charge_up integ i(vsupply) from={_format(t1)} to={_format(t3)}",
                        f"meas tran charge_down integ i(vsupply) from={_format(t3)} to={_format(stimulus.stop)}",
                        f"meas tran ground_up integ i(vground) from={_format(t1)} to={_format(t3)}",
                        f"meas tran ground_down integ i(vground) from={_format(t3)} to={_format(stimulus.stop)}",
                        f"meas tran after_up find v(out) at={_format(t3)}",
                        f"meas tran after_down find v(out) at={_format(stimulus.stop * 0.9999)}",
                        f'echo "@@ {len(points)} ' + " ".join(f"{key}=$&{key}" for key in NAMES) + '"',
                        "destroy all"]
            points.append((i, j))
    if len(points) > MAX_POINTS:
        raise SpiceError(f"{len(points)} points in one process, more than {MAX_POINTS}")
    return ArcTable(arc, scale, "\n".join(lines) + "\n", tuple(control), tuple(points))


@dataclass
class Measured:
    """One arc's tables in one side state, in s and J, indexed [slew][load]."""

    arc: Arc
    rise: list  # output rising delay
    fall: list
    rise_transition: list
    fall_transition: list
    rise_energy: list  # internal energy of the output's rising edge
    fall_energy: list


def measured(table: ArcTable, results: list[dict], leakage: dict[str, float]) -> Measured:
    """Tables from the points' results; leakage is {'up': W, 'down': W}, the cell's leakage in its
    state after the pin's rising and falling edge.

    Internal energy of an edge is the mean of the charge drawn from VDD and the charge returned to
    VSS, times VDD, less the leakage over the window and less half the load's C VDD^2. The mean
    splits the input driver's charge, which couples through the gate into both rails, evenly
    between the two edges, as the kit's Liberty does.
    """
    scale, arc = table.scale, table.arc
    vdd = scale.vdd
    empty = [[0.0] * SIZE for _ in range(SIZE)]
    found = {key: [row[:] for row in empty] for key in ("rise", "fall", "rise_transition", "fall_transition",
                                                       "rise_energy", "fall_energy")}
    for (i, j), values in zip(table.points, results):
        load = scale.loads[j]
        stimulus = scale.stimulus(scale.slews[i], load)
        stimulus.settled(f"{arc.pin} arc at slew {i}, load {j}", values["after_up"], values["after_down"],
                         high_after_rise=not arc.inverting)
        for key in ("up", "down", "slew_up", "slew_down"):
            if not 0 < values[key] <= stimulus.longest:
                raise SpiceError(f"{arc.pin} arc at slew {i}, load {j}: {key} {values[key]:.4g} s lies outside "
                                 f"the window (0 to {stimulus.longest:.4g} s)")
        windows = {"up": stimulus.fall_at - stimulus.rise_at, "down": stimulus.stop - stimulus.fall_at}
        for edge in ("up", "down"):
            output_rises = (edge == "up") != arc.inverting
            side = "rise" if output_rises else "fall"
            charge = (values[f"ground_{edge}"] - values[f"charge_{edge}"]) / 2
            energy = charge * vdd - leakage[edge] * windows[edge] - load * vdd * vdd / 2
            found[side][i][j] = values[edge]
            found[f"{side}_transition"][i][j] = values[f"slew_{edge}"] / benches.SWING
            found[f"{side}_energy"][i][j] = energy
    return Measured(arc, **found)
