import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/eisel_ctrl.sv"]
GATES = [ROOT / "build/logic/eisel_ctrl.v"]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in RTL + GATES:
        if not path.is_file():
            raise SystemExit(f"{path} is missing (make logic)")

    try:
        designs = {"rtl": (RTL, []), "gates": (GATES + icarus.cell_models(), icarus.GATE_DEFINES)}
        totals = dict.fromkeys(icarus.TESTBENCHES.values(), 0)
        for testbench, name in icarus.TESTBENCHES.items():
            for design, (sources, defines) in designs.items():
                found = icarus.simulate(testbench, design, sources, folder, defines)
                print(f"# {testbench} on the {design}: {name} {found[name]}")
                totals[name] += found[name]
    except icarus.IcarusError as error:
        print(error, file=sys.stderr)
        raise SystemExit(1) from None

    print(f"vectors = {2 ** icarus.INPUT_BITS}")
    for name, total in totals.items():
        print(f"{name} = {total}")


if __name__ == "__main__":
    main()
