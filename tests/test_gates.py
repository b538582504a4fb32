import pytest

from sarild import devices, gates
from sarild.spice import ROOT

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "power_netlist.v"
# A small wire-load file in SPEF form, written here for the reader's tests.
WIRES_SPEF = r"""*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "written by hand in tests/test_gates.py"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 counter/next\[0\]
*3 count\[1\]

*PORTS
clk I

*D_NET *1 0.0125
*CONN
*P clk I
*END

*D_NET *2 0.0031
*CONN
*I _1_:Y O
*END

*D_NET *3 0.002
*CONN
*I _2_:Q O
*END
"""


@pytest.fixture(scope="module")
def kit():
    return gates.kit_ports()


@pytest.fixture(scope="module")
def netlist():
    return gates.read_verilog(NETLIST)


# VERILOG
def test_ports_buses_and_hierarchy(netlist):
    assert netlist.module == "top"
    assert netlist.ports == ["clk", "rst_n", "word[2]", "word[1]", "word[0]", "copy", "high"]
    assert netlist.directions["word[0]"] == "output" and netlist.directions["clk"] == "input"
    paths = [instance.path for instance in netlist.instances]
    assert ("counter", "q[0]$_DFF_PN0_") in paths and ("_3_",) in paths and len(paths) == 6
    flop = next(instance for instance in netlist.instances if instance.cell.endswith("dfrtn_1"))
    assert flop.pins["D"] == ["count[0]"] and flop.pins["Q"] == ["count[1]"]
    assert ("word[0]", "'0") in netlist.aliases and ("word[1]", "count[0]") in netlist.aliases


def test_constants_most_significant_first():
    assert gates.constant_bits("3'b100") == ["'1", "'0", "'0"]
    assert gates.constant_bits("4'h3") == ["'0", "'0", "'1", "'1"]
    with pytest.raises(gates.NetlistError):
        gates.constant_bits("2'bx0")


@pytest.mark.parametrize("text", [
    "module top (a); input a; wire a; sky130_fd_sc_hd__inv_1 u (.A(b), .Y(a)); endmodule",
    "module top (a); input a; wire a; sky130_fd_sc_hd__inv_1 u (.A(a), .Y(a)); ",
    "module top (a); input a; wire a; sky130_fd_sc_hd__inv_1 u (a, a); endmodule",
    "module top (a); input a; wire a; @ endmodule",
    "module top (a, b); input a; endmodule",
])
def test_garbled_verilog_fails(tmp_path, text):
    path = tmp_path / "bad.v"
    path.write_text(text)
    with pytest.raises(gates.NetlistError):
        gates.read_verilog(path)


def test_missing_file_or_module_fails(tmp_path):
    with pytest.raises(gates.NetlistError):
        gates.read_verilog(tmp_path / "none.v")
    with pytest.raises(gates.NetlistError):
        gates.read_verilog(NETLIST, "nothere")


# SPICE
def test_subcircuit_nodes_rails_and_ties(netlist, kit):
    text, nets = gates.to_spice(netlist, kit)
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk rst_n word_2 word_1 word_0 copy high vpwr vgnd"
    assert "x_3_ count_1 vgnd vgnd vpwr vpwr word_2 sky130_fd_sc_hd__buf_2" in lines
    assert "xcounter_q_0___dff_pn0_ clk counter_next_0 rst_n vgnd vgnd vpwr vpwr word_1 " \
           "sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xtap_1 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert {"vtie0 copy word_2 0", "vtie1 word_0 vgnd 0", "vtie2 high vpwr 0"} <= set(lines)
    assert nets.node("counter/q[0]") == "word_1"


def test_unknown_cell_or_pin_fails(tmp_path, kit):
    path = tmp_path / "cell.v"
    path.write_text("module top (a, y); input a; wire a; output y; wire y; nocell u (.A(a), .Y(y)); endmodule")
    with pytest.raises(gates.NetlistError):
        gates.to_spice(gates.read_verilog(path), kit)
    path.write_text("module top (a, y); input a; wire a; output y; wire y; "
                    "sky130_fd_sc_hd__inv_1 u (.A(a), .Z(y)); endmodule")
    with pytest.raises(gates.NetlistError):
        gates.to_spice(gates.read_verilog(path), kit)


# WIRE LOAD
@pytest.fixture
def wires(tmp_path):
    path = tmp_path / "power_wires.spef"
    path.write_text(WIRES_SPEF)
    return path


def test_spef_totals_in_farads_on_their_nets(wires, netlist, kit):
    loads = gates.read_spef(wires)
    assert loads == pytest.approx({"clk": 12.5e-15, "counter/next[0]": 3.1e-15, "count[1]": 2e-15})
    text, _ = gates.to_spice(netlist, kit, capacitance=loads)
    assert "cwire0 clk vgnd 1.250000e-14" in text
    assert "cwire2 counter_next_0 vgnd 3.100000e-15" in text


