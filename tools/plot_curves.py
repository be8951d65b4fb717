import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eisel import raw, rf, top

CORNERS = {"tt": 27, "ss_cold": -40, "ss_hot": 85, "ff_cold": -40}


def main(runs, target):
    figure, (gain_axes, noise_axes, match_axes) = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner, temp_c in CORNERS.items():
        plot = raw.read_raw(Path(runs) / corner / "ac.raw").plots[-1]
        frequency = np.real(plot.scale) / 1e9
        z_in = plot["v(rfin)"] / -plot[f"i({top.SOURCE})"]
        gain_axes.semilogx(frequency, rf.transducer_gain_db(plot["v(outp)"] - plot["v(outn)"], top.SOURCE_EMF), label=corner)
        match_axes.semilogx(frequency, rf.s11_db(z_in), label=corner)

        spectrum = raw.read_raw(Path(runs) / corner / "noise.raw").plots[-1]
        total = np.abs(spectrum["onoise_spectrum"]) ** 2
        source = np.abs(spectrum[f"onoise_{top.SOURCE_RESISTOR}"]) ** 2
        noise_axes.semilogx(np.real(spectrum.scale) / 1e9, rf.noise_figure_db(total, source, temp_c), label=corner)

    gain_axes.axhline(13, color="grey", linestyle="--")
    noise_axes.axhline(5, color="grey", linestyle="--")
    match_axes.axhline(-7, color="grey", linestyle="--")
    gain_axes.set(xlabel="frequency (GHz)", ylabel="transducer gain (dB)")
    noise_axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)")
    match_axes.set(xlabel="frequency (GHz)", ylabel="S11 (dB)")
    for axes in (gain_axes, noise_axes, match_axes):
        axes.grid(True, which="both", alpha=0.3)
    match_axes.legend(fontsize=8)
    figure.suptitle("Extracted core, trim bench, code picked by the committed network at each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
