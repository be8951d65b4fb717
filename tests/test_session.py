from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from eisel import ngspice, session, top
from eisel.ngspice import NgspiceError, run

BOLTZMANN = 1.380649e-23
CODES = [(3, 1), (1, 3)]


def corner_at(folder, process="tt", vdd=1.8, temp=27.0):
    return top.Corner("c", process, vdd, temp, "7", Path("header.spice"), Path("netlist.spice"), folder)


def simulated(folder, deck_name, control):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    deck.write_text((CASES / deck_name).read_text() + "\n".join([".control", *control, ".endc", ".end", ""]))
    return run(deck, folder)


# CODES THROUGH THE PINS
def expected(bias_code, rf_code):
    # bias code bit 1 puts 200 ohm beside the 100 ohm input, RF code bit 1 halves OUTP
    shunt = 100 * 200 / 300 if bias_code & 2 else 100.0
    v_rfin = 2 * shunt / (50 + shunt)
    outp = (2.5 if rf_code & 2 else 5.0) * v_rfin
    noise_factor = 1 + 50 / shunt * (27 + 273.15) / 290
    return {"gain_db": 20 * np.log10(outp + 4 * v_rfin), "nf_db": 10 * np.log10(noise_factor),
            "s11_db": 20 * np.log10(abs(shunt - 50) / (shunt + 50))}


@pytest.fixture(scope="module")
def code_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session_codes")
    simulated(folder, "session_codes.spice", session.code_lines(CODES))
    return folder


def test_each_code_gets_its_own_figures(code_run):
    figures = session.code_figures(corner_at(code_run), CODES)
    assert list(figures) == CODES
    for code in CODES:
        assert set(figures[code]) == set(session.FIGURES)
        for name, value in expected(*code).items():
            assert figures[code][name] == pytest.approx(value, abs=1e-5), (code, name)


def test_the_two_codes_differ_in_every_figure(code_run):
    # 2.495 against 1.811 dB of NF, so a swap of the noise plots or of a code's digits shows
    first, second = expected(*CODES[0]), expected(*CODES[1])
    assert first["nf_db"] == pytest.approx(2.495, abs=1e-3) and second["nf_db"] == pytest.approx(1.811, abs=1e-3)
    for name in session.FIGURES:
        assert abs(first[name] - second[name]) > 0.5


def test_codes_in_the_other_order_keep_their_figures(tmp_path, code_run):
    folder = tmp_path / "reversed"
    simulated(folder, "session_codes.spice", session.code_lines(CODES[::-1]))
    figures = session.code_figures(corner_at(folder), CODES[::-1])
    assert list(figures) == CODES[::-1]
    forward = session.code_figures(corner_at(code_run), CODES)
    for code in CODES:
        assert figures[code] == pytest.approx(forward[code], abs=1e-9)


def test_nf_follows_the_corner_temperature(code_run):
    # the source noise is referred to 290 K at the corner's temperature, so a hot corner reads higher NF
    hot = session.code_figures(corner_at(code_run, temp=85.0), CODES)
    shunt = 100.0
    assert hot[(1, 3)]["nf_db"] == pytest.approx(10 * np.log10(1 + 50 / shunt * (85 + 273.15) / 290), abs=1e-5)


def test_more_codes_than_plots_fail(code_run):
    with pytest.raises(NgspiceError):
        session.code_figures(corner_at(code_run), CODES + [(2, 2)])
    with pytest.raises(NgspiceError):
        session.code_figures(corner_at(code_run), CODES[:1])


def test_missing_raw_files_fail(tmp_path):
    with pytest.raises(ValueError):
        session.code_figures(corner_at(tmp_path), CODES)


@pytest.mark.parametrize("high", [1.8, 1.62])
def test_code_lines_set_the_pins_of_each_code_in_order(high):
    lines = session.code_lines(CODES, high)
    assert lines[0] == "set appendwrite"
    blocks = [lines[index:index + 6] for index in range(1, len(lines), 6)]
    assert len(blocks) == len(CODES) and len(lines) == 1 + 6 * len(CODES)
    for (bias_code, rf_code), block in zip(CODES, blocks):
        assert block[0] == top.alter_pins(bias_code, rf_code, False, 15, high)
        assert block[1].startswith("ac ") and block[3].startswith("noise v(outp,outn) vs ")
        assert block[2].startswith("write ac.raw ") and block[4].startswith("write noise.raw ")
        assert block[5] == "destroy all"
    assert f"alter vbias_code0 dc={high:g}" in lines[1] and "alter vbias_code2 dc=0" in lines[1]
    assert f"alter vrf_code1 dc={high:g}" in lines[7] and "alter vsense_en dc=0" in lines[7]


