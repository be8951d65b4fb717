import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from eisel.ngspice import run  # noqa: E402


def simulate(deck_name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = shutil.copy(CASES / deck_name, folder)
    log = run(deck, folder)
    return folder, log


# SIMULATED CASES
# each deck runs once per session in pytest's own temporary folder
@pytest.fixture(scope="session")
def pad_run(tmp_path_factory):
    return simulate("pad_6db.spice", tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="session")
def divider_run(tmp_path_factory):
    return simulate("divider_plots.spice", tmp_path_factory.mktemp("divider"))


@pytest.fixture(scope="session")
def noise_pair_run(tmp_path_factory):
    return simulate("noise_pair.spice", tmp_path_factory.mktemp("noise_pair"))


@pytest.fixture(scope="session")
def kit_noise_run(tmp_path_factory):
    return simulate("kit_noise.spice", tmp_path_factory.mktemp("kit_noise"))
