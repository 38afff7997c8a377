# vm noise figure hand check

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

NOISE_DECK = Path(__file__).resolve().parents[2] / "benches" / "vm" / "noise.sp"
BLOCK_LINE = re.compile(r"^xvm .* vm$", re.M)
NF_LINE = re.compile(r"^nf_db = (\S+)$", re.M)
TOLERANCE_DB = 1e-3

# Swap the block for VCVSs with no input current and no noise of their own.
IDEAL_AMPLIFIER = """e_p outp 0 inp inn 2
e_n outn 0 inn inp 2"""

# Add 50 ohm in series with each input: 100 ohm of noise at the circuit
# temperature against the 100 ohm source.
RESISTOR_AMPLIFIER = """rx_p inp sense_p 50
rx_n inn sense_n 50
e_p outp 0 sense_p sense_n 2
e_n outn 0 sense_n sense_p 2"""


def noise_figure(folder, amplifier, temperature_c):
    """Run the bench deck with the block swapped; return nf_db"""

    # build the deck
    text = NOISE_DECK.read_text()
    assert len(BLOCK_LINE.findall(text)) == 1, "noise.sp has no single xvm line"
    text = BLOCK_LINE.sub(lambda match: amplifier, text)
    title, body = text.split("\n", 1)
    deck = folder / "noise.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n.temp {temperature_c}\n{body}")

    # run it
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = NF_LINE.findall(done.stdout)
    assert len(figures) == 1, done.stdout
    return float(figures[0])


@pytest.mark.parametrize("temperature_c", [27.0, 85.0])
def test_noiseless_amplifier_is_0_db(tmp_path, temperature_c):
    print(f"ideal amplifier at {temperature_c} C", file=sys.stderr)
    nf_db = noise_figure(tmp_path, IDEAL_AMPLIFIER, temperature_c)
    assert abs(nf_db) < TOLERANCE_DB


@pytest.mark.parametrize("temperature_c", [16.85, 27.0, 85.0])
def test_input_resistor_noise(tmp_path, temperature_c):
    print(f"100 ohm of input resistors at {temperature_c} C", file=sys.stderr)

    # F = 1 + (T / 290 K) (100 ohm / 100 ohm)
    expected_db = 10 * math.log10(1 + (temperature_c + 273.15) / 290.0)
    nf_db = noise_figure(tmp_path, RESISTOR_AMPLIFIER, temperature_c)
    assert abs(nf_db - expected_db) < TOLERANCE_DB
