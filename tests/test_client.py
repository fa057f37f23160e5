"""The client design through the flow, and the checks and carry step that it relies on."""

import subprocess
from pathlib import Path

import pytest

from eslice import library
from eslice.client import (ClientError, carries_off_ci, dont_use_cells, dont_use_chosen, drc_report_violations,
                           full_adders, read_database, route_violations)

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/client"
CARRY_STEP = ROOT / "flow/carry_on_ci.tcl"

# a ripple of two of our full adders after a kit half adder, the second carry through a buffer
BIT1 = ".A(a[1]), .B(b[1]), .CI(c0), .CO(c1), .S(s[1])"
BIT2 = ".A(a[2]), .B(b[2]), .CI(c1_buffered), .CO(co), .S(s[2])"
TINY_NETLIST = """\
module tiny (input [2:0] a, input [2:0] b, input select, output [2:0] s, output co, output y);
    wire c0, c1, c1_buffered;
    sky130_fd_sc_hd__ha_1 half (.A(a[0]), .B(b[0]), .COUT(c0), .SUM(s[0]));
    es_fah10r_1 bit1 ({bit1});
    sky130_fd_sc_hd__buf_2 carry_buffer (.A(c1), .X(c1_buffered));
    es_fah10r_1 bit2 ({bit2});
    {mux} select_mux (.A0(a[0]), .A1(b[0]), .S(select), .Y(y));
endmodule
"""

# {change} is Tcl run on the linked block before it is written
TINY_BUILD = """\
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
read_lef {root}/cells/es_fah10r_1/es_fah10r_1.lef
read_lef {root}/cells/es_muxg2_1/es_muxg2_1.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty {root}/lib/eslice__tt_025C_1v80.lib
read_verilog {netlist}
link_design tiny
create_clock -name clk -period 10
set_input_delay 0 -clock clk [all_inputs]
set block [ord::get_db_block]
{change}
write_db {odb}
"""

DRC_MARKER = """\
set category [odb::dbMarkerCategory_createOrReplace $block DRC]
set marker [odb::dbMarker_create $category]
$marker setTechLayer [[ord::get_db_tech] findLayer met1]
$marker addSource [$block findNet c1]
"""


def tiny_database(tmp_path, change="", bit1=BIT1, bit2=BIT2, mux="sky130_fd_sc_hd__mux2i_1"):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(TINY_NETLIST.replace("{bit1}", bit1).replace("{bit2}", bit2).replace("{mux}", mux))
    odb = tmp_path / "tiny.odb"
    script = tmp_path / "tiny.tcl"
    script.write_text(TINY_BUILD.format(root=ROOT, netlist=netlist, odb=odb, change=change))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return odb, result.stdout


def routed(change=""):
    """A tiny database as detailed routing leaves it: a DRC category, empty when clean."""
    return "odb::dbMarkerCategory_createOrReplace $block DRC\n" + change


def adder_nets(design, name):
    return sorted(design.pins[name, pin][1] for pin in ("A", "B", "CI"))


# dont_use

def test_liberty_marks_the_cells_that_miss_a_row():
    assert dont_use_cells() == set(library.DONT_USE)


def test_kit_mux_is_no_dont_use_cell(tmp_path):
    odb, _ = tiny_database(tmp_path, routed())
    assert dont_use_chosen(read_database(odb), {"es_muxg2_1"}) == []


def test_our_liberty_finds_the_10_transistor_adders(tmp_path):
    odb, _ = tiny_database(tmp_path, routed())
    assert dont_use_chosen(read_database(odb), dont_use_cells()) == [
        "bit1 is es_fah10r_1, which our Liberty marks dont_use",
        "bit2 is es_fah10r_1, which our Liberty marks dont_use"]


def test_our_mux_is_a_dont_use_cell(tmp_path):
    odb, _ = tiny_database(tmp_path, routed(), mux="es_muxg2_1")
    assert dont_use_chosen(read_database(odb), {"es_muxg2_1"}) == [
        "select_mux is es_muxg2_1, which our Liberty marks dont_use"]


def test_absent_liberty_fails(tmp_path):
    with pytest.raises(ClientError, match="does not exist"):
        dont_use_cells([tmp_path / "absent.lib"])


def test_garbled_liberty_fails(tmp_path):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text('library (eslice) { cell ("es_muxg2_1") { dont_use : true; }\n')
    with pytest.raises(ClientError, match="not readable"):
        dont_use_cells([liberty])


def test_liberty_without_cells_fails(tmp_path):
    liberty = tmp_path / "empty.lib"
    liberty.write_text("library (eslice) { time_unit : 1ns; }\n")
    with pytest.raises(ClientError, match="defines no cell"):
        dont_use_cells([liberty])


