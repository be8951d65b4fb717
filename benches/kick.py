import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import bench, ngspice, raw, top, transient

# Meant for ss_cold and ff_cold (signoff sim signoff/eisel.toml kick --corner ss_cold,ff_cold);
# it runs at any corner that it is given, and no row reads it.
CODES = (0, 4)  # bias and RF code together
EDGE_S = 100e-12
WIDTH_S = 2e-9
KICKS = {"rfin": (5e-9, 1e-3), "outn": (155e-9, 0.2e-3)}  # pin: start, current
STOP_S = 305e-9


def main():
    corner = top.corner_from_environment()
    text = top.circuit(corner, "Eisel current kicks")
    # a 1 uF block keeps the kick's charge from reading as a slow tail at RFIN
    text = top.replaced(text, "cblock src_r rfin 1n", "cblock src_r rfin 1u")
    text += "\n* KICKS\n" + "\n".join(f"ikick_{pin} 0 {pin} {transient.kick_pulse(start, amps, EDGE_S, WIDTH_S)}"
                                      for pin, (start, amps) in KICKS.items())

    control = [".control", "set appendwrite"]
    for code in CODES:
        control += [top.alter_pins(code, code, False, 15, corner.vdd), f"tran 20p {STOP_S:g} 0 50p",
                    "write kick.raw v(outp) v(outn) v(rfin)"]
    control += [".endc", ".end", ""]
    deck = corner.folder / "kick.spice"
    (corner.folder / "kick.raw").unlink(missing_ok=True)
    deck.write_text(text + "\n" + "\n".join(control))
    ngspice.run(deck, corner.folder)

    plots = raw.read_raw(corner.folder / "kick.raw").plots
    if len(plots) != len(CODES):
        raise SystemExit(f"kick.raw holds {len(plots)} transient runs, not {len(CODES)}")
    settles = {}
    print("# after each kick: time until the deviation stays within 1% of its peak, and the whole swings above 1%;"
          " with three or more, the ratio of each swing to the one a cycle before and the ringing frequency")
    starts = {pin: start for pin, (start, _) in KICKS.items()}
    for code, plot in zip(CODES, plots):
        outputs = (np.real(plot[name]) for name in ("v(outp)", "v(outn)", "v(rfin)"))
        figures, settled = transient.kick_figures(np.real(plot.scale), *outputs, starts, WIDTH_S + 2 * EDGE_S, code)
        settles.update(settled)
        print("\n".join(bench.figure_lines(figures)))
    label, figures = transient.slowest_kick(settles)
    print(f"# slowest: {label}")
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
