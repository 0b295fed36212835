import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture
def template():
    from wolt import template as module

    return module.load()


def run_bench(script: Path, tmp_path: Path, netlist: str | None, cell: str, drop=()) -> subprocess.CompletedProcess:
    """A command bench run as signoff runs it at tt_1p20V_25C, on a netlist written to tmp_path (none if
    netlist is None), with the environment variables in drop left out."""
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
    return subprocess.run([sys.executable, str(script), cell], cwd=ROOT, env=env, capture_output=True, text=True)
