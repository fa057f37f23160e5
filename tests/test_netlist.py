from pathlib import Path

import pytest

from eslice import library, netlist, switch
from eslice.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "datapaths" / "es_dp8_ripple" / "es_dp8_ripple.cdl"
HEAD = ROOT / "datapaths" / "es_dp8_ripple" / "es_slice_head_1.cdl"
SLICE = ROOT / "cells" / "es_slice_ripple_1" / "es_slice_ripple_1.cdl"

INVERTER = """.SUBCKT inv A Y VGND VPWR
*.PININFO A:I Y:O VGND:I VPWR:I
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def chain(*cards, ports="A[0] A[1] Y[0] Y[1] VGND VPWR"):
    return INVERTER + f".SUBCKT pair {ports}\n" + "\n".join(cards) + "\n.ENDS\n"


GOOD = ["X0 A[0] Y[0] VGND VPWR inv", "X1 A[1] Y[1] VGND VPWR inv"]


def verilog(text, top="pair"):
    return netlist.structural(netlist.read_text(text, "test.cdl"), top)


# the macro's own CDL

def test_macro_reads_as_nine_instances():
    subcircuits = netlist.read([MACRO, HEAD, SLICE])
    macro = subcircuits["es_dp8_ripple"]
    assert [instance.name for instance in macro.instances] == ["XHEAD"] + [f"XBIT{bit}" for bit in range(8)]
    assert netlist.interface(subcircuits, "es_dp8_ripple") == [
        ("A", "input", (7, 0)), ("B", "input", (7, 0)), ("CI", "input", None), ("S", "output", (7, 0)),
        ("CO", "output", None), ("VGND", "inout", None), ("VPWR", "inout", None)]


def test_macro_verilog_connects_by_name():
    text = netlist.structural(netlist.read([MACRO, HEAD, SLICE]), "es_dp8_ripple")
    assert "es_slice_head_1 XHEAD (.CI(CI), .CIN(CIN0), .VGND(VGND), .VPWR(VPWR));" in text
    assert ("es_slice_ripple_1 XBIT7 (.A(A[7]), .B(B[7]), .CI(C7), .CIN(CIN7), .VGND(VGND), .VPWR(VPWR), "
            ".CO(CO), .CON(CIN8), .S(S[7]));") in text
    assert "    output wire [7:0] S;" in text


def test_rails_stay_supplies_where_pininfo_calls_them_inputs():
    text = chain(*GOOD).replace(".SUBCKT pair A[0] A[1] Y[0] Y[1] VGND VPWR\n",
                                ".SUBCKT pair A[0] A[1] Y[0] Y[1] VGND VPWR\n*.PININFO A[0]:I A[1]:I Y[0]:O Y[1]:O VGND:I VPWR:I\n")
    assert "*.PININFO A[0]:I" in text
    ports = netlist.interface(netlist.read_text(text, "test.cdl"), "pair")
    assert ports == [("A", "input", (1, 0)), ("Y", "output", (1, 0)), ("VGND", "inout", None), ("VPWR", "inout", None)]


def test_small_chain_and_continuation():
    text = verilog(chain("X0 A[0] Y[0]\n+ VGND VPWR inv", GOOD[1]))
    assert "    input wire [1:0] A;" in text
    assert "inv X0 (.A(A[0]), .Y(Y[0]), .VGND(VGND), .VPWR(VPWR));" in text


# what the reader refuses

@pytest.mark.parametrize("card, message", [
    ("X0 A[0 Y[0] VGND VPWR inv", "cannot read the net name"),
    ("this line is no card", "cannot read the card"),
    ("XN Y[0] A[0] VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15", "has 3 terminals, not 4"),
    ("X0", "names no cell"),
    ("X0 A[0] w=1 Y[0] VGND VPWR inv", "parameter among its nets"),
    ("M0 Y[0] A[0] VGND VGND nmos w=1", "no transistor of the kit"),
])
def test_garbled_line_fails(card, message):
    with pytest.raises(NetlistError, match=message):
        verilog(chain(card, GOOD[1]))


def test_garbled_line_names_file_and_line():
    with pytest.raises(NetlistError, match=r"test\.cdl:7: cannot read the net name"):
        verilog(chain("X0 A[0 Y[0] VGND VPWR inv", GOOD[1]))


@pytest.mark.parametrize("text, message", [
    ("+ A B\n" + INVERTER, "continuation with nothing before it"),
    (INVERTER.replace(".ENDS\n", ""), "inv has no .ENDS"),
    (".ENDS\n" + INVERTER, ".ENDS outside a subcircuit"),
    ("XOUT A Y VGND VPWR inv\n" + INVERTER, "outside a subcircuit"),
    (".SUBCKT\n.ENDS\n", "needs a name"),
    (INVERTER + INVERTER, "inv is defined again"),
    (INVERTER.replace("Y:O", "Y:Q"), "cannot read the pin 'Y:Q'"),
])
def test_garbled_file_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_text(text, "test.cdl")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="X1 instantiates buf, which no file read defines"):
        verilog(chain(GOOD[0], "X1 A[1] Y[1] VGND VPWR buf"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read([tmp_path / "none.cdl"])


def test_macro_without_the_slice_cdl_fails():
    with pytest.raises(NetlistError, match="instantiates es_slice_ripple_1, which no file read defines"):
        netlist.structural(netlist.read([MACRO, HEAD]), "es_dp8_ripple")


@pytest.mark.parametrize("card, count", [
    ("X1 A[1] Y[1] VGND inv", 3),
    ("X1 A[1] Y[1] VGND VPWR VPWR inv", 5),
])
def test_port_count_mismatch_fails(card, count):
    with pytest.raises(NetlistError, match=f"X1 connects {count} nets to the 4 ports of inv"):
        verilog(chain(GOOD[0], card))


@pytest.mark.parametrize("cards, ports, message", [
    (GOOD + ["X0 A[1] Y[1] VGND VPWR inv"], None, "X0 appears twice"),
    (["X0 A[0] Y[0] VGND VPWR inv", "X2 A[2] Y[2] VGND VPWR inv"], "A[0] A[2] Y[0] Y[2] VGND VPWR",
     "bus A has no bit 1"),
    (["X0 A[0] Y VGND VPWR inv", "X1 A[1] Y[1] VGND VPWR inv"], "A[0] A[1] Y Y[1] VGND VPWR",
     "Y is both a bus and a single net"),
    (["X0 A[0] Y[0] VGND VPWR inv", "X1 Y[1] A[1] VGND VPWR inv"], None,
     "the bits of A are not all of one direction"),
    (["XP Y[0] A[0] VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15"], None, "holds transistors"),
    ([], None, "holds no instances"),
])
def test_netlist_that_cannot_be_written_fails(cards, ports, message):
    text = chain(*cards, ports=ports) if ports else chain(*cards)
    with pytest.raises(NetlistError, match=message):
        verilog(text)


def test_leaf_without_directions_fails():
    text = chain(*GOOD).replace("*.PININFO A:I Y:O VGND:I VPWR:I\n", "")
    with pytest.raises(NetlistError, match=r"inv gives no direction for A, Y \(\*\.PININFO\)"):
        verilog(text)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "macro.v"
    assert netlist.main(["es_dp8_ripple", str(out), str(MACRO), str(HEAD), str(SLICE)]) == 0
    assert out.read_text().startswith("// Generated by python3 -m eslice.netlist es_dp8_ripple")
    assert netlist.main(["es_dp8_ripple", str(tmp_path / "other.v"), str(MACRO)]) == 1
    assert "which no file read defines" in capsys.readouterr().err


# switch level

def test_head_is_an_inverter():
    head = netlist.read([HEAD])["es_slice_head_1"]
    assert switch.truth_table(head) == {"CIN": [1, 0]}


def test_slice_at_switch_level_is_a_full_adder_on_legal_inputs():
    cell = "es_slice_ripple_1"
    table = switch.truth_table(netlist.read([SLICE])[cell])
    for index in range(16):
        levels = dict(zip(("A", "B", "CI", "CIN"), ((index >> shift) & 1 for shift in (3, 2, 1, 0))))
        if levels["CI"] == levels["CIN"]:
            continue
        for output in ("CO", "CON", "S"):
            assert table[output][index] == library.output_value(cell, output, levels), (output, levels)


def test_slice_at_switch_level_reads_cin():
    # CIN = CI is no legal state: S takes its polarity from CIN while P is low
    table = switch.truth_table(netlist.read([SLICE])["es_slice_ripple_1"])
    assert table["S"][0b0000] == 1 and table["S"][0b0011] == 0


def test_switch_model_asserts_the_pair():
    text = switch.model(netlist.read([SLICE])["es_slice_ripple_1"], "slice.cdl", {"CIN": "CI"})
    assert "    always_comb assert (CIN != CI);" in text
    assert "    assign S = S_TABLE[{A, B, CI, CIN}];" in text


@pytest.mark.parametrize("devices, message", [
    (["XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"], "Y floats with A=1"),
    (["XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
      "XN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"], "VGND, VPWR, Y are driven to both levels with A=0"),
    (["XP Y G VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
      "XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"], "the gate of XP \\(G\\) is at no level"),
    ([], "holds no transistors"),
])
def test_switch_level_refuses_what_is_no_logic(devices, message):
    text = ".SUBCKT bad A Y VGND VPWR\n*.PININFO A:I Y:O VGND:I VPWR:I\n" + "\n".join(devices) + "\n.ENDS\n"
    with pytest.raises(NetlistError, match=message):
        switch.truth_table(netlist.read_text(text, "bad.cdl")["bad"])


def test_pair_of_unknown_pins_fails():
    with pytest.raises(NetlistError, match="are not both inputs"):
        switch.model(netlist.read([HEAD])["es_slice_head_1"], "head.cdl", {"CIN": "CI"})
