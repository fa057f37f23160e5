import stat
from pathlib import Path

import pytest

from eslice import proof

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "datapaths" / "es_dp8_ripple" / "es_dp8_ripple.cdl"
LEAVES = [ROOT / "datapaths" / "es_dp8_ripple" / "es_slice_head_1.cdl",
          ROOT / "cells" / "es_slice_ripple_1" / "es_slice_ripple_1.cdl"]
MODEL = ROOT / "cells" / "es_slice_ripple_1" / "es_slice_ripple_1.v"
RTL = ROOT / "rtl" / "adder8.v"
CASES = ROOT / "tests" / "cases" / "proof"


def prove(tmp_path, macro=MACRO, yosys="yosys"):
    outcomes = proof.prove([macro, *LEAVES], "es_dp8_ripple", RTL, "adder8", [MODEL], tmp_path, yosys)
    return {outcome.name: outcome for outcome in outcomes}


def fake_yosys(tmp_path, output, status=0):
    path = tmp_path / "fake_yosys"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# the real netlist and broken copies of it

def test_macro_equals_the_rtl(tmp_path):
    outcomes = prove(tmp_path)
    assert list(outcomes) == ["models", "switch"]
    assert outcomes["models"].passed, outcomes["models"].reason
    assert outcomes["switch"].passed, outcomes["switch"].reason
    assert outcomes["switch"].reason.startswith("10 assertions proven (2 on the outputs, 8 on complementary inputs)")


@pytest.mark.parametrize("case, found", [
    ("s_swapped", "in the netlist against"),
    ("chain_broken", "counterexample"),
])
def test_broken_netlist_fails_both_runs(tmp_path, case, found):
    outcomes = prove(tmp_path, CASES / f"es_dp8_ripple_{case}.cdl")
    for outcome in outcomes.values():
        assert not outcome.passed
        assert found in outcome.reason


def test_swapped_sum_bits_give_a_counterexample(tmp_path):
    reason = prove(tmp_path, CASES / "es_dp8_ripple_s_swapped.cdl")["switch"].reason
    assert reason.startswith("counterexample A=0x")
    assert "S 0x" in reason and "CO " not in reason


def test_crossed_complement_rail_is_seen_only_at_switch_level(tmp_path):
    # the slice's Verilog model never reads CIN, so only the transistors' function can fail here
    outcomes = prove(tmp_path, CASES / "es_dp8_ripple_cin_crossed.cdl")
    assert outcomes["models"].passed
    assert not outcomes["switch"].passed
    assert "CIN = CI at XBIT5" in outcomes["switch"].reason


def test_undriven_cin0_fails(tmp_path):
    outcome = prove(tmp_path, CASES / "es_dp8_ripple_no_head.cdl")["switch"]
    assert not outcome.passed
    assert "check -assert" in outcome.reason and "XBIT0.CIN is used but has no driver" in outcome.reason


def test_command_line_fails_on_a_broken_netlist(tmp_path, capsys):
    argv = ["--top", "es_dp8_ripple", "--rtl", str(RTL), "--model", str(MODEL), "--out", str(tmp_path),
            str(CASES / "es_dp8_ripple_s_swapped.cdl"), *map(str, LEAVES)]
    assert proof.main(argv) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("proof FAIL: 0 of 2 runs")


def test_command_line_fails_on_an_unreadable_netlist(tmp_path, capsys):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(MACRO.read_text().replace("XBIT4 A[4]", "XBIT4 A[4"))
    argv = ["--top", "es_dp8_ripple", "--out", str(tmp_path / "out"), str(garbled), *map(str, LEAVES)]
    assert proof.main(argv) == 1
    assert "FAIL, " in capsys.readouterr().out


def test_model_of_no_leaf_fails(tmp_path):
    other = tmp_path / "other.v"
    other.write_text("module es_fatg_1 (A, B, CI, CO, S);\nendmodule\n")
    with pytest.raises(proof.ProofError, match="models no leaf of es_dp8_ripple"):
        proof.prove([MACRO, *LEAVES], "es_dp8_ripple", RTL, "adder8", [other], tmp_path / "out")


# Yosys itself

def test_missing_yosys_fails(tmp_path):
    for outcome in prove(tmp_path, yosys=str(tmp_path / "no_such_yosys")).values():
        assert not outcome.passed
        assert outcome.reason.startswith("cannot run Yosys")


@pytest.mark.parametrize("output, status, reason", [
    ("", 0, "Yosys printed no verdict"),
    ("Import proof for assert: $1y when 1'1.\nImport proof for assert: $2y when 1'1.", 0,
     "Yosys printed no verdict"),
    (proof.SUCCESS, 0, "Yosys proved 0 assertions where the proof has 2"),
    ("Import proof for assert: $1y when 1'1.\n" + proof.SUCCESS, 0,
     "Yosys proved 1 assertions where the proof has 2"),
    ("Import proof for assert: $1y when 1'1.\n" * 3 + proof.SUCCESS, 0,
     "Yosys proved 3 assertions where the proof has 2"),
    ("Import proof for assert: $1y when 1'1.\nImport proof for assert: $2y when 1'1.\n" + proof.SUCCESS, 139,
     "Yosys exited with status 139"),
    ("ERROR: Abort in slang_frontend.cc:3192.", 1, "Yosys stopped: ERROR: Abort"),
    (proof.SUCCESS + "\n" + proof.SUCCESS, 0, "more than one verdict"),
    (proof.FAILURE, 0, "counterexample"),
])
def test_yosys_without_a_whole_proof_fails(tmp_path, output, status, reason):
    outcome = prove(tmp_path, yosys=fake_yosys(tmp_path, output, status))["models"]
    assert not outcome.passed
    assert reason in outcome.reason


def test_fake_yosys_with_every_assertion_passes(tmp_path):
    # the verdict's own limit: exactly the expected count of assertions and one verdict
    output = "Import proof for assert: $1y when 1'1.\nImport proof for assert: $2y when 1'1.\n" + proof.SUCCESS
    assert prove(tmp_path, yosys=fake_yosys(tmp_path, output))["models"].passed

