#!/usr/bin/env python3
# vm wake step study

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import wake_post

AMPLITUDE_LIMIT_DB = 0.1
PHASE_LIMIT_DEG = 0.5
SETTLED_AMPLITUDE_DB = 0.05
SETTLED_PHASE_DEG = 0.3
WOKEN_DB = 3.0
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
RUN_FILES = ("wake.dat", "wake_ac.dat", "run.log")
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class StudyError(Exception):
    """A step run that cannot be made or judged"""


def report(message):
    """Print one progress or error line on stderr"""
    print(f"wake_step_study: {message}", file=sys.stderr, flush=True)


def trajectory(folder):
    """Return one run as (t50, window centres, sliding gain, .ac gain) and its settled offset in dB and degrees"""
    try:
        time, enable, vin, vout = wake_post.read_wake(folder / "wake.dat")
        frequency, reference = wake_post.read_ac(folder / "wake_ac.dat")
        start = wake_post.enable_time(folder / "wake.dat", time, enable)
        centres, gain = wake_post.sliding_gain(folder / "wake.dat", time, vin, vout, frequency)
    except wake_post.PostError as error:
        raise StudyError(str(error)) from None
    return (start, centres, gain, reference), wake_post.final_offset(centres, gain, reference, time[-1])


def compare(reference_run, run):
    """Largest amplitude and phase difference of run against reference_run once the tone has woken

    Each run is (t50, centres, gain, .ac gain). The comparison starts at the first window
    after t50 whose reference gain lies within WOKEN_DB of its .ac gain, because before
    that the output is too small for a ratio to mean anything.
    """
    start, centres, gain, ac_gain = reference_run
    _, other_centres, other_gain, _ = run

    # find where the reference has woken
    amplitude, _ = wake_post.errors_from(gain, ac_gain)
    woken = np.nonzero((centres > start) & (np.abs(amplitude) <= WOKEN_DB))[0]
    if len(woken) == 0:
        raise StudyError("the reference run never comes within 3 dB of its .ac gain")
    first = int(woken[0])

    # interpolate the other run onto the reference windows
    if other_centres[0] > centres[first] or other_centres[-1] < centres[-1]:
        raise StudyError("the runs do not cover the same time")
    span = centres[first:]
    other = np.interp(span, other_centres, other_gain.real) + 1j * np.interp(span, other_centres, other_gain.imag)
    amplitude_db, phase_deg = wake_post.errors_from(other, gain[first:])

    # pick the worst of each kind
    worst_amplitude = int(np.argmax(np.abs(amplitude_db)))
    worst_phase = int(np.argmax(np.abs(phase_deg)))
    return {
        "from_ns": centres[first] * 1e9,
        "amplitude_db": float(amplitude_db[worst_amplitude]),
        "amplitude_at_ns": span[worst_amplitude] * 1e9,
        "phase_deg": float(phase_deg[worst_phase]),
        "phase_at_ns": span[worst_phase] * 1e9,
        "end_amplitude_db": float(amplitude_db[-1]),
        "end_phase_deg": float(phase_deg[-1]),
    }


def within(difference):
    """Whether a comparison lies inside both limits"""
    return abs(difference["amplitude_db"]) <= AMPLITUDE_LIMIT_DB and abs(difference["phase_deg"]) <= PHASE_LIMIT_DEG


def settled_within(offset):
    """Whether a settled offset from the .ac gain lies inside both limits"""
    amplitude, phase = offset
    return abs(amplitude) <= SETTLED_AMPLITUDE_DB and abs(phase) <= SETTLED_PHASE_DEG


def largest_passing(steps, verdicts):
    """Return the step before the first that fails, or None when the smallest fails"""
    largest = None
    for step, passes in zip(steps, verdicts):
        if not passes:
            break
        largest = step
    return largest


