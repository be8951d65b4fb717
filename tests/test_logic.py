import os
import shutil
import subprocess
from pathlib import Path

import pytest

from eisel import icarus

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def patched_rtl(folder, patch=None):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/eisel_ctrl.sv", folder / "rtl")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return folder / "rtl/eisel_ctrl.sv"


# COUNTS
def test_counts_reads_each_name_once():
    log = "# note\ninputs = 11\nvectors = 2048\nfailures = 3\nfailures_extra = 1\n"
    assert icarus.counts(log, ["inputs", "vectors", "failures"]) == {"inputs": 11, "vectors": 2048, "failures": 3}


@pytest.mark.parametrize("log", [
    "vectors = 2048\n",
    "vectors = 2048\nfailures = 1\nfailures = 0\n",
    "vectors = 2048\nfailures = x\n",
    "vectors = 2048\nfailures = -1\n",
    "vectors = 2048\nfailures 0\n",
    "",
])
def test_counts_fails_on_a_missing_repeated_or_garbled_count(log):
    with pytest.raises(icarus.IcarusError):
        icarus.counts(log, ["vectors", "failures"])


def test_cell_models_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(icarus.IcarusError):
        icarus.cell_models()


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="missing"):
        icarus.simulate("tb_eisel_ctrl", "rtl", [tmp_path / "absent.sv"], tmp_path)


# TESTBENCHES ON THE RTL
@pytest.mark.parametrize("testbench", icarus.TESTBENCHES)
def test_rtl_applies_every_word_and_passes(testbench, tmp_path):
    found = icarus.simulate(testbench, "rtl", [ROOT / "rtl/eisel_ctrl.sv"], tmp_path)
    assert found["inputs"] == 11
    assert found["vectors"] == 2048
    assert found[icarus.TESTBENCHES[testbench]] == 0


def test_swapped_rf_rows_fail_at_rf_codes_1_and_3(tmp_path):
    rtl = patched_rtl(tmp_path, ROOT / "tests/faults/rf_rows_swapped.patch")
    assert icarus.simulate("tb_eisel_ctrl", "rtl", [rtl], tmp_path)["failures"] == 512


def test_an_unknown_shorter_than_the_window_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, CASES / "short_unknown.patch")
    assert icarus.simulate("tb_eisel_ctrl_reset", "rtl", [rtl], tmp_path)["unknown_outputs"] == 2048
    assert icarus.simulate("tb_eisel_ctrl", "rtl", [rtl], tmp_path)["failures"] == 0


# SYNTHESIS CHECKS
def synthesise(folder, patch=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not shutil.which("yosys"):
        pytest.fail("synthesis needs PDK_ROOT and yosys")
    patched_rtl(folder, patch)
    shutil.copytree(ROOT / "synth", folder / "synth")
    (folder / "build/logic").mkdir(parents=True)
    (folder / "build/logic" / Path(LIBERTY).name).symlink_to(Path(pdk_root) / LIBERTY)
    result = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "synth/eisel_ctrl.ys"], cwd=folder,
                            capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"), timeout=120)
    return result.returncode, (folder / "yosys.log").read_text()


def test_synthesis_passes_on_the_rtl(tmp_path):
    code, log = synthesise(tmp_path)
    assert code == 0, log[-2000:]
    assert (tmp_path / "build/logic/eisel_ctrl.json").is_file()


def test_a_latch_built_as_loops_stops_synthesis_before_mapping(tmp_path):
    code, log = synthesise(tmp_path, CASES / "latch_bias_default.patch")
    assert code != 0
    assert "ERROR: Found 4 problems in 'check -assert'" in log
    assert "Executing HILOMAP pass" not in log
    assert not (tmp_path / "build/logic/eisel_ctrl.json").exists()


def test_an_inferred_latch_stops_synthesis(tmp_path):
    code, log = synthesise(tmp_path, CASES / "latch_sense_on.patch")
    assert code != 0
    assert "ERROR: Assertion failed: selection is not empty" in log
    assert not (tmp_path / "build/logic/eisel_ctrl.json").exists()
