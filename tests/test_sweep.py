import pytest

from wolt import benches, kit, pool, spice, sweep, template
from wolt.library import CELLS
from wolt.sweep import Point

CORNERS = ("tt_1p20V_25C", "ss_1p20V_125C", "tt_0p45V_25C", "ss_0p45V_m40C")
HOT = tuple(corner.name for corner in sweep.HOT)


# BALANCING RATIO
def _curve(crossing_at, slope=-0.1):
    return [(s, 1.0 + slope * (s - crossing_at)) for s in sweep.s_values()]


def test_s_grid():
    values = sweep.s_values()
    assert values[0] == 0.6 and values[-1] == 3.0 and len(values) == 25


def test_crossing_inside_the_range():
    assert sweep.crossing(_curve(1.73)) == pytest.approx(1.73, rel=1e-6, abs=0)
    assert sweep.crossing(_curve(2.95)) == pytest.approx(2.95, rel=1e-6, abs=0)
    assert sweep.crossing(_curve(2.95, slope=0.1)) == pytest.approx(2.95, rel=1e-6, abs=0)


def test_crossing_on_the_last_point():
    assert sweep.crossing(_curve(3.0)) == pytest.approx(3.0, rel=1e-6, abs=0)


def test_crossing_past_the_range_is_an_error():
    with pytest.raises(sweep.SweepError, match="does not cross 1 between s = 0.6 and s = 3"):
        sweep.crossing(_curve(3.02), "tt_0p45V_25C")
    with pytest.raises(sweep.SweepError, match="outside the sweep"):
        sweep.crossing(_curve(0.58))


@pytest.mark.parametrize("curve", [[], [(1.5, 1.0)]])
def test_crossing_needs_two_points(curve):
    with pytest.raises(sweep.SweepError, match="need at least two points"):
        sweep.crossing(curve, "tt_0p45V_25C")


def test_first_crossing_is_taken():
    curve = [(1.0, 1.02), (1.1, 0.99), (1.2, 1.01), (1.3, 0.98)]
    assert sweep.crossing(curve) == pytest.approx(1.0 + 0.1 * 2 / 3, rel=1e-6, abs=0)


# JUDGED POINTS
def test_labels_and_shifts():
    corner = kit.corner("ss_0p45V_m40C")
    assert sweep.label(corner) == "ss_0p45V_m40C"
    assert sweep.label(corner, -1) == "ss_0p45V_m40C-5nm"
    assert sweep.label(corner, 1) == "ss_0p45V_m40C+5nm"
    assert sweep.shifts(Point(1.8, 0.15)) == [0, -1, 1]
    # one step under the kit's minimum is not a device the models have
    assert sweep.shifts(Point(1.8, 0.13)) == [0, 1]
    assert sweep.shifts(Point(1.8, 0.135)) == [0, -1, 1]


def test_shift_moves_both_nmos_lengths():
    moved = Point(1.8, 0.15, dl2=0.01).shifted(1).template(0.36)
    assert moved.ln_um == 0.155 and moved.ln2_um == 0.165


def test_hot_points_are_balance_only():
    assert {corner.name for corner in kit.corners()} == set(CORNERS)
    assert all(corner.vdd == 0.45 and corner.temp == 125 for corner in sweep.HOT)


# CHOICE
def _skews(**worst):
    """{cell: {label: skew}} over the corners, the hot points and both shifts; a cell's value where given."""
    labels = [f"{name}{shift}" for name in CORNERS + HOT for shift in ("", "-5nm", "+5nm")]
    return {cell: {name: worst.get(cell, {}).get(name, 1.05) if isinstance(worst.get(cell), dict)
                   else worst.get(cell, 1.05) for name in labels}
            for cell in sweep.SWEPT}


