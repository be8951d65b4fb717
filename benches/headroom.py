import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import ngspice, top

CELLS = {"lna_core": "xtop.xcore", "replica_sensor": "xtop.xsensor"}


def transistors(netlist, cell):
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", netlist.read_text())
    if not body:
        raise SystemExit(f"{netlist} holds no .subckt {cell}")
    return re.findall(r"(?im)^(x\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\b", body[1])


def main():
    corner = top.corner_from_environment()
    probes = []
    for cell, path in CELLS.items():
        for name, model in transistors(corner.netlist, cell):
            probes.append((f"{cell}_{name.lower()}", f"@m.{path}.{name.lower()}.m{model}"))
    if not probes:
        raise SystemExit("no transistors found to probe")

    control = [".control", top.alter_pins(top.NOMINAL, top.NOMINAL, True, 2, corner.vdd), "op"]
    for label, device in probes:
        control.append(f"let margin_{label} = abs({device}[vds]) - abs({device}[vdsat])")
        control.append(f"print margin_{label}")
    deck = corner.folder / "headroom.spice"
    deck.write_text(top.circuit(corner, "Eisel saturation margins") + "\n".join(control + [".endc", ".end", ""]))
    log = ngspice.run(deck, corner.folder)

    margins = {label: ngspice.printed(log, f"margin_{label}") for label, _ in probes}
    for label, volts in sorted(margins.items(), key=lambda item: item[1]):
        print(f"margin_{label}_v = {volts:.4f}")
    worst = min(margins, key=margins.get)
    print(f"# smallest margin above saturation: {worst}")
    print(f"margin_min_v = {margins[worst]:.4f}")


if __name__ == "__main__":
    main()
