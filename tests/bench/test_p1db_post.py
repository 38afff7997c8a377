# vm p1db post tests

import math
import subprocess
import sys

import numpy as np
import pytest

import p1db_post

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
SOURCE_OHM = 100.0
SMALL_SIGNAL_DB = -4.7
REFERENCE_DBM = -30.0
REFERENCE_PERIODS = 8
STEP_PERIODS = 4
STEPS_DBM = [-16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 2.0]

# Allow 0.01 dB. Steps of T/250 to T/150 leave the piecewise-linear fundamental
# within (2 pi / 150)^2 / 12 = 1.5e-4 (0.0013 dB) of the sine's, and near the
# crossing 1 dB of power moves the compression by about 0.2 dB.
TOLERANCE_DB = 0.01


def compression_curve(top_db):
    """Return compression in dB at each step, scaled to top_db at +2 dBm"""
    shape = np.array([0.11, 0.17, 0.26, 0.42, 0.66, 1.04, 1.62, 2.49, 3.71, 5.23])
    return shape * top_db / shape[-1]


def write_sweep(folder, compression_db, steps_dbm=STEPS_DBM, seed=1, last_periods=STEP_PERIODS):
    """Write a synthetic p1db.txt with the given compression at each step"""
    rng = np.random.default_rng(seed)
    powers = [REFERENCE_DBM] + list(steps_dbm)
    compressions = [0.0] + list(compression_db)
    spans = [REFERENCE_PERIODS] + [STEP_PERIODS] * (len(steps_dbm) - 1) + [last_periods]
    edges = np.concatenate([[0.0], np.cumsum(spans) * PERIOD])

    # build a non-uniform time axis with a sample on each step edge
    steps = rng.uniform(PERIOD / 250, PERIOD / 150, int(edges[-1] / (PERIOD / 250)) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.union1d(time[time < edges[-1]], edges)

    # shape each step: settling envelope, compressed tone, AM-PM and a third harmonic
    step = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(powers) - 1)
    power = np.array(powers)[step]
    amplitude = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power / 10))
    gain = 10 ** ((SMALL_SIGNAL_DB - np.array(compressions)[step]) / 20)
    since = time - edges[step]
    envelope = 1 - 0.5 * np.exp(-since / (PERIOD / 4))
    phase = 0.7 + 0.02 * np.array(compressions)[step]
    carrier = 2 * math.pi * FREQUENCY * time
    vout = amplitude * gain * envelope * np.sin(carrier + phase) + 0.05 * amplitude * np.sin(3 * carrier)

    # write as ngspice wrdata does
    lines = [" time              amplitude         vout             "]
    lines += [f" {t: .10e} {a: .10e} {v: .10e} " for t, a, v in zip(time, amplitude, vout)]
    (folder / "p1db.txt").write_text("\n".join(lines) + "\n")


def hand_p1db(low_dbm, low_db, high_dbm, high_db):
    """Interpolate the 1 dB point between two steps by hand"""
    return low_dbm + (1.0 - low_db) * (high_dbm - low_dbm) / (high_db - low_db)


