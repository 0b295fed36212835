import math
import re

import pytest

from wolt import benches, kit, schematic, spice
from wolt.library import CELLS
from wolt.template import Template

CASES = __import__("pathlib").Path(__file__).parent / "cases"
STIMULUS = benches.Stimulus(1.2, 60e-12, 70e-12)


# The groups that one stack factor of 2 per network gave the group cells before they were sized by
# group: every device of a 2-stack at 2, the others at 1, all at one length
STACKED_GROUPS = {"aoi21_1": {"nA": 2.0, "nB": 1.0, "pA": 2.0, "pB": 2.0},
                  "oai21_1": {"nA": 2.0, "nB": 2.0, "pA": 2.0, "pB": 1.0}}
GROUPS = {cell: {role: {"factor": factor, "length_um": 0.15} for role, factor in roles.items()}
          for cell, roles in STACKED_GROUPS.items()}


def _template(s=1.75, ln=0.15):
    return Template(s=s, kn2=2.0, kp2=2.0, wn_um=0.36, ln_um=ln, groups=GROUPS)


def _balance(cell, stimulus=STIMULUS):
    return benches.balance_bench(CELLS[cell], schematic.spice(cell, _template()), stimulus)


def _values(balance, delays, vdd=1.2):
    """Bench values from {tag: (tplh, tphl)}, with settled outputs."""
    values = {}
    for arc, tag in balance.arcs:
        tplh, tphl = delays[tag]
        values[f"up_{tag}"], values[f"down_{tag}"] = (tphl, tplh) if arc.inverting else (tplh, tphl)
        values[f"after_up_{tag}"] = 0.0 if arc.inverting else vdd
        values[f"after_down_{tag}"] = vdd if arc.inverting else 0.0
    return values


# ARCS
def test_every_sensitising_side_state_is_an_arc():
    states = {pin: sorted(a.state for a in benches.arcs(CELLS["aoi21_1"]) if a.pin == pin) for pin in ("A1", "B1")}
    assert states == {"A1": ["10"], "B1": ["00", "01", "10"]}
    states = {pin: sorted(a.state for a in benches.arcs(CELLS["oai21_1"]) if a.pin == pin) for pin in ("A1", "B1")}
    assert states == {"A1": ["01"], "B1": ["01", "10", "11"]}
    assert all(arc.inverting for arc in benches.arcs(CELLS["nor2_1"]))


def test_side_inputs_sit_at_their_state():
    netlist = _balance("aoi21_1").bench.netlist
    copies = re.findall(r"^xdut_(b1_\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) wolt_aoi21_1$", netlist, re.M)
    # ports Y A1 A2 B1 VDD VSS
    assert sorted((a1, a2) for _, _, a1, a2, _, _, _ in copies) == [("0", "0"), ("0", "vdd"), ("vdd", "0")]


# THE FIGURE
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_skew_takes_either_edge_as_the_slower(slow_edge):
    balance = _balance("inv_1")
    (_, tag), = balance.arcs
    delays = (1.25e-10, 1.0e-10) if slow_edge == "rise" else (1.0e-10, 1.25e-10)
    rows = balance.skews(_values(balance, {tag: delays}))
    assert rows[0][1:3] == delays
    assert balance.skew(_values(balance, {tag: delays})) == pytest.approx(1.25, rel=1e-6, abs=0)


