import pytest

from wolt import template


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
