import math

import pytest

from wolt import kit, spice, sweep, template
from wolt.sweep import Point

# BALANCING RATIO


def _curve(crossing_at, slope=-0.1):
    return [(s, 1.0 + slope * (s - crossing_at)) for s in sweep.s_values()]


def test_crossing_inside_the_range():
    assert sweep.crossing(_curve(1.73)) == pytest.approx(1.73)
    assert sweep.crossing(_curve(2.95)) == pytest.approx(2.95)
    assert sweep.crossing(_curve(2.95, slope=0.1)) == pytest.approx(2.95)


def test_crossing_on_the_last_point():
    assert sweep.crossing(_curve(3.0)) == pytest.approx(3.0)


def test_crossing_past_the_range_is_an_error():
    with pytest.raises(sweep.SweepError, match="does not cross 1 between s = 1 and s = 3"):
        sweep.crossing(_curve(3.02), "tt_0p45V_25C")
    with pytest.raises(sweep.SweepError, match="outside the sweep"):
        sweep.crossing(_curve(0.98))


def test_first_crossing_is_taken():
    curve = [(1.0, 1.02), (1.1, 0.99), (1.2, 1.01), (1.3, 0.98)]
    assert sweep.crossing(curve) == pytest.approx(1.0 + 0.1 * 2 / 3)


# CHOICE OF s, kn2 AND kp2


def _skews(**worst):
    corners = ("tt_1p20V_25C", "ss_0p45V_m40C")
    return {cell: {corner: worst.get(cell, 1.05) for corner in corners} for cell in sweep.SWEPT}


@pytest.mark.parametrize("order", [0, 1])
def test_choice_follows_the_worst_cell(order):
    first, second = Point(1.8, 1.6, 1.4), Point(2.2, 1.8, 1.5)
    skews = [_skews(aoi21_1=1.31, nand2_1=1.12), _skews(oai21_1=1.22, nor2_1=1.18)]
    if order:
        skews.reverse()
    table = {first: skews[0], second: skews[1]}
    assert sweep.best(table) == (second if order == 0 else first)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_on_the_worst_goes_to_the_next_worst(order):
    first, second = Point(1.8, 1.6, 1.4), Point(2.2, 1.8, 1.5)
    skews = [_skews(aoi21_1=1.25, nand2_1=1.19), _skews(oai21_1=1.25, nor2_1=1.10)]
    if order:
        skews.reverse()
    table = {first: skews[0], second: skews[1]}
    assert sweep.best(table) == (second if order == 0 else first)


def test_worst_corner_counts():
    table = {
        Point(1.8): {cell: {"tt_1p20V_25C": 1.02, "ss_0p45V_m40C": 1.24} for cell in sweep.SWEPT},
        Point(2.0): {cell: {"tt_1p20V_25C": 1.15, "ss_0p45V_m40C": 1.16} for cell in sweep.SWEPT},
    }
    assert sweep.best(table) == Point(2.0)


def test_neighbours_stay_inside_the_span():
    search = sweep.Search(None, (), {}, 0.45, (1.55, 2.75))
    around = search.neighbours(Point(2.75, 1.0, 2.0), 0.1)
    assert min(p.s for p in around) == pytest.approx(2.65)
    assert max(p.s for p in around) == pytest.approx(2.75)
    assert min(p.kn2 for p in around) == pytest.approx(sweep.K_LIMITS[0])


def test_supplies_must_match_the_corners():
    with pytest.raises(sweep.SweepError, match="do not match"):
        sweep.supply_corners(1.2, 0.5)


def test_template_file_names_command_and_commit(tmp_path):
    chosen = template.Template(s=2.2, kn2=1.9, kp2=1.5, wn_um=0.45, s_bal={"vdd": 1.5, "vdd_low": 2.8},
                               supplies={"vdd": 1.2, "vdd_low": 0.45})
    path = tmp_path / "template.yaml"
    sweep.write(chosen, path, "wolt sweep-ratio --vdd 1.2 --vdd-low 0.45")
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Written by `wolt sweep-ratio --vdd 1.2 --vdd-low 0.45` at commit ")
    assert template.load(path).kp2 == 1.5


# SECOND METHOD


def _resistance_bench(vdd, ramp, loads, width):
    """NMOS-only and PMOS-only pulls on two lumped loads each, from one ramp shape."""
    lines, measures = [f"vdd vdd 0 {vdd}"], []
    for kind, model, rail in (("n", kit.NMOS, "0"), ("p", kit.PMOS, "vdd")):
        before, after = (0, vdd) if kind == "n" else (vdd, 0)
        start = vdd if kind == "n" else 0
        edge_in, edge_out = ("rise", "fall") if kind == "n" else ("fall", "rise")
        for index, load in enumerate(loads):
            tag = f"{kind}{index}"
            lines += [
                f"vgate_{tag} gate_{tag} 0 pwl(0 {before} {ramp} {before} {2 * ramp} {after})",
                f"x{tag} drain_{tag} gate_{tag} {rail} {rail} {model} w={width}u l={kit.L_GATE}u ng=1",
                f"c{tag} drain_{tag} 0 {load}",
                f".ic v(drain_{tag})={start}",
            ]
            measures.append(f"meas tran t{tag} trig v(gate_{tag}) val={vdd / 2} {edge_in}=1 "
                            f"targ v(drain_{tag}) val={vdd / 2} {edge_out}=1")
    names = tuple(f"t{kind}{index}" for kind in "np" for index in range(len(loads)))
    return spice.Bench("\n".join(lines) + "\n", f"tran {ramp / 100} {ramp * 400} 0 {ramp / 20}",
                       tuple(measures), names)


