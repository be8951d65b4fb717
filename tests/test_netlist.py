import pytest

from conftest import CASES
from eisel.netlist import NetlistError, inserted_in_subckt, instances, metered, split_net, transistors
from eisel.ngspice import printed, run

TEXT = (CASES / "split_netlist.spice").read_text()


def line_of(text, name):
    found = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


# INSTANCES
def test_instances_read_nodes_and_model_over_continuation_lines():
    found = {(item.subckt, item.name): item for item in instances(TEXT)}
    assert found["core", "xc3"].nodes == ["fb", "gg"]
    assert found["core", "xc3"].model == "sky130_fd_pr__cap_mim_m3_1"
    assert found["core", "xmn1"].nodes == ["n1", "gn", "vss", "vss"]
    assert found["top", "xbank"].model == "bank"
    assert ("core", "cwire_fb") not in found


# SPLIT
@pytest.mark.parametrize("where, name, nodes", [
    ({"subckt": "core", "touching": ("gg",)}, "XC3", ["probe", "gg"]),
    ({"subckt": "core", "touching": ("GN",)}, "XRB1", ["gn", "probe", "VSS"]),
    ({"model": "bank"}, "xbank", ["probe", "RFIN", "s0", "s1", "s2", "s3", "VSS"]),
])
def test_split_moves_one_connection(where, name, nodes):
    text, instance = split_net(TEXT, "fb", "probe", **where)
    assert instance.name == name.lower()
    assert line_of(text, name).split()[1:1 + len(nodes)] == nodes
    # only the instance's own lines change
    before, after = TEXT.split("\n"), text.split("\n")
    assert [line for line in after if line not in before] == [line_of(text, name)]
    assert [line for line in before if line not in after] == \
           [line for line in before if line.startswith(name) or (name == "XC3" and line.startswith("+ gg"))]


@pytest.mark.parametrize("where", [
    {"subckt": "core", "touching": ("ln",)},      # two resistors fit
    {"subckt": "core", "touching": ("nowhere",)},  # none fits
    {"subckt": "bank", "touching": ("gg",)},       # the net is not on it
    {"model": "tie"},                              # the net is on it twice
    {"subckt": "absent"},
])
def test_split_fails_unless_exactly_one_connection_fits(where):
    with pytest.raises(NetlistError):
        split_net(TEXT, "fb", "probe", **where)


# INSERT
def test_lines_go_into_the_named_subcircuit():
    text = inserted_in_subckt(TEXT, "top", ["vprobe fb probe dc 0"])
    lines = text.split("\n")
    at = lines.index("vprobe fb probe dc 0")
    assert lines[at - 1].startswith("xbank") and lines[at + 1] == ".ends"
    with pytest.raises(NetlistError):
        inserted_in_subckt(TEXT, "absent", ["x"])
    with pytest.raises(NetlistError):
        inserted_in_subckt(TEXT + TEXT, "top", ["x"])


# CURRENT METER
def test_meter_sits_between_the_net_and_one_pin():
    text, instance = metered(TEXT, "fb", "vmeter", subckt="core", touching=("gg",))
    assert instance.name == "xc3" and instance.subckt == "core"
    assert line_of(text, "XC3").split()[1:3] == ["vmeter_side", "gg"]
    lines = text.split("\n")
    at = lines.index("vmeter fb vmeter_side 0")
    assert lines[at + 1] == ".ends" and lines[at - 1] == "Cwire_FB FB VSS 9e-15"
    # every other pin on fb stays on the net
    assert line_of(text, "XRB1").split()[1:4] == ["gn", "FB", "VSS"]
    assert len(lines) == len(TEXT.split("\n"))


def test_meter_goes_into_the_subcircuit_of_the_instance():
    text, instance = metered(TEXT, "fb", "vbank", model="bank")
    assert instance.subckt == "top"
    lines = text.split("\n")
    assert lines[lines.index("vbank fb vbank_side 0") - 1].startswith("xbank vbank_side RFIN")


@pytest.mark.parametrize("where", [{"subckt": "core", "touching": ("ln",)}, {"model": "tie"}, {"subckt": "absent"}])
def test_meter_fails_unless_exactly_one_connection_fits(where):
    with pytest.raises(NetlistError):
        metered(TEXT, "fb", "vmeter", **where)


def test_metered_current_flows_from_the_net_into_the_pin(tmp_path):
    # 1 mA flows from vdd into the 1 kohm load, and 0.5 mA flows out of the 2 kohm load into vss
    text = (CASES / "metered_cell.spice").read_text()
    text, _ = metered(text, "vdd", "vsupply", subckt="cell", model="load_1k")
    text, _ = metered(text, "vss", "vreturn", subckt="cell", model="load_2k")
    control = [".control", "op", "let into_low_ma = 1000 * i(v.xcell.vsupply)",
               "let into_high_return_ma = 1000 * i(v.xcell.vreturn)", "let supply_ma = 1000 * i(vdd)",
               "print into_low_ma into_high_return_ma supply_ma", ".endc", ".end", ""]
    deck = tmp_path / "metered.spice"
    deck.write_text(text + "\n".join(control))
    log = run(deck, tmp_path)
    assert printed(log, "into_low_ma") == pytest.approx(1.0, rel=1e-9)
    assert printed(log, "into_high_return_ma") == pytest.approx(-0.5, rel=1e-9)
    assert printed(log, "supply_ma") == pytest.approx(-1.5, rel=1e-9)


# TRANSISTORS
def test_transistors_of_one_subcircuit():
    assert transistors(TEXT, "core") == [("xmn1", "sky130_fd_pr__nfet_01v8"), ("xmp1", "sky130_fd_pr__pfet_01v8")]
    assert transistors(TEXT, "bank") == [("xmshort0", "sky130_fd_pr__nfet_01v8")]
    with pytest.raises(NetlistError):
        transistors(TEXT, "absent")
