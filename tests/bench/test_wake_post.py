# vm wake post tests

import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import wake_post

FREQUENCY = 2.4e9
PERIOD = 1.0 / FREQUENCY
END = 57e-9
VDD = 1.2
AC_GAIN = 0.8 * cmath.exp(1j * math.radians(50.0))
VIN_AMPLITUDE = 0.1
DELAY = 2.5e-9
T50_NS = 2.0

# Allow 0.15 of a period. The one-period DFT of a changing vout carries an image at
# twice the tone that moves a measured crossing by up to 1 / (4 pi f) = 33 ps
# (0.08 period), and linear interpolation between the T/100 to T/60 steps and the
# T/64 grid add a little more.
TOLERANCE_NS = 0.15 * PERIOD * 1e9

# 20 log10(1 - exp(-x / tau)) reaches -0.5 dB at exp(-x / tau) = 1 - 10^(-0.025)
# = 1 - 0.944061 = 0.055939, so x = tau ln(1 / 0.055939) = 2.883491 tau
SETTLING_TAUS = math.log(1.0 / (1.0 - 10.0 ** (-0.5 / 20.0)))


def time_points(seed=1):
    """Return a non-uniform time axis to 57 ns with steps of T/100 to T/60"""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 100, PERIOD / 60, int(END / (PERIOD / 100)) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < END], END)


def write_run(folder, amplitude, phase_deg, start=DELAY, end=END, enable_level=VDD, enable_start=0.0):
    """Write wake.dat and wake_ac.dat with vout = A_ac a(x) cos(wt + angle + phase(x)), x = t - start"""

    # ramp en across 2 ns
    time = time_points()
    time = np.append(time[time < end], end)
    enable = np.interp(time, [0.0, 1.95e-9, 2.05e-9, END], [enable_start, enable_start, enable_level, enable_level])

    # build the tone and the waking output
    omega = 2 * math.pi * FREQUENCY
    vin = VIN_AMPLITUDE * np.cos(omega * time)
    since = np.maximum(time - start, 0.0)
    envelope = np.where(time >= start, abs(AC_GAIN) * amplitude(since), 0.0)
    angle = cmath.phase(AC_GAIN) + np.radians(phase_deg(since))
    vout = VIN_AMPLITUDE * envelope * np.cos(omega * time + angle)

    # write both files
    rows = np.column_stack([time, enable, vin, vout])
    np.savetxt(folder / "wake.dat", rows, fmt="%.12e", header="time en vin vout", comments="")
    (folder / "wake_ac.dat").write_text(f"freq re im\n{FREQUENCY:.12e} {AC_GAIN.real:.12e} {AC_GAIN.imag:.12e}\n")


def settled(x):
    """Return an envelope already at its final value"""
    return np.ones_like(x)


def no_phase_error(x):
    """Return zero phase error"""
    return np.zeros_like(x)


