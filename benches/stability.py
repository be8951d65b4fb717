import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, ngspice, raw, stability, top

CODES = range(5)
PORTS = ("rfin", "outp", "outn")
BAND_HZ = (10e6, 20e9)
BELOW_BAND_HZ = (1e3, 10e6)


def main():
    corner = top.corner_from_environment()

    # one run per port, a current into that port alone, with the mixer on both outputs
    control = [".control", "set appendwrite"]
    for bias_code in CODES:
        for rf_code in CODES:
            control.append(top.alter_pins(bias_code, rf_code, False, 15, corner.vdd))
            for port in PORTS:
                control += [f"alter iport_{other} ac={int(other == port)}" for other in PORTS]
                control += [f"ac dec 20 {BELOW_BAND_HZ[0]:g} {BAND_HZ[1]:g}",
                            "write twoport.raw " + " ".join(f"v({name})" for name in PORTS)]
    control += [".endc", ".end", ""]

    ports = ["", "* TEST CURRENTS"] + [f"iport_{port} 0 {port} dc 0 ac 0" for port in PORTS] + [""]
    deck = corner.folder / "stability.spice"
    (corner.folder / "twoport.raw").unlink(missing_ok=True)
    deck.write_text(top.circuit(corner, "Eisel two-port stability", tester_load=False, source=False)
                    + "\n".join(ports + control))
    ngspice.run(deck, corner.folder)

    results = stability.code_results(raw.read_raw(corner.folder / "twoport.raw").plots, PORTS, CODES,
                                     {"band": BAND_HZ, "below": BELOW_BAND_HZ})

    print("# differential output against RFIN, each output on its mixer load; the row reads mu_min")
    for span, name in (("band", "mu_min"), ("below", "mu_min_below_band")):
        print("\n".join(bench.figure_lines(stability.least_stable_figures(results["differential", span], name))))
    print("# one output alone, or both in common mode, against RFIN, over the same band")
    for output in ("outp", "outn", "common"):
        print("\n".join(bench.figure_lines(stability.least_stable_figures(results[output, "band"], f"mu_min_{output}"))))


if __name__ == "__main__":
    main()
