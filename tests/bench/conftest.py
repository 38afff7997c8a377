# Bench post-processing test setup

import re
import sys
from pathlib import Path

import pytest

# reach the post scripts by module name
BENCH_FOLDER = Path(__file__).resolve().parents[2] / "benches" / "vm"
sys.path.insert(0, str(BENCH_FOLDER))

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Return the name = number lines of a post's output as a dictionary"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def figures_of():
    """Give tests the figure parser"""
    return parse_figures


@pytest.fixture
def bench_folder():
    """Give tests the folder of the vm post scripts"""
    return BENCH_FOLDER
