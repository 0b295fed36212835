import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wolt import benches, spice
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "skew.py"


def _run(tmp_path, netlist: str | None, cell="wolt_inv_1", drop=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    path = tmp_path / "cells.spice"
    if netlist is not None:
        path.write_text(netlist)
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    env.update(SIGNOFF_NETLIST=str(path), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="1.2", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25", SIGNOFF_CORNER="tt_1p20V_25C")
    for name in drop:
        env.pop(name)
    return subprocess.run([sys.executable, str(BENCH), cell], cwd=ROOT, env=env, capture_output=True, text=True)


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