def test_garbled_spef_fails(tmp_path, netlist, kit):
    good = WIRES_SPEF
    for bad in (good.replace("*C_UNIT 1 PF", ""), good.replace("*1 clk", ""),
                good.replace("0.0125", "lots"), good.replace("*D_NET", "*D_NOT")):
        path = tmp_path / "bad.spef"
        path.write_text(bad)
        with pytest.raises(gates.NetlistError):
            gates.read_spef(path)
    with pytest.raises(gates.NetlistError):
        gates.to_spice(netlist, kit, capacitance={"nonet": 1e-15})


# FLOP STATE
def test_storage_nodes_exist_in_the_kit():
    gates.check_flop_nodes()


def inverts(devices_of, source, target):
    """True when a transistor gated by SOURCE drives TARGET."""
    return any(gate == source and target in (drain, other) for drain, gate, other, _ in devices_of)


def test_latch_nodes_are_the_ones_that_drive_q():
    """Q is driven from the slave's not-Q node or one that the slave's Q node drives, and each
    latch's not-Q node is driven from its Q node or the other way round."""
    cells = gates.kit_subcircuits(gates.kit_netlists())
    for cell, (_, master, slave) in gates.FLOPS.items():
        devices_of = [line.split()[1:5] for line in cells[cell][1] if line[:1] == "X"]
        output_gates = {gate for drain, gate, source, _ in devices_of if "Q" in (drain, source)}
        assert len(output_gates) == 1, cell
        gate = output_gates.pop()
        assert gate in slave[1] or inverts(devices_of, slave[0][0], gate), cell
        for same, opposite in (master, slave):
            assert inverts(devices_of, same[0], opposite[0]) or inverts(devices_of, opposite[0], same[0]), cell


def test_the_holding_latch_is_tied_to_the_state(netlist):
    flops = gates.flops(netlist, gates.sequential_cells())
    states = {"counter/q[0]$_DFF_PN0_": 1, "counter/_2_": 0}
    low = {name: 0 for name in states}

    def held(clocks):
        lines = gates.state_holds(flops, states, clocks, 1.8, "xlogic")
        assert "vstate_high state_high 0 1.8" in lines
        return {line.split()[1]: line.split()[2] for line in lines if line.startswith("sstate")}

    # Clock low: the rising-edge flop holds in its slave, the falling-edge one in its master.
    ties = held(low)
    assert ties["xlogic.xcounter_q_0___dff_pn0_.a_1108_47#"] == "state_high"
    assert ties["xlogic.xcounter_q_0___dff_pn0_.a_1283_21#"] == "0"
    assert "xlogic.xcounter_q_0___dff_pn0_.a_761_289#" not in ties
    assert ties["xlogic.xcounter__2_.a_761_289#"] == "0" and ties["xlogic.xcounter__2_.a_543_47#"] == "state_high"
    assert ties["xlogic.xcounter__2_.a_1108_47#"] == "0"
    assert len(ties) == 6
    # Clock high: the other way round.
    ties = held({name: 1 for name in states})
    assert ties["xlogic.xcounter_q_0___dff_pn0_.a_761_289#"] == "state_high"
    assert ties["xlogic.xcounter_q_0___dff_pn0_.a_543_47#"] == "0"
    assert "xlogic.xcounter__2_.a_543_47#" not in ties and ties["xlogic.xcounter__2_.a_1283_21#"] == "state_high"
    assert len(ties) == 6
    with pytest.raises(gates.NetlistError):
        gates.state_holds(flops, {"counter/_2_": 0}, low, 1.8, "xlogic")
    with pytest.raises(gates.NetlistError):
        gates.state_holds(flops, {**states, "counter/_2_": "x"}, low, 1.8, "xlogic")
    with pytest.raises(gates.NetlistError):
        gates.state_holds(flops, states, {"counter/_2_": 0}, 1.8, "xlogic")


def test_unknown_sequential_cell_fails(tmp_path):
    path = tmp_path / "latch.v"
    path.write_text("module top (d, g, q); input d; wire d; input g; wire g; output q; wire q; "
                    "sky130_fd_sc_hd__dlxtp_1 u (.D(d), .GATE(g), .Q(q)); endmodule")
    with pytest.raises(gates.NetlistError):
        gates.flops(gates.read_verilog(path), gates.sequential_cells())


# COMPARISON
def test_words_from_levels():
    assert gates.words([[1.8, 0.0, 1.7, 0.1, 0.0], [0.0, 1.8, 1.8, 1.8, 1.8]], 1.8) == [20, 15]
    with pytest.raises(gates.NetlistError):
        gates.words([[1.8, 0.9, 0.0, 0.0, 0.0]], 1.8)


def test_a_state_that_did_not_load_fails():
    gates.compare_words([16, 15, 17, 16], [16, 15, 17, 16], "words")
    # A wrong MASH state shifts the sequence or freezes it.
    with pytest.raises(gates.NetlistError):
        gates.compare_words([16, 15, 17, 16], [15, 17, 16, 16], "words")
    with pytest.raises(gates.NetlistError):
        gates.compare_words([16, 16, 16, 16], [16, 16, 16, 16], "words")
    with pytest.raises(gates.NetlistError):
        gates.compare_words([16, 15, 17], [16, 15, 17, 16], "words")


