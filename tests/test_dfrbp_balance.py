import importlib.util
from pathlib import Path

import pytest

from wolt import flipflop, kit, schematic, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dfrbp_balance", ROOT / "studies" / "dfrbp_balance.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

EXTRACTED = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
INVERTER = ROOT / "build" / "extracted" / "wolt_inv_1.spice"


def _line(netlist: str, first: str) -> str:
    return next(line for line in netlist.splitlines() if line.split()[:1] == [first])


def _extracted() -> str:
    assert EXTRACTED.is_file(), f"missing {EXTRACTED.relative_to(ROOT)}"
    return EXTRACTED.read_text()


# RESIZING
def test_resize_changes_only_the_named_device(template):
    drawn = schematic.spice("dfrbp_1", template)
    changed = study.resized(drawn, {"MN7": 0.96, "MP12": (0.84, 0.15)})
    differ = [(old, new) for old, new in zip(drawn.splitlines(), changed.splitlines()) if old != new]
    assert [old.split()[0] for old, _ in differ] == ["XMN7", "XMP12"]
    sizes = study._sizes(_line(changed, "XMN7"))
    assert sizes["w"] == pytest.approx(0.96e-6, rel=1e-9, abs=0)
    assert sizes["l"] == pytest.approx(0.145e-6, rel=1e-9, abs=0)
    assert sizes["ad"] == pytest.approx(0.96 * schematic.CONTACTED * 1e-12, rel=1e-3, abs=0)
    assert sizes["pd"] == pytest.approx(2 * (0.96 + schematic.CONTACTED) * 1e-6, rel=1e-3, abs=0)
    assert study._sizes(_line(changed, "XMP12"))["l"] == pytest.approx(0.15e-6, rel=1e-9, abs=0)


def test_resize_matches_the_schematic_at_another_width(template):
    """A device resized in the netlist equals the schematic drawn at that width."""
    wide = schematic.spice("dfrbp_1", template, wn=0.60)
    changed = study.resized(schematic.spice("dfrbp_1", template), {"MN12": 0.60})
    assert _line(changed, "XMN12") == _line(wide, "XMN12")


def test_resize_finds_the_extracted_device_by_its_nets():
    text = _extracted()
    table = study.names(text)
    assert sorted(table.values()) == sorted(transistor.name for transistor in schematic.NETLISTS["dfrbp_1"])
    instance = next(name for name, device in table.items() if device == "MN7")
    changed = study.resized(text, {"MN7": 0.96})
    differ = [old.split()[0] for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert differ == [instance]
    line = _line(changed, instance)
    assert study._sizes(line)["w"] == pytest.approx(0.96e-6, rel=1e-9, abs=0)
    assert "pre_layout=0" in line and " cp " in line


def test_drain_and_source_in_either_order_name_one_device():
    swapped = _extracted().replace(" s1 cp m2 VSS ", " m2 cp s1 VSS ", 1)
    assert " m2 cp s1 VSS " in swapped
    assert study.names(swapped) == study.names(_extracted())


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" s1 cp m2 VSS ", " s1 cn m2 VSS ", 1), "no schematic device of wolt_dfrbp_1 matches"),
    (lambda text: "\n".join(line for line in text.splitlines() if " s1 cp m2 VSS " not in line),
     "each schematic device of wolt_dfrbp_1 exactly once"),
    (lambda text: text.replace(".ends", "X99 s1 cp m2 VSS sg13_lv_nmos w=0.36u l=0.145u\n.ends", 1),
     "each schematic device of wolt_dfrbp_1 exactly once"),
    (lambda text: text.replace(" s1 cp m2 VSS sg13_lv_nmos", " s1 cp m2 VSS sg13_lv_nmoz", 1),
     "each schematic device of wolt_dfrbp_1 exactly once"),
])
def test_garbled_extracted_netlist_is_refused(change, message):
    text = change(_extracted())
    with pytest.raises(spice.SpiceError, match=message):
        study.resized(text, {"MN7": 0.96})


def test_unknown_device_is_refused(template):
    with pytest.raises(spice.SpiceError, match="no device MN99"):
        study.resized(schematic.spice("dfrbp_1", template), {"MN99": 0.36})


@pytest.mark.parametrize("device, width, length, accepted", [
    ("MN7", 0.96, None, True),
    ("MN7", 0.965, None, False),
    ("MP12", 1.24, None, True),
    ("MP12", 1.245, None, False),
    ("MN12", 0.15, None, True),
    ("MN12", 0.145, None, False),
    ("MP13", 0.15, None, True),
    ("MP13", 0.362, None, False),
    ("MN13", 0.36, 0.13, True),
    ("MN13", 0.36, 0.125, False),
    ("MN13", 0.36, 0.1475, False),
])
def test_sizes_past_the_models_the_grid_or_one_finger_are_refused(device, width, length, accepted, template):
    value = width if length is None else (width, length)
    drawn = schematic.spice("dfrbp_1", template)
    if accepted:
        study.resized(drawn, {device: value})
    else:
        with pytest.raises(spice.SpiceError, match=device):
            study.resized(drawn, {device: value})