@pytest.mark.parametrize("worse, better", [
    ({"aoi21_1": 1.31, "nand2_1": 1.12}, {"oai21_1": 1.22, "nor2_1": 1.18}),  # the worst cell decides
    ({"aoi21_1": 1.25, "nand2_1": 1.19}, {"oai21_1": 1.25, "nor2_1": 1.10}),  # a tie goes to the next worst
])
@pytest.mark.parametrize("order", [0, 1])
def test_choice_follows_the_worst_then_the_next_worst(worse, better, order):
    first, second = Point(1.8, 0.15, 1.6, 1.4), Point(2.2, 0.15, 1.8, 1.5)
    skews = [_skews(**worse), _skews(**better)]
    if order:
        skews.reverse()
    assert sweep.best({first: skews[0], second: skews[1]}) == (second if order == 0 else first)


@pytest.mark.parametrize("order", [0, 1])
def test_fewer_misses_beat_a_lower_worst_skew(order):
    first, second = Point(1.8, 0.15), Point(2.2, 0.15)
    skews = [_skews(oai21_1=1.30), _skews(aoi21_1=1.21, nand2_1=1.21)]
    if order:
        skews.reverse()
    assert sweep.best({first: skews[0], second: skews[1]}) == (first if order == 0 else second)


@pytest.mark.parametrize("where", ["tt_0p45V_125C", "ss_0p45V_125C", "ss_0p45V_m40C+5nm", "tt_0p45V_25C-5nm"])
@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_off_the_corners_counts(where, order):
    clean, missing = Point(1.8, 0.15), Point(1.9, 0.15)
    # The point that misses only at a hot point or a length step is better at every corner.
    table = {clean: _skews(nand2_1=1.15), missing: _skews(nand2_1={where: 1.21})}
    for name in CORNERS:
        table[missing]["nand2_1"][name] = 1.0
    if order:
        table = dict(reversed(list(table.items())))
    assert sweep.over_bound(table[missing]) == 1
    assert sweep.best(table) == clean


def test_just_over_the_bound_is_a_miss():
    assert sweep.over_bound(_skews(nand2_1=sweep.BOUND)) == 0
    assert sweep.over_bound(_skews(nand2_1=sweep.BOUND + 0.0001)) == 1


def test_choice_needs_a_table():
    with pytest.raises(sweep.SweepError, match="no points"):
        sweep.best({})


# WORST AND LEAST
ROWS = [("A", "1", 10e-12, 12e-12), ("B", "1", 11e-12, 10e-12)]  # skews 1.2 and 1.1


@pytest.mark.parametrize("slow", [(30e-12, 20e-12), (20e-12, 30e-12)])  # rise slow, fall slow
@pytest.mark.parametrize("last", [False, True])
def test_worst_row_first_or_last(slow, last):
    row = ("A", "0") + slow
    rows = ROWS + [row] if last else [row] + ROWS
    assert sweep.worst(rows) == pytest.approx(1.5, rel=1e-6, abs=0)


def test_worst_of_no_rows_fails():
    with pytest.raises(spice.SpiceError, match="no arc delays"):
        sweep.worst([])


@pytest.mark.parametrize("last", [False, True])
def test_least_worst_candidate_first_or_last(last):
    least = {"nand2_1": {"tt_1p20V_25C": 1.28, "ss_0p45V_m40C": 1.12}}
    others = [{"nand2_1": {"tt_1p20V_25C": 1.11, "ss_0p45V_m40C": 1.31}},
              {"nand2_1": {"tt_1p20V_25C": 1.35, "ss_0p45V_m40C": 1.05}}]
    tables = others + [least] if last else [least] + others
    keys = [(1.5, 0.145), (1.6, 0.15), (1.7, 0.14)]
    assert sweep.least_worst(dict(zip(keys, tables)), "nand2_1") == 1.28


def test_least_worst_needs_candidates():
    with pytest.raises(sweep.SweepError, match="no candidates"):
        sweep.least_worst({}, "nand2_1")
    with pytest.raises(sweep.SweepError, match=r"candidate \(1.5, 0.145\) has no skews of nor2_1"):
        sweep.least_worst({(1.5, 0.145): {"nand2_1": {"tt_1p20V_25C": 1.1}}}, "nor2_1")


