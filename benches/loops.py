import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, loops, ngspice, raw, top

CODES = (0, 2, 4)  # every pair of bias and RF code, nine in all
SPLIT_NET = "fb"  # branch N's output, which drives every loop below
PLACES = {
    "boost": {"subckt": "lna_core", "touching": ("gg",)},     # through C3 to MN2's gate and on to RFIN
    "bank": {"model": "rf_bank"},                              # through the feedback bank to RFIN
    "selfbias": {"subckt": "lna_core", "touching": ("gn",)},  # through RB1 to MN1's gate
}
SERVO_NET = "vce"  # the cascode bias servo's output, at MPCO's gate
SERVOS = {
    "cascode": {"subckt": "lna_core", "touching": ("vcp",)},
    "cascode_sensor": {"subckt": "replica_sensor", "touching": ("vcp_s",)},  # no decoupling of its own
}
SWEEP = "ac dec 40 1e3 2e10"


def main():
    corner = top.corner_from_environment()
    text, probes = loops.insert_probes(top.cells_and_top(corner), SPLIT_NET, PLACES, top.PATHS)
    text, servo_probes = loops.insert_probes(text, SERVO_NET, SERVOS, top.PATHS)
    probes.update(servo_probes)
    cells = corner.folder / "loops_cells.spice"
    cells.write_text(text)

    # a voltage run and a current run for each loop at each pair of codes
    control = [".control", "set appendwrite"]
    runs = []
    for bias_code in CODES:
        for rf_code in CODES:
            # the sensor on, so that its copy of the servo runs too
            control.append(top.alter_pins(bias_code, rf_code, True, 15, corner.vdd))
            for name, probe in probes.items():
                control += [f"alter {probe.series} ac=1", SWEEP, f"write loops.raw {probe.load}",
                            f"alter {probe.series} ac=0", f"alter {probe.shunt} ac=1", SWEEP,
                            f"write loops.raw i({probe.series})", f"alter {probe.shunt} ac=0"]
                runs.append((name, bias_code, rf_code))
    control += [".endc", ".end", ""]

    # the 50 ohm source stays as a termination, but the probes must be the only AC sources
    circuit = top.circuit(corner, "Eisel loop gains", netlist=cells)
    circuit = top.replaced(circuit, top.SOURCE_LINE, f"{top.SOURCE} src 0 dc 0 ac 0")
    deck = corner.folder / "loops.spice"
    (corner.folder / "loops.raw").unlink(missing_ok=True)
    deck.write_text(circuit + "\n".join(control))
    ngspice.run(deck, corner.folder)

    margins = loops.run_margins(raw.read_raw(corner.folder / "loops.raw").plots, runs, probes)
    smallest, figures = loops.margin_figures(margins)

    print("# each loop split at branch N's output, and the cascode bias servos at MPCO's gate, "
          "at every pair of bias and RF codes 0, 2 and 4 with the sensor on")
    print(f"# a loop that never reaches 0 dB prints its gain margin; it counts as 180 degrees with at least "
          f"{loops.SAFE_GAIN_MARGIN_DB:g} dB, otherwise as its phase margin at its peak (counted_deg)")
    print(f"# smallest: the {smallest} loop")
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
