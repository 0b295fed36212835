import copy
import re

import pytest
import yaml

from wolt import sizing, template


def test_committed_template_loads():
    chosen = template.load()
    assert 1.0 <= chosen.s <= 3.0
    assert chosen.wn_um > 0


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="missing"):
        template.load(tmp_path / "template.yaml")


@pytest.mark.parametrize("text, message", [
    ("s: [2.0\n", "not valid YAML"),
    ("- 1\n- 2\n", "mapping"),
    ("s: 2.0\nkn2: 2.0\n", "lacks"),
    ("s: two\nkn2: 2\nkp2: 2\nwn_um: 0.45\nln_um: 0.13\ns_bal: {}\nsupplies: {}\n", "positive number"),
    ("s: -1\nkn2: 2\nkp2: 2\nwn_um: 0.45\nln_um: 0.13\ns_bal: {}\nsupplies: {}\n", "positive number"),
    ("s: 2\nkn2: 2\nkp2: 2\nwn_um: 0.45\nln_um: 0.13\ns_bal: {}\nsupplies: {}\nratio: 3\n", "unknown keys"),
])
def test_garbled_template_fails(tmp_path, text, message):
    path = tmp_path / "template.yaml"
    path.write_text(text)
    with pytest.raises(template.TemplateError, match=message):
        template.load(path)


def test_save_and_load_round_trip(tmp_path):
    chosen = template.Template(s=2.1, kn2=1.9, kp2=2.05, wn_um=0.45, s_bal={"vdd": 1.5}, supplies={"vdd": 1.2})
    path = tmp_path / "template.yaml"
    template.save(chosen, path, header="# test\n")
    assert template.load(path) == chosen


