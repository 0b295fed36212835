import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from wolt import benches, flipflop, kit, schematic, spice
from wolt.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
PATCH = ROOT / "tests" / "faults" / "dfrbp_reset_both.patch"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CORNERS = ("tt_1p20V_25C", "ss_0p45V_m40C")

# Expectations that only a working RESET_B meets
RESET = ("reset while CLK low", "release while CLK low keeps 0", "reset while CLK high",
         "reset held across rising edge", "release while CLK high keeps 0")
RESET_RELATED = RESET + ("reset at start", "first capture after release while CLK low",
                         "first capture after release while CLK high")
FAKE_CHAIN = benches.Chain(70e-12, 74e-12, 60e-12, 66e-12)


@pytest.fixture(scope="module")
def tt_chain(tmp_path_factory):
    return flipflop.fo4("tt_1p20V_25C", tmp_path_factory.mktemp("fo4"))


def _explain(outcome: flipflop.Outcome) -> str:
    return "\n".join(flipflop.report(outcome))


# EXTRACTED AND SCHEMATIC NETLISTS
@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_flipflop_passes(corner, tmp_path):
    assert EXTRACTED.is_file(), (f"missing {EXTRACTED.relative_to(ROOT)}: draw wolt_dfrbp_1 and run "
                                 "`signoff extract signoff/wolt.toml wolt_dfrbp_1`")
    outcome = flipflop.trials(flipflop.read(EXTRACTED), corner, tmp_path)
    assert outcome.passed, _explain(outcome)
    assert set(outcome.delays) == {label for _, outputs in flipflop.DELAYS.values() for label, _, _ in outputs}


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_flipflop_passes(corner, template, tmp_path):
    outcome = flipflop.trials(schematic.spice("dfrbp_1", template), corner, tmp_path)
    assert outcome.passed, _explain(outcome)
    assert len(outcome.checks) == sum(step.expect is not None for step in flipflop.SEQUENCE)
    for delay in outcome.delays.values():
        assert 0 < delay < flipflop.HALF_PERIOD_UNITS * outcome.unit / 4


# FAULTY NETLISTS
FAULTS = ROOT / "tests" / "faults"
NETLIST_OF_COPY = ("import sys\nfrom wolt import schematic, template\n"
                   "sys.stdout.write(schematic.spice('dfrbp_1', template.load()))\n")


def _patched_schematic(name: str, folder: Path) -> str:
    """wolt_dfrbp_1's schematic netlist from a copy of the package with a fault patch applied."""
    patch = FAULTS / name
    assert patch.is_file(), f"missing {patch}"
    copy = folder / "tree"
    shutil.copytree(ROOT / "wolt", copy / "wolt", ignore=shutil.ignore_patterns("__pycache__"))
    # the copy reads the template and the kit limits of the tree it came from
    for shared in ("spec", "signoff"):
        (copy / shared).symlink_to(ROOT / shared, target_is_directory=True)
    _run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(patch)], copy)
    env = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([str(PYTHON), "-c", NETLIST_OF_COPY], cwd=copy, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"the patched schematic gave no netlist:\n{result.stderr}"
    return result.stdout


@pytest.mark.ngspice
def test_reset_that_does_nothing_fails_every_reset_expectation(template, tt_chain, tmp_path):
    text = _patched_schematic("dfrbp_reset_idle.patch", tmp_path)
    reset_gates = ("XMN5 ", "XMP5 ", "XMN11 ", "XMP11 ")
    expected = [line.replace(" RESET_B ", " VDD ") if line.startswith(reset_gates) else line
                for line in schematic.spice("dfrbp_1", template).splitlines()]
    assert text.splitlines() == expected, "the patch must tie exactly the four reset gates to VDD"
    outcome = flipflop.trials(text, "tt_1p20V_25C", tmp_path, chain=tt_chain)
    assert set(RESET) <= set(outcome.failed), _explain(outcome)
    assert set(outcome.failed) <= set(RESET_RELATED), _explain(outcome)


@pytest.mark.ngspice
def test_master_without_reset_pull_up_fails_reset_while_clock_high(template, tt_chain, tmp_path):
    text = _patched_schematic("dfrbp_no_mp5.patch", tmp_path)
    expected = [line for line in schematic.spice("dfrbp_1", template).splitlines() if not line.startswith("XMP5 ")]
    assert text.splitlines() == expected, "the patch must drop exactly XMP5"
    outcome = flipflop.trials(text, "tt_1p20V_25C", tmp_path, chain=tt_chain)
    assert "reset while CLK high" in outcome.failed, _explain(outcome)
    assert set(outcome.failed) <= set(RESET_RELATED), _explain(outcome)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing netlist"):
        flipflop.read(tmp_path / "wolt_dfrbp_1.spice")


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no .subckt wolt_dfrbp_1"),
    (lambda text: text.replace("wolt_dfrbp_1", "wolt_dfrbp_2"), "no .subckt wolt_dfrbp_1"),
    (lambda text: text.replace("RESET_B VDD VSS\n", "RN VDD VSS\n", 1), "has ports"),
    (lambda text: text.replace("XMN12 Q s1 VSS VSS", "XMN12 Q s1"), "ngspice exited"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmoz", 1), "ngspice exited"),
    (lambda text: text.split("\n", 1)[0] + "\n.ends\n", "measure failed"),
])
def test_garbled_netlist_raises(change, message, template, tt_chain, tmp_path):
    text = change(schematic.spice("dfrbp_1", template))
    with pytest.raises(spice.SpiceError, match=message):
        flipflop.trials(text, "tt_1p20V_25C", tmp_path, chain=tt_chain)