@pytest.mark.parametrize("slow", [0, 1])
def test_worst_arc_sets_the_skew(slow):
    balance = _balance("nand2_1")
    delays = {tag: (1.3e-10 if index == slow else 1.05e-10, 1.0e-10) for index, (_, tag) in enumerate(balance.arcs)}
    assert balance.skew(_values(balance, delays)) == pytest.approx(1.3, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_a_state_that_is_not_the_slowest_can_be_the_worst(order):
    balance = _balance("aoi21_1")
    b1 = [tag for arc, tag in balance.arcs if arc.pin == "B1"]
    delays = {tag: (1.0e-10, 1.0e-10) for _, tag in balance.arcs}
    # One B1 state is slower on both edges but balanced; another is faster and skewed.
    slow, skewed = (b1[0], b1[1]) if order == 0 else (b1[1], b1[0])
    delays[slow] = (3.0e-10, 3.0e-10)
    delays[skewed] = (1.0e-10, 1.4e-10)
    assert balance.skew(_values(balance, delays)) == pytest.approx(1.4, rel=1e-6, abs=0)


def test_delay_past_the_window_is_an_error():
    balance = _balance("inv_1")
    (_, tag), = balance.arcs
    longest = STIMULUS.longest
    assert balance.skew(_values(balance, {tag: (longest, longest / 2)})) == pytest.approx(2.0, rel=1e-6, abs=0)
    with pytest.raises(spice.SpiceError, match="longer than the bench allows"):
        balance.skew(_values(balance, {tag: (longest * 1.01, longest / 2)}))


def test_unsettled_output_is_an_error():
    balance = _balance("inv_1")
    (_, tag), = balance.arcs
    values = _values(balance, {tag: (1e-10, 1e-10)})
    values[f"after_up_{tag}"] = 0.1 * 1.2 + 0.001
    with pytest.raises(spice.SpiceError, match="too short"):
        balance.skews(values)
    values[f"after_up_{tag}"] = 0.1 * 1.2 - 0.001
    balance.skews(values)


def test_negative_pin_charge_is_an_error():
    balance = _balance("inv_1")
    with pytest.raises(spice.SpiceError, match="not a positive one"):
        balance.capacitance({"cap_a": -1e-15})


# STIMULUS
def _pwl(netlist, name):
    text = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", netlist, re.M).group(1).split()
    return [(float(t), float(v)) for t, v in zip(text[::2], text[1::2])]


def _crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_ramp_is_the_transition_on_both_edges():
    stimulus = benches.Stimulus(0.45, 3.1e-9, 4.9e-9)
    points = _pwl(_balance("nand2_1", stimulus).bench.netlist, "vramp")
    rising, falling = points[:4], points[3:]
    # Hand calculation: a straight ramp of 0.45 V over 3.1 ns / 0.6 crosses 20 % and 80 % 0.6 of it apart.
    for edge in (rising, falling):
        low, high = _crossing(edge, 0.2 * 0.45), _crossing(edge, 0.8 * 0.45)
        assert abs(high - low) == pytest.approx(3.1e-9, rel=1e-6, abs=0)
    assert points[2][0] - points[1][0] == pytest.approx(3.1e-9 / 0.6, rel=1e-6, abs=0)


def test_non_positive_stimulus_is_refused():
    for values in ((0.0, 1e-10, 1e-10), (1.2, -1e-10, 1e-10), (1.2, 1e-10, 0.0)):
        with pytest.raises(spice.SpiceError, match="must be positive"):
            benches.Stimulus(*values)


# NETLISTS
def test_bench_follows_the_port_order_of_the_netlist():
    dut = schematic.spice("nand2_1", _template())
    reordered = dut.replace(".subckt wolt_nand2_1 Y A B VDD VSS", ".subckt wolt_nand2_1 VSS B A Y VDD")
    netlist = benches.balance_bench(CELLS["nand2_1"], reordered, STIMULUS).bench.netlist
    assert re.search(r"^xdut_a_0 0 vdd in_a_0 y_a_0 vdd wolt_nand2_1$", netlist, re.M)
    with pytest.raises(spice.SpiceError, match="has ports"):
        benches.balance_bench(CELLS["nand2_1"], dut.replace(" B VDD", " B C VDD"), STIMULUS)


@pytest.mark.parametrize("text", ["", "* no subcircuit here\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"])
def test_netlist_without_a_subcircuit_fails(text):
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        benches.balance_bench(CELLS["inv_1"], text, STIMULUS)
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        benches.chain_bench(text, STIMULUS)


def test_every_load_in_the_chain_is_loaded():
    inverter = schematic.spice("inv_1", _template(), name="chain_inv")
    netlist = benches.chain_bench(inverter, STIMULUS).netlist
    drivers = {}
    for line in netlist.splitlines():
        if line.startswith("x"):
            _, output, into, *_ = line.split()
            drivers.setdefault(into, []).append(output)
    # Every stage drives the next and three side loads; every side load drives four inverters.
    for stage in range(1, benches.STAGES):
        assert len(drivers[f"c{stage}"]) == benches.FANOUT
    side_loads = [node for node in drivers if node.startswith("d")]
    assert side_loads and all(len(drivers[node]) == benches.FANOUT for node in side_loads)


# IN-CONTEXT CHAIN
def _chain_values(unit, transition):
    return {"tplh": unit * 1.05, "tphl": unit * 0.95, "rise": transition, "fall": transition,
            "settle_low": 0.0, "settle_high": 1.2}


def test_chain_window_follows_its_own_delay():
    calls = []

    def simulate(bench):
        calls.append(bench)
        stop = float(bench.analysis.split()[2])
        if stop < 1e-9:  # window far too short for a 200 ps delay
            raise spice.MeasureError("measure failed")
        return _chain_values(200e-12, 150e-12)

    chain = benches.settle_chain(simulate, schematic.spice("inv_1", _template(), name="i"), 1.2, 5e-12)
    assert chain.unit == pytest.approx(200e-12, rel=1e-6, abs=0)
    assert chain.ratio == pytest.approx(1.05 / 0.95, rel=1e-6, abs=0)
    assert chain.skew == pytest.approx(1.05 / 0.95, rel=1e-6, abs=0)
    assert len(calls) <= benches.CHAIN_TRIES


@pytest.mark.parametrize("error, message, runs", [
    (spice.MeasureError("measure failed"), "no settled FO4 chain", benches.CHAIN_TRIES),
    (spice.SpiceError("ngspice exited with 1"), "exited", 1),
])
def test_chain_that_fails_ends_after_a_fixed_count(error, message, runs):
    calls = []

    def simulate(bench):
        calls.append(bench)
        raise error

    with pytest.raises(spice.SpiceError, match=message):
        benches.settle_chain(simulate, schematic.spice("inv_1", _template(), name="i"), 1.2, 5e-12)
    assert len(calls) == runs


def test_chain_edge_outside_the_window_is_an_error():
    values = _chain_values(70e-12, 60e-12)
    values["fall"] = STIMULUS.longest * 1.01
    with pytest.raises(spice.SpiceError, match="outside the bench's window"):
        benches.chain_result(values, STIMULUS)


# RC FIT
def test_rc_fit_against_a_hand_calculation():
    loads = (4e-15, 12e-15)
    # t50 = p + ln 2 R C, with R 10 kohm rising, 5 kohm falling, p 20 ps and 15 ps
    values = {}
    for index, load in enumerate(loads):
        values[f"rise{index}"] = 20e-12 + math.log(2) * 10e3 * load
        values[f"fall{index}"] = 15e-12 + math.log(2) * 5e3 * load
    fit = benches.resistance(values, loads)
    assert (fit.rise, fit.fall) == (pytest.approx(10e3, rel=1e-6, abs=0), pytest.approx(5e3, rel=1e-6, abs=0))
    assert (fit.rise_at_zero, fit.fall_at_zero) == (pytest.approx(20e-12, rel=1e-6, abs=0), pytest.approx(15e-12, rel=1e-6, abs=0))
    assert fit.ratio(1.5) == pytest.approx(3.0, rel=1e-6, abs=0)
    step = benches.resistance({"rise0": values["rise0"], "fall0": values["fall0"]}, loads[:1])
    assert step.rise == pytest.approx(10e3 + 20e-12 / (math.log(2) * 4e-15), rel=1e-6, abs=0)


def test_rc_fit_needs_growing_delays_and_loads():
    with pytest.raises(spice.SpiceError, match="do not grow"):
        benches.resistance({"rise0": 2e-11, "rise1": 1e-11, "fall0": 1e-11, "fall1": 2e-11}, (4e-15, 8e-15))
    with pytest.raises(spice.SpiceError, match="two increasing"):
        benches.resistance({}, (8e-15, 4e-15))


# NGSPICE
def _run(bench, folder, name, probe=""):
    text = spice.run(spice.deck([bench], "tt", 25, probe=probe), folder, name)
    return text, spice.parse(text, 1, bench.reported)[0]


def _load_run(folder):
    balance = _balance("inv_1")
    (_, tag), = balance.arcs
    text, values = _run(balance.bench, folder, "load", probe=f"print @cload_{tag}[capacitance]")
    charge = {name: float(value) for name, value in re.findall(r"^(q[rf]_\S+)\s+=\s+(\S+)", text, re.M)}
    load = float(re.search(rf"@cload_{tag}\[capacitance\] = (\S+)", text).group(1))
    return balance, tag, values, charge, load


@pytest.mark.ngspice
def test_load_is_four_times_the_measured_pin_capacitance(tmp_path):
    balance, tag, values, charge, load = _load_run(tmp_path)
    # Hand calculation from the logged charges: both full edges over twice the swing, times four
    hand = 4 * (charge[f"qr_{tag}"] - charge[f"qf_{tag}"]) / (2 * 1.2)
    assert load == pytest.approx(hand, rel=1e-4, abs=0)
    assert 4 * balance.capacitance(values)["A"] == pytest.approx(load, rel=1e-4, abs=0)
    assert 0.5e-15 < balance.capacitance(values)["A"] < 5e-15


FINE_STEP = 1e-13  # s, a seventieth of the bench's own step at STIMULUS


@pytest.mark.ngspice
def test_pin_charge_against_a_finer_time_step(tmp_path):
    balance, tag, _, charge, _ = _load_run(tmp_path / "bench")
    coarse = charge[f"qr_{tag}"] - charge[f"qf_{tag}"]
    bench = balance.bench
    analysis = f"tran {FINE_STEP:g} {STIMULUS.stop:.9g} 0 {FINE_STEP:g}"
    fine_bench = spice.Bench(bench.netlist, analysis, tuple(line.replace(bench.analysis, analysis)
                                                            for line in bench.measures),
                             bench.names, bench.variables)
    text, _ = _run(fine_bench, tmp_path / "fine", "fine")
    fine = {name: float(value) for name, value in re.findall(r"^(q[rf]_\S+)\s+=\s+(\S+)", text, re.M)}
    # Both full edges together, which is all the bench uses, against a run with a much finer step
    assert coarse == pytest.approx(fine[f"qr_{tag}"] - fine[f"qf_{tag}"], rel=1e-3, abs=0)
    # The finer run moves the same charge on both edges, because the models' charge is a state function
    assert fine[f"qr_{tag}"] == pytest.approx(-fine[f"qf_{tag}"], rel=1e-3, abs=0)


# Listed miss. At the bench's own time step the charge of each single edge carries an integration
# error of about 0.3 %, opposite on the two edges, so the edges differ by about 0.6 %. The pin
# capacitance takes both edges together, which the test above holds within 0.1 % of a finer step.
@pytest.mark.ngspice
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss: the rising edge's pin charge equals the falling edge's within 0.1 % at the "
                          "bench's own time step (measured 2.458 fC against 2.444 fC)")
