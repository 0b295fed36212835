import re

import pytest

from wolt import schematic, sizing
from wolt.library import CELLS
from wolt.template import Template, TemplateError


def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("M")]


@pytest.mark.parametrize("short", ["inv_1", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "buf_2", "tiehi", "tielo"])
def test_widths_follow_sizing(short, template):
    widths = sizing.widths(short, template)
    text = schematic.cdl(short, template)
    assert text.startswith(f".SUBCKT {CELLS[short].name} {' '.join(CELLS[short].ports)}\n")
    totals = {}
    for transistor in schematic.NETLISTS[short]:
        found = [d for d in _devices(text) if re.fullmatch(transistor.name + r"(_\d+)?", d[0])]
        width = sum(float(d[7].removeprefix("w=").removesuffix("u")) for d in found)
        totals[transistor.name] = width
        assert width == pytest.approx(widths[transistor.role].total, abs=1e-4)


def test_wide_device_is_split_into_equal_fingers(template):
    width = sizing.device("p", 2.0)
    assert (width.fingers, width.finger) == (2, 1.0)
    width = sizing.device("p", sizing.MAX_FINGER["p"])
    assert width.fingers == 1
    width = sizing.device("p", sizing.MAX_FINGER["p"] + 0.005)
    assert width.fingers == 2


def test_width_under_the_model_range_fails():
    with pytest.raises(ValueError, match="under the model"):
        sizing.device("n", 0.10)


def test_nand2_stack_is_kn2_wider_than_the_inverter(template):
    inverter = sizing.widths("inv_1", template)
    nand = sizing.widths("nand2_1", template)
    kn2 = template.kn2 if not isinstance(template.kn2, dict) else template.kn2["nand2_1"]
    assert nand["n"].total == pytest.approx(kn2 * inverter["n"].total, abs=0.006)
    assert nand["p"].total == pytest.approx(inverter["p"].total, abs=1e-6)


def test_spice_view_uses_subcircuit_devices(template):
    text = schematic.spice("nand2_1", template, name="dut")
    assert text.startswith(".subckt dut Y A B VDD VSS")
    assert all(line.startswith("X") for line in text.splitlines()[1:-2])


def test_cell_without_netlist_fails(template):
    with pytest.raises(KeyError):
        schematic.cdl("mux2_1", template)



# A template of its own with the group start point, so that the group cells can be sized before the
# committed template carries groups
START = {
    "aoi21_1": {"nA": (1.2778, 0.175), "nB": (0.9028, 0.16), "pA": (2.2222, 0.16), "pB": (1.7652, 0.13)},
    "oai21_1": {"nA": (2.4722, 0.165), "nB": (1.0, 0.165), "pA": (1.8638, 0.145), "pB": (0.9498, 0.15)},
}
START_WIDTHS = {"aoi21_1": {"nA": 0.46, "nB": 0.325, "pA": 1.24, "pB": 0.985},
                "oai21_1": {"nA": 0.89, "nB": 0.36, "pA": 1.04, "pB": 0.53}}
ROLES = {
    "aoi21_1": {"MN0": "nA", "MN1": "nA", "MN2": "nB", "MP0": "pB", "MP1": "pA", "MP2": "pA"},
    "oai21_1": {"MN0": "nB", "MN1": "nA", "MN2": "nA", "MP0": "pA", "MP1": "pA", "MP2": "pB"},
}


def _grouped(**changes) -> Template:
    groups = {cell: {role: {"factor": factor, "length_um": length} for role, (factor, length) in roles.items()}
              for cell, roles in START.items()}
    for cell, roles in changes.items():
        for role, entry in roles.items():
            groups[cell][role].update(entry)
    return Template(s=1.55, kn2={"nand2_1": 1.75}, kp2={"nor2_1": 1.95}, wn_um=0.36, ln_um=0.145,
                    ln2_um={"nand2_1": 0.15}, groups=groups)


