import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VECTORS = 4096
RTL = [ROOT / "rtl/eisel_ctrl.sv"]
GATES = [ROOT / "build/logic/eisel_ctrl.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
BENCHES = {  # testbench: the count that it prints
    "tb_eisel_ctrl": "failures",
    "tb_eisel_ctrl_reset": "unknown_outputs",
}


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


# Exactly one line "name = integer" for each expected count, and no other line
# that starts with one of those names.
def counts(log, names):
    found = {}
    for line in log.splitlines():
        word = line.split(" ", 1)[0]
        if word not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match[1] in found:
            fail(f"unreadable or repeated count: {line!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} in the log:\n{log}")
    return found


def simulate(bench, design, sources, defines, folder):
    image = folder / f"{bench}_{design}.vvp"
    log = run(["iverilog", "-g2012", *defines, "-o", str(image), str(ROOT / f"tests/logic/{bench}.sv"),
               *map(str, sources)], folder)
    if "warning" in log.lower():
        fail(f"iverilog warned on {bench} with the {design}:\n{log}")
    log = run(["vvp", "-n", str(image)], folder)
    (folder / f"{bench}_{design}.log").write_text(log)
    return counts(log, ["vectors", BENCHES[bench]])


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for path in RTL + GATES:
        if not path.is_file():
            fail(f"{path} is missing (make logic)")

    designs = {"rtl": (RTL, []), "gates": (GATES + cell_models(), GATE_DEFINES)}
    totals = dict.fromkeys(BENCHES.values(), 0)
    for bench, name in BENCHES.items():
        for design, (sources, defines) in designs.items():
            found = simulate(bench, design, sources, defines, folder)
            if found["vectors"] != VECTORS:
                fail(f"{bench} ran {found['vectors']} vectors on the {design}, not {VECTORS}")
            print(f"# {bench} on the {design}: {name} {found[name]}")
            totals[name] += found[name]

    print(f"vectors = {VECTORS}")
    for name, total in totals.items():
        print(f"{name} = {total}")


if __name__ == "__main__":
    main()
