#!/usr/bin/env python3
# vm wake time

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from table_file import TableError, read_columns

WAKE_HEADER = ["time", "en", "vin", "vout"]
AC_HEADER = ["freq", "re", "im"]
POINTS_PER_PERIOD = 64
AMPLITUDE_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 2.0
FINAL_SPAN_S = 5e-9
FINAL_AMPLITUDE_DB = 0.2
FINAL_PHASE_DEG = 1.0
LEAST_PERIODS_AFTER_ENABLE = 4

# An enable that ends below this is taken as never raised, because half of a
# level near 0 V would put the threshold in the simulator's noise.
LEAST_ENABLE_V = 0.3


# A wake run that cannot be judged
PostError = TableError


def report(message):
    """Print one progress or error line on stderr"""
    print(f"wake_post: {message}", file=sys.stderr, flush=True)


def read_wake(path):
    """Read wake.dat and check that time rises"""
    rows, numbers = read_columns(path, WAKE_HEADER)

    # check that time rises
    if len(rows) < 2:
        raise PostError(f"{path}: one data row, expected a transient record")
    steps = np.diff(rows[:, 0])
    if np.any(steps <= 0):
        number = numbers[int(np.argmax(steps <= 0)) + 1]
        raise PostError(f"{path} line {number}: time does not increase")
    return rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]


def read_ac(path):
    """Read the tone frequency and the .ac gain from wake_ac.dat"""
    rows, numbers = read_columns(path, AC_HEADER)

    # check the single row
    if len(rows) != 1:
        raise PostError(f"{path}: {len(rows)} data rows, expected 1")
    frequency, real, imaginary = rows[0]
    if frequency <= 0:
        raise PostError(f"{path} line {numbers[0]}: freq must be positive")
    gain = complex(real, imaginary)
    if gain == 0:
        raise PostError(f"{path} line {numbers[0]}: zero gain")
    return frequency, gain


def enable_time(path, time, enable):
    """Find the first 50 percent crossing of en, interpolated"""

    # check that en is raised
    final = enable[-1]
    if final < LEAST_ENABLE_V:
        raise PostError(f"{path}: en ends at {final:.3f} V and never rises")
    level = 0.5 * final
    if enable[0] >= level:
        raise PostError(f"{path}: en starts above half of its final value and never crosses it")

    # interpolate the first crossing
    crossings = np.nonzero((enable[:-1] < level) & (enable[1:] >= level))[0]
    i = int(crossings[0])
    fraction = (level - enable[i]) / (enable[i + 1] - enable[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def sliding_gain(path, time, vin, vout, frequency):
    """Return window centres and the one-period DFT ratio vout/vin"""

    # resample onto a uniform grid
    step = 1.0 / (frequency * POINTS_PER_PERIOD)
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    vin_grid = np.interp(grid, time, vin)
    vout_grid = np.interp(grid, time, vout)

    # take one bin over each one-period window
    phasor = np.exp(-2j * math.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD)
    vin_bins = sliding_window_view(vin_grid, POINTS_PER_PERIOD) @ phasor
    vout_bins = sliding_window_view(vout_grid, POINTS_PER_PERIOD) @ phasor
    centres = grid[: len(vin_bins)] + 0.5 * (POINTS_PER_PERIOD - 1) * step

    # reject windows without the input tone
    if np.any(vin_bins == 0):
        centre = centres[int(np.argmax(vin_bins == 0))]
        raise PostError(f"{path}: vin carries no tone in the window centred at {centre * 1e9:.3f} ns")
    return centres, vout_bins / vin_bins


def errors_from(gain, reference):
    """Return amplitude error in dB and phase error in degrees"""
    ratio = np.asarray(gain) / reference
    with np.errstate(divide="ignore"):
        amplitude = 20.0 * np.log10(np.abs(ratio))
    return amplitude, np.degrees(np.angle(ratio))


def final_offset(centres, gain, ac_gain, end):
    """Return the mean gain over the last FINAL_SPAN_S before end against the .ac gain, in dB and degrees"""
    final = centres >= end - FINAL_SPAN_S
    amplitude, phase = errors_from(gain[final].mean(), ac_gain)
    return float(amplitude), float(phase)


def last_after(mask, centres, start):
    """Return the last centre after start where mask holds, less start"""
    late = mask & (centres > start)
    if not np.any(late):
        return 0.0
    return centres[np.nonzero(late)[0][-1]] - start


def measure(folder):
    """Work out t_wake in s from the run folder's two files"""

    # read both files
    path = folder / "wake.dat"
    time, enable, vin, vout = read_wake(path)
    frequency, ac_gain = read_ac(folder / "wake_ac.dat")
    period = 1.0 / frequency

    # find the enable edge
    t50 = enable_time(path, time, enable)
    least_after = FINAL_SPAN_S + LEAST_PERIODS_AFTER_ENABLE * period
    if time[-1] - t50 < least_after:
        raise PostError(f"{path}: record ends {(time[-1] - t50) * 1e9:.3f} ns after en rises, "
                        f"needs at least {least_after * 1e9:.3f} ns")
    report(f"tone {frequency / 1e9:.4f} GHz, en at 50 percent at {t50 * 1e9:.4f} ns")

    # slide the one-period window
    centres, gain = sliding_gain(path, time, vin, vout, frequency)
    amplitude, phase = errors_from(gain, ac_gain)
    amplitude_bad = np.abs(amplitude) > AMPLITUDE_LIMIT_DB
    phase_bad = np.abs(phase) > PHASE_LIMIT_DEG
    report(f"{len(centres)} windows of {POINTS_PER_PERIOD} points")

    # check the final value against the .ac gain
    failures = []
    final_amplitude, final_phase = final_offset(centres, gain, ac_gain, time[-1])
    report(f"final value {final_amplitude:+.3f} dB and {final_phase:+.3f} deg from the .ac gain")
    if abs(final_amplitude) > FINAL_AMPLITUDE_DB or abs(final_phase) > FINAL_PHASE_DEG:
        failures.append(f"final value over the last {FINAL_SPAN_S * 1e9:g} ns is {final_amplitude:+.3f} dB and "
                        f"{final_phase:+.3f} deg from the .ac gain, limits {FINAL_AMPLITUDE_DB} dB "
                        f"and {FINAL_PHASE_DEG} deg")

    # check the last window
    if amplitude_bad[-1] or phase_bad[-1]:
        failures.append(f"never settles: the last window is {amplitude[-1]:+.3f} dB and "
                        f"{phase[-1]:+.3f} deg from the .ac gain")
    if failures:
        raise PostError(f"{path}: " + "; ".join(failures))

    # find the last window out of tolerance
    amplitude_wake = last_after(amplitude_bad, centres, t50)
    phase_wake = last_after(phase_bad, centres, t50)
    report(f"amplitude within {AMPLITUDE_LIMIT_DB} dB from {amplitude_wake * 1e9:.4f} ns after en, "
           f"phase within {PHASE_LIMIT_DEG} deg from {phase_wake * 1e9:.4f} ns after en")
    return last_after(amplitude_bad | phase_bad, centres, t50)


def main(argv=None):
    """Measure the wake time of one run and print it; return the exit status"""
    parser = argparse.ArgumentParser(description="vm wake time")
    parser.add_argument("run_folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        # find the run folder
        folder = arguments.run_folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no run folder: give RUN_FOLDER or set SIGNOFF_DIR")
        report(f"reading {Path(folder) / 'wake.dat'} and wake_ac.dat")
        wake = measure(Path(folder))
    except PostError as error:
        report(f"error: {error}")
        return 1

    # print the figure
    print(f"t_wake_ns = {wake * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