def test_each_edge_moves_the_same_pin_charge(tmp_path):
    _, tag, _, charge, _ = _load_run(tmp_path)
    assert charge[f"qr_{tag}"] == pytest.approx(-charge[f"qf_{tag}"], rel=1e-3, abs=0)


def _plain(netlist_path, name, stimulus, load, folder):
    deck = (CASES / "plain_transient.sp").read_text().format(
        netlist=netlist_path, name=name, vdd=stimulus.vdd, half=stimulus.vdd / 2, rise_at=stimulus.rise_at,
        rise_end=stimulus.rise_at + stimulus.ramp, fall_at=stimulus.fall_at, fall_end=stimulus.fall_at + stimulus.ramp,
        load=load, step=min(stimulus.ramp, stimulus.unit) / 50, stop=stimulus.stop)
    text = spice.run(deck, folder, "plain")
    return {key: float(value) for key, value in re.findall(r"^(tplh|tphl)\s+=\s+(\S+)", text, re.M)}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["template", "skewed"])
def test_bench_against_a_plain_transient(tmp_path, template, case):
    if case == "template":
        netlist = schematic.spice("inv_1", template)
    else:
        netlist = (CASES / "skewed_inverter.sp").read_text()
    path = tmp_path / "inverter.sp"
    path.write_text(netlist)
    name, _ = benches.subckt_ports(netlist)
    cell = CELLS["inv_1"]
    balance = benches.balance_bench(cell, netlist, STIMULUS)
    _, values = _run(balance.bench, tmp_path, "bench")
    (_, tplh, tphl, _), = balance.skews(values)
    plain = _plain(path, name, STIMULUS, 4 * balance.capacitance(values)["A"], tmp_path)
    assert tplh == pytest.approx(plain["tplh"], rel=0.01, abs=0)
    assert tphl == pytest.approx(plain["tphl"], rel=0.01, abs=0)
    if case == "skewed":
        # A swap of the edges would move each by far more than the tolerance.
        assert plain["tplh"] / plain["tphl"] > 1.2


