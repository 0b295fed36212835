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