# THRESHOLDS
@pytest.mark.parametrize("length, current", [(0.13, "7.69231e-07"), (0.145, "6.89655e-07")])
def test_threshold_criterion_follows_the_length(length, current):
    assert sweep.criterion(length) == pytest.approx(100e-9 / length, rel=1e-6, abs=0)
    for device, sign in (("nmos", "-"), ("pmos", "")):
        bench = sweep.threshold_bench(device, length)
        assert f"w=1u l={length:g}u" in bench.netlist
        assert bench.measures[0].endswith(f"i(vdrain)={sign}{current}")


def test_threshold_bench_refuses_bad_input():
    with pytest.raises(sweep.SweepError, match="unknown threshold device 'nfet'"):
        sweep.threshold_bench("nfet")
    with pytest.raises(template.TemplateError, match="under the kit's minimum"):
        sweep.threshold_bench("nmos", 0.125)


# A plain deck of its own: the PMOS source sits at 1.2 V and its gate is swept
# from there, and the threshold is read from the written sweep.
PLAIN_THRESHOLD = """* constant-current threshold, W 1 um, L {length} um
.lib cornerMOSlv.lib mos_tt
.temp 25
vgn gn 0 0
vdn dn 0 0.05
xn dn gn 0 0 sg13_lv_nmos w=1u l={length}u ng=1
vsp sp 0 1.2
vgp gp 0 1.2
vdp dp 0 1.15
xp dp gp sp sp sg13_lv_pmos w=1u l={length}u ng=1
.control
dc vgn 0 1.2 0.001
wrdata nmos.txt i(vdn)
dc vgp 0 1.2 0.001
wrdata pmos.txt i(vdp)
.endc
.end
"""