@pytest.mark.parametrize("short", ["aoi21_1", "oai21_1"])
def test_groups_give_the_start_widths(short):
    widths = sizing.widths(short, _grouped())
    assert {role: width.total for role, width in widths.items()} == START_WIDTHS[short]
    assert {role: width.fingers for role, width in widths.items()} == dict.fromkeys(START_WIDTHS[short], 1)
    assert {role: width.length for role, width in widths.items()} == {
        role: length for role, (_, length) in START[short].items()}


@pytest.mark.parametrize("short", ["aoi21_1", "oai21_1"])
def test_group_netlists_take_their_roles(short):
    assert {transistor.name: transistor.role for transistor in schematic.NETLISTS[short]} == ROLES[short]
    devices = {device[0]: device for device in _devices(schematic.cdl(short, _grouped()))}
    for name, role in ROLES[short].items():
        width, length = (float(devices[name][index].split("=")[1].removesuffix("u")) for index in (7, 8))
        assert (width, length) == (START_WIDTHS[short][role], START[short][role][1]), name


@pytest.mark.parametrize("role, factor, fingers, finger", [
    ("pA", 2.2222, 1, 1.24),  # 1.24 um, the single-finger limit
    ("pA", 2.2312, 2, None),  # 1.245 um, one grid step past it
    ("pA", 2.2401, 2, 0.625),  # 1.25 um
    ("nA", 2.6667, 1, 0.96),
    ("nA", 2.6806, 2, None),  # 0.965 um
    ("nA", 2.7778, 2, 0.5),  # 1.0 um
])
def test_a_group_past_one_finger_splits_into_equal_fingers(role, factor, fingers, finger):
    template = _grouped(aoi21_1={role: {"factor": factor}})
    width = sizing.widths("aoi21_1", template)[role]
    assert width.fingers == fingers
    assert finger is None or width.finger == finger
    names = [name for name, group in ROLES["aoi21_1"].items() if group == role]
    devices = _devices(schematic.cdl("aoi21_1", template))
    for name in names:
        found = [device for device in devices if re.fullmatch(name + r"(_\d+)?", device[0])]
        assert [device[7] for device in found] == [f"w={width.finger:.3f}u"] * fingers


def test_group_cells_take_no_stack_factor():
    assert "aoi21_1" not in sizing.STACKS["kn2"] + sizing.STACKS["kp2"]
    assert "oai21_1" not in sizing.STACKED
    widths = sizing.widths("aoi21_1", _grouped(), kn2=9.0, kp2=9.0)
    assert {role: width.total for role, width in widths.items()} == START_WIDTHS["aoi21_1"]


def test_group_lengths_follow_the_template():
    template = _grouped(aoi21_1={"nA": {"length_um": 0.17}, "nB": {"length_um": 0.155},
                                 "pA": {"length_um": 0.145}, "pB": {"length_um": 0.135}})
    text = schematic.cdl("aoi21_1", template)
    lengths = {device[0]: float(device[8].removeprefix("l=").removesuffix("u")) for device in _devices(text)}
    assert lengths == {"MN0": 0.17, "MN1": 0.17, "MN2": 0.155, "MP0": 0.135, "MP1": 0.145, "MP2": 0.145}


@pytest.mark.parametrize("shift, lengths", [
    (-1, {"nA": 0.17, "nB": 0.155, "pA": 0.155, "pB": 0.13}),
    (1, {"nA": 0.18, "nB": 0.165, "pA": 0.165, "pB": 0.135}),
])
def test_a_length_shift_moves_every_group(shift, lengths):
    widths = sizing.widths("aoi21_1", _grouped(), shift=shift)
    assert {role: width.length for role, width in widths.items()} == lengths
    assert {role: width.total for role, width in widths.items()} == START_WIDTHS["aoi21_1"]


@pytest.mark.parametrize("shift, nmos, pmos", [(-1, 0.14, 0.13), (1, 0.15, 0.135), (-2, 0.135, 0.13)])
def test_a_length_shift_moves_the_inverter_both_kinds(shift, nmos, pmos):
    widths = sizing.widths("inv_1", _grouped(), shift=shift)
    assert (widths["n"].length, widths["p"].length) == (nmos, pmos)