_MEASURED = {}


def _balance_and_resistances(supply, folder):
    """s_bal from the sweep's bench and Rp/Rn per unit width, R = dt50 / (ln 2 dC) between two lumped loads."""
    if supply not in _MEASURED:
        _, typical = sweep.supply_corners(1.2, 0.45)
        corner, loads, width = typical[supply], (5e-15, 10e-15), 0.40
        with sweep.Runner(1, progress=lambda message: None, root=folder) as runner:
            unit = sweep.calibrate(runner, [corner], width)[corner.name]
            s_bal, curve = sweep.balancing_ratio(runner, corner, width, unit)
            bench = _resistance_bench(corner.vdd, unit, loads, width)
            times = spice.simulate([bench], corner.process, corner.temp, folder / "resistance")[0]
        scale = math.log(2) * (loads[1] - loads[0])
        r_n = (times["tn1"] - times["tn0"]) / scale * width
        r_p = (times["tp1"] - times["tp0"]) / scale * width
        _MEASURED[supply] = (s_bal, r_p / r_n, curve)
    return _MEASURED[supply]


@pytest.mark.ngspice
def test_s_bal_against_effective_resistances_at_1p2V(tmp_path):
    s_bal, predicted, _ = _balance_and_resistances(1.2, tmp_path)
    assert s_bal == pytest.approx(predicted, rel=0.25), (s_bal, predicted)


# Listed miss. Near threshold every delay of the FO4 chain is dominated by the
# slope of its input, which the opposite network of the stage before sets, so
# tpLH/tpHL stays within a few percent of 1 at any s, and s_bal (about 2.6) lies
# far from Rp/Rn (about 1.05). The comparison is kept as written and fails.
@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: s_bal at 0.45 V does not follow Rp/Rn")
def test_s_bal_against_effective_resistances_at_0p45V(tmp_path):
    s_bal, predicted, _ = _balance_and_resistances(0.45, tmp_path)
    assert s_bal == pytest.approx(predicted, rel=0.25), (s_bal, predicted)


@pytest.mark.ngspice
def test_near_threshold_balance_is_flat_in_s(tmp_path):
    _, predicted, curve = _balance_and_resistances(0.45, tmp_path)
    assert predicted == pytest.approx(1.0, abs=0.15)
    assert all(abs(ratio - 1.0) < 0.08 for _, ratio in curve)


# ONE s, STACK FACTORS PER CELL


@pytest.mark.parametrize("order", [0, 1])
def test_fewer_misses_beat_a_lower_worst_skew(order):
    first, second = Point(1.8), Point(2.2)
    skews = [_skews(oai21_1=1.30), _skews(aoi21_1=1.21, nand2_1=1.21)]
    if order:
        skews.reverse()
    table = {first: skews[0], second: skews[1]}
    assert sweep.best(table) == (first if order == 0 else second)


@pytest.mark.parametrize("order", [0, 1])
def test_ratio_choice_follows_the_misses_then_the_worst(order):
    skews = [_skews(oai21_1=1.23, aoi21_1=1.19), _skews(oai21_1=1.22, aoi21_1=1.21)]
    if order:
        skews.reverse()
    table = {2.0: skews[0], 2.5: skews[1]}
    assert sweep.best_ratio(table) == (2.0 if order == 0 else 2.5)


def test_ratio_choice_needs_a_table():
    with pytest.raises(sweep.SweepError, match="no ratios"):
        sweep.best_ratio({})


def test_single_finger_cells_narrow_the_stack_factors():
    limits = sweep.factor_limits(("nand2_1",), 0.36)
    assert limits["kn2"] == (sweep.K_LIMITS[0], 2.65)
    assert limits["kp2"] == sweep.K_LIMITS
    assert sweep.factor_limits(("aoi21_1",), 0.36) == {"kn2": sweep.K_LIMITS, "kp2": sweep.K_LIMITS}


def test_stack_factor_just_past_one_finger_is_clipped():
    search = sweep.Search(None, (), {}, 0.36, (2.0, 2.0), cells=("nand2_1",))
    assert search.clip("kn2", 2.65) == 2.65
    assert search.clip("kn2", 2.70) == 2.65
    assert all(point.kn2 <= 2.65 for point in search.neighbours(Point(2.0, 2.65, 2.0), 0.1))


def test_ratio_limit_keeps_the_inverter_single_finger():
    assert sweep.ratio_limit(0.36) * 0.36 <= 1.24 < (sweep.ratio_limit(0.36) + sweep.RESOLUTION) * 0.36
