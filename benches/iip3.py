import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import bench, ngspice, raw, top, twotone

TONES_HZ = (490e6, 510e6)
PIN_DBM = -25.0
SETTLE_S = 30e-9
RECORD_S = 250e-9  # both tones and both products fall on whole cycles, five bins apart


def main():
    corner = top.corner_from_environment()
    text = top.circuit(corner, "Eisel two-tone intermodulation", tester_load=False)
    text = top.replaced(text, top.SOURCE_LINE, twotone.tone_sources(top.SOURCE, "src", PIN_DBM, TONES_HZ))
    text = top.replaced(text, f"{top.SOURCE_RESISTOR} src src_r 50", f"{top.SOURCE_RESISTOR} src2 src_r 50")

    stop = SETTLE_S + RECORD_S
    control = [".control", top.alter_pins(top.NOMINAL, top.NOMINAL, False, 15, corner.vdd),
               f"tran 10p {stop:g} 0 20p", "write twotone.raw v(outp) v(outn)", ".endc", ".end", ""]
    deck = corner.folder / "twotone.spice"
    deck.write_text(text + "\n".join(control))
    ngspice.run(deck, corner.folder)

    plot = raw.read_raw(corner.folder / "twotone.raw").plots[-1]
    figures = twotone.two_tone_figures(np.real(plot.scale), np.real(plot["v(outp)"]), np.real(plot["v(outn)"]),
                                       TONES_HZ, SETTLE_S, PIN_DBM)
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