def run_post(folder):
    """Run the post on a folder; return exit code, stdout and stderr"""
    done = subprocess.run([sys.executable, p1db_post.__file__, str(folder)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def test_crossing_between_steps(tmp_path, figures_of):
    print("crossing between -8 and -6 dBm", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(5.23))
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    expected = hand_p1db(-8.0, 0.66, -6.0, 1.04)
    assert math.isclose(expected, -6.210526, abs_tol=1e-6)
    assert out.strip().splitlines() == [out.strip()]
    assert abs(figures_of(out)["ip1db_dbm"] - expected) < TOLERANCE_DB


def test_crossing_just_past_a_step(tmp_path, figures_of):
    print("1.0005 dB at -6 dBm: crossing just below -6 dBm", file=sys.stderr)
    compression = compression_curve(5.23)
    compression[5] = 1.0005
    write_sweep(tmp_path, compression)
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    expected = hand_p1db(-8.0, 0.66, -6.0, 1.0005)
    assert -6.01 < expected < -6.0
    assert abs(figures_of(out)["ip1db_dbm"] - expected) < TOLERANCE_DB


def test_crossing_just_inside_a_step(tmp_path, figures_of):
    print("0.9995 dB at -6 dBm: crossing just above -6 dBm", file=sys.stderr)
    compression = compression_curve(5.23)
    compression[5] = 0.9995
    write_sweep(tmp_path, compression)
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    expected = hand_p1db(-6.0, 0.9995, -4.0, 1.62)
    assert -6.0 < expected < -5.99
    assert abs(figures_of(out)["ip1db_dbm"] - expected) < TOLERANCE_DB


def test_top_just_past(tmp_path, figures_of):
    print("top step 1.02 dB compressed", file=sys.stderr)
    compression = compression_curve(1.02)
    write_sweep(tmp_path, compression)
    code, out, err = run_post(tmp_path)
    assert code == 0, err
    expected = hand_p1db(0.0, 3.71 * 1.02 / 5.23, 2.0, 1.02)
    assert abs(figures_of(out)["ip1db_dbm"] - expected) < TOLERANCE_DB


def test_top_just_inside_fails(tmp_path):
    print("top step 0.98 dB compressed", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(0.98))
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "never compresses" in err


def test_first_step_compressed_fails(tmp_path):
    print("first step already 1 dB compressed", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(5.23) + 1.0)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "start the sweep lower" in err


def test_too_few_steps_fails(tmp_path):
    print("reference and two steps", file=sys.stderr)
    write_sweep(tmp_path, [0.5, 1.5], steps_dbm=[-6.0, -4.0])
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "fewer than" in err


@pytest.mark.parametrize("steps_dbm", [
    [-16.0, -14.0, -12.0, -10.0, -6.0, -8.0, -4.0, -2.0, 0.0, 2.0],
    [-16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 2.0, 1.99],
], ids=["-6 dBm before -8 dBm", "2 dBm before 1.99 dBm"])
def test_falling_power_fails(tmp_path, steps_dbm):
    print(f"steps {steps_dbm} dBm", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(5.23), steps_dbm=steps_dbm)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "step powers do not rise" in err


# Each step must last one period to settle and one to measure. The last step ends on
# the record's last sample, so its span is exactly the periods written.
LAST_SPANS = {"1.99 periods": (1.99, False), "2.01 periods": (2.01, True)}


@pytest.mark.parametrize("case", list(LAST_SPANS))
def test_settle_span(tmp_path, figures_of, case):
    print(f"last step of {case}", file=sys.stderr)
    periods, passes = LAST_SPANS[case]
    write_sweep(tmp_path, compression_curve(5.23), last_periods=periods)
    code, out, err = run_post(tmp_path)
    if passes:
        assert code == 0, err
        assert abs(figures_of(out)["ip1db_dbm"] - hand_p1db(-8.0, 0.66, -6.0, 1.04)) < TOLERANCE_DB
    else:
        assert code != 0
        assert out == ""
        assert "lasts 1.99 periods, not 2" in err


def test_missing_file_fails(tmp_path):
    print("no p1db.txt", file=sys.stderr)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "cannot read" in err


def test_empty_file_fails(tmp_path):
    print("empty p1db.txt", file=sys.stderr)
    (tmp_path / "p1db.txt").write_text("")
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "empty" in err


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_not_finite_fails(tmp_path, word):
    print(f"{word} in vout", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(5.23))
    path = tmp_path / "p1db.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    lines[500] = f" {fields[0]} {fields[1]} {word}"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "not finite" in err


@pytest.mark.parametrize("damage", ["header", "number", "columns"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"garbled {damage}", file=sys.stderr)
    write_sweep(tmp_path, compression_curve(5.23))
    path = tmp_path / "p1db.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = " time v(amp) vout"
    elif damage == "number":
        lines[700] = lines[700].replace("e", "x", 1)
    else:
        lines[700] = " ".join(lines[700].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