def run(folder, capsys):
    """Run the post on a folder and return status, stdout and stderr"""
    status = wake_post.main([str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_first_order_amplitude(tmp_path, capsys, figures_of):
    # A(t) = A_ac (1 - exp(-(t - t0) / tau)) with tau = 4 ns and t0 = 2.5 ns is within
    # 0.5 dB after 2.883491 tau = 11.533965 ns; en crosses 50 percent at t50 = 2 ns, so
    # t_wake = 0.5 + 11.533965 = 12.033965 ns
    tau = 4e-9
    write_run(tmp_path, lambda x: 1.0 - np.exp(-x / tau), no_phase_error)
    status, out, err = run(tmp_path, capsys)
    figures = figures_of(out)
    expected = (DELAY + tau * SETTLING_TAUS) * 1e9 - T50_NS
    print(f"t_wake_ns {figures.get('t_wake_ns')}, hand value {expected:.4f}")
    assert status == 0, err
    assert expected == pytest.approx(12.033965, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)


def test_phase_residual_measured_against_ac(tmp_path, capsys, figures_of):
    # phase(t) = 0.95 + 40 exp(-(t - t0) / 6 ns) deg ends 0.95 deg off, inside the 1 deg
    # final-value limit. Against the .ac gain it falls below 2 deg at
    # 40 exp(-x / 6 ns) = 1.05, x = 6 ln(40 / 1.05) = 21.840536 ns, so t_wake = 22.340536 ns.
    # Measured against the last 5 ns it would cross 2 deg at x = 6 ln(40 / 2) = 17.974394 ns.
    tau = 6e-9
    write_run(tmp_path, settled, lambda x: 0.95 + 40.0 * np.exp(-x / tau))
    status, out, err = run(tmp_path, capsys)
    figures = figures_of(out)
    expected = (DELAY + tau * math.log(40.0 / 1.05)) * 1e9 - T50_NS
    print(f"t_wake_ns {figures.get('t_wake_ns')}, hand value {expected:.4f}")
    assert status == 0, err
    assert expected == pytest.approx(22.340536, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)


# Pair an amplitude tau with a phase tau (ns) and the hand value of t_wake (ns). The
# amplitude settles after 2.883491 tau_a and a 30 deg phase step after
# tau_p ln(30 / 2) = 2.708050 tau_p.
LATER_LIMIT = {
    # amplitude 4 x 2.883491 = 11.533965 ns against phase 2 x 2.708050 = 5.416100 ns
    "amplitude last": (4.0, 2.0, 0.5 + 11.533965),
    # amplitude 1.5 x 2.883491 = 4.325237 ns against phase 5 x 2.708050 = 13.540251 ns
    "phase last": (1.5, 5.0, 0.5 + 13.540251),
}


@pytest.mark.parametrize("case", list(LATER_LIMIT))
def test_later_limit_sets_wake(tmp_path, capsys, figures_of, case):
    # settle both limits, one later than the other
    amplitude_tau, phase_tau, expected = LATER_LIMIT[case]
    write_run(tmp_path, lambda x: 1.0 - np.exp(-x / (amplitude_tau * 1e-9)),
              lambda x: 30.0 * np.exp(-x / (phase_tau * 1e-9)))
    status, out, err = run(tmp_path, capsys)
    figures = figures_of(out)
    print(f"{case}: t_wake_ns {figures.get('t_wake_ns')}, hand value {expected:.4f}")
    assert status == 0, err
    assert figures["t_wake_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)


def test_never_settles(tmp_path, capsys):
    # hold the amplitude 1 dB low to the end
    write_run(tmp_path, lambda x: np.full_like(x, 10.0 ** (-1.0 / 20.0)), no_phase_error)
    status, out, err = run(tmp_path, capsys)
    print(err.strip())
    assert status != 0
    assert out == ""
    assert "never settles" in err


# Step the phase in the last 1 ns only, so the mean over the last 5 ns stays near
# 0.34 deg, inside the 1 deg final-value limit, and the last window alone sees the step
# against the 2 deg settling limit.
LAST_PHASES = {"2.02 deg": (2.02, False), "1.98 deg": (1.98, True)}


@pytest.mark.parametrize("case", list(LAST_PHASES))
def test_never_settles_in_phase(tmp_path, capsys, case):
    # step the phase 1 ns before the end
    phase_deg, passes = LAST_PHASES[case]
    write_run(tmp_path, settled, lambda x: np.where(x > END - DELAY - 1e-9, phase_deg, 0.0))
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")

    # judge pass or fail
    if passes:
        assert status == 0, err
        assert out.startswith("t_wake_ns = ")
    else:
        assert status != 0
        assert out == ""
        assert "never settles" in err and "final value over" not in err


# Hold the amplitude (dB) or phase (deg) at a constant offset after t0. The flag says
# whether the final-value check over the last 5 ns passes (limits 0.2 dB and 1 deg).
FINAL_OFFSETS = {
    "0.19 dB low": (-0.19, 0.0, True),
    "0.21 dB low": (-0.21, 0.0, False),
    "0.99 deg late": (0.0, -0.99, True),
    "1.01 deg late": (0.0, -1.01, False),
}


@pytest.mark.parametrize("case", list(FINAL_OFFSETS))
def test_final_value_limits(tmp_path, capsys, case):
    # offset the final value
    amplitude_db, phase_deg, passes = FINAL_OFFSETS[case]
    write_run(tmp_path, lambda x: np.full_like(x, 10.0 ** (amplitude_db / 20.0)),
              lambda x: np.full_like(x, phase_deg))
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")

    # judge pass or fail
    if passes:
        assert status == 0, err
        assert out.startswith("t_wake_ns = ")
    else:
        assert status != 0
        assert out == ""
        assert "final value" in err


def test_awake_before_enable_reports_zero(tmp_path, capsys, figures_of):
    # settle the output from time 0, before en rises
    write_run(tmp_path, settled, no_phase_error, start=0.0)
    status, out, err = run(tmp_path, capsys)
    figures = figures_of(out)
    print(f"t_wake_ns {figures.get('t_wake_ns')}")
    assert status == 0, err
    assert figures["t_wake_ns"] == 0.0


def edit_line(path, number, change):
    """Replace one line of a file, counting from 1, by change(fields)"""
    lines = path.read_text().splitlines()
    lines[number - 1] = " ".join(change(lines[number - 1].split()))
    path.write_text("\n".join(lines) + "\n")


def remove_wake(folder):
    """Delete wake.dat"""
    (folder / "wake.dat").unlink()


def remove_ac(folder):
    """Delete wake_ac.dat"""
    (folder / "wake_ac.dat").unlink()


def empty_wake(folder):
    """Empty wake.dat"""
    (folder / "wake.dat").write_text("")


def nan_in_vout(folder):
    """Put nan in vout on line 500"""
    edit_line(folder / "wake.dat", 500, lambda fields: fields[:3] + ["nan"])


def garbled_line(folder):
    """Cut line 500 short"""
    edit_line(folder / "wake.dat", 500, lambda fields: fields[:3])


def wrong_header(folder):
    """Swap the columns named in the wake.dat header"""
    edit_line(folder / "wake.dat", 1, lambda fields: ["time", "vin", "vout", "en"])


def wrong_ac_header(folder):
    """Swap re and im in the wake_ac.dat header"""
    edit_line(folder / "wake_ac.dat", 1, lambda fields: ["freq", "im", "re"])


def time_backwards(folder):
    """Swap lines 500 and 501"""
    lines = (folder / "wake.dat").read_text().splitlines()
    lines[499], lines[500] = lines[500], lines[499]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")


def enable_low(folder):
    """Hold en at 0 V"""
    path = folder / "wake.dat"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 1] = 0.0
    np.savetxt(path, rows, fmt="%.12e", header="time en vin vout", comments="")


# pair each damage with a word its error must hold
BAD_RUNS = {
    "missing wake.dat": (remove_wake, "wake.dat"),
    "missing wake_ac.dat": (remove_ac, "wake_ac.dat"),
    "empty wake.dat": (empty_wake, "empty"),
    "nan in vout": (nan_in_vout, "line 500"),
    "garbled line": (garbled_line, "line 500"),
    "wrong header": (wrong_header, "line 1"),
    "wrong ac header": (wrong_ac_header, "wake_ac.dat line 1"),
    "time not increasing": (time_backwards, "line 501"),
    "en never rises": (enable_low, "never rises"),
}


@pytest.mark.parametrize("case", list(BAD_RUNS))
def test_bad_run_fails(tmp_path, capsys, case):
    # damage a good run
    damage, word = BAD_RUNS[case]
    write_run(tmp_path, settled, no_phase_error)
    damage(tmp_path)
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")
    assert status != 0
    assert out == ""
    assert word in err


# The record must run 5 ns plus 4 periods (1.666667 ns) past t50 = 2 ns, to 8.666667 ns
RECORD_ENDS = {"8.60 ns": (8.60e-9, False), "8.75 ns": (8.75e-9, True)}


@pytest.mark.parametrize("case", list(RECORD_ENDS))
def test_record_length(tmp_path, capsys, case):
    # end the record either side of the least length
    end, passes = RECORD_ENDS[case]
    write_run(tmp_path, settled, no_phase_error, end=end)
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")

    # judge pass or fail
    if passes:
        assert status == 0, err
        assert out.startswith("t_wake_ns = ")
    else:
        assert status != 0
        assert out == ""
        assert "record ends" in err


# en must start below half of its final value, 0.6 V
ENABLE_STARTS = {"0.61 V": (0.61, False), "0.59 V": (0.59, True)}


@pytest.mark.parametrize("case", list(ENABLE_STARTS))
def test_enable_start(tmp_path, capsys, case):
    # start en either side of half its final value
    level, passes = ENABLE_STARTS[case]
    write_run(tmp_path, settled, no_phase_error, enable_start=level)
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")

    # judge pass or fail
    if passes:
        assert status == 0, err
        assert out.startswith("t_wake_ns = ")
    else:
        assert status != 0
        assert out == ""
        assert "en starts above half" in err


# en must end above 0.3 V to count as raised
ENABLE_LEVELS = {"0.29 V": (0.29, False), "0.31 V": (0.31, True)}


@pytest.mark.parametrize("case", list(ENABLE_LEVELS))
def test_enable_level(tmp_path, capsys, figures_of, case):
    # raise en to a level either side of the least
    level, passes = ENABLE_LEVELS[case]
    write_run(tmp_path, lambda x: 1.0 - np.exp(-x / 4e-9), no_phase_error, enable_level=level)
    status, out, err = run(tmp_path, capsys)
    print(f"{case}: {err.strip()}")

    # judge pass or fail
    if passes:
        assert status == 0, err
        assert figures_of(out)["t_wake_ns"] == pytest.approx(12.033965, abs=TOLERANCE_NS)
    else:
        assert status != 0
        assert out == ""
        assert "never rises" in err


def test_script_reads_signoff_dir(tmp_path, bench_folder):
    # run the script as signoff does
    write_run(tmp_path, lambda x: 1.0 - np.exp(-x / 4e-9), no_phase_error)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(bench_folder / "wake_post.py")],
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith("t_wake_ns = ")
