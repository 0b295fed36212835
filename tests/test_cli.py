import subprocess
import sys

import pytest

from wolt import cli, library


def test_unknown_cell_names_the_valid_ones(tmp_path, capsys):
    assert cli.main(["build", "xor2_1", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "unknown cell 'xor2_1'" in error and "nand2_1" in error
    assert not any(tmp_path.iterdir())


def test_one_bad_name_writes_nothing(tmp_path):
    assert cli.main(["build", "inv_1", "xor2_1", "--out", str(tmp_path)]) == 2
    assert not any(tmp_path.iterdir())


def test_cell_not_built_yet_is_refused(tmp_path, capsys):
    assert cli.main(["build", "mux2_1", "--out", str(tmp_path)]) == 2
    assert "not built yet" in capsys.readouterr().err


def test_full_names_are_accepted():
    assert [cell.short for cell in library.lookup(["wolt_inv_1", "nand2_1"])] == ["inv_1", "nand2_1"]


def test_no_names_take_every_built_cell():
    assert [cell.short for cell in library.lookup([])] == list(library.BUILT)


def test_missing_template_is_a_clear_error(tmp_path, capsys):
    assert cli.main(["build", "inv_1", "--template", str(tmp_path / "none.yaml"), "--out", str(tmp_path)]) == 2
    assert "sweep-ratio" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["sweep-ratio", "build", "char", "effort", "chain", "block"])
def test_every_command_has_help(command, capsys):
    with pytest.raises(SystemExit) as exit_info:
        cli.main([command, "--help"])
    assert exit_info.value.code == 0
    assert "usage" in capsys.readouterr().out


def test_sweep_at_a_supply_the_library_has_not_fails(tmp_path, capsys):
    out = tmp_path / "template.yaml"
    assert cli.main(["sweep-ratio", "--vdd", "1.3", "--out", str(out)]) == 2
    assert "do not match" in capsys.readouterr().err
    assert not out.exists()


def test_views_can_be_chosen(tmp_path):
    assert cli.main(["build", "inv_1", "--views", "gds,cdl", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cdl", "gds"]


def test_unknown_view_writes_nothing(tmp_path, capsys):
    assert cli.main(["build", "inv_1", "--views", "gds,spef", "--out", str(tmp_path)]) == 2
    assert "unknown view spef" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_char_without_names_takes_every_built_cell(monkeypatch):
    from wolt.char import run

    taken = []
    monkeypatch.setattr(run, "characterise", lambda cells, corners, jobs: taken.extend(cells) or {})
    assert cli.main(["char", "--corner", "tt_1p20V_25C"]) == 0
    assert [cell.short for cell in taken] == list(library.BUILT)
    assert "dfrbp_1" in library.BUILT


def test_char_of_the_register_by_name(monkeypatch):
    from wolt.char import run

    taken = []
    monkeypatch.setattr(run, "characterise", lambda cells, corners, jobs: taken.extend(cells) or {})
    assert cli.main(["char", "dfrbp_1", "--corner", "tt_1p20V_25C"]) == 0
    assert [cell.name for cell in taken] == ["wolt_dfrbp_1"]


# WORKER COUNT
WORKERS = """\
import os, sys
os.sched_setaffinity(0, {0, 1})
from wolt import cli
parser = cli.parser()
print(*(getattr(parser.parse_args(argv), name) for argv, name in (
    (["sweep-ratio"], "jobs"), (["char"], "jobs"), (["effort"], "jobs"), (["block"], "threads"))))
"""


def test_worker_defaults_follow_a_mask_of_two_cores():
    found = subprocess.run([sys.executable, "-c", WORKERS], capture_output=True, text=True, check=True)
    assert found.stdout.split() == ["2", "2", "2", "2"]
