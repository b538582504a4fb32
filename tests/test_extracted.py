import pytest

from sarild.extracted import NetlistError, merge_fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1
+ as=0.5 ps=3 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=5 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.2 ps=1 w=5 l=0.15
X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a vss 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if "fet_" in line}


def parameters(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split()[6:])}


def test_like_fingers_are_written_once_with_m():
    merged = devices(merge_fingers(NETLIST))
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    assert merged["X0"].split()[1:5] == ["a", "g", "b", "vss"]
    # X1 runs from b to a with its junctions swapped, so it is X0's like
    assert parameters(merged["X0"]) == {"w": 5, "l": 0.15, "m": 3, "ad": 0.5, "as": 0.2, "pd": 3, "ps": 1}


def test_unlike_fingers_kinds_and_widths_stay_apart():
    text = merge_fingers(NETLIST)
    merged = devices(text)
    assert parameters(merged["X3"])["m"] == 1 and parameters(merged["X3"])["ad"] == 0.9
    assert parameters(merged["X4"])["m"] == 1
    assert parameters(merged["X5"])["w"] == 2
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt cell") and text.rstrip().endswith(".ends")


def test_total_width_is_kept():
    text = merge_fingers(NETLIST)
    width = sum(parameters(line)["w"] * parameters(line)["m"]
                for line in devices(text).values() if "nfet" in line)
    assert width == pytest.approx(4 * 5 + 2)


def test_garbled_or_missing_input_fails():
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace("ad=0.9", "ad=half"))
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace(" w=4 l=0.15", " w=4"))
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace("w=4 l=0.15", "w=4 l=0.15 nf=2"))
    with pytest.raises(NetlistError):
        merge_fingers("* empty\n.subckt cell a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(NetlistError):
        merge_fingers(NETLIST.replace(".ends", ""))
