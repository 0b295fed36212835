import re

import pytest

from wolt import schematic, sizing
from wolt.library import CELLS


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



def test_lengths_follow_the_template(template):
    text = schematic.cdl("aoi21_1", template)
    lengths = {device[0]: float(device[8].removeprefix("l=").removesuffix("u")) for device in _devices(text)}
    stack = template.ln2_um["aoi21_1"] if isinstance(template.ln2_um, dict) else template.ln2_um
    assert lengths["MN0"] == lengths["MN1"] == pytest.approx(stack, rel=1e-6, abs=0)
    assert lengths["MN2"] == pytest.approx(template.ln_um, rel=1e-6, abs=0)
    assert {lengths[name] for name in ("MP0", "MP1", "MP2")} == {0.13}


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
