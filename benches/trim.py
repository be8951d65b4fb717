import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import ngspice, noise, raw, rf, top

TEST_VDD = 1.8
TEST_TEMP = 27
BAND_HZ = (1e8, 1e9)
REPORT_HZ = 1e9
SHARES_SHOWN = 12


# SENSOR READOUT

def read_sensor(corner):
    """The ten sensor voltages through the mux, as a tester reads them at 27 C and 1.8 V."""
    control = [".control", f"option temp={TEST_TEMP}", f"alter vsup dc={TEST_VDD}"]
    for channel in range(len(top.SENSE_NODES)):
        control += [top.alter_pins(top.NOMINAL, top.NOMINAL, True, channel, TEST_VDD), "op",
                    f"let sense{channel} = v(sense_out)", f"print sense{channel}"]
    deck = corner.folder / "sensor.spice"
    deck.write_text(top.circuit(corner, "Eisel sensor readout") + "\n".join(control + [".endc", ".end", ""]))
    log = ngspice.run(deck, corner.folder)
    return np.array([ngspice.printed(log, f"sense{channel}") for channel in range(len(top.SENSE_NODES))])


def pick_code(voltages):
    """Nominal codes until the calibration network is committed."""
    return top.NOMINAL, top.NOMINAL


# RF FIGURES

def measure_rf(corner, bias_code, rf_code):
    control = [
        ".control",
        top.alter_pins(bias_code, rf_code, False, 15, corner.vdd),
        "tran 20p 10n",
        "meas tran supply_current avg i(vsup) from=4n to=10n",
        "meas tran iref_volts avg v(iref) from=4n to=10n",
        "ac dec 20 1e8 1e9",
        "write ac.raw v(rfin) i(vs) v(outp) v(outn)",
        f"noise v(outp,outn) vs lin 1 {REPORT_HZ:g} {REPORT_HZ:g} 1",
        "setplot noise1",
        "write noise.raw all",
        ".endc",
        ".end",
        "",
    ]
    deck = corner.folder / "rf.spice"
    deck.write_text(top.circuit(corner, "Eisel RF figures") + "\n".join(control))
    log = ngspice.run(deck, corner.folder)

    power_w = -ngspice.printed(log, "supply_current") * corner.vdd + ngspice.printed(log, "iref_volts") * 100e-6
    ac = raw.read_raw(corner.folder / "ac.raw").plots[-1]
    frequency = np.real(ac.scale)
    z_in = ac["v(rfin)"] / -ac["i(vs)"]
    v_out = ac["v(outp)"] - ac["v(outn)"]
    at = int(np.argmin(abs(frequency - REPORT_HZ)))
    if abs(frequency[at] / REPORT_HZ - 1) > 1e-3:
        raise SystemExit(f"the AC sweep has no point at {REPORT_HZ:g} Hz")
    band = (frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)
    _, s11_worst = rf.worst(rf.s11_db(z_in[band]))

    spectrum = raw.read_raw(corner.folder / "noise.raw").plots[-1]
    total = abs(spectrum["onoise_spectrum"][0]) ** 2
    source = abs(spectrum["onoise_rsrc"][0]) ** 2
    shares = noise.contributions(spectrum)
    return {
        "gain_db": float(rf.transducer_gain_db(v_out[at], 2.0)),
        "nf_db": float(rf.noise_figure_db(total, source, corner.temp)),
        "s11_db": s11_worst,
        "s11_1ghz_db": float(rf.s11_db(z_in[at])[0]),
        "power_mw": power_w * 1e3,
    }, shares


def main():
    corner = top.corner_from_environment()
    voltages = read_sensor(corner)
    bias_code, rf_code = pick_code(voltages)
    figures, shares = measure_rf(corner, bias_code, rf_code)

    print(f"# sensor read at {TEST_TEMP} C and {TEST_VDD} V, {corner.process} process")
    for node, volts in zip(top.SENSE_NODES, voltages):
        print(f"sense_{node} = {volts:.6f}")
    print("# no calibration network is committed yet, so the nominal codes are applied")
    print(f"bias_code = {bias_code}")
    print(f"rf_code = {rf_code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("# each device's part of the noise factor at 1 GHz, in units of the source's own noise")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    source = shares["rsrc"]
    for device, share in ranked[:SHARES_SHOWN]:
        label = re.sub(r"\W", "_", device)
        print(f"noise_part_{label} = {share / source:.4f}")
    print(f"noise_part_rest = {sum(share for _, share in ranked[SHARES_SHOWN:]) / source:.4f}")


if __name__ == "__main__":
    main()