def write_step_deck(run_folder, step_ps):
    """Copy the run's deck with every step of its .tran set to step_ps, keeping its stop time"""
    deck = (run_folder / "run.sp").read_text()
    if len(TRAN_LINE.findall(deck)) != 1:
        raise StudyError(f"{run_folder / 'run.sp'}: no single 'tran STEP STOP 0 STEP' line")
    folder = run_folder / f"step_{step_ps:g}ps"
    folder.mkdir(exist_ok=True)

    # Remove the files of an earlier run, so that a failed run is never judged on them.
    for name in RUN_FILES:
        (folder / name).unlink(missing_ok=True)

    # write the deck and its cells
    deck = TRAN_LINE.sub(lambda match: f"tran {step_ps:g}p {match.group(2)} 0 {step_ps:g}p", deck)
    (folder / "run.sp").write_text(deck)
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    return folder


def run_deck(folder, spice):
    """Run one deck in ngspice as signoff does"""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice), "OMP_NUM_THREADS": "1"}
    report(f"running {folder / 'run.sp'}")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or LOG_ERROR.search(text):
        raise StudyError(f"{folder / 'run.sp'}: ngspice failed; see {folder / 'run.log'}")
    report(f"done {folder}")


def main(argv=None):
    """Run the wake deck at several steps and find the largest that passes; return the exit status"""
    parser = argparse.ArgumentParser(description="vm wake step study")
    parser.add_argument("run_folder", help="finished signoff run folder of the wake bench")
    parser.add_argument("--steps", default="10,18,20,40", help="maximum steps in ps, smallest first")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    run_folder = Path(arguments.run_folder)

    try:
        # check the steps and the start-up file
        steps = [float(step) for step in arguments.steps.split(",")]
        if len(steps) < 2 or steps != sorted(steps):
            raise StudyError("--steps needs two or more steps, smallest first")
        parents = run_folder.resolve().parents
        if len(parents) < 3 or not (parents[2] / "spice" / ".spiceinit").is_file():
            raise StudyError(f"{run_folder}: no spice/.spiceinit three levels up")
        spice = parents[2] / "spice"

        # run every step
        folders = [write_step_deck(run_folder, step) for step in steps]
        with ThreadPoolExecutor(max_workers=max(arguments.workers, 1)) as pool:
            list(pool.map(lambda folder: run_deck(folder, spice), folders))

        # read every run and compare each with the smallest step
        reference, reference_offset = trajectory(folders[0])
        results = []
        for folder in folders[1:]:
            run, offset = trajectory(folder)
            results.append((offset, compare(reference, run)))
    except (StudyError, OSError, ValueError) as error:
        report(f"error: {error}")
        return 1

    # judge the smallest step on its settled offset alone
    verdicts = [settled_within(reference_offset)]
    print(f"step {steps[0]:g} ps settles {reference_offset[0]:+.4f} dB {reference_offset[1]:+.4f} deg "
          f"from the .ac gain, {'passes' if verdicts[0] else 'fails'}")

    # judge each larger step on its settled offset and against the smallest
    for step, (offset, difference) in zip(steps[1:], results):
        verdicts.append(settled_within(offset) and within(difference))
        print(f"step {step:g} ps settles {offset[0]:+.4f} dB {offset[1]:+.4f} deg from the .ac gain; "
              f"against {steps[0]:g} ps from {difference['from_ns']:.2f} ns: "
              f"{difference['amplitude_db']:+.4f} dB at {difference['amplitude_at_ns']:.2f} ns, "
              f"{difference['phase_deg']:+.4f} deg at {difference['phase_at_ns']:.2f} ns, "
              f"at the end {difference['end_amplitude_db']:+.4f} dB {difference['end_phase_deg']:+.4f} deg, "
              f"{'passes' if verdicts[-1] else 'fails'}")

    # stop at the first step that fails
    largest = largest_passing(steps, verdicts)
    if largest is None:
        report(f"error: the {steps[0]:g} ps run settles outside {SETTLED_AMPLITUDE_DB} dB and "
               f"{SETTLED_PHASE_DEG} deg of the .ac gain, so no step passes")
        return 1
    print(f"largest step with every step up to it settled within {SETTLED_AMPLITUDE_DB} dB and "
          f"{SETTLED_PHASE_DEG} deg of the .ac gain and within {AMPLITUDE_LIMIT_DB} dB and "
          f"{PHASE_LIMIT_DEG} deg of the {steps[0]:g} ps run: {largest:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