def test_stack_factors_per_cell(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text("s: 2\nkn2: {nand2_1: 2.3, aoi21_1: 1.8}\nkp2: {nor2_1: 1.4}\nwn_um: 0.4\nln_um: 0.13\n"
                    "s_bal: {}\nsupplies: {}\n")
    chosen = template.load(path)
    assert template.factor(chosen, "kn2", "aoi21_1") == 1.8
    with pytest.raises(template.TemplateError, match="no kp2 for aoi21_1"):
        template.factor(chosen, "kp2", "aoi21_1")


def test_garbled_stack_factor_fails(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text("s: 2\nkn2: {nand2_1: big}\nkp2: 1.4\nwn_um: 0.4\nln_um: 0.13\ns_bal: {}\nsupplies: {}\n")
    with pytest.raises(template.TemplateError, match="kn2 of nand2_1"):
        template.load(path)


BASE = "s: 2\nkn2: 2\nkp2: 2\nwn_um: 0.4\ns_bal: {}\nsupplies: {}\n"


@pytest.mark.parametrize("text, message", [
    ("", "lacks ln_um"),
    ("ln_um: long\n", "ln_um must be a positive number"),
    ("ln_um: 0.15\nln2_um: {nand2_1: [0.16]}\n", "ln2_um of nand2_1 must be a positive number"),
    ("ln_um: 0.125\n", "under the kit's minimum"),
    ("ln_um: 0.15\nln2_um: {nand2_1: 0.125}\n", "ln2_um of nand2_1 0.125 um is under the kit's minimum"),
    ("ln_um: 0.15\nlp2_um: 0.12\n", "lp2_um 0.12 um is under"),
    ("ln_um: 0.1525\n", "off the 5 nm grid"),
])
def test_bad_lengths_fail(tmp_path, text, message):
    path = tmp_path / "template.yaml"
    path.write_text(BASE + text)
    with pytest.raises(template.TemplateError, match=message):
        template.load(path)


def test_lengths_by_role(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text(BASE + "ln_um: 0.15\nln2_um: {nand2_1: 0.165}\nlp2_um: 0.135\n")
    chosen = template.load(path)
    assert template.length(chosen, "n", "inv_1", stacked=False) == 0.15
    assert template.length(chosen, "p", "inv_1", stacked=False) == 0.13
    assert template.length(chosen, "n", "nand2_1", stacked=True) == 0.165
    assert template.length(chosen, "n", "aoi21_1", stacked=True) == 0.15  # no entry: Ln
    assert template.length(chosen, "p", "nor2_1", stacked=True) == 0.135


# THRESHOLDS
VTH = ("vth:\n  tt_1p20V_25C: {nmos: 0.4532, pmos: 0.4507}\n"
       "vth_ln:\n  length_um: 0.145\n  tt_1p20V_25C: {nmos: 0.4292, pmos: 0.4432}\n")


def test_thresholds_at_both_lengths_load(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text(BASE + "ln_um: 0.145\n" + VTH)
    chosen = template.load(path)
    assert chosen.vth["tt_1p20V_25C"]["nmos"] == 0.4532
    assert chosen.vth_ln["length_um"] == 0.145
    assert chosen.vth_ln["tt_1p20V_25C"] == {"nmos": 0.4292, "pmos": 0.4432}
    template.save(chosen, path)
    assert template.load(path) == chosen


@pytest.mark.parametrize("text, message", [
    ("vth_ln: [0.43, 0.44]\n", "vth_ln must be a mapping"),
    ("vth_ln:\n  tt_1p20V_25C: {nmos: 0.43, pmos: 0.44}\n", "vth_ln lacks length_um"),
    ("vth_ln:\n  length_um: 0.125\n  tt_1p20V_25C: {nmos: 0.43, pmos: 0.44}\n", "under the kit's minimum"),
    ("vth_ln:\n  length_um: 0.145\n", "vth_ln has a length but no corner"),
    ("vth_ln:\n  length_um: 0.145\n  nokit: {nmos: 0.43, pmos: 0.44}\n", "vth_ln has unknown corner 'nokit'"),
    ("vth_ln:\n  length_um: 0.145\n  tt_1p20V_25C: {nmos: 0.43}\n", "at tt_1p20V_25C must give exactly nmos and pmos"),
    ("vth_ln:\n  length_um: 0.145\n  tt_1p20V_25C: {nmos: 0.43, pmos: 0.44, nfet: 0.4}\n", "exactly nmos and pmos"),
    ("vth_ln:\n  length_um: 0.145\n  tt_1p20V_25C: {nmos: low, pmos: 0.44}\n",
     "vth_ln nmos at tt_1p20V_25C must be a positive number"),
    ("vth_ln:\n  length_um: 0.145\n  tt_1p20V_25C: {nmos: 0.43, pmos: -0.44}\n", "vth_ln pmos at tt_1p20V_25C"),
    ("vth:\n  tt_1p20V_25C: 0.45\n", "vth at tt_1p20V_25C must give exactly nmos and pmos"),
    ("vth:\n  tt_1p20V_25C: {1: 0.45, nmos: 0.45}\n", "vth at tt_1p20V_25C must give exactly nmos and pmos"),
    ("vth:\n  length_um: 0.13\n", "vth has unknown corner 'length_um'"),
])
def test_garbled_thresholds_fail(tmp_path, text, message):
    path = tmp_path / "template.yaml"
    path.write_text(BASE + "ln_um: 0.145\n" + text)
    with pytest.raises(template.TemplateError, match=message):
        template.load(path)


# DEVICE GROUPS
GROUPS = {
    "aoi21_1": {"nA": {"factor": 1.2778, "length_um": 0.175}, "nB": {"factor": 0.9028, "length_um": 0.16},
                "pA": {"factor": 2.2222, "length_um": 0.16}, "pB": {"factor": 1.7652, "length_um": 0.13}},
    "oai21_1": {"nA": {"factor": 2.4722, "length_um": 0.165}, "nB": {"factor": 1.0, "length_um": 0.165},
                "pA": {"factor": 1.8638, "length_um": 0.145}, "pB": {"factor": 0.9498, "length_um": 0.15}},
}


def _with_groups(tmp_path, groups):
    path = tmp_path / "template.yaml"
    path.write_text(BASE + "ln_um: 0.145\n" + yaml.safe_dump({"groups": groups}, sort_keys=False))
    return path


def _changed(cell, role=None, **entry):
    groups = copy.deepcopy(GROUPS)
    if role is None:
        del groups[cell]
    elif not entry:
        del groups[cell][role]
    else:
        groups[cell][role].update(entry)
    return groups


def test_groups_load(tmp_path):
    chosen = template.load(_with_groups(tmp_path, GROUPS))
    assert chosen.groups == GROUPS
    assert template.group(chosen, "oai21_1", "pB") == {"factor": 0.9498, "length_um": 0.15}


@pytest.mark.parametrize("groups, message", [
    (_changed("aoi21_1"), "groups lacks aoi21_1"),
    (_changed("oai21_1"), "groups lacks oai21_1"),
    ({}, "groups lacks aoi21_1"),
    (_changed("aoi21_1", "pB"), "groups of aoi21_1 lacks group pB"),
    (_changed("oai21_1", "nA"), "groups of oai21_1 lacks group nA"),
    (_changed("aoi21_1", "nB", length_um=0.1625), "length_um of group nB of aoi21_1 0.1625 um is off the 5 nm grid"),
    (_changed("oai21_1", "pA", length_um=0.147), "length_um of group pA of oai21_1 0.147 um is off the 5 nm grid"),
    (_changed("aoi21_1", "pB", length_um=0.125), "length_um of group pB of aoi21_1 0.125 um is under the kit's minimum"),
    (_changed("oai21_1", "nB", length_um=0.0), "length_um of group nB of oai21_1 must be a positive number"),
    (_changed("oai21_1", "nA", factor=0), "factor of group nA of oai21_1 must be a positive number, not 0"),
    (_changed("aoi21_1", "pA", factor=-2.2), "factor of group pA of aoi21_1 must be a positive number"),
    (_changed("aoi21_1", "nA", factor="wide"), "factor of group nA of aoi21_1 must be a positive number"),
    (_changed("aoi21_1", "nA", factor=True), "factor of group nA of aoi21_1 must be a positive number"),
    (_changed("aoi21_1", "nA", width_um=0.46), "group nA of aoi21_1 must give exactly factor and length_um"),
    ({**GROUPS, "aoi21_1": {**GROUPS["aoi21_1"], "pA": 2.2}}, "group pA of aoi21_1 must give exactly"),
    ({**GROUPS, "aoi21_1": {**GROUPS["aoi21_1"], "pC": GROUPS["aoi21_1"]["pA"]}}, "aoi21_1 has unknown groups pC"),
    ({**GROUPS, "aoi21_1": [1.28, 0.9]}, "groups of aoi21_1 must be a mapping"),
    ({**GROUPS, "nand2_1": GROUPS["aoi21_1"]}, "groups has unknown cells nand2_1"),
    ([GROUPS["aoi21_1"]], "groups must be a mapping"),
])
def test_garbled_groups_fail(tmp_path, groups, message):
    with pytest.raises(template.TemplateError, match=re.escape(message)):
        template.load(_with_groups(tmp_path, groups))


@pytest.mark.parametrize("length", [0.13, 0.135, 0.18])
def test_group_lengths_on_the_grid_from_the_kit_minimum_load(tmp_path, length):
    chosen = template.load(_with_groups(tmp_path, _changed("aoi21_1", "pB", length_um=length)))
    assert chosen.groups["aoi21_1"]["pB"]["length_um"] == length


def test_groups_round_trip(tmp_path):
    chosen = template.Template(s=1.55, kn2={"nand2_1": 1.75}, kp2={"nor2_1": 1.95}, wn_um=0.36, ln_um=0.145,
                               groups=GROUPS)
    path = tmp_path / "template.yaml"
    template.save(chosen, path)
    assert template.load(path) == chosen


def test_a_template_without_groups_cannot_size_a_group_cell(tmp_path):
    path = tmp_path / "template.yaml"
    template.save(template.Template(s=1.55, kn2=1.75, kp2=1.95, wn_um=0.36, ln_um=0.145), path)
    assert "groups" not in path.read_text()
    chosen = template.load(path)
    assert chosen.groups == {}
    with pytest.raises(template.TemplateError, match="the template has no groups for oai21_1"):
        template.group(chosen, "oai21_1", "nA")
    with pytest.raises(template.TemplateError, match="the template has no groups for aoi21_1"):
        sizing.widths("aoi21_1", chosen)