# S11 OVER THE BAND
def test_worst_s11_is_found_at_a_narrow_dip_in_the_match(tmp_path):
    # The trap pulls the input to 27.3 ohm at 354.8 MHz, a point of a 20-a-decade sweep from
    # 100 MHz that a 10-a-decade sweep skips. 12% either side it is back near 60 ohm (-20.2 dB).
    simulated(tmp_path, "session_s11_peak.spice", session.code_lines([(2, 2)]))
    figures = session.code_figures(corner_at(tmp_path), [(2, 2)])
    z_in = 60 * 50 / (60 + 50)
    assert figures[2, 2]["s11_db"] == pytest.approx(20 * np.log10((50 - z_in) / (50 + z_in)), abs=0.01)


# TESTER READOUT
@pytest.fixture(scope="module")
def readout_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session_readout")
    noise = ["noise v(noise_out) vnoise lin 1 1e6 1e6 1", "print onoise_spectrum"]
    return simulated(folder, "session_readout.spice", session.readout_lines() + noise)


def test_readout_reads_each_channel_at_the_test_condition(readout_log):
    # 0.1 V per channel, a fifth of 1.8 V and 1% of 1 V at 27 C; 1.62 V and 85 C would read lower and higher
    readings = session.readings(readout_log)
    np.testing.assert_allclose(readings, 0.1 * np.arange(10) + 0.2 * 1.8 + 0.01, atol=1e-9)
    assert len(readings) == len(top.SENSE_NODES)


def test_readout_leaves_the_solver_fit_for_noise(readout_log):
    # KLU refuses a noise run, so the readout must hand back the sparse solver
    density = ngspice.printed(readout_log, "onoise_spectrum")
    assert density == pytest.approx(np.sqrt(4 * BOLTZMANN * 300.15 * 500), rel=1e-4)


def test_readout_lines_enable_the_sensor_at_the_nominal_code():
    lines = "\n".join(session.readout_lines())
    for channel in range(len(top.SENSE_NODES)):
        assert top.alter_pins(top.NOMINAL, top.NOMINAL, True, channel, session.TEST_VDD) in lines


def test_readings_need_every_channel_once(readout_log):
    with pytest.raises(NgspiceError):
        session.readings(readout_log.replace("sense9 =", "sense_nine ="))
    with pytest.raises(NgspiceError):
        session.readings(readout_log + "\nsense3 = 0.5\n")


# TEST CONDITION
def test_the_test_condition_is_tt_at_1_8_v_and_27_c(tmp_path):
    session.require_test_condition(corner_at(tmp_path), "spread")
    assert (session.TEST_VDD, session.TEST_TEMP) == (1.8, 27)


@pytest.mark.parametrize("process, vdd, temp", [("ss", 1.8, 27.0), ("tt", 1.62, 27.0), ("tt", 1.8, 85.0), ("tt", 1.98, -40.0)])
def test_any_other_corner_is_refused(tmp_path, process, vdd, temp):
    with pytest.raises(SystemExit, match="test condition"):
        session.require_test_condition(corner_at(tmp_path, process, vdd, temp), "spread")


@pytest.mark.parametrize("process, vdd, temp", [("ss", 1.62, -40.0), ("ff", 1.98, 85.0)])
def test_test_corner_keeps_the_process_and_takes_the_test_supply_and_temperature(tmp_path, process, vdd, temp):
    corner = corner_at(tmp_path, process, vdd, temp)
    moved = session.test_corner(corner, Path("die_header.spice"), tmp_path / "test_condition")
    assert (moved.vdd, moved.temp) == (1.8, 27)
    assert (moved.name, moved.process, moved.seed, moved.netlist) == (corner.name, process, corner.seed, corner.netlist)
    assert (moved.header, moved.folder) == (Path("die_header.spice"), tmp_path / "test_condition")
    assert (corner.vdd, corner.temp, corner.folder) == (vdd, temp, tmp_path)
