import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import ngspice, raw, stability, top

CODES = range(5)
PORT_OHMS = (50.0, 100.0)


def main():
    corner = top.corner_from_environment()

    # one port at a time: a current into RFIN, then a differential current into OUTP and out of OUTN
    control = [".control", "set appendwrite"]
    for bias_code in CODES:
        for rf_code in CODES:
            control.append(top.alter_pins(bias_code, rf_code, False, 15, corner.vdd))
            for port in (1, 2):
                control += [f"alter iport1 ac={int(port == 1)}", f"alter iport2 ac={int(port == 2)}",
                            "ac dec 20 1e7 2e10", "write twoport.raw v(rfin) v(outp) v(outn)"]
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

    worst = (np.inf, None, None)
    for index in range(0, expected, 2):
        first, second = plots[index], plots[index + 1]
        frequency = np.real(first.scale)
        z = np.empty((frequency.size, 2, 2), complex)
        z[:, 0, 0], z[:, 1, 0] = first["v(rfin)"], first["v(outp)"] - first["v(outn)"]
        z[:, 0, 1], z[:, 1, 1] = second["v(rfin)"], second["v(outp)"] - second["v(outn)"]
        mu = stability.mu_factor(stability.s_from_z(z, PORT_OHMS))
        at = int(np.argmin(mu))
        if mu[at] < worst[0]:
            code = divmod(index // 2, len(CODES))
            worst = (float(mu[at]), code, float(frequency[at]))

    mu_min, (bias_code, rf_code), frequency = worst
    print(f"mu_min = {mu_min:.4f}")
    print(f"mu_min_bias_code = {bias_code}")
    print(f"mu_min_rf_code = {rf_code}")
    print(f"mu_min_frequency_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    main()
