import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def reference_current(value):
    environment = {key: item for key, item in os.environ.items() if key != "SIGNOFF_IREF"}
    if value is not None:
        environment["SIGNOFF_IREF"] = value
    return subprocess.run([sys.executable, "-c", "from eisel import top; print(top.IREF_AMPS)"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_corner_sets_iref():
    assert float(reference_current("9e-05").stdout) == 90e-6
    assert float(reference_current("1.1e-4").stdout) == 110e-6


def test_iref_defaults_to_100_ua():
    assert float(reference_current(None).stdout) == 100e-6


def test_garbled_iref_fails():
    assert reference_current("ninety").returncode != 0
