import re

import pytest

from wolt import benches, kit, pool, sizing, spice, sweep, template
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


@pytest.mark.parametrize("cell, point, judged", [
    ("inv_1", Point(1.8, 0.15), [0, -1, 1]),
    ("inv_1", Point(1.8, 0.135), [0, -1, 1]),
    # every length at the kit's minimum, so no length can move down
    ("inv_1", Point(1.8, 0.13), [0, 1]),
    ("nor2_1", Point(1.8, 0.13, kp2=1.8), [0, 1]),
    ("nand2_1", Point(1.8, 0.13, kn2=1.8), [0, 1]),
    ("nand2_1", Point(1.8, 0.13, kn2=1.8, dl2=0.005), [0, -1, 1]),
])
def test_the_shorter_step_needs_a_length_that_can_move_down(cell, point, judged):
    assert sweep.shifts(cell, point, 0.36) == judged


def _lengths(cell, point):
    """Drawn length in um of every device of the netlist that the sweep simulates at a point."""
    text = sweep.netlist(cell, point, 0.36)
    return {fields[0][1:]: float(re.search(r" l=(\S+)u ", line).group(1))
            for line in text.splitlines() if (fields := line.split()) and line.startswith("X")}


@pytest.mark.parametrize("steps, nmos, stack, pmos", [(-1, 0.145, 0.155, 0.13), (1, 0.155, 0.165, 0.135)])
def test_a_step_moves_every_length(steps, nmos, stack, pmos):
    point = Point(1.8, 0.15, kn2=1.8, kp2=1.8, dl2=0.01)
    assert _lengths("nand2_1", point) == {"MN0": 0.16, "MN1": 0.16, "MP0": 0.13, "MP1": 0.13}
    assert _lengths("nand2_1", point.shifted(steps)) == {"MN0": stack, "MN1": stack, "MP0": pmos, "MP1": pmos}
    assert _lengths("nor2_1", point.shifted(steps)) == {"MN0": nmos, "MN1": nmos, "MP0": pmos, "MP1": pmos}


@pytest.mark.parametrize("steps", [-1, 0, 1])
def test_a_step_keeps_the_least_length_at_the_kit_minimum(steps):
    lengths = _lengths("inv_1", Point(1.8, 0.13).shifted(steps))
    assert lengths == {name: 0.135 if steps == 1 else 0.13 for name in ("MN0", "MP0")}


@pytest.mark.parametrize("steps, groups", [
    (-1, {"nA": 0.17, "nB": 0.155, "pA": 0.155, "pB": 0.13}),
    (0, {"nA": 0.175, "nB": 0.16, "pA": 0.16, "pB": 0.13}),
    (1, {"nA": 0.18, "nB": 0.165, "pA": 0.165, "pB": 0.135}),
])
def test_a_step_moves_every_group_length(steps, groups):
    point = sweep.start_point("aoi21_1", 1.55, 0.145, 0.36)
    assert sweep.shifts("aoi21_1", point, 0.36) == [0, -1, 1]
    lengths = _lengths("aoi21_1", point.shifted(steps))
    roles = {"MN0": "nA", "MN1": "nA", "MN2": "nB", "MP0": "pB", "MP1": "pA", "MP2": "pA"}
    assert lengths == {name: groups[role] for name, role in roles.items()}


def test_a_group_cell_at_the_kit_minimum_has_no_shorter_step():
    point = sweep.start_point("aoi21_1", 1.55, 0.145, 0.36)
    least = Point(point.s, point.ln, groups=tuple((role, factor, 0.13) for role, factor, _ in point.groups))
    assert sweep.shifts("aoi21_1", least, 0.36) == [0, 1]
    assert sweep.shifts("aoi21_1", least.with_group("pB", length=0.135), 0.36) == [0, -1, 1]


class _FakeChain:
    def stimulus(self, vdd):
        return benches.Stimulus(vdd, 1e-10, 1e-10)


class _FakeRunner:
    """Records the jobs and answers every chain and every balance point without ngspice."""

    def __init__(self):
        self.jobs = []

    def run(self, function, jobs, weight=None):
        self.jobs += jobs
        return [_FakeChain() if job.kind == "chain" else [[("A", "", 1.1e-10, 1e-10)] for _ in job.points]
                for job in jobs]


