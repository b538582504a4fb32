import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sarild import mash

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mash3.sv", "rtl/regs.sv", "rtl/sarild_ctrl.sv", "tests/cases/sarild_ctrl_tb.sv"]
FRAC = mash.fraction_word(0.96)
CYCLES = 600
FIELDS = ["ratio", "band", "dac", "hold", "vco_en", "cal_done", "cal_fail", "lock", "lol",
          "rdata"]


def parse(text):
    """{label: [rows of integers]}; an unknown or missing value raises."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != len(FIELDS) + 1:
            raise ValueError(f"garbled line {line!r}")
        rows.setdefault(words[0], []).append([int(word) for word in words[1:]])
    return {label: np.array(values) for label, values in rows.items()}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path_factory.mktemp("ctrl") / "sarild_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / name) for name in RTL]],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+frac={FRAC}", f"+cycles={CYCLES}"],
                          capture_output=True, text=True, check=True)
    return parse(done.stdout)


def test_outputs_defined_in_and_after_reset(run):
    reset = dict(zip(FIELDS, run["reset"][0]))
    assert reset["ratio"] == 16 and reset["hold"] == 1 and reset["vco_en"] == 0
    idle = dict(zip(FIELDS, run["idle"][0]))
    assert (idle["band"], idle["dac"], idle["hold"], idle["vco_en"]) == (8, 8, 0, 1)
    assert idle["cal_done"] == idle["cal_fail"] == idle["lock"] == idle["lol"] == 0


def test_register_reset_values(run):
    values = [run[f"read{address}"][0][FIELDS.index("rdata")] for address in range(8)]
    assert values == [16, 0, 84111, 53, 0, 0x88, 0x88, 0]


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


def test_unknown_output_fails():
    with pytest.raises(ValueError):
        parse("word 15 8 8 x 1 0 0 0 0 0")
    with pytest.raises(ValueError):
        parse("word 15 8 8 0 1 0 0 0 0")
