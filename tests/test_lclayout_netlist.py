import pytest

from eslice.layout import lclayout_netlist
from eslice.layout.lclayout_netlist import NetlistError, convert, parse_cdl

INVERTER = """* inverter
.SUBCKT inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
.ENDS
"""


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("M")]


def test_models_renamed_and_bodies_tied_to_rails():
    text = convert(parse_cdl(INVERTER, "inv"))
    assert ".SUBCKT inv A VGND VPWR Y" in text
    assert cards(text) == [
        ["MMP", "Y", "A", "VPWR", "VPWR", "pmos", "W=0.84u", "L=0.15u"],
        ["MMN", "Y", "A", "VGND", "VGND", "nmos", "W=0.42u", "L=0.15u"],
    ]


def test_body_ports_dropped():
    header = convert(parse_cdl(INVERTER, "inv")).splitlines()[0]
    assert "VPB" not in header and "VNB" not in header


@pytest.mark.parametrize(
    "width, fingers",
    [(0.665, 1), (0.67, 2), (1.33, 2), (1.34, 3)],
)
def test_nfet_fingers_at_the_row_limit(width, fingers):
    text = convert(parse_cdl(INVERTER.replace("w=0.42", f"w={width}"), "inv"))
    nfets = [card for card in cards(text) if card[5] == "nmos"]
    assert len(nfets) == fingers
    total = sum(float(card[6][2:-1]) for card in nfets)
    assert total == pytest.approx(width, abs=0.0015 * fingers)


@pytest.mark.parametrize("width, fingers", [(0.935, 1), (0.94, 2)])
def test_pfet_fingers_at_the_row_limit(width, fingers):
    text = convert(parse_cdl(INVERTER.replace("w=0.84", f"w={width}"), "inv"))
    assert len([card for card in cards(text) if card[5] == "pmos"]) == fingers


def test_multiplier_expands():
    text = convert(parse_cdl(INVERTER.replace("w=0.84 l=0.15", "w=0.84 l=0.15 m=2"), "inv"))
    assert len([card for card in cards(text) if card[5] == "pmos"]) == 2


def test_unknown_device_fails():
    netlist = INVERTER.replace(".ENDS", "R1 Y VGND 1k\n.ENDS")
    with pytest.raises(NetlistError, match="unknown device 'R1'"):
        parse_cdl(netlist, "inv")


def test_unknown_model_fails():
    netlist = INVERTER.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(NetlistError, match="unknown model 'sky130_fd_pr__nfet_01v8_lvt'"):
        parse_cdl(netlist, "inv")


def test_body_on_wrong_port_fails():
    netlist = INVERTER.replace("VGND VNB sky130", "VGND VGND sky130")
    with pytest.raises(NetlistError, match="body on VGND, not VNB"):
        convert(parse_cdl(netlist, "inv"))


def test_missing_width_fails():
    with pytest.raises(NetlistError, match="has no w"):
        parse_cdl(INVERTER.replace("w=0.84 ", ""), "inv")


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="cannot read the value"):
        parse_cdl(INVERTER.replace("w=0.84", "w=wide"), "inv")


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit 'nand'"):
        parse_cdl(INVERTER, "nand")


def test_missing_ends_fails():
    with pytest.raises(NetlistError, match="has no .ENDS"):
        parse_cdl(INVERTER.replace(".ENDS", ""), "inv")


def test_cli_writes_netlist_and_reports_errors(tmp_path, capsys):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(INVERTER)
    out = tmp_path / "out" / "inv.sp"
    assert lclayout_netlist.main([str(cdl), "inv", str(out)]) == 0
    assert out.read_text().startswith("* made by python3 -m eslice.layout.lclayout_netlist")

    cdl.write_text(INVERTER.replace(".ENDS", "C1 Y VGND 1f\n.ENDS"))
    assert lclayout_netlist.main([str(cdl), "inv", str(out)]) == 1
    assert "unknown device 'C1'" in capsys.readouterr().err
