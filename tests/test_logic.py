import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_eisel_ctrl_exhaustive(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"

    image = tmp_path / "tb_eisel_ctrl.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-o", str(image),
         str(ROOT / "tests/logic/tb_eisel_ctrl.sv"), str(ROOT / "rtl/eisel_ctrl.sv")],
        cwd=tmp_path, capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr

    run = subprocess.run([vvp, "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    vectors = re.search(r"^vectors = (\d+)$", run.stdout, re.M)
    mismatches = re.search(r"^mismatches = (\d+)$", run.stdout, re.M)
    assert vectors and mismatches, f"bench printed no result:\n{run.stdout}"
    assert int(vectors[1]) == 4096, run.stdout
    assert int(mismatches[1]) == 0, run.stdout
