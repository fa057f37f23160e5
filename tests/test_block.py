"""es_block keeps every instance of its netlist through the flow, and dont_touch on ours (design review R8)."""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from eslice.block import (KIT, NETLIST, BlockError, database_instances, lost, missing, netlist_instances, parse_listing,
                          read_database, untouched)

ROOT = Path(__file__).resolve().parents[1]
SYNTH_ODB = ROOT / "build/block/1_synth.odb"
UNTOUCHED = ROOT / "tests/faults/block_supplies_untouched.patch"
FINAL_ODB = ROOT / "build/block/6_final.odb"

TINY_NETLIST = """\
module tiny (input a, input b, output x, output y);
    wire p;
    es_and2m_1 keep_and (.A(a), .B(b), .X(p));
    es_xor2m_1 keep_xor (.A(p), .B(b), .X(x));
    sky130_fd_sc_hd__inv_1 kit_inv (.A(p), .Y(y));
endmodule
"""

# {change} is Tcl run on the linked block before it is written
TINY_BUILD = """\
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
read_lef {root}/cells/es_and2m_1/es_and2m_1.lef
read_lef {root}/cells/es_xor2m_1/es_xor2m_1.lef
read_verilog {netlist}
link_design tiny
set block [ord::get_db_block]
{change}
write_db {odb}
"""


def tiny_database(tmp_path, change=""):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(TINY_NETLIST)
    odb = tmp_path / "tiny.odb"
    script = tmp_path / "tiny.tcl"
    script.write_text(TINY_BUILD.format(root=ROOT, netlist=netlist, odb=odb, change=change))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist, odb


@pytest.mark.xfail(strict=True, reason="es_slice_ripple_1 is in the library but es_block has no double-height "
                                      "rows to place it in yet")
def test_netlist_holds_every_library_cell():
    cells = tomllib.loads((ROOT / "signoff/eslice.toml").read_text())["library"]["cells"]
    assert set(netlist_instances().values()) == set(cells)


def test_tiny_database_keeps_its_instances(tmp_path):
    netlist, odb = tiny_database(tmp_path)
    assert netlist_instances(netlist) == {"keep_and": "es_and2m_1", "keep_xor": "es_xor2m_1"}
    assert missing(netlist_instances(netlist), database_instances(odb)) == []


def test_tiny_database_missing_an_instance(tmp_path):
    netlist, odb = tiny_database(tmp_path, "odb::dbInst_destroy [$block findInst keep_xor]")
    assert missing(netlist_instances(netlist), database_instances(odb)) == [
        "keep_xor (es_xor2m_1) is not in the database"]


def test_tiny_database_with_a_kit_cell_swapped_in(tmp_path):
    # what repair_design did to es_and2m_1 without dont_touch
    swap = ("[$block findInst keep_and] swapMaster "
            "[[ord::get_db] findMaster sky130_fd_sc_hd__and2_4]")
    netlist, odb = tiny_database(tmp_path, swap)
    assert missing(netlist_instances(netlist), database_instances(odb)) == [
        "keep_and is sky130_fd_sc_hd__and2_4 in the database, es_and2m_1 in the netlist"]


def test_unreadable_database_fails(tmp_path):
    odb = tmp_path / "garbled.odb"
    odb.write_bytes(b"not a database")
    with pytest.raises(BlockError):
        database_instances(odb)


def test_absent_database_fails(tmp_path):
    with pytest.raises(BlockError, match="does not exist"):
        database_instances(tmp_path / "absent.odb")


