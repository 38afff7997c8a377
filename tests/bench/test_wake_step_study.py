# Wake step study comparison

import os
import re

import numpy as np
import pytest

import wake_step_study

AC_GAIN = 0.82 - 0.39j
START = 2.01e-9
TAU = 5e-9
FREQUENCY = 2.4e9
RECORD_END = 20e-9
STEPS = [10, 18, 20, 40]


def reference_run():
    """A first-order wake towards the .ac gain, sampled like a sliding window"""
    centres = np.linspace(0.2e-9, 56.8e-9, 8000)
    envelope = np.where(centres > START, 1.0 - np.exp(-(centres - START) / TAU), 1e-6)
    return START, centres, AC_GAIN * envelope, AC_GAIN


def shifted(run, amplitude_db, phase_deg, centres=None):
    """The same run scaled by a constant amplitude and phase"""
    start, reference_centres, gain, ac_gain = run
    factor = 10 ** (amplitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    if centres is None:
        return start, reference_centres, gain * factor, ac_gain
    return start, centres, np.interp(centres, reference_centres, gain.real) * factor + 0j, ac_gain


@pytest.mark.parametrize("amplitude_db, phase_deg, expected", [
    (0.099, 0.0, True), (0.101, 0.0, False), (-0.101, 0.0, False),
    (0.0, 0.499, True), (0.0, 0.501, False), (0.0, -0.501, False),
])
def test_limits_on_each_side(amplitude_db, phase_deg, expected):
    reference = reference_run()
    difference = wake_step_study.compare(reference, shifted(reference, amplitude_db, phase_deg))
    print(f"{amplitude_db:+.3f} dB {phase_deg:+.3f} deg: {difference}")
    assert difference["amplitude_db"] == pytest.approx(amplitude_db, abs=1e-9)
    assert difference["phase_deg"] == pytest.approx(phase_deg, abs=1e-9)
    assert wake_step_study.within(difference) is expected


def test_comparison_starts_when_the_reference_has_woken():
    # 1 - exp(-t/tau) reaches 10^(-3/20) = 0.7079 at t = tau ln(1/0.2921) = 6.154 ns after START
    difference = wake_step_study.compare(reference_run(), reference_run())
    expected_ns = (START + TAU * np.log(1 / (1 - 10 ** (-3 / 20)))) * 1e9
    print(f"from {difference['from_ns']:.4f} ns, hand value {expected_ns:.4f} ns")
    assert difference["from_ns"] == pytest.approx(expected_ns, abs=0.01)
    assert difference["amplitude_db"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_worst_picked_in_both_orders(first, second):
    # two bumps of phase at 20 ns and 40 ns, in either order
    start, centres, gain, ac_gain = reference_run()
    bump = first * np.exp(-((centres - 20e-9) / 1e-9) ** 2) + second * np.exp(-((centres - 40e-9) / 1e-9) ** 2)
    other = (start, centres, gain * np.exp(1j * np.radians(bump)), ac_gain)
    difference = wake_step_study.compare(reference_run(), other)
    expected_at = 20.0 if first > second else 40.0
    print(f"bumps {first} and {second} deg: worst {difference['phase_deg']:.4f} deg at {difference['phase_at_ns']:.2f} ns")
    assert difference["phase_deg"] == pytest.approx(max(first, second), abs=1e-3)
    assert difference["phase_at_ns"] == pytest.approx(expected_at, abs=0.05)


def test_runs_of_different_length_are_refused():
    reference = reference_run()
    short = shifted(reference, 0.0, 0.0, centres=np.linspace(0.2e-9, 40e-9, 4000))
    with pytest.raises(wake_step_study.StudyError, match="same time"):
        wake_step_study.compare(reference, short)


def test_reference_that_never_wakes_is_refused():
    start, centres, gain, ac_gain = reference_run()
    with pytest.raises(wake_step_study.StudyError, match="never comes within"):
        wake_step_study.compare((start, centres, gain * 0.5, ac_gain), reference_run())


def test_deck_without_the_tran_line_is_refused(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.control\ntran 18p 40n\n.endc\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(wake_step_study.StudyError, match="no single"):
        wake_step_study.write_step_deck(tmp_path, 10)


@pytest.mark.parametrize("stop", ["57n", "80n"])
def test_deck_gets_the_new_step(tmp_path, stop):
    (tmp_path / "run.sp").write_text(f"* run\n.control\ntran 18p {stop} 0 18p\n.endc\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    folder = wake_step_study.write_step_deck(tmp_path, 10)
    deck = (folder / "run.sp").read_text()
    print(deck)
    assert f"tran 10p {stop} 0 10p" in deck and "18p" not in deck


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(wake_step_study.StudyError):
        wake_step_study.trajectory(tmp_path)


def write_run_files(folder, amplitude_db, phase_deg, bump_deg=0.0):
    """Write wake.dat and wake_ac.dat of a run that wakes at 2.5 ns to a constant offset from the .ac gain

    A phase bump of bump_deg at 2.5 ns decays with 1 ns, so it is gone long before the last 5 ns.
    """
    time = np.arange(0.0, RECORD_END, 1.0 / (FREQUENCY * 400))
    enable = np.interp(time, [0.0, 1.95e-9, 2.05e-9], [0.0, 0.0, 1.2])
    vin = 0.1 * np.cos(2 * np.pi * FREQUENCY * time)
    since = np.maximum(time - 2.5e-9, 0.0)
    angle = np.angle(AC_GAIN) + np.radians(phase_deg + bump_deg * np.exp(-since / 1e-9))
    amplitude = 0.1 * abs(AC_GAIN) * 10 ** (amplitude_db / 20)
    vout = np.where(time >= 2.5e-9, amplitude * np.cos(2 * np.pi * FREQUENCY * time + angle), 0.0)
    rows = np.column_stack([time, enable, vin, vout])
    np.savetxt(folder / "wake.dat", rows, fmt="%.12e", header="time en vin vout", comments="")
    (folder / "wake_ac.dat").write_text(f"freq re im\n{FREQUENCY:.12e} {AC_GAIN.real:.12e} {AC_GAIN.imag:.12e}\n")


def study(tmp_path, monkeypatch, capsys, runs, script):
    """Run the study on steps 10, 18, 20 and 40 ps with a fake ngspice; return status, stdout and stderr

    Each step's run is written ahead into made/step_Nps from its (dB, deg, bump deg) in
    runs, and script is the body of the fake ngspice, which runs in the step folder.
    """

    # make a run folder with spice/.spiceinit three levels up
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("* start-up\n")
    run_folder = tmp_path / "runs" / "tt" / "wake"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.sp").write_text("* run\n.control\ntran 18p 20n 0 18p\n.endc\n")
    (run_folder / "cells.spice").write_text("* cells\n")

    # write each step's run ahead
    for step, run in zip(STEPS, runs):
        made = tmp_path / "made" / f"step_{step}ps"
        made.mkdir(parents=True)
        write_run_files(made, *run)

    # put the fake ngspice first on PATH
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("MADE", str(tmp_path / "made"))

    # run the study
    status = wake_step_study.main([str(run_folder), "--steps", ",".join(map(str, STEPS))])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


COPY_RUN = 'cp "$MADE/$(basename "$PWD")"/* .'
CLEAN = (0.0, 0.0, 0.0)

# Give each case the four steps' runs as (dB, deg) offsets from the .ac gain and a
# phase bump (deg) while waking, and the step the study must report, or None when it
# must exit 1. The settled limits are 0.05 dB and 0.3 deg for every step, and the
# limits against the 10 ps run 0.1 dB and 0.5 deg.
STUDIES = {
    "all pass": ([CLEAN] * 4, 40),
    "18 ps strays from the 10 ps run, 20 and 40 ps do not": ([CLEAN, (0.0, 0.0, 1.0), CLEAN, CLEAN], 10),
    "20 ps strays from the 10 ps run": ([CLEAN, CLEAN, (0.0, 0.0, 1.0), CLEAN], 18),
    "18 ps settles 0.052 dB high": ([(0.03, 0.0, 0.0), (0.052, 0.0, 0.0), (0.03, 0.0, 0.0), (0.03, 0.0, 0.0)], 10),
    "18 ps settles 0.048 dB high": ([(0.03, 0.0, 0.0), (0.048, 0.0, 0.0), (0.03, 0.0, 0.0), (0.03, 0.0, 0.0)], 40),
    "10 ps settles 0.052 dB low": ([(-0.052, 0.0, 0.0)] * 4, None),
    "10 ps settles 0.048 dB low": ([(-0.048, 0.0, 0.0)] * 4, 40),
    "10 ps settles 0.31 deg late": ([(0.0, -0.31, 0.0)] * 4, None),
    "10 ps settles 0.29 deg late": ([(0.0, -0.29, 0.0)] * 4, 40),
    "10 ps settles 0.31 deg early": ([(0.0, 0.31, 0.0)] * 4, None),
}


@pytest.mark.parametrize("case", list(STUDIES))
def test_study_stops_at_first_failing_step(tmp_path, monkeypatch, capsys, case):
    # run four steps with the given offsets
    runs, expected = STUDIES[case]
    status, out, err = study(tmp_path, monkeypatch, capsys, runs, COPY_RUN)
    print(f"{case}:\n{out}{err}")

    # print every step's settled offset
    for step, (amplitude_db, phase_deg, _) in zip(STEPS, runs):
        match = re.search(rf"^step {step} ps settles (\S+) dB (\S+) deg", out, re.MULTILINE)
        assert match, f"no settled offset printed for {step} ps"
        assert float(match.group(1)) == pytest.approx(amplitude_db, abs=5e-4)
        assert float(match.group(2)) == pytest.approx(phase_deg, abs=5e-3)

    # report the step before the first failure, or exit 1
    if expected is None:
        assert status == 1
        assert "largest step" not in out
        assert "so no step passes" in err
    else:
        assert status == 0, err
        assert out.splitlines()[-1].split(" ps run: ")[-1] == f"{expected} ps"


# Pair a fake ngspice that fails or writes nothing with a piece of the study's error.
FAILED_RUNS = {
    "writes nothing": ("exit 0", "wake.dat: cannot read"),
    "exits 1": (f"{COPY_RUN}\nexit 1", "ngspice failed"),
    "prints an error": (f"{COPY_RUN}\necho 'Error: no such vector vout'", "ngspice failed"),
}


@pytest.mark.parametrize("case", list(FAILED_RUNS))
def test_failed_run_fails_the_study(tmp_path, monkeypatch, capsys, case):
    # fill each step folder with a good earlier run
    script, word = FAILED_RUNS[case]
    for step in STEPS:
        folder = tmp_path / "runs" / "tt" / "wake" / f"step_{step}ps"
        folder.mkdir(parents=True)
        write_run_files(folder, *CLEAN)
        (folder / "run.log").write_text("earlier run\n")

    # run the study with the failing ngspice
    status, out, err = study(tmp_path, monkeypatch, capsys, [CLEAN] * 4, script)
    print(f"{case}: {err.strip()}")
    assert status == 1
    assert out == ""
    assert word in err
