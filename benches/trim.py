import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, model, ngspice, raw, session, top

ROOT = Path(__file__).resolve().parents[1]

NETWORK = ROOT / "model/network.txt"
TRIM_MAP = ROOT / "doc/trim_map.csv"
PARTS_SHOWN = 12


# SENSOR READOUT AND PICK
def read_sensor(corner):
    """The ten sensor voltages through the mux, as a tester reads them at 27 C and 1.8 V with its own IREF."""
    deck = corner.folder / "sensor.spice"
    deck.write_text(top.circuit(corner, "Eisel sensor readout", iref_amps=top.TESTER_IREF_AMPS) + "\n".join([".control"] + session.readout_lines() + [".endc", ".end", ""]))
    return session.readings(ngspice.run(deck, corner.folder))


def pick_code(voltages):
    """The committed network's pick, away from every code that the trim map shows near a miss."""
    network = model.load(NETWORK)
    return model.pick(network, voltages, model.excluded_codes(TRIM_MAP))


# RF FIGURES

def measure_rf(corner, bias_code, rf_code):
    settle, stop = 4e-9, 10e-9
    control = [
        ".control",
        top.alter_pins(bias_code, rf_code, False, 15, corner.vdd),
        f"tran 20p {stop:g}",
        f"meas tran supply_current avg i(vsup) from={settle:g} to={stop:g}",
        f"meas tran iref_volts avg v(iref) from={settle:g} to={stop:g}",
        f"ac dec 20 {bench.BAND_HZ[0]:g} {bench.BAND_HZ[1]:g}",
        f"write ac.raw v(rfin) i({top.SOURCE}) v(outp) v(outn)",
        f"noise v(outp,outn) {top.SOURCE} dec 20 {bench.BAND_HZ[0]:g} {bench.BAND_HZ[1]:g} 1",
        "setplot noise1",
        "write noise.raw all",
        ".endc",
        ".end",
        "",
    ]
    deck = corner.folder / "rf.spice"
    deck.write_text(top.circuit(corner, "Eisel RF figures") + "\n".join(control))
    log = ngspice.run(deck, corner.folder)

    spectrum = raw.read_raw(corner.folder / "noise.raw").plots[-1]
    figures = bench.trim_figures(corner, raw.read_raw(corner.folder / "ac.raw").plots[-1], spectrum)
    figures["power_mw"] = bench.supply_power_mw(ngspice.measured(log, "supply_current", settle, stop), corner.vdd,
                                                ngspice.measured(log, "iref_volts", settle, stop))
    return figures, bench.noise_parts(spectrum)


def main():
    corner = top.corner_from_environment()
    voltages = read_sensor(corner)
    chosen = pick_code(voltages)

    # the picked code at the test condition, where the network predicts
    test_condition = session.test_corner(corner, corner.header, corner.folder / "test_condition")
    _, simulated = session.run_die(test_condition, [(chosen.bias_code, chosen.rf_code)], "Eisel picked code at the test condition",
                                   read_sensor=False)
    simulated = simulated[(chosen.bias_code, chosen.rf_code)]

    figures, parts = measure_rf(corner, chosen.bias_code, chosen.rf_code)

    print(f"# sensor read at {session.TEST_TEMP} C and {session.TEST_VDD} V, {corner.process} process, "
          f"IREF {top.TESTER_IREF_AMPS * 1e6:g} uA; the picked code and the RF figures at IREF {top.IREF_AMPS * 1e6:g} uA")
    print("\n".join(bench.figure_lines({f"sense_{node}": volts for node, volts in zip(top.SENSE_NODES, voltages)}, 6)))
    print(f"# code picked by the committed network, smallest margin {chosen.margin:.2f} RMS errors"
          + ("" if chosen.margin >= 0 else ", below a limit"))
    print(f"# range_margin_mv: the smallest distance of any reading inside its training range widened by "
          f"{model.RANGE_MARGIN_V * 1e3:g} mV, negative when out")
    picked = {"readings_in_range": chosen.in_range, "range_margin_mv": model.range_margin_mv(chosen),
              "bias_code": chosen.bias_code, "rf_code": chosen.rf_code, "pick_margin": chosen.margin}
    for name in session.FIGURES:
        picked[f"test_{name}_predicted"] = chosen.predicted[name]
        picked[f"test_{name}"] = simulated[name]
    picked["model_gain_error_db"] = model.gain_error_db(chosen, simulated)
    print("\n".join(bench.figure_lines(picked | figures)))
    print("# each device's part of the noise factor at 1 GHz, in units of the source's own noise")
    print("\n".join(bench.figure_lines(bench.noise_part_figures(parts, PARTS_SHOWN))))


if __name__ == "__main__":
    main()
