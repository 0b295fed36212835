import os
import subprocess
import sys
from pathlib import Path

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
