import math
import re
from pathlib import Path

import pytest
from conftest import run_bench

from wolt import benches, flipflop, kit, schematic, spice
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "skew.py"


def _run(tmp_path, netlist: str | None, cell="wolt_inv_1", drop=()):
    return run_bench(BENCH, tmp_path, netlist, cell, drop)


def test_outside_signoff_is_refused(tmp_path):
    result = _run(tmp_path, "", drop=("SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    assert result.returncode == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_VDD not set" in result.stderr
    assert "ratio" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = _run(tmp_path, None)
    assert result.returncode == 2 and "missing netlist" in result.stderr
    assert "ratio" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    result = _run(tmp_path, "* extracted\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.15u\n")
    assert result.returncode == 1 and "no .subckt" in result.stderr
    assert "ratio" not in result.stdout


def test_unknown_cell_fails(tmp_path):
    result = _run(tmp_path, "", cell="wolt_xor2_1")
    assert result.returncode == 1 and "unknown cell" in result.stderr


# WORST ARC
def _balance(delays):
    """The nand2_1 balance bench and measures that give it the (tpLH, tpHL) of each arc."""
    stimulus = benches.Stimulus(1.2, 20e-12, 30e-12)
    dut = ".subckt wolt_nand2_1 Y A B VDD VSS\n.ends\n"
    balance = benches.balance_bench(CELLS["nand2_1"], dut, stimulus)
    values = {}
    for (arc, tag), (tplh, tphl) in zip(balance.arcs, delays):
        values.update({f"up_{tag}": tphl, f"down_{tag}": tplh, f"after_up_{tag}": 0.0, f"after_down_{tag}": 1.2})
    return balance, values


@pytest.mark.parametrize("slow", [(30e-12, 20e-12), (20e-12, 30e-12)])  # rise slow, fall slow
@pytest.mark.parametrize("last", [False, True])
def test_worst_arc_first_or_last(slow, last):
    other = (11e-12, 10e-12)
    delays = [other, slow] if last else [slow, other]
    assert benches.worst(delays) == pytest.approx(1.5, rel=1e-6, abs=0)
    balance, values = _balance(delays)
    assert balance.skew(values) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert [row[3] for row in balance.skews(values)] == pytest.approx([1.1, 1.5] if last else [1.5, 1.1], rel=1e-6, abs=0)


@pytest.mark.parametrize("delays, message", [
    ([], "no arc delays"),
    ([(10e-12, 12e-12), (0.0, 12e-12)], "two positive delays, not tpLH 0.0"),
    ([(10e-12, -12e-12)], "two positive delays"),
    ([(float("nan"), 12e-12)], "two positive delays, not tpLH nan"),
    ([(10e-12, float("inf"))], "two positive delays"),
])
def test_worst_arc_refuses_bad_delays(delays, message):
    with pytest.raises(spice.SpiceError, match=message):
        benches.worst(delays)


@pytest.mark.ngspice
def test_ratio_line_is_the_worst_arc(tmp_path):
    netlist = ROOT / "build" / "extracted" / "wolt_nand2_1.spice"
    result = _run(tmp_path, netlist.read_text(), cell="wolt_nand2_1")
    assert result.returncode == 0, result.stderr
    arcs = [float(match) for match in re.findall(r"^arc .* skew (\S+)$", result.stdout, re.M)]
    ratio = re.findall(r"^ratio = (\S+)$", result.stdout, re.M)
    assert len(arcs) == 2 and len(ratio) == 1
    assert float(ratio[0]) == pytest.approx(max(arcs), abs=1e-4)


# REGISTER
REGISTER = ROOT / "build" / "extracted" / "wolt_dfrbp_1.spice"
FAKE_CHAIN = benches.Chain(70e-12, 74e-12, 60e-12, 66e-12)
VDD = 1.2


def _register(template, delays=None):
    """The register's balance bench on its schematic, and measures with every output at its rail."""
    balance = flipflop.balance_bench(schematic.spice("dfrbp_1", template), VDD, FAKE_CHAIN, 7e-15)
    values = {}
    for index, (expect, _, _) in enumerate(balance.trial.windows):
        values.update({f"e{index}_q": expect.q * VDD, f"e{index}_qn": (1 - expect.q) * VDD})
    names = {label: name for label, name, _ in balance.trial.delays}
    delays = delays or {label: 200e-12 for label in names}
    values.update({names[label]: delay for label, delay in delays.items()})
    return balance, values, names


def _window(balance, name: str) -> int:
    return next(index for index, (expect, _, _) in enumerate(balance.trial.windows) if expect.name == name)


@pytest.mark.parametrize("slower", ["rise", "fall"])
@pytest.mark.parametrize("larger", ["Q", "Q_N"])
def test_register_figure_is_the_larger_output_ratio(larger, slower, template):
    delays = {}
    for output, (rising, falling) in flipflop.PAIRS.items():
        slow, fast = (300e-12, 200e-12) if output == larger else (220e-12, 200e-12)
        delays.update({rising: slow, falling: fast} if slower == "rise" else {rising: fast, falling: slow})
    balance, values, _ = _register(template, delays)
    found = flipflop.figure(balance, values)
    assert found.delays == delays
    assert found.ratio == pytest.approx(1.5, rel=1e-9, abs=0)
    smaller = "Q" if larger == "Q_N" else "Q_N"
    assert found.skew(larger) == pytest.approx(1.5, rel=1e-9, abs=0)
    assert found.skew(smaller) == pytest.approx(1.1, rel=1e-9, abs=0)


def test_register_delay_just_past_its_window_fails(template):
    balance, values, names = _register(template)
    assert balance.longest == pytest.approx(flipflop.WINDOW_SHARE * flipflop.HALF_PERIOD_UNITS * FAKE_CHAIN.unit,
                                            rel=1e-9, abs=0)
    values[names["CLK to Q_N fall"]] = balance.longest
    assert flipflop.figure(balance, values).delays["CLK to Q_N fall"] == balance.longest
    values[names["CLK to Q_N fall"]] = balance.longest * 1.001
    with pytest.raises(spice.MeasureError, match="CLK to Q_N fall is .* longer than the bench allows"):
        flipflop.figure(balance, values)


@pytest.mark.parametrize("window", ["capture 1", "capture 0", "D rises ahead of the edge"])
@pytest.mark.parametrize("output", ["q", "qn"])
def test_register_output_just_off_its_rail_fails(window, output, template):
    balance, values, _ = _register(template)
    index = _window(balance, window)
    expect = balance.trial.windows[index][0]
    high = bool(expect.q) == (output == "q")
    values[f"e{index}_{output}"] = (0.91 if high else 0.09) * VDD
    flipflop.figure(balance, values)
    values[f"e{index}_{output}"] = (0.89 if high else 0.11) * VDD
    with pytest.raises(spice.MeasureError, match=f"output not at its rail \\({window}: "):
        flipflop.figure(balance, values)


@pytest.mark.parametrize("change, message", [
    (lambda values, name: values.pop(name), "reports no d3_q_rise"),
    (lambda values, name: values.update({name: math.nan}), "d3_q_rise is nan, not a number"),
    (lambda values, name: values.update({name: 0.0}), "CLK to Q rise is 0 s, not a positive delay"),
    (lambda values, name: values.update({name: -1e-12}), "not a positive delay"),
])
def test_register_garbled_delay_fails(change, message, template):
    balance, values, names = _register(template)
    assert names["CLK to Q rise"] == "d3_q_rise"
    change(values, names["CLK to Q rise"])
    with pytest.raises(spice.SpiceError, match=message):
        flipflop.figure(balance, values)


@pytest.mark.parametrize("load", [0.0, -1e-15, math.nan])
def test_register_load_must_be_positive(load, template):
    with pytest.raises(spice.SpiceError, match="output load must be positive"):
        flipflop.balance_bench(schematic.spice("dfrbp_1", template), VDD, FAKE_CHAIN, load)


def test_register_missing_netlist_fails(tmp_path):
    result = _run(tmp_path, None, cell="wolt_dfrbp_1")
    assert result.returncode == 2 and "missing netlist" in result.stderr
    assert "ratio" not in result.stdout


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no .subckt wolt_dfrbp_1"),
    (lambda text: "* extracted\nX0 Q s1 VSS VSS sg13_lv_nmos w=0.36u l=0.145u\n", "no .subckt wolt_dfrbp_1"),
    (lambda text: text.replace("wolt_dfrbp_1", "wolt_dfrbp_2"), "no .subckt wolt_dfrbp_1"),
    (lambda text: text.replace("RESET_B VDD VSS\n", "RN VDD VSS\n", 1), "has ports"),
])
def test_register_garbled_netlist_fails(change, message, template, tmp_path):
    result = _run(tmp_path, change(schematic.spice("dfrbp_1", template)), cell="wolt_dfrbp_1")
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert "ratio" not in result.stdout


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMN12 Q s1 VSS VSS", "XMN12 Q s1"), "ngspice exited"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(("XMN7 ", "XMP7 "))),
     "measure failed"),
])
def test_register_failed_simulation_fails(change, message, template, tmp_path):
    result = _run(tmp_path, change(schematic.spice("dfrbp_1", template)), cell="wolt_dfrbp_1")
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert "ratio" not in result.stdout