def test_netlist_without_our_cells_fails(tmp_path):
    netlist = tmp_path / "kit_only.v"
    netlist.write_text("module kit_only (input a, output y);\n"
                       "    // es_and2m_1 commented (.A(a), .B(a), .X(y));\n"
                       "    sky130_fd_sc_hd__inv_1 inv (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(BlockError, match="no es_ instance"):
        netlist_instances(netlist)


@pytest.mark.block
def test_final_database_keeps_every_es_instance():
    assert missing(netlist_instances(NETLIST), database_instances(FINAL_ODB)) == []


@pytest.mark.block
def test_netlist_reading_finds_what_the_flow_read():
    """The flow's own reading of the netlist holds the same es_ instances as ours, so none hides from the check above."""
    read_by_flow = {name: master for name, master in database_instances(SYNTH_ODB).items() if master.startswith("es_")}
    assert read_by_flow == netlist_instances(NETLIST)


def test_two_instances_in_one_statement_are_both_read(tmp_path):
    netlist = tmp_path / "two.v"
    netlist.write_text("module two (input a, output y, output z);\n"
                       "    es_and2m_1 first_and (.A(a), .B(a), .X(y)), second_and (.A(a), .B(a), .X(z));\n"
                       "endmodule\n")
    assert netlist_instances(netlist) == {"first_and": "es_and2m_1", "second_and": "es_and2m_1"}


def test_tiny_database_keeps_dont_touch_where_it_was_set(tmp_path):
    netlist, odb = tiny_database(tmp_path, "[$block findInst keep_and] setDoNotTouch 1\n"
                                           "[$block findInst keep_xor] setDoNotTouch 1")
    assert untouched(netlist_instances(netlist), read_database(odb)) == []


def test_tiny_database_without_dont_touch_on_one_instance(tmp_path):
    netlist, odb = tiny_database(tmp_path, "[$block findInst keep_and] setDoNotTouch 1")
    assert untouched(netlist_instances(netlist), read_database(odb)) == ["keep_xor (es_xor2m_1) has lost dont_touch"]


def test_tiny_database_missing_a_kit_instance(tmp_path):
    netlist, odb = tiny_database(tmp_path, "odb::dbInst_destroy [$block findInst kit_inv]")
    assert netlist_instances(netlist, KIT) == {"kit_inv": "sky130_fd_sc_hd__inv_1"}
    assert lost(netlist_instances(netlist, KIT), database_instances(odb)) == [
        "kit_inv (sky130_fd_sc_hd__inv_1) is not in the database"]


def test_a_resized_kit_instance_is_still_there(tmp_path):
    resize = "[$block findInst kit_inv] swapMaster [[ord::get_db] findMaster sky130_fd_sc_hd__inv_2]"
    netlist, odb = tiny_database(tmp_path, resize)
    assert lost(netlist_instances(netlist, KIT), database_instances(odb)) == []


def test_garbled_listing_fails():
    with pytest.raises(BlockError, match="cannot read"):
        parse_listing("instance keep_and es_and2m_1\n", "tiny.odb")
    with pytest.raises(BlockError, match="cannot read"):
        parse_listing("instance keep_and es_and2m_1 yes\n", "tiny.odb")
    with pytest.raises(BlockError, match="no instance"):
        parse_listing("[INFO ODB-0227] LEF file: tiny.lef\n", "tiny.odb")


@pytest.mark.block
def test_final_database_keeps_dont_touch_on_every_es_instance():
    assert untouched(netlist_instances(NETLIST), read_database(FINAL_ODB)) == []


@pytest.mark.block
def test_final_database_keeps_every_kit_instance():
    assert lost(netlist_instances(NETLIST, KIT), database_instances(FINAL_ODB)) == []


def test_untouched_patch_says_it_is_a_test_bug_and_applies(tmp_path):
    assert UNTOUCHED.read_text().lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "block", tmp_path / "block")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(UNTOUCHED)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.block
def test_block_checks_catch_supplies_without_dont_touch(tmp_path):
    """The flow on a copy of block/ whose supplies hook drops dont_touch after global_connect."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "block", copy / "block")
    patched = subprocess.run(["patch", "-p1", "-i", str(UNTOUCHED)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    flow = tmp_path / "flow"
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"BLOCK={flow}",
                             f"BLOCK_CONFIG={copy / 'block/config.mk'}", f"ESLICE_ROOT={ROOT}", f"{flow}/6_final.odb"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    final = flow / "6_final.odb"
    assert untouched(netlist_instances(copy / "block/es_block.v"), read_database(final)) != []
    assert lost(netlist_instances(copy / "block/es_block.v", KIT), database_instances(final)) != []
