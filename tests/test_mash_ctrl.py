import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sarild import mash

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests/cases/sarild_ctrl_tb.sv"
FRAC = mash.fraction_word(0.96)
CYCLES = 600
FIELDS = ["rdata", "ratio", "band", "dac", "hold", "vco_en", "cal_done", "cal_fail", "lock", "lol"]


def parse(text):
    """{label: [rows of integers]} from the binary fields; an unknown bit or a missing field raises."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != len(FIELDS) + 1:
            raise ValueError(f"garbled line {line!r}")
        rows.setdefault(words[0], []).append([int(word, 2) for word in words[1:]])
    return {label: np.array(values) for label, values in rows.items()}


def field(rows, label, name, row=0):
    return int(rows[label][row][FIELDS.index(name)])


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    path = tmp_path_factory.mktemp("ctrl") / "sarild_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, RTL), str(TESTBENCH)], check=True)
    return path


@pytest.fixture(scope="module")
def run(image):
    done = subprocess.run(["vvp", "-n", str(image), f"+frac={FRAC}", f"+cycles={CYCLES}"],
                          capture_output=True, text=True, check=True)
    return parse(done.stdout)


def test_reset_state(run):
    assert field(run, "reset", "ratio") == 16
    assert field(run, "reset", "hold") == 1 and field(run, "reset", "vco_en") == 0
    for label in ("reset", "idle"):
        assert [field(run, label, name) for name in ("cal_done", "cal_fail", "lock", "lol")] == [0, 0, 0, 0]
    # the bias wait keeps the VCO off and the loop held
    assert field(run, "idle", "vco_en") == 0 and field(run, "idle", "hold") == 1


def test_register_reset_values(run):
    values = [field(run, f"read{address}", "rdata") for address in range(8)]
    assert values == [16, 0, 84111, 53, 0, 0x88, 0x88, 0]


def test_calibration_starts_after_the_waits(run):
    assert field(run, "started", "vco_en") == 1 and field(run, "started", "hold") == 1
    assert field(run, "started", "ratio") == 16


def test_manual_codes_release_with_no_calibration(run):
    assert (field(run, "manual", "band"), field(run, "manual", "dac")) == (5, 11)
    assert field(run, "manual", "hold") == 0 and field(run, "manual", "cal_done") == 0


def test_words_follow_the_model(run):
    words = run["word"]
    assert np.all(words[:, FIELDS.index("band")] == 5)
    assert np.all(words[:, FIELDS.index("dac")] == 11)
    assert np.all(words[:, FIELDS.index("rdata")] == FRAC)
    ratio = words[:, FIELDS.index("ratio")]
    start = int(np.nonzero(ratio != 15)[0][0]) - 1
    model = 15 + mash.offsets(FRAC, ratio.size - start)
    assert np.array_equal(ratio[start:], model)
    assert abs(ratio[start:].mean() - 15.96) < 0.01


def test_reset_test_has_no_unknown_output(image):
    from benches.logic import parse_reset_test
    done = subprocess.run(["vvp", "-n", str(image), "+reset_only"], capture_output=True, text=True,
                          check=True)
    values, unknown = parse_reset_test(done.stdout)
    assert unknown == [] and {"reset", "idle", "started"} <= set(values)


def test_unknown_output_fails():
    with pytest.raises(ValueError):
        parse("word 0 01111 1000 1000 x 1 0 0 0 0")
    with pytest.raises(ValueError):
        parse("word 0 01111 1000 1000 0 1 0 0 0")