# LEAKAGE
def test_every_input_vector_has_its_own_supply():
    bench = benches.leakage_bench(CELLS["nand2_1"], schematic.spice("nand2_1", _template()), 1.2)
    assert bench.names == ("leak0", "leak1", "leak2", "leak3")
    assert re.search(r"^xdut2 out2 high2 0 supply2 0 wolt_nand2_1$", bench.netlist, re.M)  # A=1, B=0


@pytest.mark.parametrize("values", [{"leak0": 1e-11, "leak1": 0.0}, {"leak0": -1e-12, "leak1": 1e-11}])
def test_non_positive_leakage_is_an_error(values):
    with pytest.raises(spice.SpiceError, match="not a positive leakage"):
        benches.leakage(CELLS["inv_1"], values)


def _kit_inverter():
    """The kit's inverter, renamed and given the library's port order."""
    path = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = path.read_text()
    start = text.index(".subckt sg13g2_inv_1")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


@pytest.mark.ngspice
def test_leakage_of_the_kits_inverter_against_its_liberty(tmp_path):
    # Second source: the kit's own typical Liberty gives 43.5 pW with A low and 82.5 pW with A high.
    netlist = _kit_inverter()
    bench = benches.leakage_bench(CELLS["inv_1"], netlist, 1.2)
    found = benches.leakage(CELLS["inv_1"], spice.simulate([bench], "tt", 25, tmp_path)[0])
    assert found["0"] == pytest.approx(43.5e-12, rel=0.1, abs=0)
    assert found["1"] == pytest.approx(82.5e-12, rel=0.1, abs=0)


def test_a_fixed_load_replaces_the_measured_one():
    control = benches.balance_bench(CELLS["inv_1"], schematic.spice("inv_1", _template()), STIMULUS,
                                    load=7e-15).bench.measures
    assert "let l_a = 7e-15" in control and "alterparam cload_a = $&l_a" in control
    default = _balance("inv_1").bench.measures
    assert f"let l_a = {benches.FANOUT} * c_a" in default


# FO4 CHAIN AGAINST A PLAIN DECK
EXTRACTED = CASES.parent.parent / "build" / "extracted"

PLAIN_CHAIN = """* FO4 chain of wolt_inv_1, plain deck
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
.options reltol=1e-4

vsupply vdd 0 {vdd}
vin n0 0 pwl(0 0 {rise_at} 0 {rise_end} {vdd} {fall_at} {vdd} {fall_end} 0)
{stages}

.tran {step} {stop} 0 {step}
.meas tran in_rise when v(n2)={half} rise=1
.meas tran in_fall when v(n2)={half} fall=1
.meas tran out_fall when v(n3)={half} fall=1
.meas tran out_rise when v(n3)={half} rise=1
.meas tran rise_low when v(n3)={low} rise=1
.meas tran rise_high when v(n3)={high} rise=1
.meas tran fall_high when v(n3)={high} fall=1
.meas tran fall_low when v(n3)={low} fall=1
.end
"""


