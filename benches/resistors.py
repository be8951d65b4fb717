import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import resistors, top  # noqa: E402
from eisel.netlist import NetlistError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build/netlist/eisel_core.spice"
CELL = "eisel_core"
CHILDREN = ("lna_core", "rf_bank", "replica_sensor")


def main():
    corner = top.corner_from_environment()
    if not SCHEMATIC.is_file():
        raise SystemExit(f"{SCHEMATIC} is missing (make netlists)")
    extracted = corner.netlist.read_text()

    # Under --schematic signoff hands over the schematic, which would only be compared with itself.
    if re.search(rf"(?im)^\.subckt\s+({'|'.join(CHILDREN)})\b", extracted):
        raise SystemExit(f"{corner.netlist} holds the schematic's cells, not the extracted {CELL}")

    try:
        wanted = resistors.resistors(SCHEMATIC.read_text(), CELL)
        drawn = resistors.resistors(extracted, CELL)
    except NetlistError as error:
        raise SystemExit(f"a resistor cannot be read: {error}") from None
    for found, where in ((wanted, SCHEMATIC), (drawn, corner.netlist)):
        if not found:
            raise SystemExit(f"{where} holds no kit resistor in {CELL}")

    # TOTALS
    print(f"# {len(wanted)} resistors in the schematic, {len(drawn)} in the extracted layout")
    for found, where in ((wanted, "schematic"), (drawn, "layout")):
        dropped = resistors.shorted(found)
        if dropped:
            names = " ".join(item.name for item in dropped)
            print(f"# shorted end to end in the {where}, left out as LVS leaves them out: {names}")
    want, have = resistors.totals(wanted), resistors.totals(drawn)
    for size in sorted(set(want) | set(have)):
        print(f"# {resistors.describe(size)}: {want[size]} in the schematic, {have[size]} in the layout")

    # GROUPS BETWEEN NAMED NETS
    lines = resistors.differences(wanted, drawn)
    for line in lines:
        print(line)
    print(f"resistor_differences = {len(lines)}")


if __name__ == "__main__":
    main()
