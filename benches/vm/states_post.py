#!/usr/bin/env python3
# vm state table figures

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from table_file import TableError, read_columns

HEADER = ["k", "si", "sq", "i", "q", "re", "im"]
STATES = 64
ROWS = STATES + 2
STEP_DEG = 5.625
FULL_SCALE_ROW = 64
FULL_SCALE_CODE = (0, 0, 15, 0)
SMALLEST_ROW = 65
SMALLEST_CODE = (0, 0, 1, 0)
GENERATOR = "quevra benches/vm/states_post.py"


# A states.dat that cannot be judged
PostError = TableError


def report(message):
    """Print one progress or error line on stderr"""
    print(f"states_post: {message}", file=sys.stderr, flush=True)


def read_table(path):
    """Read states.dat into complex gains, checking every row"""

    # read the numbers and count the rows
    table, numbers = read_columns(path, HEADER)
    if len(table) != ROWS:
        raise PostError(f"{path}: {len(table)} rows, expected {ROWS}")

    # check each row
    codes = np.zeros((ROWS, 5), dtype=int)
    gains = np.zeros(ROWS, dtype=complex)
    for row, (number, values) in enumerate(zip(numbers, table)):
        where = f"{path} line {number}"

        # check the code columns
        for column, value in zip(HEADER[:5], values[:5]):
            if value != round(value):
                raise PostError(f"{where}: {column} is not an integer")
        k, si, sq, i, q = (int(value) for value in values[:5])
        if k != row:
            raise PostError(f"{where}: k is {k}, expected {row}")
        if si not in (0, 1) or sq not in (0, 1):
            raise PostError(f"{where}: si and sq must be 0 or 1")
        if not (0 <= i <= 15 and 0 <= q <= 15):
            raise PostError(f"{where}: i and q must lie in 0 to 15")

        # reject a zero gain
        gain = complex(values[5], values[6])
        if gain == 0:
            raise PostError(f"{where}: zero gain")
        codes[row] = (k, si, sq, i, q)
        gains[row] = gain

    # check the reference codes
    for row, code, label in ((FULL_SCALE_ROW, FULL_SCALE_CODE, "full-scale"),
                             (SMALLEST_ROW, SMALLEST_CODE, "smallest")):
        if tuple(codes[row, 1:]) != code:
            expected = " ".join(str(value) for value in code)
            raise PostError(f"{path} line {numbers[row]}: {label} row must hold si sq i q {expected}")
    return gains


def wrap_deg(angle):
    """Wrap angles in degrees into [-180, 180)"""
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def measure(gains):
    """Work out the four figures and the per-state errors"""

    # measure phase about the circular mean
    states = gains[:STATES]
    targets = STEP_DEG * np.arange(STATES)
    offsets = np.degrees(np.angle(states)) - targets
    mean_offset = math.degrees(np.angle(np.sum(np.exp(1j * np.radians(offsets)))))
    phase_errors = wrap_deg(offsets - mean_offset)

    # measure gain about the mean in dB
    gains_db = 20.0 * np.log10(np.abs(states))
    gain_errors = gains_db - gains_db.mean()

    # measure full scale and range
    full_scale_db = 20.0 * math.log10(abs(gains[FULL_SCALE_ROW]))
    smallest_db = 20.0 * math.log10(abs(gains[SMALLEST_ROW]))
    return {
        "phase_rms_deg": math.sqrt(np.mean(phase_errors ** 2)),
        "gain_rms_db": math.sqrt(np.mean(gain_errors ** 2)),
        "gain_fs_db": full_scale_db,
        "gain_range_db": full_scale_db - smallest_db,
        "mean_offset_deg": mean_offset,
        "mean_gain_db": gains_db.mean(),
        "phase_errors": phase_errors,
        "gain_errors": gain_errors,
    }


def plot(gains, figures, path):
    """Write the measured and ideal constellation to a PNG"""

    # Import matplotlib only when plotting, because it is slow to load.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # place ideal states on the mean-gain circle
    radius = 10.0 ** (figures["mean_gain_db"] / 20.0)
    rotation = np.radians(figures["mean_offset_deg"])
    ideal = radius * np.exp(1j * (rotation + np.radians(STEP_DEG * np.arange(STATES))))
    circle = radius * np.exp(1j * np.linspace(0.0, 2.0 * math.pi, 361))

    # draw both sets
    figure, axes = plt.subplots(figsize=(4.0, 4.0), dpi=100)
    axes.plot(circle.real, circle.imag, color="0.8", linewidth=0.8)
    axes.plot(ideal.real, ideal.imag, "o", markersize=4, markerfacecolor="none", color="0.5", label="ideal")
    states = gains[:STATES]
    axes.plot(states.real, states.imag, ".", markersize=5, color="tab:blue", label="measured")
    axes.set_aspect("equal")
    axes.set_xlabel("re")
    axes.set_ylabel("im")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=2, fontsize=7, frameon=False)

    # name the corner
    title = "vm states at 2.4 GHz"
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        title += f", {corner}"
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": GENERATOR})
    plt.close(figure)


def main(argv=None):
    """Check states.dat and print the four figures; return the exit status"""
    parser = argparse.ArgumentParser(description="vm state table figures")
    parser.add_argument("run_folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", metavar="PNG", help="write the constellation to PNG")
    arguments = parser.parse_args(argv)

    try:
        # find the run folder
        folder = arguments.run_folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no run folder: give RUN_FOLDER or set SIGNOFF_DIR")
        path = Path(folder) / "states.dat"

        # read and measure
        report(f"reading {path}")
        gains = read_table(path)
        figures = measure(gains)
    except PostError as error:
        report(f"error: {error}")
        return 1

    # report the worst states
    worst_phase = int(np.argmax(np.abs(figures["phase_errors"])))
    worst_gain = int(np.argmax(np.abs(figures["gain_errors"])))
    report(f"mean phase offset {figures['mean_offset_deg']:.3f} deg, mean gain {figures['mean_gain_db']:.3f} dB")
    report(f"worst phase error: state {worst_phase} at {figures['phase_errors'][worst_phase]:+.3f} deg")
    report(f"worst gain error: state {worst_gain} at {figures['gain_errors'][worst_gain]:+.3f} dB")

    # draw the constellation
    if arguments.plot:
        plot(gains, figures, arguments.plot)
        report(f"wrote {arguments.plot}")

    # print the figures
    for name in ("phase_rms_deg", "gain_rms_db", "gain_fs_db", "gain_range_db"):
        print(f"{name} = {figures[name]:.8f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
