"""Counting route violations by our cell, orientation and offset to the met1 tracks."""

import pytest

from eslice.pin_access import (Instance, PinAccessError, Violation, offset, owners, parse_listing, read_report,
                               tally)

REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_021_ inst:u004_mx_00
\tbbox = (15.7100, 6.7100) - (16.0650, 7.2050) on Layer met1
violation type: Short
\tsrcs: net:a net:b
\tbbox = (40.0000, 1.0000) - (40.1000, 1.1000) on Layer met1
"""

LISTING = """\
OpenROAD banner line
eslice-tracks 0.1700 0.3400
eslice-instance u004_mx_00 es_fatg_1 MX 9.6600 5.4400 19.3200 8.1600
eslice-instance u005_r0_01 es_xor2m_1 R0 20.2400 2.7200 23.9200 5.4400
"""

TRACKS = (0.17, 0.34)
FATG = Instance("u004_mx_00", "es_fatg_1", "MX", (9.66, 5.44, 19.32, 8.16))
XOR = Instance("u005_r0_01", "es_xor2m_1", "R0", (20.24, 2.72, 23.92, 5.44))


def violation(box, sources=("net:n",)):
    return Violation("Metal Spacing", sources, box, "met1")


def test_reads_each_violation(tmp_path):
    path = tmp_path / "route.rpt"
    path.write_text(REPORT)
    found = read_report(path)
    assert [item.kind for item in found] == ["Metal Spacing", "Short"]
    assert found[0].sources == ("net:_021_", "inst:u004_mx_00")
    assert found[0].box == (15.71, 6.71, 16.065, 7.205)
    assert found[1].layer == "met1"


def test_empty_report_is_clean(tmp_path):
    path = tmp_path / "route.rpt"
    path.write_text("\n")
    assert read_report(path) == []


def test_absent_report_fails(tmp_path):
    with pytest.raises(PinAccessError, match="does not exist"):
        read_report(tmp_path / "route.rpt")


@pytest.mark.parametrize("text", [
    "violation type: Metal Spacing\n\tsrcs: net:a\n",
    "violation type: Metal Spacing\n\tsrcs: net:a\n\tbbox = (1.0, 2.0) - (x, 3.0) on Layer met1\n",
    "some other line\n",
])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "route.rpt"
    path.write_text(text)
    with pytest.raises(PinAccessError, match="cannot read"):
        read_report(path)


def test_reads_the_listing():
    instances, tracks = parse_listing(LISTING)
    assert instances == [FATG, XOR]
    assert tracks == TRACKS


@pytest.mark.parametrize("text, message", [
    (LISTING.replace("eslice-tracks 0.1700 0.3400\n", ""), "0 usable met1 track lines"),
    (LISTING + "eslice-tracks 0.1700 0.3400\n", "2 usable met1 track lines"),
    (LISTING.replace("0.3400", "0.0000"), "1 usable met1 track lines"),
    (LISTING.replace("9.6600", "nine"), "cannot read the listing line"),
    (LISTING.replace(" R0 20.2400", " R0"), "cannot read the listing line"),
    ("eslice-tracks 0.1700 0.3400\n", "none of our instances"),
])
def test_bad_listing_fails(text, message):
    with pytest.raises(PinAccessError, match=message):
        parse_listing(text)


@pytest.mark.parametrize("x, expected", [(0.17, 0.0), (0.51, 0.0), (0.509, 0.339), (0.52, 0.01), (9.66, 0.31)])
def test_offset_past_the_track(x, expected):
    instance = Instance("u", "es_fatg_1", "R0", (x, 0.0, x + 1.0, 2.72))
    assert offset(instance, TRACKS) == pytest.approx(expected)


def test_named_instance_owns_the_violation():
    # the box also touches the xor, but the report names the adder
    found = owners(violation((19.3, 6.0, 20.3, 6.1), ("net:n", "inst:u004_mx_00")), [FATG, XOR])
    assert found == [FATG]


@pytest.mark.parametrize("x0, expected", [(19.32, [FATG]), (19.321, [])])
def test_box_on_the_edge_belongs_to_the_cell(x0, expected):
    assert owners(violation((x0, 6.0, x0 + 0.5, 6.1)), [FATG]) == expected


def test_tally_counts_each_cell_and_orientation():
    violations = [violation((10.0, 6.0, 10.1, 6.1)), violation((11.0, 6.0, 11.1, 6.1)),
                  violation((50.0, 6.0, 50.1, 6.1))]
    rows, outside = tally(violations, [FATG, XOR], TRACKS)
    assert rows == [("es_fatg_1", "MX", 1, 2, 1, [0.31]), ("es_xor2m_1", "R0", 1, 0, 0, [])]
    assert outside == 1
