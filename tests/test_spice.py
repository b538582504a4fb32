import numpy as np
import pytest

from sarild.spice import SimulationError, read_raw


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def test_known_vectors(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0], [2e-9, 5.0, 6.0]])
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], table)
    scale, vectors = read_raw(path, ["v(b)", "V(A)"])
    assert scale == pytest.approx([0.0, 1e-9, 2e-9])
    assert vectors["v(b)"] == pytest.approx([2.0, 4.0, 6.0])
    assert vectors["V(A)"] == pytest.approx([1.0, 3.0, 5.0])


def test_missing_truncated_or_garbled_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 3.0], [2e-9, 5.0]])
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw", ["v(a)"])
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "short.raw", ["time", "v(a)"], table, points=5), ["v(a)"])
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "ok.raw", ["time", "v(a)"], table), ["v(c)"])
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(SimulationError):
        read_raw(text, ["v(a)"])


# SCHEMATICS AROUND A DRAWN BLOCK
def test_schematic_lines_leave_out_the_netlist_cells(tmp_path, monkeypatch):
    from sarild.spice import ROOT, schematic_lines
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* drawn\n.subckt ilfd a b\n.ends\n.SUBCKT ilfd_dac c\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert schematic_lines(["ilfd", "bias", "ilfd_dac", "vco_buf"]) == [
        f".include {ROOT / 'spice' / 'bias.spice'}", f".include {ROOT / 'spice' / 'vco_buf.spice'}"]


def test_schematic_lines_by_hand_and_failures(tmp_path, monkeypatch):
    from sarild.spice import SimulationError, schematic_lines
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert schematic_lines(["bias"]) == []
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError):
        schematic_lines(["bias"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ilfd a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError):
        schematic_lines(["nocell"])
