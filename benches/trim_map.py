import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, ngspice, session, top


def main():
    corner = top.corner_from_environment()
    pairs = session.EVERY_CODE

    # one session steps through the codes, so every code sees the same die
    control = [".control"] + session.code_lines(pairs, corner.vdd) + [".endc", ".end", ""]
    for name in ("ac.raw", "noise.raw"):
        (corner.folder / name).unlink(missing_ok=True)
    deck = corner.folder / "trim_map.spice"
    deck.write_text(top.circuit(corner, "Eisel trim map") + "\n".join(control))
    ngspice.run(deck, corner.folder)

    found = {f"{name}_b{bias_code}_r{rf_code}": figures[name]
             for (bias_code, rf_code), figures in session.code_figures(corner, pairs).items() for name in session.FIGURES}
    print("\n".join(bench.figure_lines(found)))


if __name__ == "__main__":
    main()
