#!/usr/bin/env python3
# Binding rows at every corner

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    """A limits file or run folder that cannot be judged"""


def report(message):
    """Print one progress or error line on stderr"""
    print(f"corner_check: {message}", file=sys.stderr, flush=True)


def read_limits(path, names):
    """Return the corners and the named rows of a limits file"""
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise CheckError(f"{path}: no [[corner]] with a name")
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    chosen = []
    for name in names:
        row = rows.get(name)
        if row is None:
            raise CheckError(f"{path}: no [[spec]] named {name}")
        if row.get("stretch", False):
            raise CheckError(f"{path}: spec.{name} is a stretch row")
        if "." not in str(row.get("figure", "")) or ("min" not in row and "max" not in row):
            raise CheckError(f"{path}: spec.{name} needs figure = \"BENCH.NAME\" and a min or a max")
        chosen.append(row)
    return corners, chosen


def read_figures(folder):
    """Return the figures printed in one run folder, from post.log and run.log"""
    figures = {}
    found = False
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CheckError(f"{path}: '{match.group(1)}' is not a number") from None
    if not found:
        raise CheckError(f"{folder}: no run.log or post.log")
    return figures


def find_run(roots, bench, corner):
    """Return the first run folder of bench at corner below any of roots"""
    for root in roots:
        folder = root / bench / corner
        if folder.is_dir():
            return folder
    raise CheckError(f"no run of bench {bench} at {corner} in {', '.join(str(root) for root in roots)}")


def judge(row, value):
    """Return the margin of value inside the row's limits; negative when missed"""
    if not math.isfinite(value):
        return -math.inf
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def check(limits_path, names, roots, only=None):
    """Judge each row at each corner, or at the corners of only; return the table rows and the worst corner of each row"""
    corners, rows = read_limits(limits_path, names)
    if only is not None:
        unknown = [corner for corner in only if corner not in corners]
        if unknown or not only:
            raise CheckError(f"{limits_path}: no corner named {', '.join(unknown) or 'in an empty list'}")
        corners = [corner for corner in corners if corner in only]
    table = []
    worst = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        for corner in corners:
            folder = find_run(roots, bench, corner)
            figures = read_figures(folder)
            if figure not in figures:
                raise CheckError(f"{folder}: no line '{figure} = number'")
            value = figures[figure]
            margin = judge(row, value)
            table.append((row["name"], corner, value, margin))
            if row["name"] not in worst or margin < worst[row["name"]][2]:
                worst[row["name"]] = (corner, value, margin)
        report(f"{row['name']}: read {len(corners)} corners")
    return table, worst


def main(argv=None):
    """Hold binding rows at every corner of the limits file; return the exit status"""
    parser = argparse.ArgumentParser(description="binding rows at every corner")
    parser.add_argument("--limits", default="signoff/vm.limits.toml", help="limits file with the corners and rows")
    parser.add_argument("--rows", required=True, help="row names, separated by commas")
    parser.add_argument("--corners", help="judge these corners of the limits file alone, separated by commas")
    parser.add_argument("runs", nargs="+", help="folders holding BENCH/CORNER run folders, searched in order")
    arguments = parser.parse_args(argv)

    try:
        names = [name for name in arguments.rows.split(",") if name]
        only = None if arguments.corners is None else [corner for corner in arguments.corners.split(",") if corner]
        table, worst = check(Path(arguments.limits), names, [Path(root) for root in arguments.runs], only)
    except CheckError as error:
        report(f"error: {error}")
        return 1

    # print every corner, then the worst of each row
    for name, corner, value, margin in table:
        print(f"{name:10} {corner:8} {value:12.5g} {'met' if margin >= 0 else 'MISSED'}")
    missed = []
    for name, (corner, value, margin) in worst.items():
        print(f"worst {name}: {value:.5g} at {corner}, margin {margin:+.4g}")
        if margin < 0:
            missed.append(name)
    if missed:
        print(f"corner check FAIL: {', '.join(missed)} missed at a corner")
        return 1
    print(f"corner check PASS: {len(worst)} rows at every corner judged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
