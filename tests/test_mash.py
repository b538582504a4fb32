import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sarild import mash

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 4000
LATENCY = 2  # pipelined chain in rtl/mash3.sv
FRACTIONS = [0, mash.fraction_word(0.96), 349_525, 1]


def read_offsets(text, cycles):
    """Offsets printed by the testbench, one a line; anything else raises."""
    lines = text.split()
    if len(lines) != cycles:
        raise ValueError(f"expected {cycles} offsets, got {len(lines)}")
    values = np.array([int(line) for line in lines])
    if values.min() < -3 or values.max() > 4:
        raise ValueError("offset outside -3..+4")
    return values


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path_factory.mktemp("mash3") / "mash3_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/mash3.sv"),
                    str(ROOT / "tests/cases/mash3_tb.sv")], check=True)
    return image


def simulate(image, frac, cycles=CYCLES):
    done = subprocess.run(["vvp", "-n", str(image), f"+frac={frac}", f"+cycles={cycles}"],
                          capture_output=True, text=True, check=True)
    return done.stdout


@pytest.mark.parametrize("frac", FRACTIONS)
def test_rtl_matches_model(testbench, frac):
    rtl = read_offsets(simulate(testbench, frac), CYCLES)
    assert not rtl[:LATENCY].any()
    assert np.array_equal(rtl[LATENCY:], mash.offsets(frac, CYCLES - LATENCY))


@pytest.mark.parametrize("frac", FRACTIONS)
def test_mean_is_the_fraction(frac):
    sequence = mash.offsets(frac, CYCLES)
    assert abs(sequence.mean() - frac / mash.MODULUS) < 4 / CYCLES


def test_zero_fraction_is_silent():
    assert not mash.offsets(0, 100).any()


def test_range_and_third_order_shaping():
    sequence = mash.offsets(mash.fraction_word(0.96), CYCLES)
    assert sequence.min() >= -3 and sequence.max() <= 4
    # the accumulated phase of a third-order MASH stays within a few quanta
    phase = np.cumsum(sequence - mash.fraction_word(0.96) / mash.MODULUS)
    assert np.abs(phase).max() < 2.0


def test_known_first_offsets():
    # worked by hand for a half: c1 = 0101, c2 = 0010, c3 = 0100, repeating
    assert list(mash.offsets(1 << 19, 8)) == [0, 2, -1, 1, 0, 2, -1, 1]


def test_garbled_output_fails(testbench):
    text = simulate(testbench, 349_525, 200)
    with pytest.raises(ValueError):
        read_offsets(text.replace("\n", "\nx", 1), 200)
    with pytest.raises(ValueError):
        read_offsets("\n".join(text.split()[:-1]), 200)
    with pytest.raises(ValueError):
        read_offsets("", 200)
    with pytest.raises(ValueError):
        read_offsets(text.replace("1", "9"), 200)


def test_wrong_sequence_fails_comparison(testbench):
    rtl = read_offsets(simulate(testbench, 349_525), CYCLES)
    assert not np.array_equal(rtl, mash.offsets(349_526, CYCLES))
    assert not np.array_equal(np.roll(rtl, 1), mash.offsets(349_525, CYCLES))


def test_fraction_out_of_range_fails():
    with pytest.raises(ValueError):
        mash.offsets(mash.MODULUS, 10)
    with pytest.raises(ValueError):
        mash.fraction_word(1.0)