def test_unknown_corner_raises(template, tmp_path):
    with pytest.raises(KitError, match="unknown corner 'nokit'"):
        flipflop.trials(schematic.spice("dfrbp_1", template), "nokit", tmp_path, chain=FAKE_CHAIN)


def test_unknown_process_raises(template, tmp_path):
    corner = kit.Corner("nokit", "nokit", 1.2, 25.0)
    with pytest.raises(spice.SpiceError, match="unknown process 'nokit'"):
        flipflop.trials(schematic.spice("dfrbp_1", template), corner, tmp_path, chain=FAKE_CHAIN)


# JUDGEMENT
def _values(trial: flipflop.Trial) -> dict:
    return {name: 0.0 for name in trial.bench.names}


def test_missing_or_nan_measure_raises(template):
    trial = flipflop.trial(schematic.spice("dfrbp_1", template), 1.2, FAKE_CHAIN)
    values = _values(trial)
    del values["e0_q"]
    with pytest.raises(spice.SpiceError, match="reports no e0_q"):
        flipflop.outcome(trial, values)
    values = _values(trial)
    values["e3_qn_worst"] = math.nan
    with pytest.raises(spice.SpiceError, match="e3_qn_worst is nan"):
        flipflop.outcome(trial, values)
    with pytest.raises(spice.SpiceError, match="gives e0_q = nan"):
        spice.parse("@@ 0 e0_q=nan\n", 1, ("e0_q",))


def test_expectation_judged_at_ten_and_ninety_percent(template):
    trial = flipflop.trial(schematic.spice("dfrbp_1", template), 1.0, FAKE_CHAIN)
    values = _values(trial)
    values.update({name: 1e-10 for _, name, _ in trial.delays})
    index = next(i for i, (expect, _, _) in enumerate(trial.windows) if expect.name == "capture 1")
    values.update({f"e{index}_q": 0.91, f"e{index}_qn": 0.09})
    check = flipflop.outcome(trial, values).checks[index]
    assert check.name == "capture 1" and check.passed
    values[f"e{index}_qn"] = 0.11
    assert not flipflop.outcome(trial, values).checks[index].passed


# (Q, Q_N) as shares of the supply, and whether the expectation passes, for Q expected high;
# the levels of an expected low are the same shares the other way round
LEVELS = [((0.91, 0.09), True), ((0.89, 0.09), False), ((0.91, 0.11), False), ((0.89, 0.11), False)]


@pytest.mark.parametrize("vdd", [1.2, 0.45])
@pytest.mark.parametrize("q", [1, 0])
@pytest.mark.parametrize("shares, passes", LEVELS)
def test_levels_are_shares_of_the_supply(vdd, q, shares, passes):
    high, low = shares
    levels = (high, low) if q else (low, high)
    values = {"e0_q": levels[0] * vdd, "e0_qn": levels[1] * vdd}
    check, least = flipflop.judge(0, flipflop.Expect("level", q), 0.0, 1e-9, values, vdd)
    assert check.passed is passes
    assert least == pytest.approx(min(high - flipflop.HIGH, flipflop.LOW - low) * vdd, rel=1e-6, abs=0)