def _plain_stages() -> str:
    """Five stages of wolt_inv_1 (ports Y A VDD VSS); each drives the next and three side loads,
    the last drives four, and every side load drives four inverters."""
    lines = []
    for stage in range(1, 6):
        lines.append(f"xs{stage} n{stage} n{stage - 1} vdd 0 wolt_inv_1")
        for side in range(3 if stage < 5 else 4):
            lines.append(f"xl{stage}{side} l{stage}{side} n{stage} vdd 0 wolt_inv_1")
            lines += [f"xf{stage}{side}{end} f{stage}{side}{end} l{stage}{side} vdd 0 wolt_inv_1" for end in range(4)]
    return "\n".join(lines)


@pytest.mark.ngspice
def test_fo4_chain_against_a_plain_deck(tmp_path, monkeypatch):
    path = EXTRACTED / "wolt_inv_1.spice"
    assert path.is_file(), f"missing {path}; run `signoff extract signoff/wolt.toml wolt_inv_1`"
    text = path.read_text()
    assert benches.subckt_ports(text) == ("wolt_inv_1", ["Y", "A", "VDD", "VSS"]), "the plain deck wires Y A VDD VSS"
    corner = kit.corner("tt_1p20V_25C")

    # product run, keeping the stimulus of its last chain
    stimuli = []
    chain_bench = benches.chain_bench

    def recorded(inverter, stimulus, include=None):
        stimuli.append(stimulus)
        return chain_bench(inverter, stimulus, include)

    monkeypatch.setattr(benches, "chain_bench", recorded)
    chain = benches.settle_chain(
        lambda bench: spice.simulate([bench], corner.process, corner.temp, tmp_path / "product", "chain")[0],
        text, corner.vdd, benches.first_guess(corner.vdd), include=str(path))
    stimulus = stimuli[-1]

    # plain deck
    vdd = corner.vdd
    deck = PLAIN_CHAIN.format(
        netlist=path, vdd=vdd, half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd, stages=_plain_stages(),
        rise_at=stimulus.rise_at, rise_end=stimulus.rise_at + stimulus.ramp, fall_at=stimulus.fall_at,
        fall_end=stimulus.fall_at + stimulus.ramp, step=min(stimulus.ramp, stimulus.unit) / 50, stop=stimulus.stop)
    log = spice.run(deck, tmp_path / "plain", "plain")
    found = {}
    for name in ("in_rise", "in_fall", "out_fall", "out_rise", "rise_low", "rise_high", "fall_high", "fall_low"):
        match = re.search(rf"^{name}\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)
        assert match, f"the plain deck reports no number for {name}"
        found[name] = float(match.group(1))
    plain = benches.Chain(tplh=found["out_rise"] - found["in_fall"], tphl=found["out_fall"] - found["in_rise"],
                          rise=found["rise_high"] - found["rise_low"], fall=found["fall_low"] - found["fall_high"])
    for key in ("tplh", "tphl", "rise", "fall", "unit", "transition", "ratio"):
        product, second = getattr(chain, key), getattr(plain, key)
        assert product == pytest.approx(second, rel=0.01, abs=0), f"{key}: chain {product:.5g}, plain deck {second:.5g}"


# RECORDED EDGE
def _wave(progress, vdd=1.2, rising=True, step=1e-12):
    """A wave through the given shares of the swing at equal time steps."""
    volts = tuple(vdd * share if rising else vdd * (1 - share) for share in progress)
    return benches.Wave(tuple(step * index for index in range(len(progress))), volts, vdd, rising)


@pytest.mark.parametrize("rising", [True, False])
def test_recorded_crossings_against_a_hand_calculation(rising):
    wave = _wave([0.0, 0.1, 0.3, 0.6, 0.9, 1.0], rising=rising)
    # 20 % halfway between 1 ps and 2 ps, 50 % two thirds of the way from 2 ps to 3 ps,
    # 80 % two thirds of the way from 3 ps to 4 ps
    assert wave.crossing(0.2) == pytest.approx(1.5e-12, rel=1e-9, abs=0)
    assert wave.half == pytest.approx(2e-12 + 2e-12 / 3, rel=1e-9, abs=0)
    assert wave.transition == pytest.approx(3e-12 + 2e-12 / 3 - 1.5e-12, rel=1e-9, abs=0)
    assert wave.duration == pytest.approx(5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("progress, message", [
    ([0.0, 0.05, 0.1, 0.05, 0.0], "never crosses 20 %"),
    ([0.0, 0.19, 0.199, 0.1, 0.0], "never crosses 20 %"),
    ([0.0, 0.5, 0.79, 0.799, 0.7], "never crosses 80 %"),
    ([0.0, 0.3, 0.5, 0.45, 0.9, 1.0], "not monotonic between 20 % and 80 %"),
    ([0.0, 0.3, 0.5, 0.5 - 1e-6, 0.9, 1.0], "not monotonic between 20 % and 80 %"),
    ([0.0, 0.3, 0.9, 0.89], "ends at"),
    ([0.11, 0.3, 0.9, 1.0], "starts at"),
    ([0.25, 0.3, 0.9, 1.0], "never crosses 20 %"),
    ([0.05, 0.3, 0.9, 0.85], "ends at"),
])
@pytest.mark.parametrize("rising", [True, False])
def test_recorded_edge_is_refused(progress, message, rising):
    with pytest.raises(spice.SpiceError, match=message):
        _wave(progress, rising=rising)


@pytest.mark.parametrize("progress", [
    [0.0, 0.3, 0.5, 0.5, 0.9, 1.0],  # flat between 20 % and 80 % is still monotonic
    [0.0, 0.3, 0.9, 0.91],  # ends just within its rail's settling band
    [-0.05, 0.1, 0.3, 0.9, 0.7, 1.02, 1.0],  # kicks before and after the 20 % to 80 % span
])
def test_recorded_edge_just_inside_the_limits_is_taken(progress):
    _wave(progress)


@pytest.mark.parametrize("times, volts, message", [
    ((0.0, 1e-12), (0.0,), "2 times but 1 values"),
    ((0.0,), (0.0,), "1 points"),
    ((0.0, 1e-12, 1e-12, 3e-12), (0.0, 0.3, 0.9, 1.2), "times do not increase"),
    ((0.0, 2e-12, 1e-12, 3e-12), (0.0, 0.3, 0.9, 1.2), "times do not increase"),
    ((0.0, 1e-12, math.nan, 3e-12), (0.0, 0.3, 0.9, 1.2), "not a number"),
    ((0.0, 1e-12, 2e-12, 3e-12), (0.0, 0.3, math.inf, 1.2), "not a number"),
])
def test_garbled_recorded_edge_is_refused(times, volts, message):
    with pytest.raises(spice.SpiceError, match=message):
        benches.Wave(times, volts, 1.2, True)


def _recorded(vdd=1.2):
    rising = _wave([0.0, 0.1, 0.3, 0.6, 0.9, 1.0], vdd, True, 2e-12)
    falling = _wave([0.0, 0.2, 0.4, 0.6, 0.8, 0.95, 1.0, 1.0], vdd, False, 3e-12)
    return rising, falling


def test_recorded_stimulus_places_each_edge_at_its_start():
    rising, falling = _recorded()
    stimulus = benches.Stimulus.recording(rising, falling, 30e-12)
    assert stimulus.recorded
    assert stimulus.transition == pytest.approx((rising.transition + falling.transition) / 2, rel=1e-12, abs=0)
    assert stimulus.rise_half == pytest.approx(stimulus.rise_at + rising.half, rel=1e-12, abs=0)
    assert stimulus.fall_half == pytest.approx(stimulus.fall_at + falling.half, rel=1e-12, abs=0)
    # the window follows each recorded edge's 50 % point
    assert stimulus.fall_at == pytest.approx(stimulus.rise_half + stimulus.window, rel=1e-12, abs=0)
    assert stimulus.stop == pytest.approx(stimulus.fall_half + stimulus.window, rel=1e-12, abs=0)
    points = _pwl(stimulus.source("vramp", "ramp"), "vramp")
    assert len(points) == 1 + len(rising.times) + len(falling.times)
    # the deck writes nine digits
    assert points[1] == pytest.approx((stimulus.rise_at, 0.0), rel=1e-8, abs=0)
    assert points[1 + len(rising.times)] == pytest.approx((stimulus.fall_at, 1.2), rel=1e-8, abs=0)
    assert _crossing(points[:1 + len(rising.times)], 0.6) == pytest.approx(stimulus.rise_half, rel=1e-8, abs=0)
    assert _crossing(points[1 + len(rising.times):], 0.6) == pytest.approx(stimulus.fall_half, rel=1e-8, abs=0)


def test_straight_ramp_keeps_its_times():
    assert not STIMULUS.recorded
    assert STIMULUS.rise_half == pytest.approx(STIMULUS.rise_at + STIMULUS.ramp / 2, rel=1e-12, abs=0)
    assert STIMULUS.fall_at == pytest.approx(2 * STIMULUS.ramp + STIMULUS.window, rel=1e-12, abs=0)
    assert STIMULUS.stop == pytest.approx(3 * STIMULUS.ramp + 2 * STIMULUS.window, rel=1e-12, abs=0)


def test_recorded_edge_longer_than_its_window_is_refused():
    rising = _recorded()[0]
    falling = _wave([0.0, 0.2, 0.4, 0.6, 0.8, 0.95] + [1.0] * 20, rising=False, step=3e-12)
    # the falling record runs 75 ps - 7.5 ps = 67.5 ps past its 50 % point
    assert falling.duration - falling.half == pytest.approx(67.5e-12, rel=1e-9, abs=0)
    ramp = (rising.transition + falling.transition) / 2 / benches.SWING
    unit = (67.5e-12 - benches.WINDOW_RAMPS * ramp) / benches.WINDOW_UNITS
    benches.Stimulus.recording(rising, falling, unit * 1.001)
    with pytest.raises(spice.SpiceError, match="past its 50 % point, beyond the window"):
        benches.Stimulus.recording(rising, falling, unit * 0.999)


def test_simplified_wave_keeps_the_points_off_the_line():
    shares = [0.0, 0.25, 0.5, 0.75, 1.0, 1.0, 1.0]
    wave = _wave(shares)
    # points on a straight line go, the corner at 4 ps stays
    assert wave.simplified(1e-9).times == (0.0, 4e-12, 6e-12)
    bent = _wave([0.0, 0.25, 0.5 + 1e-3, 0.75, 1.0])
    assert len(bent.simplified(1.2e-3 * 1.001).times) == 2
    assert bent.simplified(1.2e-3 * 0.999).times == bent.times[::2]
    with pytest.raises(spice.SpiceError, match="tolerance must be zero or more"):
        wave.simplified(-1e-3)


def test_recorded_stimulus_is_refused_when_its_edges_do_not_fit():
    rising, falling = _recorded()
    with pytest.raises(spice.SpiceError, match="needs both a rising and a falling edge"):
        benches.Stimulus(1.2, rising.transition, 30e-12, rising=rising)
    with pytest.raises(spice.SpiceError, match="rising edge up and a falling edge down"):
        benches.Stimulus.recording(falling, rising, 30e-12)
    low = _recorded(0.45)[1]
    with pytest.raises(spice.SpiceError, match="at 0.45 V cannot drive a stimulus at 1.2 V"):
        benches.Stimulus(1.2, (rising.transition + low.transition) / 2, 30e-12, None, rising, low)
    with pytest.raises(spice.SpiceError, match="is not the recorded edges' mean"):
        benches.Stimulus(1.2, rising.transition, 30e-12, None, rising, falling)


# UNIFORM CHAIN
def _uniform_lines(effort):
    inverter = schematic.spice("inv_1", _template(), name="chain_inv")
    return benches.uniform_chain_bench(inverter, STIMULUS, effort).netlist.splitlines()


@pytest.mark.parametrize("effort", [2.83, 8.0])
def test_uniform_chain_loads_every_stage_by_its_effort(effort):
    lines = _uniform_lines(effort)
    drivers = {}
    for line in lines:
        if line.startswith("x"):
            fields = line.split()
            multiple = float(fields[-1][2:]) if fields[-1].startswith("m=") else 1.0
            drivers[fields[2]] = drivers.get(fields[2], 0.0) + multiple
    for stage in range(1, benches.STAGES + 1):
        assert drivers[f"c{stage}"] == pytest.approx(effort, rel=1e-9, abs=0), stage
        assert drivers[f"d{stage}"] == pytest.approx(effort * (drivers[f"c{stage}"] - (stage < benches.STAGES)),
                                                     rel=1e-9, abs=0), stage


def test_uniform_chain_of_effort_one_loads_only_its_last_stage():
    sides = [line.split()[0] for line in _uniform_lines(1.0) if line.startswith(("xside", "xend"))]
    assert sides == [f"xside{benches.STAGES}", f"xend{benches.STAGES}"]


@pytest.mark.parametrize("effort", [0.99, 0.0, -4.0, math.nan, math.inf])
def test_uniform_chain_below_one_is_refused(effort):
    with pytest.raises(spice.SpiceError, match="stage effort of at least 1"):
        _uniform_lines(effort)
    with pytest.raises(spice.SpiceError, match="stage effort of at least 1"):
        benches.record_chain(lambda bench: {}, schematic.spice("inv_1", _template(), name="i"), 1.2, effort)


def test_record_grid_is_fine_across_the_edge():
    grid = benches.record_grid()
    steps = [later - earlier for earlier, later in zip(grid, grid[1:])]
    assert grid[0] == benches.RECORD_SPAN[0] and grid[-1] == pytest.approx(benches.RECORD_SPAN[1], abs=1e-9)
    assert all(step > 0 for step in steps)
    fine = [step for earlier, step in zip(grid, steps) if benches.FINE_SPAN[0] <= earlier < benches.FINE_SPAN[1] - 1e-9]
    assert fine and all(step == pytest.approx(1 / benches.FINE_POINTS, rel=1e-6, abs=0) for step in fine)
    assert max(steps) == pytest.approx(1 / benches.COARSE_POINTS, rel=1e-6, abs=0)


def _fake_chain(late: float):
    """A simulate for record_chain whose chain has a 100 ps stage delay and transition, and whose
    crossings sit so that the falling record ends `late` times the transition after the next edge."""
    transition = 100e-12

    def simulate(bench):
        fall_at = float(re.search(r"settle_low find \S+ at=(\S+)", "\n".join(bench.measures)).group(1))
        values = {"tplh": transition, "tphl": transition, "rise": transition, "fall": transition,
                  "settle_low": 0.0, "settle_high": 1.2,
                  "cross_fall": fall_at - (benches.RECORD_SPAN[1] - late) * transition,
                  "cross_rise": fall_at + 2 * transition}
        count = len(benches.record_grid())
        for name in bench.names:
            if name.startswith(benches.SAMPLES):
                index = int(name[len(benches.SAMPLES):])
                falling = 1.2 if index % count < count // 3 else 0.0
                values[name] = falling if index < count else 1.2 - falling
        return values
    return simulate


def test_record_past_the_window_is_refused():
    inverter = schematic.spice("inv_1", _template(), name="i")
    with pytest.raises(spice.MeasureError, match="does not fit in the window"):
        benches.record_chain(_fake_chain(0.001), inverter, 1.2, 4.0)
    uniform = benches.record_chain(_fake_chain(-0.001), inverter, 1.2, 4.0)
    assert not uniform.rising.volts[0] and uniform.falling.volts[0] == 1.2


# UNIFORM CHAIN IN NGSPICE
_UNIFORM = {}


def _uniform(name: str, effort: float, folder):
    """The uniform chain of wolt_inv_1 at a corner and stage effort, recorded once per session."""
    if (name, effort) not in _UNIFORM:
        corner = kit.corner(name)
        path = EXTRACTED / "wolt_inv_1.spice"
        assert path.is_file(), f"missing {path}; run `signoff extract signoff/wolt.toml wolt_inv_1`"

        def simulate(bench):
            return spice.simulate([bench], corner.process, corner.temp, folder, "uniform")[0]

        _UNIFORM[(name, effort)] = benches.record_chain(simulate, path.read_text(), corner.vdd, effort,
                                                        include=str(path.resolve()))
    return _UNIFORM[(name, effort)]


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt_1p20V_25C", "tt_0p45V_25C"])
def test_uniform_chain_of_four_against_the_fo4_chain(tmp_path, name, capsys):
    corner = kit.corner(name)
    path = EXTRACTED / "wolt_inv_1.spice"
    fo4 = benches.settle_chain(lambda bench: spice.simulate([bench], corner.process, corner.temp, tmp_path, "fo4")[0],
                               path.read_text(), corner.vdd, benches.first_guess(corner.vdd),
                               include=str(path.resolve()))
    uniform = _uniform(name, 4.0, tmp_path).chain
    with capsys.disabled():
        print(f"\n{name}: FO4 chain {fo4}, uniform chain at 4 {uniform}")
    for key in ("tplh", "tphl", "rise", "fall", "unit", "transition"):
        product, second = getattr(uniform, key), getattr(fo4, key)
        assert product == pytest.approx(second, rel=0.005, abs=0), f"{key}: uniform {product:.5g}, FO4 {second:.5g}"


@pytest.mark.ngspice
@pytest.mark.parametrize("name, effort", [("tt_1p20V_25C", 4.0), ("tt_0p45V_25C", 4.0), ("tt_1p20V_25C", 2.83)])
def test_recorded_edge_has_the_chains_transition(tmp_path, name, effort):
    uniform = _uniform(name, effort, tmp_path)
    assert uniform.rising.transition == pytest.approx(uniform.chain.rise, rel=0.001, abs=0)
    assert uniform.falling.transition == pytest.approx(uniform.chain.fall, rel=0.001, abs=0)
    for wave in (uniform.rising, uniform.falling):
        assert abs(wave.progress[0]) < 0.001 and abs(wave.progress[-1] - 1) < 0.001


@pytest.mark.ngspice
def test_fractional_load_is_its_effort_times_one_gate(tmp_path):
    """The side load of the measured stage, one instance with m = f - 1, takes f - 1 times the
    charge of the next stage, a single real gate, on either edge, so the stage drives f times
    one gate's input."""
    effort = 2.83
    corner = kit.corner("tt_1p20V_25C")
    path = (EXTRACTED / "wolt_inv_1.spice").resolve()
    stimulus = _uniform("tt_1p20V_25C", effort, tmp_path).chain.stimulus(corner.vdd)
    bench = benches.uniform_chain_bench(path.read_text(), stimulus, effort, include=str(path))
    measured = benches.MEASURED
    lines = []
    for line in bench.netlist.splitlines():
        for instance, sense in ((f"xstage{measured + 1}", "next"), (f"xside{measured}", "side")):
            if line.startswith(instance + " "):
                assert f" c{measured} " in line
                line = line.replace(f" c{measured} ", f" s_{sense} ")
                lines.append(f"v{sense} c{measured} s_{sense} 0")
        lines.append(line)
    assert sum("s_" in line for line in lines) == 4
    windows = {"fall": (stimulus.rise_at, stimulus.fall_at), "rise": (stimulus.fall_at, stimulus.stop)}
    measures = tuple(f"meas tran q{sense}_{edge} integ i(v{sense}) from={start} to={stop}"
                     for edge, (start, stop) in windows.items() for sense in ("next", "side"))
    names = tuple(f"q{sense}_{edge}" for edge in windows for sense in ("next", "side"))
    values = spice.simulate([spice.Bench("\n".join(lines) + "\n", bench.analysis, bench.measures + measures,
                                         bench.names + names)], corner.process, corner.temp, tmp_path, "load")[0]
    for edge in windows:
        one, side = values[f"qnext_{edge}"], values[f"qside_{edge}"]
        assert abs(one) > 1e-16, edge
        assert (one + side) / one == pytest.approx(effort, rel=0.001, abs=0), edge
