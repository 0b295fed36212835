import importlib.util
from pathlib import Path

import pytest

from wolt import benches, spice
from wolt.char import run, tables
from wolt.library import CELLS

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("kit_compare", ROOT / "studies" / "kit_compare.py")
kit_compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kit_compare)

MIDDLE = tables.SIZE // 2
ELSEWHERE = 1e-6  # every point but the middle one, larger than any figure below
INVERTER = ".subckt {name} Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n.ends\n"


def _exactly(value: float):
    # pytest.approx alone accepts anything within 1e-12, which is wider than these figures
    return pytest.approx(value, rel=1e-9, abs=0)


def _table(value: float) -> list:
    table = [[ELSEWHERE] * tables.SIZE for _ in range(tables.SIZE)]
    table[MIDDLE][MIDDLE] = value
    return table


def _arc(delays=(1e-10, 1e-10), energies=(1e-15, 1e-15)) -> tables.Measured:
    """One arc whose middle point has the given (rise, fall) delays in s and energies in J."""
    arc = benches.arcs(CELLS["nand2_1"])[0]
    return tables.Measured(arc, _table(delays[0]), _table(delays[1]), _table(5e-11), _table(5e-11),
                           _table(energies[0]), _table(energies[1]))


# PICKS
@pytest.mark.parametrize("worst_last", [False, True])
@pytest.mark.parametrize("rise_slower", [True, False])
def test_worst_delay_is_the_slower_edge_of_the_slowest_arc(worst_last, rise_slower):
    slow = (120e-12, 100e-12) if rise_slower else (100e-12, 120e-12)
    fast = (90e-12, 110e-12) if rise_slower else (110e-12, 90e-12)
    arcs = [_arc(delays=fast), _arc(delays=slow)] if worst_last else [_arc(delays=slow), _arc(delays=fast)]
    assert kit_compare.picks(arcs, {"0": 1e-11})["delay"] == _exactly(120e-12)


@pytest.mark.parametrize("worst_last", [False, True])
@pytest.mark.parametrize("rise_larger", [True, False])
def test_worst_energy_is_the_largest_mean_of_rise_and_fall(worst_last, rise_larger):
    # the worst arc has the largest mean but not the largest fall (or rise) alone
    worst = (3.0e-15, 1.0e-15) if rise_larger else (1.0e-15, 3.0e-15)
    other = (1.25e-15, 2.25e-15) if rise_larger else (2.25e-15, 1.25e-15)
    arcs = [_arc(energies=other), _arc(energies=worst)] if worst_last else [_arc(energies=worst), _arc(energies=other)]
    assert kit_compare.picks(arcs, {"0": 1e-11})["energy"] == _exactly(2.0e-15)


@pytest.mark.parametrize("leakiest_last", [False, True])
def test_leakage_mean_and_worst_over_states(leakiest_last):
    states = [("00", 12e-12), ("01", 20e-12), ("10", 30e-12)]
    states = states + [("11", 70e-12)] if leakiest_last else [("11", 70e-12)] + states
    found = kit_compare.picks([_arc()], dict(states))
    assert found["leakage"] == _exactly(33e-12)
    assert found["worst_leakage"] == _exactly(70e-12)


@pytest.mark.parametrize("arcs, leakage", [([], {"0": 1e-11}), ([_arc()], {})])
def test_nothing_to_pick_is_an_error(arcs, leakage):
    with pytest.raises(spice.SpiceError, match="no arc or no leakage state"):
        kit_compare.picks(arcs, leakage)


# NETLISTS
@pytest.fixture
def extracted(tmp_path, monkeypatch):
    """An empty netlist folder, with the working directory moved away from the tree and no simulation allowed."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    monkeypatch.setattr(kit_compare, "EXTRACTED", folder)
    monkeypatch.setattr(kit_compare, "FOLDER", tmp_path / "compare")
    monkeypatch.chdir(tmp_path)

    def simulate(job):
        raise AssertionError("kit_compare simulated before it had every netlist")

    monkeypatch.setattr(run, "_measure", simulate)
    return folder


@pytest.mark.parametrize("present, missing", [((), "wolt_inv_1"), (("wolt_inv_1",), "sg13g2_inv_1")])
def test_missing_netlist_fails(extracted, capsys, present, missing):
    for name in present:
        (extracted / f"{name}.spice").write_text(INVERTER.format(name=name))
    assert kit_compare.main(["inv_1"]) == 2
    error = capsys.readouterr().err
    assert f"kit_compare: missing {extracted / missing}.spice; run signoff extract for it" in error


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit here\nX0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u\n", "no .subckt line"),
    ("", "no .subckt line"),
    (INVERTER.format(name="wolt_inv_2"), "holds subcircuit wolt_inv_2, not wolt_inv_1"),
])
def test_garbled_netlist_fails(extracted, capsys, text, message):
    (extracted / "wolt_inv_1.spice").write_text(text)
    (extracted / "sg13g2_inv_1.spice").write_text(INVERTER.format(name="sg13g2_inv_1"))
    assert kit_compare.main(["inv_1"]) == 2
    error = capsys.readouterr().err
    assert str(extracted / "wolt_inv_1.spice") in error and message in error
