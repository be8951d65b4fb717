import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import bench, ngspice, raw, top, transient

RAMP_S = 1e-6
STOP_S = 10e-6
BAND = 0.02
CORE_NETS = ("fb", "xcore.n1")  # branch N's output and MN1's drain
SENSOR_NETS = ("v(xtop.outn_s)", "v(xtop.n1_s)")


def watched(corner):
    netlist = corner.netlist.read_text()
    return ("i(vsup)", "v(rfin)", *(f"v({top.core_net(netlist, net)})" for net in CORE_NETS), *SENSOR_NETS)


def final_values(corner, names):
    """The operating point with the supply up, which every watched quantity must reach."""
    control = [".control", top.alter_pins(top.NOMINAL, top.NOMINAL, True, 2, corner.vdd), "op"]
    control += [f"let final_{transient.label(name)} = {name}" for name in names]
    control += [f"print final_{transient.label(name)}" for name in names]
    deck = corner.folder / "final.spice"
    deck.write_text(top.circuit(corner, "Eisel operating point") + "\n".join(control + [".endc", ".end", ""]))
    log = ngspice.run(deck, corner.folder)
    return {name: ngspice.printed(log, f"final_{transient.label(name)}") for name in names}


def main():
    corner = top.corner_from_environment()
    names = watched(corner)
    finals = final_values(corner, names)

    # supply and high pins ramp together from zero
    text = top.circuit(corner, "Eisel start-up")
    ramp = f"pwl(0 0 {RAMP_S:g} {corner.vdd:g})"
    text = top.replaced(text, "vsup vdd 0 {vdd}", f"vsup vdd 0 {ramp}")
    for pin, high in top.pin_levels(top.NOMINAL, top.NOMINAL, True, 2, 1).items():
        text = top.replaced(text, f"v{pin.lower()} {pin.lower()}_drive 0 0", f"v{pin.lower()} {pin.lower()}_drive 0 {ramp if high else 0}")

    control = [".control", f"tran 2n {STOP_S:g} uic", "write startup.raw " + " ".join(names), ".endc", ".end", ""]
    deck = corner.folder / "startup.spice"
    deck.write_text(text + "\n".join(control))
    ngspice.run(deck, corner.folder)

    plot = raw.read_raw(corner.folder / "startup.raw").plots[-1]
    records = {name: np.real(plot[name]) for name in names}
    figures = transient.startup_figures(np.real(plot.scale), records, finals, BAND, RAMP_S, "i(vsup)")
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