@pytest.mark.parametrize("q", [1, 0])
@pytest.mark.parametrize("output", ["q", "qn"])
def test_an_output_exactly_at_its_level_fails(q, output):
    vdd = 1.2
    at_level = {"q": flipflop.HIGH * vdd if q else flipflop.LOW * vdd,
                "qn": flipflop.LOW * vdd if q else flipflop.HIGH * vdd}
    values = {"e0_q": q * vdd, "e0_qn": (1 - q) * vdd}
    values[f"e0_{output}"] = at_level[output]
    check, least = flipflop.judge(0, flipflop.Expect("level", q), 0.0, 1e-9, values, vdd)
    assert least == 0.0 and not check.passed


# Margins in V at a 1.2 V supply: (Q, Q_N) at the sample, then the worst of each over the span
@pytest.mark.parametrize("steady", [False, True])
@pytest.mark.parametrize("q, margins, least", [
    (1, (0.06, 0.07), 0.06),
    (1, (0.07, 0.06), 0.06),
    (0, (0.06, 0.07), 0.06),
    (0, (0.07, 0.06), 0.06),
    (1, (-0.08, 0.12), -0.08),
    (1, (0.12, -0.08), -0.08),
    (0, (-0.08, 0.12), -0.08),
    (0, (0.12, -0.08), -0.08),
])
def test_the_least_margin_decides(steady, q, margins, least):
    vdd = 1.2

    def level(margin, high):
        return flipflop.HIGH * vdd + margin if high else flipflop.LOW * vdd - margin

    if steady:
        # the sample clears both levels widely and the worst values set the least margin
        values = {"e0_q": q * vdd, "e0_qn": (1 - q) * vdd,
                  "e0_q_worst": level(margins[0], q), "e0_qn_worst": level(margins[1], not q)}
    else:
        values = {"e0_q": level(margins[0], q), "e0_qn": level(margins[1], not q)}
    check, found = flipflop.judge(0, flipflop.Expect("level", q, steady=steady), 0.0, 1e-9, values, vdd)
    assert found == pytest.approx(least, rel=1e-6, abs=0)
    assert check.passed is (least > 0)


def test_time_scale_follows_the_fo4_delay(template):
    text = schematic.spice("dfrbp_1", template)
    fast = flipflop.trial(text, 1.2, FAKE_CHAIN)
    slow_chain = benches.Chain(*(1000 * value for value in (FAKE_CHAIN.tplh, FAKE_CHAIN.tphl, FAKE_CHAIN.rise,
                                                           FAKE_CHAIN.fall)))
    slow = flipflop.trial(text, 0.45, slow_chain)
    assert slow.windows[-1][2] == pytest.approx(1000 * fast.windows[-1][2], rel=1e-6, abs=0)
    steps = len(flipflop.SEQUENCE)
    assert fast.windows[-1][2] == pytest.approx(steps * flipflop.HALF_PERIOD_UNITS * FAKE_CHAIN.unit
                                                - flipflop.GUARD_UNITS * FAKE_CHAIN.unit, rel=1e-6, abs=0)


# FAULT PATCH ON A COPY OF THE TREE
def _copy_tree(copy: Path) -> None:
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)


def _run(command, folder: Path, env=None) -> None:
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}"


@pytest.mark.ngspice
def test_reset_fault_in_both_views_fails_the_reset_expectations(tmp_path):
    assert PATCH.is_file(), f"missing {PATCH.relative_to(ROOT)}, the fault that drops MP5 from both views"
    copy = tmp_path / "tree"
    _copy_tree(copy)
    _run(["git", "apply", str(PATCH)], copy)

    env = dict(os.environ, PYTHONPATH=str(copy))
    _run([str(PYTHON), "-m", "wolt.cli", "build", "dfrbp_1", "--views", "gds,cdl"], copy, env)
    shutil.copy2(copy / "build" / "cdl" / "wolt_dfrbp_1.cdl", copy / "cdl" / "wolt_dfrbp_1.cdl")
    _run(["signoff", "extract", "signoff/wolt.toml", "wolt_dfrbp_1"], copy, env)

    text = flipflop.read(copy / "build" / "extracted" / "wolt_dfrbp_1.spice")
    outcome = flipflop.trials(text, "tt_1p20V_25C", tmp_path / "trials")
    assert "reset while CLK high" in outcome.failed, _explain(outcome)
    assert set(outcome.failed) <= set(RESET_RELATED), _explain(outcome)