def test_flop_mismatches_both_ways():
    expected = {"a": 1, "b": 0, "c": 1}
    assert gates.state_mismatches(expected, {"a": 1, "b": 0, "c": 1}) == []
    assert gates.state_mismatches(expected, {"a": 0, "b": 0, "c": 1}) == ["a"]
    assert gates.state_mismatches(expected, {"a": 1, "b": 1, "c": 1}) == ["b"]
    with pytest.raises(gates.NetlistError):
        gates.state_mismatches(expected, {"a": 1, "b": 0})


# GATE-LEVEL PRINTOUT
def test_gate_run_read_and_words_after_the_dump():
    run = gates.read_gate_run((CASES / "power_gate_run.txt").read_text(), ["top/a", "top/b"])
    assert run["lock"] == pytest.approx(15.901e-6) and run["dump"] == pytest.approx(23.9087e-6)
    assert run["dump_states"] == {"top/a": 1, "top/b": 0} and run["final_states"] == {"top/a": 0, "top/b": 0}
    assert run["clocks"] == {"top/a": 0, "top/b": 1}
    assert gates.words_at(run, [0.0, 8.3e-9, 18.3e-9, 28.3e-9]) == [16, 15, 17, 16]


def test_truncated_or_unknown_gate_run_fails():
    text = (CASES / "power_gate_run.txt").read_text()
    for bad in (text.split("final")[0], text.replace("state top/b 0", "state top/b x"),
                text.replace("clock top/a 0\n", ""),
                text.replace("word 23917.000 15", "word 23917.000 x")):
        with pytest.raises(gates.NetlistError):
            gates.read_gate_run(bad, ["top/a", "top/b"])
    run = gates.read_gate_run(text, ["top/a", "top/b"])
    with pytest.raises(gates.NetlistError):
        gates.words_at(run, [9.3e-9])


# SHARED MODELS
SUBCIRCUIT = """.subckt  demo_fet d g s b mult=1
.param l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx = {global_shift/sqrt(l*w*mult)}
Mdemo d g s b demo_model l = {l} w = {w} nf = {nf} nrd = {nrd}
+ delvto = {swx*(8/l)}
.model demo_model.0 nmos lmin = 1.5e-07 lmax = 1.0e-06 wmin = 3.6e-07 wmax = 7e-07 level = 54 rsh = {nrd*2}
.model demo_model.1 nmos lmin = 1.0e-06 lmax = 2.0e-05 wmin = 3.6e-07 wmax = 7e-07 level = 54 rsh = {w}
.ends demo_fet"""


def test_one_size_as_global_parameters_and_its_bin():
    body = devices.logical_lines(SUBCIRCUIT)
    lines, device = devices.size_lines(body, {"w": 0.42, "l": 0.15}, "kit0_")
    assert ".param kit0_w=0.42" in lines and ".param kit0_l=0.15" in lines
    assert ".param kit0_nrd={0.14/kit0_w}" in lines
    assert ".param kit0_swx={global_shift/sqrt(kit0_l*kit0_w*kit0_mult)}" in lines
    models = [line for line in lines if line.startswith(".model")]
    assert len(models) == 1 and models[0].startswith(".model kit0_model.0 nmos") and "{kit0_nrd*2}" in models[0]
    assert device.startswith("kit0_model l={kit0_m_l}") and "delvto={kit0_m_delvto}" in device
    assert ".param kit0_m_delvto={kit0_swx*(8/kit0_l)}" in lines
    _, device = devices.size_lines(body, {"w": 0.42, "l": 4.0}, "kit1_")
    assert any(line.startswith(".model kit1_model.1 ") for line in _)


def test_sizes_outside_every_bin_or_unknown_fail():
    body = devices.logical_lines(SUBCIRCUIT)
    with pytest.raises(gates.NetlistError):
        devices.size_lines(body, {"w": 5.0, "l": 0.15}, "kit0_")
    with pytest.raises(gates.NetlistError):
        devices.size_lines(body, {"w": 0.42, "l": 0.15, "sx": 1}, "kit0_")


def test_cells_get_plain_transistors_of_shared_sizes():
    cells = """.subckt cell a y vgnd vpwr
X0 y a vgnd vgnd demo_fet w=420000u l=150000u
X1 y a vgnd vgnd demo_fet w=420000u l=150000u
XR0 y vpwr res_generic w=1 l=1
.ends"""
    text, count = devices.flatten_cells(cells, {"demo_fet": devices.logical_lines(SUBCIRCUIT)})
    assert count == 1
    assert "mX0 y a vgnd vgnd kit0_model" in text and "mX1 y a vgnd vgnd kit0_model" in text
    assert "XR0 y vpwr res_generic w=1 l=1" in text


def test_mismatch_must_be_off():
    devices.mismatch_off({".param": [".param MC_MM_SWITCH=0"]})
    with pytest.raises(gates.NetlistError):
        devices.mismatch_off({".param": [".param MC_MM_SWITCH=1"]})
    with pytest.raises(gates.NetlistError):
        devices.mismatch_off({".param": []})
