import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, ngspice, raw, top

CODES = range(5)


def main():
    corner = top.corner_from_environment()
    pairs = [(bias_code, rf_code) for bias_code in CODES for rf_code in CODES]

    # one session steps through the codes, so every code sees the same die
    control = [".control", "set appendwrite"]
    for bias_code, rf_code in pairs:
        control += [top.alter_pins(bias_code, rf_code, False, 15, corner.vdd),
                    f"ac dec 20 {bench.BAND_HZ[0]:g} {bench.BAND_HZ[1]:g}",
                    f"write ac.raw v(rfin) i({top.SOURCE}) v(outp) v(outn)",
                    f"noise v(outp,outn) {top.SOURCE} lin 1 {bench.REPORT_HZ:g} {bench.REPORT_HZ:g} 1",
                    f"write noise.raw onoise_spectrum onoise_{top.SOURCE_RESISTOR}",
                    "destroy all"]
    control += [".endc", ".end", ""]
    for name in ("ac.raw", "noise.raw"):
        (corner.folder / name).unlink(missing_ok=True)
    deck = corner.folder / "trim_map.spice"
    deck.write_text(top.circuit(corner, "Eisel trim map") + "\n".join(control))
    ngspice.run(deck, corner.folder)

    ac_plots = raw.read_raw(corner.folder / "ac.raw").plots
    noise_plots = raw.read_raw(corner.folder / "noise.raw").plots
    if len(ac_plots) != len(pairs) or len(noise_plots) != len(pairs):
        raise SystemExit(f"{len(ac_plots)} AC and {len(noise_plots)} noise plots for {len(pairs)} codes")
    for (bias_code, rf_code), ac, spectrum in zip(pairs, ac_plots, noise_plots):
        figures = bench.trim_figures(corner, ac, spectrum)
        for name in ("gain_db", "nf_db", "s11_db"):
            print(f"{name}_b{bias_code}_r{rf_code} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