def test_each_step_has_its_own_chain_and_jobs():
    runner = _FakeRunner()
    corner = kit.corner("tt_1p20V_25C")
    runs = sweep.Sweep(runner, [corner], 0.36, {corner.name: 1e-10})
    points = [Point(1.8, 0.15, kn2=kn2) for kn2 in (1.6, 1.7)]
    found = runs.run("nand2_1", points)
    assert all(set(skews) == {"tt_1p20V_25C", "tt_1p20V_25C-5nm", "tt_1p20V_25C+5nm"} for skews in found.values())
    chains = [job for job in runner.jobs if job.kind == "chain"]
    assert sorted(job.points[0].shift for job in chains) == [-1, 0, 1]
    assert all((job.points[0].s, job.points[0].ln) == (1.8, 0.15) for job in chains)
    balances = [job for job in runner.jobs if job.kind == "balance"]
    assert sorted(len(job.points) for job in balances) == [2, 2, 2]
    assert all(len({point.shift for point in job.points}) == 1 for job in balances)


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
    around = sweep.neighbours("nand2_1", centre, 0.1, limits)
    assert centre in around
    assert all(sum(getattr(point, name) != getattr(centre, name) for name in ("kn2", "kp2", "dl2")) <= 1
               for point in around)
    assert max(point.kn2 for point in around) == 2.65
    assert min(point.dl2 for point in around) == 0.0
    assert {point.dl2 for point in around} == {0.0, 0.005}
    assert {point.kp2 for point in sweep.neighbours("nor2_1", centre, 0.1, limits)} == {1.9, 2.0, 2.1}
    assert sweep.neighbours("inv_1", centre, 0.1, limits) == [centre]


def test_single_finger_cells_narrow_the_stack_factors():
    limits = sweep.factor_limits("nand2_1", 0.36)
    assert limits["kn2"] == (sweep.K_LIMITS[0], 2.65)
    assert limits["kp2"] == sweep.K_LIMITS
    assert sweep.factor_limits("nor2_1", 0.36)["kn2"] == sweep.K_LIMITS


def test_ratio_limit_keeps_the_inverter_single_finger():
    assert sweep.ratio_limit(0.36) * 0.36 <= 1.24 < (sweep.ratio_limit(0.36) + sweep.RESOLUTION) * 0.36


def test_cell_search_ends_after_a_fixed_count():
    search = sweep.CellSearch("nand2_1", 1.8, 0.15, 0.36)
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


# GROUP SEARCH
START_WIDTHS = {"aoi21_1": {"nA": 0.46, "nB": 0.325, "pA": 1.24, "pB": 0.985},
                "oai21_1": {"nA": 0.89, "nB": 0.36, "pA": 1.04, "pB": 0.53}}


def _group_widths(cell, point, wn=0.36):
    return {role: width.total for role, width in sizing.widths(cell, point.template(wn)).items()}


@pytest.mark.parametrize("cell", template.GROUP_CELLS)
def test_start_point_gives_its_widths(cell):
    point = sweep.start_point(cell, 1.55, 0.145, 0.36)
    assert [role for role, _, _ in point.groups] == list(template.GROUP_ROLES)
    assert _group_widths(cell, point) == START_WIDTHS[cell]
    assert {role: length for role, _, length in point.groups} == {
        role: length for role, (_, length) in sweep.START[cell].items()}


def test_start_point_keeps_its_factors_at_another_ratio():
    at_start, wider = sweep.start_point("aoi21_1", 1.55, 0.145, 0.36), sweep.start_point("aoi21_1", 1.65, 0.15, 0.36)
    factors = {role: factor for role, factor, _ in wider.groups}
    assert {role: factor for role, factor in factors.items() if role != "pA"} == {
        role: factor for role, factor, _ in at_start.groups if role != "pA"}
    # pA scaled by 1.65 / 1.55 would need two fingers, so it stops at the single-finger limit
    assert factors["pA"] == sweep.group_limits(1.65, 0.36)["pA"][1]
    widths = _group_widths("aoi21_1", wider)
    assert widths["pA"] == sizing.MAX_FINGER["p"]
    assert widths["pB"] == kit.snap(0.985 * 1.65 / 1.55)
    assert (widths["nA"], widths["nB"]) == (0.46, 0.325)


@pytest.mark.parametrize("s", [1.25, 1.55, 2.05])
def test_group_limits_are_the_row_widths(s):
    limits = sweep.group_limits(s, 0.36)
    for role, (low, high) in limits.items():
        kind = role[0]
        base = sizing.group_base(kind, s, 0.36)
        assert kit.snap(low * base) == sizing.CONTACTED_WIDTH[kind]
        assert kit.snap(high * base) == sizing.MAX_FINGER[kind]


