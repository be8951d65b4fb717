import copy
import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_netlist", ROOT / "tools/logic_netlist.py")
logic_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_netlist)

ORDERS = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


@pytest.fixture
def design():
    return json.loads((ROOT / "tests/cases/tie_netlist.json").read_text())


def cells(design):
    return design["modules"]["tie_pair"]["cells"]


# TIE CELLS
def test_tie_cells_leave_their_unused_side_open(design):
    name, ports, lines = logic_netlist.build(design, ORDERS)
    assert name == "tie_pair"
    assert ports == ["VDD", "VSS", "code_0", "code_1", "code_n_0", "code_n_1", "row_0", "row_1"]
    assert lines == [
        "X1 code_0 VSS VSS VDD VDD code_n_0 sky130_fd_sc_hd__inv_1",
        "X2 code_1 VSS VSS VDD VDD code_n_1 sky130_fd_sc_hd__inv_1",
        "X3 VSS VSS VDD VDD nc_n3_HI row_0 sky130_fd_sc_hd__conb_1",
        "X4 VSS VSS VDD VDD row_1 nc_n4_LO sky130_fd_sc_hd__conb_1",
    ]


def test_tie_cell_pins_follow_the_kit(design):
    path = logic_netlist.kit_spice()
    if "PDK_ROOT" not in os.environ or not path.is_file():
        pytest.fail(f"the kit's cell SPICE {path} is needed")
    orders = logic_netlist.cell_pin_orders(path)
    assert orders["sky130_fd_sc_hd__conb_1"] == ORDERS["sky130_fd_sc_hd__conb_1"]
    assert logic_netlist.build(design, orders)[2] == logic_netlist.build(design, ORDERS)[2]


def test_main_writes_the_tie_cells(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    target = tmp_path / "tie_pair.spice"
    logic_netlist.main(ROOT / "tests/cases/tie_netlist.json", target)
    lines = target.read_text().splitlines()
    assert lines[1] == ".subckt tie_pair VDD VSS code_0 code_1 code_n_0 code_n_1 row_0 row_1"
    assert "X3 VSS VSS VDD VDD nc_n3_HI row_0 sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends tie_pair"


# GARBLED NETLISTS
def test_an_open_pin_of_a_logic_cell_fails(design):
    del cells(design)["_2_"]["connections"]["A"]
    with pytest.raises(logic_netlist.NetlistError, match="unconnected"):
        logic_netlist.build(design, ORDERS)


def test_a_cell_without_directions_fails(design):
    del cells(design)["_1_"]["port_directions"]
    with pytest.raises(logic_netlist.NetlistError, match="no pin directions"):
        logic_netlist.build(design, ORDERS)


def test_an_undriven_output_fails(design):
    del cells(design)["_3_"]
    with pytest.raises(logic_netlist.NetlistError, match="no driver"):
        logic_netlist.build(design, ORDERS)


def test_two_drivers_fail(design):
    cells(design)["_5_"] = copy.deepcopy(cells(design)["_3_"])
    with pytest.raises(logic_netlist.NetlistError, match="two drivers"):
        logic_netlist.build(design, ORDERS)


def test_a_constant_port_bit_fails(design):
    design["modules"]["tie_pair"]["ports"]["row"]["bits"][0] = "0"
    with pytest.raises(logic_netlist.NetlistError, match="constant"):
        logic_netlist.build(design, ORDERS)


def test_a_cell_outside_the_kit_fails(design):
    cells(design)["_1_"]["type"] = "sky130_fd_sc_hd__nokit_1"
    with pytest.raises(logic_netlist.NetlistError, match="no subcircuit"):
        logic_netlist.build(design, ORDERS)