@pytest.mark.parametrize("overrides, flagged", [
    ({"MN12": 0.325}, []),
    ({"MN12": 0.32}, ["MN12"]),
    ({"MP13": 0.30}, []),
    ({"MP13": 0.295}, ["MP13"]),
    ({"MP13": 0.295, "MN12": 0.32, "MN7": 0.96}, ["MP13", "MN12"]),
])
def test_widths_under_the_contactable_least_are_flagged(overrides, flagged):
    assert study.narrow(overrides) == flagged


def test_every_study_option_fits_one_finger(template):
    drawn = schematic.spice("dfrbp_1", template)
    for overrides in study.OPTIONS.values():
        study.resized(drawn, overrides)
        assert not study.narrow(overrides)


# JUDGEMENT
def _figure(q_rise=200e-12, q_fall=200e-12, qn_rise=200e-12, qn_fall=200e-12):
    return flipflop.Figure({"CLK to Q rise": q_rise, "CLK to Q_N fall": qn_fall, "CLK to Q fall": q_fall,
                            "CLK to Q_N rise": qn_rise})


def _runs(figure, drawn=None):
    corner = kit.Corner("nokit", "tt", 1.2, 25.0)
    return [study.Run("extracted", corner, 70e-12, 60e-12, 7e-15, {"drawn": drawn or _figure(), "option": figure})]


@pytest.mark.parametrize("slow, met", [(239.9e-12, True), (240e-12, False), (240.1e-12, False)])
@pytest.mark.parametrize("edge", ["q_rise", "q_fall", "qn_rise", "qn_fall"])
def test_option_meets_the_bound_only_under_it(edge, slow, met):
    # the other three edges at 200 ps, so one edge at 240 ps gives exactly the bound
    figure = _figure(**{edge: slow})
    assert figure.ratio == pytest.approx(slow / 200e-12, rel=1e-9, abs=0)
    drawn = _figure(**{edge: 250e-12})
    assert study.meets("option", _runs(figure, drawn)) is met


@pytest.mark.parametrize("rise, met", [(1.099, True), (1.101, False)])
@pytest.mark.parametrize("edge", ["q_rise", "q_fall", "qn_rise", "qn_fall"])
def test_option_meets_the_delay_limit_only_within_it(edge, rise, met):
    edges = {"q_rise": 205e-12, "q_fall": 200e-12, "qn_rise": 195e-12, "qn_fall": 210e-12}
    drawn = _figure(**edges)
    figure = _figure(**dict(edges, **{edge: edges[edge] * rise}))
    assert study.growth(figure, drawn) == pytest.approx(rise - 1, rel=1e-9, abs=0)
    assert study.meets("option", _runs(figure, drawn)) is met


@pytest.mark.parametrize("first", [True, False])
def test_growth_is_the_largest_of_the_edges_in_either_order(first):
    # one edge slower and the other faster, whichever of Q and Q_N carries the rise
    slower, faster = ("q_fall", "qn_rise") if first else ("qn_rise", "q_fall")
    figure = _figure(**{slower: 230e-12, faster: 190e-12})
    assert study.growth(figure, _figure()) == pytest.approx(0.15, rel=1e-9, abs=0)
    assert not study.meets("option", _runs(figure, _figure()))


def test_worst_delay_is_the_slowest_of_four_in_any_order():
    assert study.worst_delay(_figure(q_rise=300e-12, qn_fall=250e-12)) == 300e-12
    assert study.worst_delay(_figure(q_rise=250e-12, qn_fall=300e-12)) == 300e-12


# SIMULATION
@pytest.mark.ngspice
def test_extracted_baseline_equals_the_signoff_bench(tmp_path):
    """The study's extracted view and skew.py's reading of the same files give one figure."""
    corner = kit.corner("tt_1p20V_25C")
    assert INVERTER.is_file(), f"missing {INVERTER.relative_to(ROOT)}"
    options = {"drawn": {}, "MN7 at its drawn width": {"MN7": sizing.SLAVE_GATE_N}}
    run = study.study("extracted", _extracted(), INVERTER.read_text(), corner, options, tmp_path / "study")

    def simulate(bench, name):
        return spice.simulate([bench], corner.process, corner.temp, tmp_path / "bench", name)[0]

    from wolt import benches
    chain = benches.settle_chain(lambda bench: simulate(bench, "chain"), INVERTER.read_text(), corner.vdd,
                                 benches.first_guess(corner.vdd), include=str(INVERTER))
    load = flipflop.balance_load(lambda bench: simulate(bench, "load"), INVERTER.read_text(),
                                 chain.stimulus(corner.vdd), include=str(INVERTER))
    balance = flipflop.balance_bench(_extracted(), corner.vdd, chain, load, include=str(EXTRACTED))
    found = flipflop.figure(balance, simulate(balance.trial.bench, "balance"))
    for label, delay in found.delays.items():
        assert run.figures["drawn"].delays[label] == pytest.approx(delay, rel=1e-3, abs=0), label
        assert run.figures["MN7 at its drawn width"].delays[label] == pytest.approx(delay, rel=1e-3, abs=0), label
