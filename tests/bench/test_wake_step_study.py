# Wake step study comparison

import numpy as np
import pytest

import wake_step_study

AC_GAIN = 0.82 - 0.39j
START = 2.01e-9
TAU = 5e-9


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


def test_deck_gets_the_new_step(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.control\ntran 18p 57n 0 18p\n.endc\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    folder = wake_step_study.write_step_deck(tmp_path, 10)
    deck = (folder / "run.sp").read_text()
    print(deck)
    assert "tran 10p 57n 0 10p" in deck and "18p" not in deck


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(wake_step_study.StudyError):
        wake_step_study.trajectory(tmp_path)
