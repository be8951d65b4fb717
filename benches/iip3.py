import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import bench, ngspice, raw, top, twotone

TONES_HZ = (490e6, 510e6)
# IM3 grows 3 dB for each dB of tone power only well below compression (2.4 dB at -25 dBm a
# tone, which read the intercept 3 dB high), so the intercept is read at -40 dBm and the
# growth is checked against a second run 5 dB lower
LEVEL_DBM = -40.0
LOWER_LEVEL_DBM = -45.0
STEP_S = 10e-12  # halved in a third run to show that the step does not move the intercept
SETTLE_S = 30e-9
RECORD_S = 200e-9  # whole cycles of both tones and both products, which lie 10 MHz apart
RUNS = {"level": (LEVEL_DBM, STEP_S), "lower_level": (LOWER_LEVEL_DBM, STEP_S), "half_step": (LEVEL_DBM, STEP_S / 2)}


def two_tones(corner, name, level_dbm, step_s):
    """Tone and product amplitudes of the differential output, each run in its own folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    text = top.circuit(corner, f"Eisel two-tone intermodulation, {level_dbm:g} dBm a tone", tester_load=False)
    text = top.replaced(text, top.SOURCE_LINE, twotone.tone_sources(top.SOURCE, "src", level_dbm, TONES_HZ))
    text = top.replaced(text, f"{top.SOURCE_RESISTOR} src src_r 50", f"{top.SOURCE_RESISTOR} src2 src_r 50")

    stop = SETTLE_S + RECORD_S
    control = [".control", top.alter_pins(top.NOMINAL, top.NOMINAL, False, 15, corner.vdd),
               f"tran {step_s:g} {stop:g} 0 {step_s:g}", "write twotone.raw v(outp) v(outn)", ".endc", ".end", ""]
    deck = folder / "twotone.spice"
    deck.write_text(text + "\n".join(control))
    ngspice.run(deck, folder)

    plot = raw.read_raw(folder / "twotone.raw").plots[-1]
    return twotone.intermodulation(np.real(plot.scale), np.real(plot["v(outp)"]), np.real(plot["v(outn)"]),
                                   TONES_HZ, SETTLE_S)


def main():
    corner = top.corner_from_environment()
    with ThreadPoolExecutor(min(len(RUNS), bench.workers())) as pool:
        futures = {name: pool.submit(two_tones, corner, name, *settings) for name, settings in RUNS.items()}
        records = {name: future.result() for name, future in futures.items()}

    fundamental, products = records["level"]
    iip3 = twotone.iip3_dbm(LEVEL_DBM, fundamental, products)
    figures = {
        "fundamental_mv": fundamental.mean() * 1e3,
        "im3_uv": products.mean() * 1e6,
        "iip3_dbm": iip3,
        "iip3_lower_level_dbm": twotone.iip3_dbm(LOWER_LEVEL_DBM, *records["lower_level"]),
        "im3_growth": twotone.im3_growth(LEVEL_DBM, products, LOWER_LEVEL_DBM, records["lower_level"][1]),
        "iip3_half_step_change_db": abs(twotone.iip3_dbm(LEVEL_DBM, *records["half_step"]) - iip3),
    }
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
