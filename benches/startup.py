import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from eisel import ngspice, raw, top

RAMP_S = 1e-6
STOP_S = 8e-6
BAND = 0.02
WATCHED = ("i(vsup)", "v(xtop.fb)", "v(xtop.xcore.n1)", "v(xtop.outn_s)", "v(xtop.n1_s)")


def settle_time(time, values):
    """Time of the last sample outside 2% of the final value, the final value being the last microsecond's mean."""
    final = values[time >= STOP_S - 1e-6].mean()
    outside = np.nonzero(np.abs(values - final) > BAND * abs(final))[0]
    if final == 0 or outside.size == 0:
        raise SystemExit("a watched quantity is zero or never moved, so the run shows no start-up")
    return time[outside[-1]]


def main():
    corner = top.corner_from_environment()
    text = top.circuit(corner, "Eisel start-up", source=True)

    # supply and high pins ramp together from zero
    ramp = f"pwl(0 0 {RAMP_S:g} {corner.vdd:g})"
    text = text.replace("vsup vdd 0 {vdd}", f"vsup vdd 0 {ramp}")
    levels = top.pin_levels(top.NOMINAL, top.NOMINAL, True, 2, 1)
    for pin, high in levels.items():
        text = text.replace(f"v{pin.lower()} {pin.lower()}_drive 0 0", f"v{pin.lower()} {pin.lower()}_drive 0 {ramp if high else 0}")

    control = [".control", f"tran 2n {STOP_S:g} uic", "write startup.raw " + " ".join(WATCHED), ".endc", ".end", ""]
    deck = corner.folder / "startup.spice"
    deck.write_text(text + "\n".join(control))
    ngspice.run(deck, corner.folder)

    plot = raw.read_raw(corner.folder / "startup.raw").plots[-1]
    time = np.real(plot.scale)
    settled = {name: settle_time(time, np.real(plot[name])) for name in WATCHED}
    for name, when in settled.items():
        label = name.replace("(", "_").replace(")", "").replace(".", "_")
        print(f"settle_{label}_us = {(when - RAMP_S) * 1e6:.4f}")
    print(f"settle_us = {(max(settled.values()) - RAMP_S) * 1e6:.4f}")
    print(f"idle_current_ma = {-np.real(plot['i(vsup)'])[time >= STOP_S - 1e-6].mean() * 1e3:.4f}")


if __name__ == "__main__":
    main()
