#!/usr/bin/env python3
# vm input 1 dB compression point

import math
import os
import sys
from pathlib import Path

import numpy as np

from table_file import TableError, read_columns

HEADER = ["time", "amplitude", "vout"]
CARRIER_HZ = 2.4e9
SOURCE_OHM = 100.0
COMPRESSION_DB = 1.0
LEAST_STEPS = 4
WINDOW_PERIODS = 1
LEAST_SETTLE_PERIODS = 1

# Samples whose amplitudes differ by less than this belong to one step.
SAME_AMPLITUDE = 1e-9


# A power sweep that cannot be judged
PostError = TableError


def report(message):
    """Print one progress or error line on stderr"""
    print(f"p1db_post: {message}", file=sys.stderr, flush=True)


def read_sweep(path):
    """Read time, amplitude and output columns of finite numbers"""
    rows, _ = read_columns(path, HEADER)
    if len(rows) < 2:
        raise PostError(f"{path}: no waveform")

    # check the time axis
    time, amplitude, vout = rows.T
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time does not rise")
    return time, amplitude, vout


def split_steps(time, amplitude):
    """Return (first, last) sample indices of each run of equal amplitude"""
    change = np.abs(np.diff(amplitude)) > SAME_AMPLITUDE * np.maximum(np.abs(amplitude[1:]), np.abs(amplitude[:-1]))
    starts = np.concatenate(([0], np.flatnonzero(change) + 1))
    ends = np.concatenate((starts[1:] - 1, [len(time) - 1]))
    return list(zip(starts, ends))


def fundamental(time, signal, end):
    """Peak phasor at the carrier over whole periods ending at end"""

    # clip the window
    start = end - WINDOW_PERIODS / CARRIER_HZ
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, signal)

    # integrate the piecewise-linear waveform exactly
    s = -2j * math.pi * CARRIER_HZ
    kernel = np.exp(s * grid)
    slope = np.diff(values) / np.diff(grid)
    integral = np.sum((values[1:] * kernel[1:] - values[:-1] * kernel[:-1]) / s - slope * np.diff(kernel) / s**2)
    return 2.0 * integral * CARRIER_HZ / WINDOW_PERIODS


def step_gains(time, amplitude, vout):
    """Return available power (dBm) and gain (dB) of each settled step"""
    period = 1.0 / CARRIER_HZ
    powers = []
    gains = []
    for first, last in split_steps(time, amplitude):
        level = amplitude[first]
        span = time[last] - time[first]
        if span < (WINDOW_PERIODS + LEAST_SETTLE_PERIODS) * period * (1 - 1e-6):
            raise PostError(f"step of amplitude {level:.6g} V lasts {span / period:.2f} periods, "
                            f"not {WINDOW_PERIODS + LEAST_SETTLE_PERIODS}")
        if level <= 0:
            raise PostError(f"step of amplitude {level:.6g} V is not positive")

        # P = A^2 / (8 R) for an open-circuit differential peak amplitude A
        power_dbm = 10 * math.log10(level**2 / (8 * SOURCE_OHM) / 1e-3)
        gain_db = 20 * math.log10(abs(fundamental(time, vout, time[last])) / level)
        powers.append(power_dbm)
        gains.append(gain_db)
    return np.array(powers), np.array(gains)


def input_p1db(powers, gains):
    """Interpolate the power where gain first falls 1 dB below the lowest step's"""

    # check the sweep
    if len(powers) < LEAST_STEPS:
        raise PostError(f"{len(powers)} steps, fewer than {LEAST_STEPS}")
    if np.any(np.diff(powers) <= 0):
        raise PostError("step powers do not rise")
    compression = gains[0] - gains

    # find the first crossing
    past = np.flatnonzero(compression >= COMPRESSION_DB)
    if len(past) == 0:
        top = np.argmax(compression)
        raise PostError(f"sweep never compresses by {COMPRESSION_DB:g} dB "
                        f"(at most {compression[top]:.3f} dB, at {powers[top]:.2f} dBm)")
    i = past[0]
    if i < 2:
        raise PostError(f"the first step above the reference, {powers[i]:.2f} dBm, is already "
                        f"{compression[i]:.3f} dB compressed; start the sweep lower")

    # interpolate between the steps either side
    fraction = (COMPRESSION_DB - compression[i - 1]) / (compression[i] - compression[i - 1])
    return powers[i - 1] + fraction * (powers[i] - powers[i - 1])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        # read the sweep
        time, amplitude, vout = read_sweep(folder / "p1db.txt")
        powers, gains = step_gains(time, amplitude, vout)
        for power, gain in zip(powers, gains):
            report(f"{power:7.2f} dBm  gain {gain:8.4f} dB  compression {gains[0] - gain:7.4f} dB")

        # find the compression point
        p1db = input_p1db(powers, gains)
    except PostError as error:
        report(f"no figure: {error}")
        return 1
    print(f"ip1db_dbm = {p1db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
