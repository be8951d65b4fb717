import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import ngspice, raw, stability, top

CODES = range(5)
PORT_OHMS = (50.0, 100.0)
BAND_EDGE_HZ = 10e6  # the row covers 10 MHz to 20 GHz; below it is printed apart


def main():
    corner = top.corner_from_environment()

    # one port at a time: a current into RFIN, then a differential current into OUTP and out of OUTN
    control = [".control", "set appendwrite"]
    for bias_code in CODES:
        for rf_code in CODES:
            control.append(top.alter_pins(bias_code, rf_code, False, 15, corner.vdd))
            for port in (1, 2):
                control += [f"alter iport1 ac={int(port == 1)}", f"alter iport2 ac={int(port == 2)}",
                            "ac dec 20 1e3 2e10", "write twoport.raw v(rfin) v(outp) v(outn)"]
    control += [".endc", ".end", ""]

    ports = ["", "* TEST CURRENTS", "iport1 0 rfin dc 0 ac 0", "iport2 outn outp dc 0 ac 0", ""]
    deck = corner.folder / "stability.spice"
    (corner.folder / "twoport.raw").unlink(missing_ok=True)
    deck.write_text(top.circuit(corner, "Eisel two-port stability", mixer_load=False, tester_load=False, source=False)
                    + "\n".join(ports + control))
    ngspice.run(deck, corner.folder)

    plots = raw.read_raw(corner.folder / "twoport.raw").plots
    expected = 2 * len(CODES) ** 2
    if len(plots) != expected:
        raise SystemExit(f"twoport.raw holds {len(plots)} AC runs, not {expected}")

    worst = {True: (np.inf, None, None), False: (np.inf, None, None)}
    for index in range(0, expected, 2):
        first, second = plots[index], plots[index + 1]
        frequency = np.real(first.scale)
        z = np.empty((frequency.size, 2, 2), complex)
        z[:, 0, 0], z[:, 1, 0] = first["v(rfin)"], first["v(outp)"] - first["v(outn)"]
        z[:, 0, 1], z[:, 1, 1] = second["v(rfin)"], second["v(outp)"] - second["v(outn)"]
        mu = stability.mu_factor(stability.s_from_z(z, PORT_OHMS))
        code = divmod(index // 2, len(CODES))
        for in_band in (True, False):
            chosen = np.nonzero((frequency >= BAND_EDGE_HZ * 0.999) == in_band)[0]
            at = chosen[np.argmin(mu[chosen])]
            if mu[at] < worst[in_band][0]:
                worst[in_band] = (float(mu[at]), code, float(frequency[at]))

    for in_band, name in ((True, "mu_min"), (False, "mu_min_below_band")):
        mu_min, (bias_code, rf_code), frequency = worst[in_band]
        print(f"{name} = {mu_min:.4f}")
        print(f"{name}_bias_code = {bias_code}")
        print(f"{name}_rf_code = {rf_code}")
        print(f"{name}_frequency_mhz = {frequency / 1e6:.4f}")


if __name__ == "__main__":
    main()
