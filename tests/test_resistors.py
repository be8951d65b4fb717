import pytest

from conftest import CASES
from eisel.netlist import NetlistError
from eisel.resistors import differences, groups, resistors, shorted, totals

SCHEMATIC = resistors((CASES / "resistors_schematic.spice").read_text(), "eisel_core")


def drawn(case):
    return resistors((CASES / f"resistors_{case}.spice").read_text(), "eisel_core")


def one_resistor(line, header=".subckt eisel_core A B VSS"):
    return resistors(f"{header}\n{line}\n.ends\n", "eisel_core")


# READING
def test_schematic_is_flattened_with_extraction_names():
    found = {item.name: item for item in SCHEMATIC}
    assert set(found) == {"xrload", "xamp_xrt1", "xamp_xrt2", "xamp_xrb", "xamp_xrln1", "xamp_xrln2"}
    assert found["xamp_xrt1"].ends == ("xamp_rt_mid", "in")
    assert found["xamp_xrb"].ends == ("xamp_gate", "out")
    assert found["xamp_xrt2"].size == ("res_high_po_2p85", 2.85, 7.52)


def test_extraction_keeps_dummies_apart():
    layout = drawn("equal")
    assert [item.name for item in shorted(layout)] == ["x6"]
    assert totals(layout) == totals(SCHEMATIC)


@pytest.mark.parametrize("line, message", [
    ("X1 A B VSS sky130_fd_pr__res_high_po_0p35 mult=1", "no length"),
    ("X1 A B VSS sky130_fd_pr__res_high_po_0p35 L={lr}", "not a plain number"),
    ("X1 A B VSS sky130_fd_pr__res_high_po_0p35 L=0", "not above zero"),
    ("X1 A B VSS sky130_fd_pr__res_high_po L=4", "no width"),
    ("X1 A B VSS sky130_fd_pr__res_high_po_0p35 L=4 w=0.69", "0.35 um wide"),
    ("X1 A B VSS sky130_fd_pr__res_high_po_0p35 L=4 m=1.5", "whole number"),
    ("R1 A B 1k", "ideal resistor"),
])
def test_unreadable_resistor_is_an_error(line, message):
    with pytest.raises(NetlistError, match=message):
        one_resistor(line)


def test_width_and_units_from_parameters():
    item, = one_resistor("X1 A B VSS sky130_fd_pr__res_high_po W=1.41 L=4 m=2")
    assert item.size == ("res_high_po", 1.41, 4.0)
    assert item.units == 2


def test_missing_cell_is_an_error():
    with pytest.raises(NetlistError, match="no eisel_core"):
        resistors(".subckt other A B\n.ends\n", "eisel_core")


# COMPARISON
def test_equal_layout_has_no_difference():
    assert differences(SCHEMATIC, drawn("equal")) == []


def test_changed_length_is_found():
    assert differences(SCHEMATIC, drawn("length")) == [
        "out to xamp_gate: res_high_po_0p35 W 0.35 L 30, body on vss: 1 in the schematic, 0 in the layout",
        "out to xamp_gate: res_high_po_0p35 W 0.35 L 35, body on vss: 0 in the schematic, 1 in the layout",
    ]


def test_missing_unit_is_found():
    assert differences(SCHEMATIC, drawn("missing")) == [
        "in to vss: res_high_po_2p85 W 2.85 L 7.52, body on vss: 2 in the schematic, 1 in the layout",
    ]


def test_body_on_another_net_is_found():
    text = (CASES / "resistors_equal.spice").read_text().replace("X7 VDD OUT VSS", "X7 VDD OUT VDD")
    assert len(differences(SCHEMATIC, resistors(text, "eisel_core"))) == 2


def test_series_chain_is_one_group_whatever_its_inner_net_is_called():
    named = {"in", "vss", "out", "vdd", "xamp_gate"}
    assert groups(SCHEMATIC, named)[("in", "vss")] == groups(drawn("equal"), named)[("in", "vss")]