def _plain_threshold(path, source, current):
    """|VGS| at which |ID| first reaches current, interpolated between sweep points."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    points = sorted((abs(float(gate) - source), abs(float(drain))) for gate, drain in rows)
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 < current <= i1:
            return v0 + (current - i0) * (v1 - v0) / (i1 - i0)
    raise AssertionError(f"{path}: |ID| never reaches {current:g} A")


@pytest.mark.ngspice
@pytest.mark.parametrize("length", [0.13, 0.145])
def test_thresholds_against_a_plain_dc_deck(tmp_path, length, capsys):
    corner = kit.corner("tt_1p20V_25C")
    with pool.Runner(1, progress=lambda message: None, root=tmp_path / "sweep") as runner:
        found = sweep.thresholds(runner, [corner], length)[corner.name]
    spice.run(PLAIN_THRESHOLD.format(length=length), tmp_path / "plain", "plain")
    current = 100e-9 * 1.0 / length
    plain = {"nmos": _plain_threshold(tmp_path / "plain" / "nmos.txt", 0.0, current),
             "pmos": _plain_threshold(tmp_path / "plain" / "pmos.txt", 1.2, current)}
    with capsys.disabled():
        print(f"\nVth at L {length:g} um, tt 25 C: nmos {found['nmos']:.4f} V (plain deck {plain['nmos']:.4f} V), "
              f"pmos {found['pmos']:.4f} V (plain deck {plain['pmos']:.4f} V)")
    for device in ("nmos", "pmos"):
        assert found[device] == pytest.approx(plain[device], abs=0.005), device


@pytest.mark.ngspice
@pytest.mark.parametrize("stop, found", [(0.45, None), (0.46, 0.4532)])
def test_gate_sweep_just_past_the_threshold(tmp_path, stop, found):
    corner = kit.corner("tt_1p20V_25C")
    if found is None:
        with pytest.raises(sweep.SweepError, match="nmos threshold at tt_1p20V_25C, L 0.13 um: the drain current "
                                                   "never reaches the criterion 7.692e-07 A"):
            sweep.threshold(corner, "nmos", 0.13, tmp_path, stop=stop)
    else:
        assert sweep.threshold(corner, "nmos", 0.13, tmp_path, stop=stop) == pytest.approx(found, abs=0.0005)


@pytest.mark.ngspice
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gate_sweep_far_below_the_threshold_is_an_error(tmp_path, device):
    with pytest.raises(sweep.SweepError, match=f"{device} threshold at ss_0p45V_m40C, L 0.145 um"):
        sweep.threshold(kit.corner("ss_0p45V_m40C"), device, 0.145, tmp_path, stop=0.2)


@pytest.mark.ngspice
def test_criterion_past_the_device_current_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "VTH_CURRENT", 1.0)  # 7.7 A through a 1 um device
    with pytest.raises(sweep.SweepError, match="pmos threshold at tt_1p20V_25C, L 0.13 um"):
        sweep.threshold(kit.corner("tt_1p20V_25C"), "pmos", 0.13, tmp_path)


# SEARCH
def test_neighbours_move_one_factor_inside_its_limits():
    limits = {"kn2": (1.0, 2.65), "kp2": sweep.K_LIMITS, "dl2": (0.0, sweep.DL2_LAST)}
    centre = Point(1.8, 0.15, kn2=2.65, kp2=2.0, dl2=0.0)
    around = sweep.neighbours("aoi21_1", centre, 0.1, limits)
    assert centre in around
    assert all(sum(getattr(point, name) != getattr(centre, name) for name in ("kn2", "kp2", "dl2")) <= 1
               for point in around)
    assert max(point.kn2 for point in around) == 2.65
    assert min(point.dl2 for point in around) == 0.0
    assert {point.dl2 for point in around} == {0.0, 0.005}
    assert sweep.neighbours("inv_1", centre, 0.1, limits) == [centre]


def test_single_finger_cells_narrow_the_stack_factors():
    limits = sweep.factor_limits("nand2_1", 0.36)
    assert limits["kn2"] == (sweep.K_LIMITS[0], 2.65)
    assert limits["kp2"] == sweep.K_LIMITS
    assert sweep.factor_limits("aoi21_1", 0.36)["kn2"] == sweep.K_LIMITS


def test_ratio_limit_keeps_the_inverter_single_finger():
    assert sweep.ratio_limit(0.36) * 0.36 <= 1.24 < (sweep.ratio_limit(0.36) + sweep.RESOLUTION) * 0.36


def test_cell_search_ends_after_a_fixed_count():
    search = sweep.CellSearch("aoi21_1", 1.8, 0.15, 0.36)
    asked, rounds = search.first(), 0
    while asked:
        # every point alike, so each move keeps the centre
        asked = search.next({point: {"tt_1p20V_25C": 1.1} for point in asked})
        rounds += 1
    assert rounds == 1 + len(sweep.SEARCH_STEPS)
    assert search.result()[0] in search.table


def test_cell_search_follows_a_better_point():
    search = sweep.CellSearch("nand2_1", 1.8, 0.15, 0.36)

    def skew(point):
        return {"tt_1p20V_25C": 1.0 + abs(point.kn2 - 2.05) + 10 * abs(point.dl2 - 0.005)}

    asked, rounds = search.first(), 0
    while asked and rounds < 50:
        asked = search.next({point: skew(point) for point in asked})
        rounds += 1
    point, _ = search.result()
    assert (point.kn2, point.dl2) == (2.05, 0.005)


def test_supplies_must_match_the_corners():
    with pytest.raises(sweep.SweepError, match="do not match"):
        sweep.supply_corners(1.2, 0.5)


def test_template_file_names_command_and_commit(tmp_path):
    chosen = template.Template(s=2.2, kn2=1.9, kp2=1.5, wn_um=0.45, ln_um=0.15, s_bal={"vdd": 1.5, "vdd_low": 2.8},
                               supplies={"vdd": 1.2, "vdd_low": 0.45})
    path = tmp_path / "template.yaml"
    sweep.write(chosen, path, "wolt sweep-ratio --vdd 1.2 --vdd-low 0.45")
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Written by `wolt sweep-ratio --vdd 1.2 --vdd-low 0.45` at commit ")
    assert template.load(path).ln_um == 0.15


# SECOND METHOD
_MEASURED = {}


def _ratios(supply, chosen, folder):
    """Rp/Rn per unit width of the template inverter from the ramp-driven RC fit, and from a step."""
    if supply not in _MEASURED:
        _, typical = sweep.supply_corners(1.2, 0.45)
        corner = typical[supply]
        inverter = sweep.netlist("inv_1", Point(chosen.s, chosen.ln_um), chosen.wn_um, name="inverter")

        def simulate(bench, name):
            return spice.simulate([bench], corner.process, corner.temp, folder, name)[0]

        chain = benches.settle_chain(lambda bench: simulate(bench, "chain"), inverter, corner.vdd,
                                     benches.first_guess(corner.vdd))
        stimulus = chain.stimulus(corner.vdd)
        balance = benches.balance_bench(CELLS["inv_1"], inverter, stimulus)
        capacitance = balance.capacitance(simulate(balance.bench, "balance"))["A"]
        loads = (2 * capacitance, 6 * capacitance)
        ramp = benches.resistance(simulate(benches.resistance_bench(inverter, stimulus, loads), "ramp"), loads)
        step_stimulus = benches.Stimulus(corner.vdd, stimulus.unit / 50, stimulus.unit)
        load = (4 * capacitance,)
        step = benches.resistance(simulate(benches.resistance_bench(inverter, step_stimulus, load), "step"), load)
        _MEASURED[supply] = (ramp.ratio(chosen.s), step.ratio(chosen.s))
    return _MEASURED[supply]


@pytest.mark.ngspice
@pytest.mark.parametrize("supply, name", [(1.2, "vdd"), (0.45, "vdd_low")])
def test_s_bal_against_effective_resistances(tmp_path, template, supply, name, capsys):
    ramp, step = _ratios(supply, template, tmp_path)
    s_bal = template.s_bal[name]
    with capsys.disabled():
        print(f"\ns_bal at {supply:g} V: {s_bal:.3f}; ramp RC fit Rp/Rn {ramp:.3f}; "
              f"step into one load (study) {step:.3f}")
    assert s_bal == pytest.approx(ramp, rel=0.1, abs=0), (s_bal, ramp, step)


def _balance_curve(chosen, folder):
    """tpLH/tpHL of the template inverter against s at tt, 0.45 V, 25 C, from the sweep's own benches."""
    if "curve" not in _MEASURED:
        _, typical = sweep.supply_corners(1.2, 0.45)
        corner = typical[0.45]
        with pool.Runner(2, progress=lambda message: None, root=folder) as runner:
            guesses = sweep.calibrate(runner, [corner], chosen.wn_um)
            curves = sweep.Sweep(runner, [corner], chosen.wn_um, guesses).curves(corner, [chosen.ln_um])
        _MEASURED["curve"] = curves[chosen.ln_um]
    return _MEASURED["curve"]


