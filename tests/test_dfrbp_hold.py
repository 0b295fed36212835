import importlib.util
from pathlib import Path

import pytest

from wolt import flipflop, schematic, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dfrbp_hold", ROOT / "studies" / "dfrbp_hold.py")
hold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hold)


def test_least_width_is_the_least_that_passed_in_either_order():
    assert hold.least_width((0.30, 0.15, 0.20), (True, False, True)) == 0.20
    assert hold.least_width((0.20, 0.15, 0.30), (True, False, True)) == 0.20
    assert hold.least_width((0.15, 0.20), (True, True)) == 0.15
    assert hold.least_width((0.20, 0.15), (True, True)) == 0.15


def test_drawn_widths_are_no_candidate_and_nothing_passing_gives_none():
    assert hold.least_width((0.15, None), (False, True)) is None
    assert hold.least_width((0.15, 0.20), (False, False)) is None


@pytest.mark.parametrize("with_feedback, without_feedback, expected", [
    (True, False, True), (True, True, False), (False, False, False), (False, True, False)])
def test_control_tells_the_latches_apart_only_one_way(with_feedback, without_feedback, expected):
    assert hold.sensitive({"with feedback": with_feedback, "without feedback": without_feedback}) is expected


def test_control_drops_exactly_the_feedback_devices(template):
    drawn = schematic.spice("dfrbp_1", template)
    kept = hold.without_feedback(drawn)
    names = {line.split()[0] for line in kept.splitlines() if line.startswith("X")}
    assert names == {line.split()[0] for line in drawn.splitlines() if line.startswith("X")} - set(hold.FEEDBACK)
    assert len(names) == 28 - len(hold.FEEDBACK)


def test_control_of_a_netlist_without_its_feedback_devices_fails(template):
    drawn = schematic.spice("dfrbp_1", template)
    with pytest.raises(spice.SpiceError, match="every feedback device"):
        hold.without_feedback(hold.without_feedback(drawn))


def test_held_node_of_each_long_hold():
    assert hold.held_node("long hold of 1, CLK high") == ("m1", 1)
    assert hold.held_node("long hold of 0, CLK low") == ("s1", 0)
    with pytest.raises(KeyError):
        hold.held_node("capture 1")


def _outcome(margins):
    checks = [flipflop.Check(name, margin > 0, "") for name, margin in margins.items()]
    return flipflop.Outcome(checks, margins, {}, 1e-9)


def test_table_takes_the_worst_margin_of_each_width_in_either_order():
    first = (_outcome({"a": 0.040, "b": 0.030}), {"x": ("m1", 0.4, 0.020)})
    second = (_outcome({"a": 0.010, "b": 0.044}), {"x": ("m1", 0.4, 0.035), "y": ("s1", 0.0, 0.005)})
    lines = hold.table((0.15, 0.20), [first, second])
    assert lines[-2].split()[-4:] == ["30.0", "mV", "10.0", "mV"]
    assert lines[-1].split()[-4:] == ["20.0", "mV", "5.0", "mV"]
    lines = hold.table((0.20, 0.15), [second, first])
    assert lines[-2].split()[-4:] == ["10.0", "mV", "30.0", "mV"]
