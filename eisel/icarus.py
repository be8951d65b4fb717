import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = {  # testbench: the count that it prints
    "tb_eisel_ctrl": "failures",
    "tb_eisel_ctrl_reset": "unknown_outputs",
}
INPUT_BITS = 11  # bias_code, rf_code, sense_en, sense_sel
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class IcarusError(RuntimeError):
    pass


def cell_models():
    """The kit's functional Verilog of sky130_fd_sc_hd, for a gate netlist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise IcarusError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise IcarusError(f"the kit's cell models are missing: {', '.join(missing)}")
    return models


def counts(log, names):
    """Exactly one line "name = integer" for each name, and no other line that starts with one."""
    found = {}
    for line in log.splitlines():
        word = line.split(" ", 1)[0]
        if word not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match[1] in found:
            raise IcarusError(f"unreadable or repeated count: {line!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise IcarusError(f"no {', '.join(missing)} in the log:\n{log}")
    return found


def run(command, folder):
    if not shutil.which(command[0]):
        raise IcarusError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{command[0]} still running after 300 s") from None
    if result.returncode != 0:
        raise IcarusError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def simulate(testbench, design, sources, folder, defines=()):
    """Run one testbench of tests/logic on one design and return its counts.

    The testbench must have applied every one of the 2**INPUT_BITS input words.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sources:
        if not Path(path).is_file():
            raise IcarusError(f"{path} is missing")
    image = folder / f"{testbench}_{design}.vvp"
    log = run(["iverilog", "-g2012", *defines, "-o", str(image), str(ROOT / f"tests/logic/{testbench}.sv"),
               *map(str, sources)], folder)
    if "warning" in log.lower():
        raise IcarusError(f"iverilog warned on {testbench} with the {design}:\n{log}")
    log = run(["vvp", "-n", str(image)], folder)
    (folder / f"{testbench}_{design}.log").write_text(log)

    found = counts(log, ["inputs", "vectors", TESTBENCHES[testbench]])
    if found["inputs"] != INPUT_BITS or found["vectors"] != 2 ** INPUT_BITS:
        raise IcarusError(f"{testbench} applied {found['vectors']} distinct words to {found['inputs']} input bits "
                          f"of the {design}, not all {2 ** INPUT_BITS} words of {INPUT_BITS} bits")
    return found