# Listed misses. Both asserted properties of the old balance bench, whose driver
# inverters and unloaded load inverter held the near-threshold tpLH/tpHL within
# a few percent of 1 at any s. The first runs the ramp-driven RC fit of the
# template inverter at tt, 0.45 V, and the second the sweep's balance curve of
# that inverter against s. On equal ramps into loaded outputs the ratio follows
# s, as the lecture expects, so both fail and are kept as written.
@pytest.mark.ngspice
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss: the ramp RC-fit Rp/Rn of the template inverter at tt, 0.45 V, 25 C is not "
                          "within 0.15 of 1")
def test_near_threshold_rc_ratio_is_near_one(tmp_path, template, capsys):
    ramp, _ = _ratios(0.45, template, tmp_path)
    with capsys.disabled():
        print(f"\nramp RC fit Rp/Rn at 0.45 V: {ramp:.3f}")
    assert ramp == pytest.approx(1.0, abs=0.15)


@pytest.mark.ngspice
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss: tpLH/tpHL of the template inverter at tt, 0.45 V, 25 C is not within 8 % of "
                          "1 at every s from 0.6 to 3.0")
def test_near_threshold_balance_is_flat_in_s(tmp_path, template, capsys):
    ratios = [ratio for _, ratio in _balance_curve(template, tmp_path)]
    with capsys.disabled():
        print(f"\ntpLH/tpHL against s at 0.45 V: {len(ratios)} points, {min(ratios):.3f} to {max(ratios):.3f}")
    assert all(abs(ratio - 1.0) < 0.08 for ratio in ratios)
