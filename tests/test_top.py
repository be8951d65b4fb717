import re

import pytest

from eisel import icarus, top
from eisel.netlist import NetlistError

LINES = "rsrc src src_r 50\nrsrc src src_r 500\nvs src 0 dc 0 ac 2\n"


# REPLACED
def test_replaced_changes_one_whole_line():
    text = top.replaced(LINES, "rsrc src src_r 50", "rsrc src2 src_r 50\nvs2 src2 src 0")
    assert text == "rsrc src2 src_r 50\nvs2 src2 src 0\nrsrc src src_r 500\nvs src 0 dc 0 ac 2\n"


@pytest.mark.parametrize("old", ["src_r 50", "rsrc src src_r", "absent line"])
def test_replaced_fails_on_a_part_or_an_absent_line(old):
    with pytest.raises(NetlistError):
        top.replaced(LINES, old, "x")


def test_replaced_fails_on_a_repeated_line():
    with pytest.raises(NetlistError):
        top.replaced(LINES + "rsrc src src_r 50\n", "rsrc src src_r 50", "x")


# BENCH CIRCUIT
@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return top.Corner("tt", "tt", 1.8, 27.0, "1", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def includes(text):
    return [line.split()[1] for line in text.split("\n") if line.startswith(".include")]


def test_circuit_source_and_loads(corner):
    text = top.circuit(corner, "bench")
    assert text.split("\n").count(top.SOURCE_LINE) == 1
    assert top.SOURCE_LINE == "vs src 0 dc 0 ac 2"
    assert "iref 0 iref 0.0001" in text.split("\n")
    assert sum(line.startswith("xmix_") for line in text.split("\n")) == 4
    assert str(top.ROOT / "spice/eisel_top.spice") in includes(text)
    assert str(corner.netlist) in includes(text)


def test_circuit_takes_the_testers_iref(corner):
    lines = top.circuit(corner, "bench", iref_amps=97e-6).split("\n")
    assert "iref 0 iref 9.7e-05" in lines
    assert sum(line.startswith("iref ") for line in lines) == 1


def test_circuit_with_an_edited_netlist(corner, tmp_path):
    edited = tmp_path / "edited.spice"
    text = top.circuit(corner, "bench", netlist=edited, source=False, mixer_load=False)
    assert str(edited) in includes(text)
    assert str(corner.netlist) not in includes(text)
    assert str(top.ROOT / "spice/eisel_top.spice") not in includes(text)
    assert str(top.ROOT / "build/logic/eisel_ctrl.spice") in includes(text)
    assert top.SOURCE_LINE not in text


def test_cells_and_top_holds_both(corner):
    corner.netlist.write_text(".subckt lna_core a b\n.ends\n")
    text = top.cells_and_top(corner)
    assert text.startswith(".subckt lna_core")
    assert ".subckt eisel_top" in text


# NETS INSIDE THE DRAWN CORE
HIERARCHICAL = ".subckt eisel_core VDD VSS\nxcore VDD VSS lna_core\n.ends\n.SUBCKT lna_core VDD VSS\n.ends\n"
FLAT = "* extracted\n.subckt eisel_core VDD VSS\nX1 xcore_n1 VSS sky130_fd_pr__res_high_po_5p73 l=3\n.ends\n"


@pytest.mark.parametrize("text, path, expected", [
    (HIERARCHICAL, "xcore.n1", "xtop.xdrawn.xcore.n1"),
    (HIERARCHICAL, "fb", "xtop.xdrawn.fb"),
    (FLAT, "xcore.n1", "xtop.xdrawn.xcore_n1"),
    (FLAT, "fb", "xtop.xdrawn.fb"),
])
def test_core_net_follows_the_netlist(text, path, expected):
    assert top.core_net(text, path) == expected


def test_core_net_needs_the_core():
    with pytest.raises(NetlistError):
        top.core_net(".subckt lna_core VDD VSS\n.ends\n", "fb")


# CODE PINS AGAINST THE RTL
RTL = top.ROOT / "rtl/eisel_ctrl.sv"
HIGH = 1.8


def rtl_inputs():
    """Input ports of eisel_ctrl in declaration order, each as (name, msb, lsb)."""
    ports = []
    for match in re.finditer(r"^\s*input\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)", RTL.read_text(), re.M):
        msb, lsb, name = match.groups()
        ports.append((name, int(msb or 0), int(lsb or 0)))
    return ports


def rtl_words(levels):
    """The RTL's input words for pin levels, with pin PORTn on bit n of the port."""
    words = []
    for name, msb, lsb in rtl_inputs():
        step = -1 if msb >= lsb else 1
        pins = [name.upper() if msb == lsb else f"{name.upper()}{index}" for index in range(msb, lsb + step, step)]
        assert all(levels[pin] in (0, HIGH) for pin in pins)
        words.append("".join("1" if levels[pin] == HIGH else "0" for pin in pins))
    return " ".join(words)


def ones(count):
    return format((1 << count) - 1, "04b")


def decoded(bias_code, rf_code, sense_en, sense_sel):
    """What the decoder must give for a code: codes above 4 fall back to 2, channels 10 to 15 select nothing."""
    bias, rf = (code if code <= 4 else 2 for code in (bias_code, rf_code))
    selected = 1 << sense_sel if sense_en and sense_sel < 10 else 0
    return f"{ones(bias)} {ones(4 - rf)} {selected:010b} {int(selected == 0)} {int(sense_en)}"


CODES = ([(code, 2, True, 2) for code in range(8)] + [(2, code, True, 2) for code in range(8)]
         + [(2, 2, enable, channel) for enable in (True, False) for channel in range(16)])


def test_rtl_inputs_are_read():
    assert rtl_inputs() == [("bias_code", 2, 0), ("rf_code", 2, 0), ("sense_en", 0, 0), ("sense_sel", 3, 0)]


def test_pins_follow_the_logic_ports_of_the_top_level():
    text = (top.ROOT / "spice/eisel_top.spice").read_text()
    line = re.search(r"^xctrl\s+(.*?)\seisel_ctrl\s*$", re.sub(r"\n\+", " ", text), re.M)
    assert line, "eisel_top has no xctrl line"
    expected = [name.upper() if msb == lsb else f"{name.upper()}{index}"
                for name, msb, lsb in rtl_inputs() for index in range(lsb, msb + 1)]
    assert line[1].split()[2:2 + len(expected)] == expected
    assert list(top.PINS) == expected


@pytest.mark.parametrize("bias_code, rf_code, sense_en, sense_sel", CODES)
def test_pin_levels_give_each_bit_its_weight(bias_code, rf_code, sense_en, sense_sel):
    levels = top.pin_levels(bias_code, rf_code, sense_en, sense_sel, HIGH)
    assert set(levels) == set(top.PINS)
    for pin, level in levels.items():
        name, index = re.fullmatch(r"([A-Z_]+?)(\d*)", pin).groups()
        value = {"BIAS_CODE": bias_code, "RF_CODE": rf_code, "SENSE_SEL": sense_sel, "SENSE_EN": int(sense_en)}[name]
        assert level == HIGH * (value >> int(index or 0) & 1)


def test_pin_levels_drive_the_rtl_to_each_code(tmp_path):
    words = tmp_path / "words.txt"
    words.write_text("".join(rtl_words(top.pin_levels(*code, HIGH)) + "\n" for code in CODES))
    image = tmp_path / "pins.vvp"
    icarus.run(["iverilog", "-g2012", "-o", str(image), str(top.ROOT / "tests/logic/tb_eisel_ctrl_pins.sv"), str(RTL)],
               tmp_path)
    log = icarus.run(["vvp", "-n", str(image), f"+words={words}"], tmp_path)
    outputs = [line.split(" ", 1)[1] for line in log.splitlines() if line.startswith("outputs ")]
    assert len(outputs) == len(CODES)
    for code, found in zip(CODES, outputs):
        assert found == decoded(*code), f"bias, rf, enable, channel {code}"


def test_alter_pins_sets_every_pin_source_of_the_bench(corner):
    sources = {line.split()[0] for line in top.circuit(corner, "bench").split("\n") if line.endswith("_drive 0 0")}
    for code in CODES:
        lines = top.alter_pins(*code, HIGH).split("\n")
        altered = dict(re.fullmatch(r"alter (v\w+) dc=(\S+)", line).groups() for line in lines)
        assert set(altered) == sources
        levels = top.pin_levels(*code, HIGH)
        assert {source: float(level) for source, level in altered.items()} == \
            {f"v{pin.lower()}": level for pin, level in levels.items()}
