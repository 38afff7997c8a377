# vm states cold check tests

import cmath
import math
import os

import pytest

import states_cold_check
from states_cold_check import CheckError, compare

HEADER = "k si sq i q re im"
ROWS = 66
DECK = "* run at ss_hot\n.include cells.spice\n.control\noptran 0 0 32 0 0 0\nac lin 1 2.4e9 2.4e9\n.endc\n.end\n"


def code_of(k):
    """Return a valid si sq i q code for row k"""
    if k == 64:
        return (0, 0, 15, 0)
    if k == 65:
        return (0, 0, 1, 0)
    return (k // 32, (k // 16) % 2, k % 16, 15 - k % 16)


def fast_gains():
    """Return 66 gains of 0.7 at 5.625 deg steps from 3 deg"""
    return [0.7 * cmath.exp(1j * math.radians(3.0 + 5.625 * k)) for k in range(ROWS)]


def write_table(path, gains):
    """Write a states.dat of 66 rows and return its path"""
    lines = [HEADER]
    for k, gain in enumerate(gains):
        fields = [str(k), *map(str, code_of(k)), f"{gain.real:.17g}", f"{gain.imag:.17g}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def pair(folder, differences):
    """Write fast and cold tables whose row k has fast / cold = (dB, deg) from differences"""
    fast = fast_gains()
    cold = list(fast)
    for k, (gain_db, phase_deg) in differences.items():
        cold[k] = fast[k] / (10.0 ** (gain_db / 20.0) * cmath.exp(1j * math.radians(phase_deg)))
    return write_table(folder / "fast.dat", fast), write_table(folder / "cold.dat", cold)


def test_equal_within_limits_pass(tmp_path):
    # spread small differences over several rows
    differences = {2: (0.003, 0.01), 30: (-0.006, -0.02), 64: (0.001, 0.04), 65: (-0.002, -0.03)}
    result = compare(*pair(tmp_path, differences))
    print(f"worst {result['gain_db'][result['worst_gain']]:+.5f} dB, {result['phase_deg'][result['worst_phase']]:+.4f} deg")
    assert result["failed"] == []
    assert (result["worst_gain"], result["worst_phase"]) == (30, 64)
    assert result["gain_db"][30] == pytest.approx(-0.006, abs=1e-9)
    assert result["phase_deg"][64] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("gain_db, phase_deg, passes", [
    (0.0101, 0.0, False), (-0.0101, 0.0, False), (0.0, 0.0501, False), (0.0, -0.0501, False),
    (0.0099, 0.0, True), (-0.0099, 0.0, True), (0.0, 0.0499, True), (0.0, -0.0499, True),
])
def test_limits(tmp_path, gain_db, phase_deg, passes):
    # put one difference on row 17
    result = compare(*pair(tmp_path, {17: (gain_db, phase_deg)}))
    print(f"{gain_db:+.4f} dB, {phase_deg:+.4f} deg: failed rows {result['failed']}")
    assert result["failed"] == ([] if passes else [17])


@pytest.mark.parametrize("first, second", [(0.004, -0.007), (-0.007, 0.004)])
def test_worst_picked_in_both_orders(tmp_path, first, second):
    # give rows 5 and 50 unequal differences
    differences = {5: (first, 5 * first), 50: (second, 5 * second)}
    result = compare(*pair(tmp_path, differences))
    worst = 5 if abs(first) > abs(second) else 50
    print(f"worst gain row {result['worst_gain']}, worst phase row {result['worst_phase']}, expected {worst}")
    assert (result["worst_gain"], result["worst_phase"]) == (worst, worst)
    assert result["gain_db"][worst] == pytest.approx(-0.007, abs=1e-9)
    assert result["phase_deg"][worst] == pytest.approx(-0.035, abs=1e-9)


@pytest.mark.parametrize("fast_deg, cold_deg, difference", [(179.98, -179.99, -0.03), (-179.96, 179.98, 0.06)])
def test_phase_wrap(tmp_path, fast_deg, cold_deg, difference):
    # put row 40 on either side of 180 deg
    fast, cold = fast_gains(), fast_gains()
    fast[40] = 0.7 * cmath.exp(1j * math.radians(fast_deg))
    cold[40] = 0.7 * cmath.exp(1j * math.radians(cold_deg))
    result = compare(write_table(tmp_path / "fast.dat", fast), write_table(tmp_path / "cold.dat", cold))
    print(f"{fast_deg} against {cold_deg} deg: {result['phase_deg'][40]:+.4f} deg")
    assert result["phase_deg"][40] == pytest.approx(difference, abs=1e-9)
    assert result["failed"] == ([] if abs(difference) <= 0.05 else [40])


# pair each damaged cold table with a piece of its error
DAMAGE = {
    "missing": (lambda lines: None, "cannot read"),
    "garbled": (lambda lines: lines[:10] + ["9 0 0 9 6 0.5e- 0.1"] + lines[11:], "line 11"),
    "truncated": (lambda lines: lines[:-1], "65 rows"),
    "other code": (lambda lines: lines[:10] + ["9 0 0 9 7 0.5 0.1"] + lines[11:], "row 9"),
}


@pytest.mark.parametrize("case", list(DAMAGE))
def test_bad_cold_table_fails(tmp_path, case):
    # damage the cold table
    fast_path, cold_path = pair(tmp_path, {})
    damage, expected = DAMAGE[case]
    lines = damage(cold_path.read_text().splitlines())
    if lines is None:
        cold_path.unlink()
    else:
        cold_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError) as error:
        compare(fast_path, cold_path)
    print(f"{case}: {error.value}")
    assert expected in str(error.value)


@pytest.mark.parametrize("deck", [DECK.replace("optran 0 0 32 0 0 0\n", ""),
                                  DECK.replace("ac lin", "optran 0 0 32 0 0 0\nac lin")])
def test_option_line_not_once_refused(tmp_path, capsys, deck):
    # offer a deck without the line or with it twice
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text("* cells\n")
    write_table(tmp_path / "states.dat", fast_gains())
    status = states_cold_check.main([str(tmp_path)])
    err = capsys.readouterr().err
    print(err.strip())
    assert status != 0
    assert f"{tmp_path / 'run.sp'}: 'optran 0 0 32 0 0 0' found" in err
    assert not (tmp_path / "cold").exists()


def test_cold_deck_drops_only_option_line(tmp_path):
    # copy a deck with the line once
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text("* cells\n")
    cold = states_cold_check.write_cold_deck(tmp_path)
    print((cold / "run.sp").read_text())
    assert (cold / "run.sp").read_text() == DECK.replace("optran 0 0 32 0 0 0\n", "")
    assert (cold / "cells.spice").read_text() == "* cells\n"


@pytest.mark.parametrize("gain_db, status", [(0.0099, 0), (-0.0101, 1)])
def test_main_exit_status(tmp_path, capsys, monkeypatch, gain_db, status):
    # stand in for ngspice with a synthetic cold table
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text("* cells\n")
    fast_path, cold_path = pair(tmp_path, {12: (gain_db, 0.0)})
    fast_path.rename(tmp_path / "states.dat")

    def run_cold(run_folder, cold):
        cold_path.rename(cold / "states.dat")
        return 1.0

    monkeypatch.setattr(states_cold_check, "run_cold", run_cold)
    result = states_cold_check.main([str(tmp_path)])
    out = capsys.readouterr().out
    print(out.splitlines()[-3:])
    assert result == status
    assert len([line for line in out.splitlines() if line.startswith("code ")]) == ROWS
    assert f"worst gain difference: code 12 at {gain_db:+.5f} dB" in out


# Pair a fake ngspice's last line with the exit status the check must give and a piece of its output.
COLD_RUNS = {
    "clean run": ("exit 0", 0, "pass: all 66 codes"),
    "exit status 1": ("exit 1", 1, "ngspice exited with status 1"),
    "error in the log": ("echo 'Error: unknown subckt: xvm'", 1, "'Error: unknown subckt: xvm' in"),
}


@pytest.mark.parametrize("case", list(COLD_RUNS))
def test_failed_cold_run_fails(tmp_path, capsys, monkeypatch, case):
    # make a run folder with spice/.spiceinit three levels up
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("* start-up\n")
    run_folder = tmp_path / "runs" / "ss_hot" / "states"
    run_folder.mkdir(parents=True)
    (run_folder / "run.sp").write_text(DECK)
    (run_folder / "cells.spice").write_text("* cells\n")
    write_table(run_folder / "states.dat", fast_gains())

    # put a fake ngspice that copies the fast table first on PATH
    last_line, status, expected = COLD_RUNS[case]
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp {run_folder / 'states.dat'} states.dat\n{last_line}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")

    # run the check
    result = states_cold_check.main([str(run_folder)])
    captured = capsys.readouterr()
    lines = (captured.err + captured.out).strip().splitlines()
    print(f"{case}: status {result}, {lines[-1]}")
    assert result == status
    assert expected in captured.err + captured.out
