#!/usr/bin/env python3
# vm states cold operating-point check

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import states_post

OPTION_LINE = "optran 0 0 32 0 0 0"
GAIN_LIMIT_DB = 0.01
PHASE_LIMIT_DEG = 0.05
POLL_SECONDS = 2.0
QUIET_SECONDS = 60.0
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit reached", re.IGNORECASE)


class CheckError(Exception):
    """A cold run that cannot be made or judged"""


def report(message):
    """Print one progress or error line on stderr"""
    print(f"states_cold_check: {message}", file=sys.stderr, flush=True)


def read_gains(path):
    """Read one states.dat with the states post reader"""
    try:
        return states_post.read_table(path)
    except states_post.PostError as error:
        raise CheckError(str(error)) from None


def codes_of(path):
    """Return the si sq i q columns of a states.dat that read_gains accepted"""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    return [tuple(int(float(field)) for field in line.split()[1:5]) for line in lines[1:]]


def compare(fast_path, cold_path):
    """Compare two states.dat files row by row; return the differences and the worst rows"""

    # read both tables
    fast = read_gains(fast_path)
    cold = read_gains(cold_path)

    # check both swept the same codes
    codes = codes_of(fast_path)
    for k, (fast_code, cold_code) in enumerate(zip(codes, codes_of(cold_path))):
        if fast_code != cold_code:
            raise CheckError(f"{cold_path}: row {k} holds code {cold_code}, {fast_path} holds {fast_code}")

    # take the ratio of each row
    ratio = fast / cold
    gain_db = 20.0 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.angle(ratio))

    # pick the worst and the failures
    failed = [k for k in range(len(ratio))
              if abs(gain_db[k]) > GAIN_LIMIT_DB or abs(phase_deg[k]) > PHASE_LIMIT_DEG]
    return {
        "codes": codes,
        "gain_db": gain_db,
        "phase_deg": phase_deg,
        "worst_gain": int(np.argmax(np.abs(gain_db))),
        "worst_phase": int(np.argmax(np.abs(phase_deg))),
        "failed": failed,
    }


def write_cold_deck(run_folder):
    """Copy run.sp without the source stepping option, and cells.spice, into run_folder/cold"""

    # find the option line
    deck = run_folder / "run.sp"
    try:
        lines = deck.read_text().splitlines(keepends=True)
    except OSError as error:
        raise CheckError(f"{deck}: cannot read ({error.strerror})") from None
    found = [number for number, line in enumerate(lines) if line.strip() == OPTION_LINE]
    if len(found) != 1:
        raise CheckError(f"{deck}: '{OPTION_LINE}' found {len(found)} times, expected exactly once")

    # Remove the results of an earlier cold run, so that the progress count and the
    # comparison see only this one.
    cold = run_folder / "cold"
    try:
        cold.mkdir(exist_ok=True)
        for name in ("states.dat", "run.log"):
            (cold / name).unlink(missing_ok=True)

        # write the deck and its cells
        (cold / "run.sp").write_text("".join(lines[:found[0]] + lines[found[0] + 1:]))
        shutil.copyfile(run_folder / "cells.spice", cold / "cells.spice")
    except OSError as error:
        raise CheckError(f"{error.filename}: cannot write ({error.strerror})") from None
    return cold


def codes_done(path):
    """Count the data rows written so far to a states.dat"""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError):
        return 0
    return max(len(lines) - 1, 0)


def run_cold(run_folder, cold):
    """Run the cold deck in ngspice as signoff does, reporting progress; return the wall time"""

    # find the signoff start-up file
    parents = run_folder.resolve().parents
    if len(parents) < 3 or not (parents[2] / "spice" / ".spiceinit").is_file():
        raise CheckError(f"{run_folder}: no spice/.spiceinit three levels up")
    spice = parents[2] / "spice"

    # start ngspice
    command = ["stdbuf", "-oL", "ngspice", "-b", str((cold / "run.sp").resolve())]
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice), "OMP_NUM_THREADS": "1"}
    report(f"SPICE_USERINIT_DIR={spice} {' '.join(command)} in {cold}")
    started = time.monotonic()
    with open(cold / "run.log", "w") as log:
        process = subprocess.Popen(command, cwd=cold, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        try:
            # poll the rows written
            shown, shown_at = -1, started
            while True:
                try:
                    status = process.wait(timeout=POLL_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    pass
                elapsed = time.monotonic() - started
                done = codes_done(cold / "states.dat")
                if done != shown or elapsed - shown_at >= QUIET_SECONDS:
                    report(f"cold run: {done} of {states_post.ROWS} codes after {elapsed:.0f} s")
                    shown, shown_at = done, elapsed
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    elapsed = time.monotonic() - started

    # check the exit status and the log
    if status != 0:
        raise CheckError(f"cold run: ngspice exited with status {status}; see {cold / 'run.log'}")
    for line in (cold / "run.log").read_text(errors="replace").splitlines():
        if LOG_ERROR.search(line):
            raise CheckError(f"cold run: '{line.strip()}' in {cold / 'run.log'}")
    return elapsed


def main(argv=None):
    """Rerun a states run with the default operating-point algorithm and compare; return the exit status"""
    parser = argparse.ArgumentParser(description="vm states cold operating-point check")
    parser.add_argument("run_folder", help="finished signoff run folder of the states bench")
    arguments = parser.parse_args(argv)
    run_folder = Path(arguments.run_folder)

    try:
        # read the fast table first
        fast_path = run_folder / "states.dat"
        report(f"reading {fast_path}")
        read_gains(fast_path)

        # make and run the cold deck
        cold = write_cold_deck(run_folder)
        report(f"wrote {cold / 'run.sp'} without '{OPTION_LINE}'")
        elapsed = run_cold(run_folder, cold)
        report(f"cold run done in {elapsed:.0f} s")

        # compare the two tables
        result = compare(fast_path, cold / "states.dat")
    except CheckError as error:
        report(f"error: {error}")
        return 1

    # print each code
    for k, code in enumerate(result["codes"]):
        mark = " past limit" if k in result["failed"] else ""
        si, sq, i, q = code
        print(f"code {k:2d} (si {si} sq {sq} i {i:2d} q {q:2d}): "
              f"gain {result['gain_db'][k]:+.5f} dB, phase {result['phase_deg'][k]:+.4f} deg{mark}")

    # print the worst of each kind
    worst_gain, worst_phase = result["worst_gain"], result["worst_phase"]
    print(f"worst gain difference: code {worst_gain} at {result['gain_db'][worst_gain]:+.5f} dB"
          f" (limit {GAIN_LIMIT_DB} dB)")
    print(f"worst phase difference: code {worst_phase} at {result['phase_deg'][worst_phase]:+.4f} deg"
          f" (limit {PHASE_LIMIT_DEG} deg)")
    if result["failed"]:
        print(f"fail: {len(result['failed'])} codes past the limits: {' '.join(map(str, result['failed']))}")
        return 1
    print(f"pass: all {len(result['codes'])} codes within {GAIN_LIMIT_DB} dB and {PHASE_LIMIT_DEG} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