@pytest.mark.ngspice
def test_register_ratio_line_is_the_larger_output_skew(tmp_path):
    assert REGISTER.is_file(), f"missing {REGISTER.relative_to(ROOT)}"
    result = _run(tmp_path, REGISTER.read_text(), cell="wolt_dfrbp_1")
    assert result.returncode == 0, result.stderr
    delays = re.findall(r"^CLK to Q(_N)? (rise|fall): \S+ [pnu]?s$", result.stdout, re.M)
    skews = [float(match) for match in re.findall(r"^Q(?:_N)?: rise over fall \S+, skew (\S+)$", result.stdout, re.M)]
    ratio = re.findall(r"^ratio = (\S+)$", result.stdout, re.M)
    assert len(delays) == 4 and len(skews) == 2 and len(ratio) == 1, result.stdout
    assert result.stdout.splitlines()[-1].startswith("ratio = ")
    assert float(ratio[0]) == pytest.approx(max(skews), abs=1e-4)


# SECOND SIMULATION
# The function trials reach both captures through their own longer sequence, so the two must
# agree on the clock-to-output delays at the trials' load.
@pytest.mark.ngspice
def test_register_delays_agree_with_the_function_trials(tmp_path):
    assert REGISTER.is_file(), f"missing {REGISTER.relative_to(ROOT)}"
    corner = kit.corner("tt_1p20V_25C")
    chain = flipflop.fo4(corner, tmp_path / "fo4")
    text = flipflop.read(REGISTER)
    balance = flipflop.balance_bench(text, corner.vdd, chain, flipflop.LOAD)
    values = spice.simulate([balance.trial.bench], corner.process, corner.temp, tmp_path / "bench", "balance")[0]
    found = flipflop.figure(balance, values)
    trials = flipflop.trials(text, corner, tmp_path / "trials", chain=chain)
    assert trials.passed, "\n".join(flipflop.report(trials))
    for label in ("CLK to Q rise", "CLK to Q fall", "CLK to Q_N rise", "CLK to Q_N fall"):
        assert found.delays[label] == pytest.approx(trials.delays[label], rel=0.02, abs=0), label