def test_group_moves_change_one_group_inside_the_limits():
    centre = sweep.start_point("aoi21_1", 1.55, 0.145, 0.36)  # pA at one finger, nB at the least width, pB at 0.13 um
    limits = sweep.group_limits(1.55, 0.36)
    moves = sweep.group_moves(centre, 0.2, limits)
    assert moves[0] == centre and len(moves) == len(set(moves))
    # pA cannot widen, nB cannot narrow and pB cannot shorten, so three of the sixteen moves drop out
    assert len(moves) == 1 + 16 - 3
    for point in moves[1:]:
        changed = [(old, new) for old, new in zip(centre.groups, point.groups) if old != new]
        assert len(changed) == 1
        (role, factor, length), (_, moved_factor, moved_length) = changed[0]
        assert (factor == moved_factor) != (length == moved_length)
        assert moved_factor in (factor, round(factor - 0.2, 4), round(factor + 0.2, 4), *limits[role])
        assert moved_length == length or round(abs(moved_length - length), 4) == 0.005
        width = _group_widths("aoi21_1", point)[role]
        assert sizing.CONTACTED_WIDTH[role[0]] <= width <= sizing.MAX_FINGER[role[0]]
        assert sweep.LN_FIRST <= moved_length <= sweep.LN_LAST


def test_group_moves_stop_at_the_row_widths():
    limits = sweep.group_limits(1.55, 0.36)
    centre = sweep.start_point("aoi21_1", 1.55, 0.145, 0.36)
    centre = centre.with_group("pA", factor=round(limits["pA"][1] - 0.05, 4))
    centre = centre.with_group("nB", factor=round(limits["nB"][0] + 0.05, 4))
    moves = sweep.group_moves(centre, 0.2, limits)
    factors = {role: {dict((name, factor) for name, factor, _ in point.groups)[role] for point in moves}
               for role in ("pA", "nB")}
    assert factors["pA"] == {round(limits["pA"][1] - 0.25, 4), round(limits["pA"][1] - 0.05, 4), limits["pA"][1]}
    assert factors["nB"] == {limits["nB"][0], round(limits["nB"][0] + 0.05, 4), round(limits["nB"][0] + 0.25, 4)}
    widths = [_group_widths("aoi21_1", point) for point in moves]
    assert max(width["pA"] for width in widths) == sizing.MAX_FINGER["p"]
    assert min(width["nB"] for width in widths) == sizing.CONTACTED_WIDTH["n"]


def test_group_moves_stop_at_the_longest_length():
    centre = sweep.start_point("oai21_1", 1.55, 0.145, 0.36).with_group("nA", length=sweep.LN_LAST)
    lengths = {dict((role, length) for role, _, length in point.groups)["nA"]
               for point in sweep.group_moves(centre, 0.1, sweep.group_limits(1.55, 0.36))}
    assert lengths == {0.175, 0.18}


def _labels(value):
    return {f"{name}{shift}": value for name in CORNERS + HOT for shift in ("", "-5nm", "+5nm")}


def _started(cell="aoi21_1"):
    search = sweep.GroupSearch(cell, 1.55, 0.145, 0.36)
    asked = search.first()
    assert asked == [search.centre]
    return search, search.next({asked[0]: _labels(1.15)})


@pytest.mark.parametrize("better_last", [False, True])
def test_group_search_takes_the_better_of_two_moves(better_last):
    search, moves = _started()
    centre, good, better = moves[0], moves[3], moves[10]
    found = {point: _labels(1.15) for point in moves}
    found[good], found[better] = _labels(1.13), _labels(1.11)
    order = [good, better] if better_last else [better, good]
    found = {point: found[point] for point in order + [point for point in moves if point not in order]}
    asked = search.next(found)
    assert search.centre == better and asked[0] == better
    assert search.result() == (better, _labels(1.11))


@pytest.mark.parametrize("value", [1.15, 1.15 + sweep.TIE / 4, 1.17])
def test_group_search_keeps_its_centre_unless_a_move_is_better(value):
    search, moves = _started()
    steps = list(search.steps)
    found = {point: _labels(1.15 if point == moves[0] else value) for point in moves}
    asked = search.next(found)
    assert search.centre == moves[0]
    assert search.steps == steps[1:]  # no move, so the next factor step is finer
    assert asked[0] == moves[0] and asked != moves


def test_group_search_moves_just_past_a_tie():
    search, moves = _started()
    found = {point: _labels(1.15) for point in moves}
    found[moves[5]] = _labels(1.15 - 1.5 * sweep.TIE)
    search.next(found)
    assert search.centre == moves[5]


def test_group_search_stops_at_its_count():
    search, asked = _started("oai21_1")
    value, rounds = 1.15, 1
    while asked:
        # every round offers a better move, so only the count ends the search
        value -= 0.01
        found = {point: search.table.get(point, _labels(1.19)) for point in asked}
        found[asked[-1]] = _labels(value)
        asked = search.next(found)
        rounds += 1
    assert search.rounds == sweep.GROUP_ROUNDS and rounds == sweep.GROUP_ROUNDS + 1
    assert len(search.table) <= 1 + sweep.GROUP_ROUNDS * 16
    assert max(search.result()[1].values()) == pytest.approx(1.15 - 0.01 * sweep.GROUP_ROUNDS, rel=1e-9, abs=0)


