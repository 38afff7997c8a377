# Binding rows at every corner

import pytest

import corner_check

LIMITS = """kind = "analog"
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[spec]]
name = "gain_fs"
figure = "states.gain_fs_db"
min = -3.0
samples = 40
[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 6.0
samples = 40
[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 15.0
stretch = true
"""


def runs(tmp_path, gain_fs, idd):
    """Write run folders with the given figure at each corner"""
    (tmp_path / "limits.toml").write_text(LIMITS)
    for corner, value in gain_fs.items():
        folder = tmp_path / "runs" / "states" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Total iterations = 120\n")
        (folder / "post.log").write_text(f"gain_fs_db = {value}\n")
    for corner, value in idd.items():
        folder = tmp_path / "runs" / "supply" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"idd_ma = {value}\n")
    return ["--limits", str(tmp_path / "limits.toml"), "--rows", "gain_fs,idd", str(tmp_path / "runs")]


@pytest.mark.parametrize("gain_fs, idd, status", [
    ({"tt": -2.99, "ss_hot": -1.0}, {"tt": 5.99, "ss_hot": 3.0}, 0),
    ({"tt": -3.01, "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 3.0}, 1),
    ({"tt": -1.0, "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 6.01}, 1),
])
def test_limits_on_each_side(tmp_path, capsys, gain_fs, idd, status):
    result = corner_check.main(runs(tmp_path, gain_fs, idd))
    out = capsys.readouterr().out
    print(out)
    assert result == status


@pytest.mark.parametrize("gain_fs, worst", [
    ({"tt": -1.0, "ss_hot": -2.0}, "ss_hot"),
    ({"tt": -2.0, "ss_hot": -1.0}, "tt"),
])
def test_worst_corner_in_both_orders(tmp_path, capsys, gain_fs, worst):
    assert corner_check.main(runs(tmp_path, gain_fs, {"tt": 3.0, "ss_hot": 3.0})) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"worst gain_fs: -2 at {worst}" in out


def test_missing_corner_fails(tmp_path, capsys):
    assert corner_check.main(runs(tmp_path, {"tt": -1.0}, {"tt": 3.0, "ss_hot": 3.0})) == 1
    assert "no run of bench states at ss_hot" in capsys.readouterr().err


@pytest.mark.parametrize("gain_fs, status", [(-2.99, 0), (-3.01, 1)])
def test_one_corner_alone(tmp_path, capsys, gain_fs, status):
    arguments = runs(tmp_path, {"tt": gain_fs}, {"tt": 3.0})
    assert corner_check.main(["--corners", "tt"] + arguments) == status
    out = capsys.readouterr().out
    print(out)
    assert "ss_hot" not in out
    assert ("missed at a corner" in out) == (status == 1)


def test_unknown_or_empty_corner_list_fails(tmp_path, capsys):
    arguments = runs(tmp_path, {"tt": -1.0}, {"tt": 3.0})
    assert corner_check.main(["--corners", "ff_hot"] + arguments) == 1
    assert "no corner named ff_hot" in capsys.readouterr().err
    assert corner_check.main(["--corners", ","] + arguments) == 1
    assert "empty list" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    arguments = runs(tmp_path, {"tt": -1.0, "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 3.0})
    (tmp_path / "runs" / "supply" / "tt" / "run.log").write_text("Total iterations = 120\n")
    assert corner_check.main(arguments) == 1
    assert "no line 'idd_ma = number'" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    arguments = runs(tmp_path, {"tt": -1.0, "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 3.0})
    (tmp_path / "runs" / "supply" / "tt" / "run.log").write_text("idd_ma = 3.0x\n")
    assert corner_check.main(arguments) == 1
    assert "is not a number" in capsys.readouterr().err


def test_nan_figure_is_missed(tmp_path, capsys):
    assert corner_check.main(runs(tmp_path, {"tt": "nan", "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 3.0})) == 1


def test_stretch_or_unknown_row_is_refused(tmp_path, capsys):
    arguments = runs(tmp_path, {"tt": -1.0, "ss_hot": -1.0}, {"tt": 3.0, "ss_hot": 3.0})
    arguments[3] = "nf"
    assert corner_check.main(arguments) == 1
    arguments[3] = "no_such_row"
    assert corner_check.main(arguments) == 1
    assert "no [[spec]] named no_such_row" in capsys.readouterr().err


def test_missing_limits_file_fails(tmp_path, capsys):
    assert corner_check.main(["--limits", str(tmp_path / "none.toml"), "--rows", "idd", str(tmp_path)]) == 1
