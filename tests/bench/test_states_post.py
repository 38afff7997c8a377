# vm states post tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import states_post

STEP_DEG = 5.625
HEADER = "k si sq i q re im"
FIGURE_NAMES = ["phase_rms_deg", "gain_rms_db", "gain_fs_db", "gain_range_db"]


def state_codes():
    """Return plausible sign and magnitude codes for the 64 states"""
    angles = np.radians(STEP_DEG * np.arange(64))
    codes = []
    for angle in angles:
        i, q = math.cos(angle), math.sin(angle)
        codes.append((int(i < 0), int(q < 0), round(15 * abs(i)), round(15 * abs(q))))
    return codes


def table_lines(states, full_scale=0.8 + 0j, smallest=0.05 + 0j):
    """Build the lines of a states.dat from 64 complex gains and the two reference gains"""
    codes = state_codes() + [(0, 0, 15, 0), (0, 0, 1, 0)]
    gains = list(states) + [full_scale, smallest]
    lines = [HEADER]
    for k, (code, gain) in enumerate(zip(codes, gains)):
        fields = [str(k)] + [str(value) for value in code] + [f"{gain.real:.17g}", f"{gain.imag:.17g}"]
        lines.append(" ".join(fields))
    return lines


def states_from(offsets_deg, gains_db):
    """Return the 64 gains with the given phase offsets and magnitudes in dB"""
    phases = np.radians(STEP_DEG * np.arange(64) + offsets_deg)
    return 10.0 ** (np.asarray(gains_db) / 20.0) * np.exp(1j * phases)


def pattern(small, large):
    """Repeat +small, -small, +large, -large over the 64 states"""
    return np.tile([small, -small, large, -large], 16)


