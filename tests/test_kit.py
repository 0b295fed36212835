import pytest

from wolt import kit


def test_layers_are_read_by_name():
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("prBoundary.boundary") == (189, 4)


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="no layer"):
        kit.layer("Metal9")


def test_kit_not_on_this_machine_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")
    with pytest.raises(kit.KitError):
        kit.layers("nokit")


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no ihp-sg13g2"):
        kit.pdk_root()


def test_corners_come_from_the_limits_file():
    names = [corner.name for corner in kit.corners()]
    assert names == ["tt_1p20V_25C", "ss_1p20V_125C", "tt_0p45V_25C", "ss_0p45V_m40C"]
    assert kit.corner("ss_0p45V_m40C").temp == -40


def test_unknown_corner_names_the_valid_ones():
    with pytest.raises(kit.KitError, match="tt_1p20V_25C"):
        kit.corner("ff_1p32V_m40C")


def test_limits_of_another_kit_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n[[corner]]\nname="tt"\nprocess="tt"\nvdd=1.2\ntemp=25\n')
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.corners(tmp_path / "none.toml")


def test_snap_to_grid():
    assert kit.snap(0.4512) == 0.45
    assert kit.snap(0.4526) == 0.455