def _passing_values(trial: flipflop.Trial) -> dict:
    """Measures in which every expectation is met and every delay is 0.1 ns."""
    values = _values(trial)
    for index, (expect, _, _) in enumerate(trial.windows):
        for suffix, level in (("_q", expect.q), ("_qn", 1 - expect.q)):
            values[f"e{index}{suffix}"] = level * trial.vdd
            if expect.steady:
                values[f"e{index}{suffix}_worst"] = level * trial.vdd
    values.update({name: 1e-10 for _, name, _ in trial.delays})
    return values


def test_a_clear_without_an_edge_is_allowed_only_where_its_expectation_fails(template):
    trial = flipflop.trial(schematic.spice("dfrbp_1", template), 1.2, FAKE_CHAIN)
    values = _passing_values(trial)
    assert flipflop.outcome(trial, values).passed
    label, name, excuse = next(delay for delay in trial.delays if delay[2] == "reset while CLK high")
    values[name] = flipflop.NO_EDGE
    with pytest.raises(spice.SpiceError, match="not a positive delay"):
        flipflop.outcome(trial, values)
    index = next(i for i, (expect, _, _) in enumerate(trial.windows) if expect.name == excuse)
    values[f"e{index}_q"] = trial.vdd
    found = flipflop.outcome(trial, values)
    assert found.failed == [excuse] and found.delays[label] is None


def test_a_clock_edge_without_an_output_edge_raises(template):
    trial = flipflop.trial(schematic.spice("dfrbp_1", template), 1.2, FAKE_CHAIN)
    values = _passing_values(trial)
    name = next(name for label, name, _ in trial.delays if label == "CLK to Q rise")
    values[name] = flipflop.NO_EDGE
    with pytest.raises(spice.SpiceError, match="CLK to Q rise .* not a positive delay"):
        flipflop.outcome(trial, values)


# SECOND SIMULATION
# A deck written out in full, with its own sequence and measures, for the delays that the trials
# report and signoff does not simulate. The two must agree closely enough to catch a swapped edge,
# since Q rises about 15 % slower than it falls at tt_1p20V_25C.
SECOND = """* wolt_dfrbp_1 delays, second simulation
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vsupply vdd 0 1.2
vd d 0 pwl(0 1.2 12n 1.2 {d1} 0 21n 0 {d2} 1.2)
vclk clk 0 pwl(0 0 5n 0 {c1} 1.2 10n 1.2 {c2} 0 15n 0 {c3} 1.2 18n 1.2 {c4} 0 23n 0 {c5} 1.2 26n 1.2 {c6} 0)
vreset reset_b 0 pwl(0 0 1n 0 {r1} 1.2 30n 1.2 {r2} 0)
xdut q q_n clk d reset_b vdd 0 wolt_dfrbp_1
cq q 0 2f
cqn q_n 0 2f
.control
tran 1p 36n 0 1p
meas tran rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran clear trig v(reset_b) val=0.6 fall=1 targ v(q) val=0.6 fall=1 td=28n
echo "@@ 0 rise=$&rise fall=$&fall clear=$&clear"
.endc
.end
"""
STARTS = {"d1": 12e-9, "d2": 21e-9, "c1": 5e-9, "c2": 10e-9, "c3": 15e-9, "c4": 18e-9, "c5": 23e-9, "c6": 26e-9,
          "r1": 1e-9, "r2": 30e-9}  # s, start of each input ramp in SECOND


@pytest.mark.ngspice
def test_delays_agree_with_a_second_simulation(tt_chain, tmp_path):
    assert EXTRACTED.is_file(), f"missing {EXTRACTED.relative_to(ROOT)}"
    ramp = tt_chain.transition / benches.SWING
    deck = SECOND.format(netlist=EXTRACTED, **{name: f"{start + ramp:.6g}" for name, start in STARTS.items()})
    text = spice.run(deck, tmp_path / "second", "second")
    second = spice.parse(text, 1, ("rise", "fall", "clear"))[0]

    trials = flipflop.trials(flipflop.read(EXTRACTED), "tt_1p20V_25C", tmp_path / "trials", chain=tt_chain).delays
    assert second["rise"] == pytest.approx(trials["CLK to Q rise"], rel=0.03, abs=0)
    assert second["fall"] == pytest.approx(trials["CLK to Q fall"], rel=0.03, abs=0)
    assert second["clear"] == pytest.approx(trials["RESET_B to Q fall, CLK low"], rel=0.03, abs=0)
