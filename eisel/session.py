from dataclasses import replace

import numpy as np

from eisel import bench, ngspice, raw, top
from eisel.model import FIGURES

TEST_VDD = 1.8
TEST_TEMP = 27
EVERY_CODE = tuple((bias_code, rf_code) for bias_code in range(5) for rf_code in range(5))


def require_test_condition(corner, bench_name):
    if (corner.process, corner.vdd, corner.temp) != ("tt", TEST_VDD, TEST_TEMP):
        raise SystemExit(f"the {bench_name} bench runs at the test condition (tt, {TEST_VDD} V, {TEST_TEMP} C), "
                         f"not at {corner.name}")


# TESTER READOUT
def readout_lines():
    """The ten sensor voltages through the mux into the tester's voltmeter, at 27 C and 1.8 V."""
    # KLU takes a quarter off these operating points, but ngspice's noise runs only on
    # its own solver, so the solver is set back for what follows.
    lines = ["option klu", f"option temp={TEST_TEMP}", f"alter vsup dc={TEST_VDD}"]
    for channel in range(len(top.SENSE_NODES)):
        lines += [top.alter_pins(top.NOMINAL, top.NOMINAL, True, channel, TEST_VDD), "op",
                  f"let sense{channel} = v(sense_out)", f"print sense{channel}"]
    return lines + ["option sparse"]


def readings(log):
    return np.array([ngspice.printed(log, f"sense{channel}") for channel in range(len(top.SENSE_NODES))])


# RF AT THE TEST CONDITION
def code_lines(codes, high=TEST_VDD):
    """AC and noise at each code, appended to ac.raw and noise.raw in code order; high is the pins' level."""
    lines = ["set appendwrite"]
    for bias_code, rf_code in codes:
        # After noise the current plot is its spectrum, so write needs no setplot. Each
        # noise plot of the extracted core holds about 150 MB, so plots are destroyed once written.
        lines += [top.alter_pins(bias_code, rf_code, False, 15, high),
                  f"ac dec 20 {bench.BAND_HZ[0]:g} {bench.BAND_HZ[1]:g}",
                  f"write ac.raw v(rfin) i({top.SOURCE}) v(outp) v(outn)",
                  f"noise v(outp,outn) {top.SOURCE} lin 1 {bench.REPORT_HZ:g} {bench.REPORT_HZ:g} 1",
                  f"write noise.raw onoise_spectrum onoise_{top.SOURCE_RESISTOR}",
                  "destroy all"]
    return lines


def test_corner(corner, header, folder):
    """The corner's files and folder at the test condition."""
    return replace(corner, header=header, folder=folder, temp=TEST_TEMP, vdd=TEST_VDD)


def run_die(corner, codes, title, read_sensor=True):
    """One ngspice session: the readout if asked, then gain, NF and S11 at each code.

    Returns the readings (or None) and {code: {figure: value}}. corner must already be
    the test condition (test_corner), with its own folder.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ac.raw", "noise.raw"):
        (folder / stale).unlink(missing_ok=True)
    control = [".control"] + (readout_lines() if read_sensor else [f"option temp={TEST_TEMP}", f"alter vsup dc={TEST_VDD}"])
    control += code_lines(codes) + [".endc", ".end", ""]
    deck = folder / "die.spice"
    deck.write_text(top.circuit(corner, title) + "\n".join(control))
    log = ngspice.run(deck, folder)
    figures = code_figures(corner, codes)
    for stale in ("ac.raw", "noise.raw"):
        (folder / stale).unlink()
    return (readings(log) if read_sensor else None), figures


def code_figures(corner, codes):
    """{code: {figure: value}} from the ac.raw and noise.raw that code_lines left in the corner's folder."""
    ac_plots = raw.read_raw(corner.folder / "ac.raw").plots
    noise_plots = raw.read_raw(corner.folder / "noise.raw").plots
    if len(ac_plots) != len(codes) or len(noise_plots) != len(codes):
        raise ngspice.NgspiceError(f"{corner.folder}: {len(ac_plots)} AC and {len(noise_plots)} noise plots "
                                   f"for {len(codes)} codes")
    figures = {}
    for code, ac, spectrum in zip(codes, ac_plots, noise_plots):
        found = bench.trim_figures(corner, ac, spectrum)
        figures[tuple(code)] = {figure: found[figure] for figure in FIGURES}
    return figures