def test_group_search_ends_at_the_finest_step_without_a_move():
    search, asked = _started()
    rounds = 0
    while asked:
        asked = search.next({point: _labels(1.15) for point in asked})
        rounds += 1
    assert rounds == len(sweep.SEARCH_STEPS) and search.rounds == len(sweep.SEARCH_STEPS)
    assert search.result()[0] == sweep.start_point("aoi21_1", 1.55, 0.145, 0.36)


@pytest.mark.ngspice
def test_one_group_search_round_on_aoi21(tmp_path, capsys):
    corner = kit.corner("tt_1p20V_25C")
    labels = {"tt_1p20V_25C", "tt_1p20V_25C-5nm", "tt_1p20V_25C+5nm"}
    with pool.Runner(2, progress=lambda message: None, root=tmp_path / "sweep") as runner:
        guesses = sweep.calibrate(runner, [corner], 0.36)
        runs = sweep.Sweep(runner, [corner], 0.36, guesses)
        search = sweep.GroupSearch("aoi21_1", 1.55, 0.145, 0.36)
        first = search.first()
        moves = search.next(runs.run("aoi21_1", first))
        search.next(runs.run("aoi21_1", moves))
        simulations = runner.done
    centre = search.centre
    start = search.table[first[0]]
    chosen = search.table[centre]
    with capsys.disabled():
        print(f"\naoi21_1 start at tt_1p20V_25C: " + ", ".join(f"{name} {value:.3f}" for name, value in start.items())
              + f"; {len(moves) - 1} moves, {simulations} simulations; centre {centre}, worst "
              f"{max(chosen.values()):.3f}")
    assert set(search.table) == set(moves) and all(set(skews) == labels for skews in search.table.values())
    assert all(1.0 <= value < 2.0 for skews in search.table.values() for value in skews.values())
    assert centre == first[0] or sweep.score({"aoi21_1": chosen}) < sweep.score({"aoi21_1": start})
    assert start["tt_1p20V_25C"] <= sweep.BOUND


class _FakeSweep:
    """Skews from a formula in place of simulations, with the sweep's conditions and shifts."""

    wn, conditions = 0.36, tuple(kit.corners()) + sweep.HOT

    def __init__(self):
        self.asked = {}

    def run_many(self, wanted):
        for cell, points in wanted.items():
            self.asked.setdefault(cell, set()).update(points)
        return {cell: {point: _labels(1.1 + 0.1 * abs(point.kn2 - 2.0) + sum(abs(factor - 1.5) / 10
                                                                                for _, factor, _ in point.groups))
                       for point in points}
                for cell, points in wanted.items()}


def test_search_cells_searches_the_group_cells_by_group():
    messages, fake = [], _FakeSweep()
    found = sweep.search_cells(fake, [(1.55, 0.145)], messages.append)[(1.55, 0.145)]
    assert set(found) == set(sweep.SWEPT)
    for cell in sweep.SWEPT:
        point, _ = found[cell]
        assert bool(point.groups) == (cell in template.GROUP_CELLS)
    assert messages[0] == (f"sweep-ratio: the group searches of aoi21_1 and oai21_1 take at most "
                           f"{sweep.group_bound(1, 18)} simulations")
    assert any("aoi21_1 at s 1.55, Ln 145 nm" in message and "rounds of moves" in message for message in messages)
    assert len(fake.asked["aoi21_1"]) <= 1 + sweep.GROUP_ROUNDS * 16


def test_group_search_bound():
    assert sweep.group_bound(3, 18) == (1 + sweep.GROUP_ROUNDS * 16) * 18 * 3 * 2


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


def test_template_file_holds_the_groups(tmp_path):
    points = {cell: sweep.start_point(cell, 1.55, 0.145, 0.36) for cell in template.GROUP_CELLS}
    groups = {cell: point.template(0.36).groups[cell] for cell, point in points.items()}
    chosen = template.Template(s=1.55, kn2={"nand2_1": 1.75}, kp2={"nor2_1": 1.95}, wn_um=0.36, ln_um=0.145,
                               groups=groups)
    path = tmp_path / "template.yaml"
    sweep.write(chosen, path, "wolt sweep-ratio")
    loaded = template.load(path)
    assert loaded.groups == groups
    for cell, point in points.items():
        assert _group_widths(cell, point) == {role: width.total for role, width in sizing.widths(cell, loaded).items()}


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
# s, as the lecture's resistance model of an asymmetric inverter gives it
# (Transistor sizing for asymmetric combinational circuits, logical effort of
# asymmetric gates), so both fail and are kept as written.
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