# carry on CI

def test_carry_on_ci_through_half_adder_and_buffer(tmp_path):
    odb, _ = tiny_database(tmp_path, routed())
    design = read_database(odb)
    assert full_adders(design) == ["bit1", "bit2"]
    assert carries_off_ci(design) == []


def test_carry_on_a(tmp_path):
    odb, _ = tiny_database(tmp_path, routed(), bit1=".A(c0), .B(b[1]), .CI(a[1]), .CO(c1), .S(s[1])")
    assert carries_off_ci(read_database(odb)) == ["bit1 takes the carry from half/COUT on A, not on CI"]


def test_carry_on_b_through_a_buffer(tmp_path):
    odb, _ = tiny_database(tmp_path, routed(), bit2=".A(a[2]), .B(c1_buffered), .CI(b[2]), .CO(co), .S(s[2])")
    assert carries_off_ci(read_database(odb)) == ["bit2 takes the carry from bit1/CO on B, not on CI"]


def test_carry_step_moves_each_carry_onto_ci(tmp_path):
    bit1 = ".A(c0), .B(b[1]), .CI(a[1]), .CO(c1), .S(s[1])"
    bit2 = ".A(a[2]), .B(c1_buffered), .CI(b[2]), .CO(co), .S(s[2])"
    (tmp_path / "before").mkdir()
    before, _ = tiny_database(tmp_path / "before", routed(), bit1=bit1, bit2=bit2)
    after, log = tiny_database(tmp_path, routed(f"source {CARRY_STEP}"), bit1=bit1, bit2=bit2)
    assert "latest input moved onto CI at 2 of 2 full adders" in log
    design, original = read_database(after), read_database(before)
    assert carries_off_ci(design) == []
    assert design.pins["bit1", "CI"][1] == "c0"
    assert design.pins["bit2", "CI"][1] == "c1_buffered"
    for name in ("bit1", "bit2"):
        assert adder_nets(design, name) == adder_nets(original, name)


def test_carry_step_leaves_a_chain_on_ci_alone(tmp_path):
    odb, log = tiny_database(tmp_path, routed(f"source {CARRY_STEP}"))
    assert "latest input moved onto CI at 0 of 2 full adders" in log
    design = read_database(odb)
    assert design.pins["bit1", "CI"][1] == "c0" and design.pins["bit2", "CI"][1] == "c1_buffered"


def test_adder_without_a_net_on_an_input_fails(tmp_path):
    odb, _ = tiny_database(tmp_path, routed(), bit2=".A(a[2]), .B(b[2]), .CO(co), .S(s[2])")
    with pytest.raises(ClientError, match="bit2 .* has no net on CI"):
        carries_off_ci(read_database(odb))


# route DRC

def test_clean_route(tmp_path):
    odb, _ = tiny_database(tmp_path, routed())
    assert route_violations(read_database(odb)) == 0


def test_route_with_a_violation(tmp_path):
    odb, _ = tiny_database(tmp_path, DRC_MARKER)
    assert route_violations(read_database(odb)) == 1


def test_database_never_routed_fails(tmp_path):
    odb, _ = tiny_database(tmp_path)
    with pytest.raises(ClientError, match="no route DRC result"):
        route_violations(read_database(odb))


def test_drc_report_with_a_violation(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    odb, _ = tiny_database(tmp_path, DRC_MARKER + f"$category writeTR {report}")
    assert drc_report_violations(report) == 1


def test_empty_drc_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert drc_report_violations(report) == 0


def test_absent_drc_report_fails(tmp_path):
    with pytest.raises(ClientError, match="does not exist"):
        drc_report_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("bbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n")
    with pytest.raises(ClientError, match="names no violation type"):
        drc_report_violations(report)


# databases

def test_absent_database_fails(tmp_path):
    with pytest.raises(ClientError, match="does not exist"):
        read_database(tmp_path / "absent.odb")


def test_garbled_database_fails(tmp_path):
    odb = tmp_path / "garbled.odb"
    odb.write_bytes(b"not a database")
    with pytest.raises(ClientError):
        read_database(odb)


# the client design after the flow

@pytest.mark.client
def test_client_chose_no_dont_use_cell():
    assert dont_use_chosen(read_database(RESULTS / "6_final.odb"), dont_use_cells()) == []


@pytest.mark.client
def test_client_chain_ends_on_ci():
    design = read_database(RESULTS / "6_final.odb")
    assert full_adders(design), "the client design holds none of our full adders"
    assert carries_off_ci(design) == []


@pytest.mark.client
def test_client_route_is_clean():
    assert route_violations(read_database(RESULTS / "6_final.odb")) == 0
    assert drc_report_violations(RESULTS / "reports/5_route_drc.rpt") == 0