def test_buffer_output_stage_is_twice_the_input_stage(template):
    widths = sizing.widths("buf_2", template)
    assert widths["n2"].total == pytest.approx(sizing.BUFFER_RATIO * widths["n1"].total, abs=0.006)
    assert widths["p2"].total == pytest.approx(sizing.BUFFER_RATIO * widths["p1"].total, abs=0.006)


@pytest.mark.parametrize("short, output", [("tiehi", "L_HI"), ("tielo", "L_LO")])
def test_tie_output_drives_only_the_gate_that_holds_it(short, output, template):
    devices = {device[0]: device for device in _devices(schematic.cdl(short, template))}
    # MN0 and MP0: the output is one device's drain and the other's gate, never a rail's gate
    drains = {name: device[1] for name, device in devices.items()}
    gates = {name: device[2] for name, device in devices.items()}
    assert sorted(drains.values()) == sorted([output, "hold"])
    assert sorted(gates.values()) == sorted([output, "hold"])
    assert not {"VDD", "VSS"} & set(gates.values())


def test_register_sizes_follow_the_template_and_the_feedback_width(template):
    widths = sizing.widths("dfrbp_1", template)
    inverter = sizing.widths("inv_1", template)
    kn2 = template.kn2["nand2_1"] if isinstance(template.kn2, dict) else template.kn2
    assert (widths["n"], widths["p"]) == (inverter["n"], inverter["p"])
    assert widths["nA"].total == pytest.approx(kn2 * inverter["n"].total, abs=0.006)
    assert (widths["nF"].total, widths["pF"].total) == (sizing.FEEDBACK_WIDTH["n"], sizing.FEEDBACK_WIDTH["p"])
    assert widths["nFA"].total == pytest.approx(kn2 * sizing.FEEDBACK_WIDTH["n"], abs=0.006)
    stack = template.ln2_um["nand2_1"] if isinstance(template.ln2_um, dict) else template.ln2_um
    assert widths["nA"].length == widths["nFA"].length == pytest.approx(stack, rel=1e-6, abs=0)
    assert widths["n"].length == widths["nF"].length == pytest.approx(template.ln_um, rel=1e-6, abs=0)


def test_register_has_28_devices_each_a_template_role(template):
    devices = _devices(schematic.cdl("dfrbp_1", template))
    assert len(devices) == 28
    roles = {transistor.role for transistor in schematic.NETLISTS["dfrbp_1"]}
    assert roles == set(sizing.widths("dfrbp_1", template))


def test_register_clock_pin_drives_one_inverter(template):
    devices = _devices(schematic.cdl("dfrbp_1", template))
    loads = [device[0] for device in devices if device[2] == "CLK"]
    assert loads == ["MN0", "MP0"]
    assert all(device[1] in ("cn",) for device in devices if device[2] == "CLK")


def test_register_outputs_come_from_their_own_inverters(template):
    devices = _devices(schematic.cdl("dfrbp_1", template))
    for pin in ("Q", "Q_N"):
        drivers = [device for device in devices if pin in (device[1], device[3])]
        assert len(drivers) == 2
        assert {device[3] for device in drivers} == {"VSS", "VDD"}
        assert len({device[2] for device in drivers}) == 1
        assert not any(device[2] == pin for device in devices)


def test_a_feedback_width_may_be_given_for_the_hold_study(template):
    widths = sizing.widths("dfrbp_1", template, wf=0.2)
    assert (widths["nF"].total, widths["pF"].total) == (0.2, 0.2)


@pytest.mark.parametrize("factor, message", [(0.41, None), (0.40, "group nB of aoi21_1: .* under the model's 0.15 um")])
def test_group_narrower_than_the_models_is_refused_by_name(factor, message):
    # 0.41 Wn is 0.1476 um, which snaps to 0.15 um; 0.40 Wn snaps to 0.145 um
    template = _grouped(aoi21_1={"nB": {"factor": factor}})
    if message is None:
        assert sizing.widths("aoi21_1", template)["nB"].total == 0.15
    else:
        with pytest.raises(TemplateError, match=message):
            sizing.widths("aoi21_1", template)