def run(folder, capsys, lines=None, extra=()):
    """Write states.dat if lines are given, run the post and return status, stdout and stderr"""
    if lines is not None:
        (folder / "states.dat").write_text("\n".join(lines) + "\n")
    status = states_post.main([str(folder), *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("target", [3.01, 2.99])
def test_phase_rms_hand_value(tmp_path, capsys, figures_of, target):
    # Errors repeat +1, -1, +b, -b deg about a common 37 deg offset, so the circular
    # mean is 37 deg and mean(e^2) = (1 + b^2) / 2. Setting b = sqrt(2 X^2 - 1) gives an
    # RMS of X: b = 4.137656 for 3.01 and 4.108552 for 2.99.
    large = math.sqrt(2 * target ** 2 - 1)
    lines = table_lines(states_from(37.0 + pattern(1.0, large), np.full(64, -2.0)))
    status, out, err = run(tmp_path, capsys, lines)
    figures = figures_of(out)
    print(f"phase_rms_deg {figures['phase_rms_deg']:.8f}, hand value {target}")
    assert status == 0, err
    assert figures["phase_rms_deg"] == pytest.approx(target, abs=1e-6)
    assert figures["gain_rms_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("target", [0.81, 0.79])
def test_gain_rms_hand_value(tmp_path, capsys, figures_of, target):
    # Gains repeat -3 +0.5, -3 -0.5, -3 +b, -3 -b dB, so the mean is -3 dB and
    # mean(e^2) = (0.25 + b^2) / 2. Setting b = sqrt(2 X^2 - 0.25) gives an RMS of X:
    # b = 1.030631 for 0.81 and 0.999100 for 0.79.
    large = math.sqrt(2 * target ** 2 - 0.25)
    lines = table_lines(states_from(np.zeros(64), -3.0 + pattern(0.5, large)))
    status, out, err = run(tmp_path, capsys, lines)
    figures = figures_of(out)
    print(f"gain_rms_db {figures['gain_rms_db']:.8f}, hand value {target}")
    assert status == 0, err
    assert figures["gain_rms_db"] == pytest.approx(target, abs=1e-6)
    assert figures["phase_rms_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset", [178.5, 180.0, -179.0])
def test_circular_mean_across_wrap(tmp_path, capsys, figures_of, offset):
    # Errors +1, -1, +b, -b deg with b = sqrt(7) = 2.645751 give an RMS of
    # sqrt((1 + 7) / 2) = 2 deg. About an offset near 180 deg the offsets lie on both
    # sides of the wrap (for 178.5: 179.5, 177.5, 181.1 and 175.9 deg), so a plain
    # average of the offsets would land far from 180 deg.
    lines = table_lines(states_from(offset + pattern(1.0, math.sqrt(7.0)), np.full(64, -2.0)))
    status, out, err = run(tmp_path, capsys, lines)
    figures = figures_of(out)
    print(f"offset {offset} deg: phase_rms_deg {figures['phase_rms_deg']:.8f}, hand value 2")
    assert status == 0, err
    assert figures["phase_rms_deg"] == pytest.approx(2.0, abs=1e-6)


def test_clockwise_table_caught(tmp_path, capsys, figures_of):
    # Targets of -5.625 k deg put the offsets d_k = -11.25 k deg twice round the
    # circle, so the errors spread evenly over +-180 deg (an RMS near 104 deg).
    phases = np.radians(-STEP_DEG * np.arange(64))
    lines = table_lines(0.7 * np.exp(1j * phases))
    status, out, err = run(tmp_path, capsys, lines)
    figures = figures_of(out)
    print(f"clockwise table: phase_rms_deg {figures['phase_rms_deg']:.3f}")
    assert status == 0, err
    assert figures["phase_rms_deg"] > 90.0


def test_full_scale_and_range(tmp_path, capsys, figures_of):
    # gain_fs_db = 20 log10(0.8) = -1.938200 dB; gain_range_db = 20 log10(0.8 / 0.05)
    # = 20 log10(16) = 24.082400 dB. Both reference rows are rotated, as only |G| counts.
    full_scale = 0.8 * np.exp(1j * math.radians(-70.0))
    smallest = 0.05 * np.exp(1j * math.radians(25.0))
    lines = table_lines(states_from(np.zeros(64), np.full(64, -2.0)), full_scale, smallest)
    status, out, err = run(tmp_path, capsys, lines)
    figures = figures_of(out)
    print(f"gain_fs_db {figures['gain_fs_db']:.6f}, gain_range_db {figures['gain_range_db']:.6f}")
    assert status == 0, err
    assert figures["gain_fs_db"] == pytest.approx(-1.938200260, abs=1e-6)
    assert figures["gain_range_db"] == pytest.approx(24.082399653, abs=1e-6)


def test_prints_exactly_four_figures(tmp_path, capsys):
    # keep stdout to the four figures
    lines = table_lines(states_from(np.zeros(64), np.full(64, -2.0)))
    status, out, err = run(tmp_path, capsys, lines)
    assert status == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == FIGURE_NAMES
    assert "=" not in err


@pytest.mark.parametrize("small_state, large_state", [(5, 40), (40, 5)])
def test_worst_state_named(tmp_path, capsys, small_state, large_state):
    # Give one state +4 deg and +0.6 dB and another -6 deg and -0.9 dB. The second is the
    # worst whichever comes first.
    offsets = np.zeros(64)
    gains_db = np.full(64, -2.0)
    offsets[small_state], offsets[large_state] = 4.0, -6.0
    gains_db[small_state], gains_db[large_state] = -1.4, -2.9
    status, out, err = run(tmp_path, capsys, table_lines(states_from(offsets, gains_db)))
    print(err)
    assert status == 0, err
    assert f"worst phase error: state {large_state} at -" in err
    assert f"worst gain error: state {large_state} at -" in err


def good_lines():
    """Return a valid table with ideal states"""
    return table_lines(states_from(np.zeros(64), np.full(64, -2.0)))


def replace_field(lines, row, column, value):
    """Return lines with one field of a data row replaced"""
    changed = list(lines)
    fields = changed[row + 1].split()
    fields[column] = value
    changed[row + 1] = " ".join(fields)
    return changed


# pair each damaged table with the line its error must name
BAD_TABLES = {
    "empty file": ([], None),
    "nan in re": (replace_field(good_lines(), 10, 5, "nan"), "line 12"),
    "garbled line": (good_lines()[:20] + ["19 0 0 13 8 0.5e- 0.1"] + good_lines()[21:], "line 21"),
    "short line": (good_lines()[:20] + ["19 0 0 13 8 0.51"] + good_lines()[21:], "line 21"),
    "wrong header": (["k si sq i q im re"] + good_lines()[1:], "line 1"),
    "63 states": (good_lines()[:64] + good_lines()[65:], "rows"),
    "k out of order": (replace_field(good_lines(), 30, 0, "31"), "line 32"),
    "si of 2": (replace_field(good_lines(), 3, 1, "2"), "line 5"),
    "si of -1": (replace_field(good_lines(), 3, 1, "-1"), "line 5"),
    "sq of 2": (replace_field(good_lines(), 40, 2, "2"), "line 42"),
    "sq of -1": (replace_field(good_lines(), 40, 2, "-1"), "line 42"),
    "i out of range": (replace_field(good_lines(), 3, 3, "16"), "line 5"),
    "fractional code": (replace_field(good_lines(), 3, 4, "2.5"), "line 5"),
    "zero gain": (replace_field(replace_field(good_lines(), 7, 5, "0"), 7, 6, "0"), "line 9"),
    "row 64 wrong code": (replace_field(good_lines(), 64, 3, "14"), "line 66"),
    "row 65 wrong code": (replace_field(good_lines(), 65, 4, "1"), "line 67"),
}


@pytest.mark.parametrize("case", list(BAD_TABLES))
def test_bad_table_fails(tmp_path, capsys, case):
    # run a damaged table
    lines, where = BAD_TABLES[case]
    status, out, err = run(tmp_path, capsys, lines)
    print(f"{case}: {err.strip()}")
    assert status != 0
    assert out == ""
    assert "states.dat" in err
    if where:
        assert where in err


def test_missing_file_fails(tmp_path, capsys):
    # run an empty folder
    status, out, err = run(tmp_path, capsys)
    print(err.strip())
    assert status != 0
    assert out == ""
    assert "states.dat" in err


def test_no_run_folder_fails(monkeypatch, capsys):
    # give neither folder nor SIGNOFF_DIR
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = states_post.main([])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert status != 0
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_plot_writes_png(tmp_path, capsys, monkeypatch):
    # plot at a named corner
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    picture = tmp_path / "states.png"
    lines = table_lines(states_from(37.0 + pattern(1.0, 4.0), -3.0 + pattern(0.5, 1.0)))
    status, out, err = run(tmp_path, capsys, lines, ["--plot", str(picture)])
    data = picture.read_bytes()
    print(f"wrote {len(data)} bytes")
    assert status == 0, err
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) < 100_000
    assert states_post.GENERATOR.encode() in data


def test_script_reads_signoff_dir(tmp_path, bench_folder):
    # run the script as signoff does
    (tmp_path / "states.dat").write_text("\n".join(good_lines()) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(bench_folder / "states_post.py")],
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == FIGURE_NAMES
