import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def reference_current(value, name="SIGNOFF_IREF", figure="IREF_AMPS"):
    environment = {key: item for key, item in os.environ.items() if key not in ("SIGNOFF_IREF", "SIGNOFF_TESTER_IREF")}
    if value is not None:
        environment[name] = value
    return subprocess.run([sys.executable, "-c", f"from eisel import top; print(top.{figure})"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_corner_sets_iref():
    assert float(reference_current("9e-05").stdout) == 90e-6
    assert float(reference_current("1.1e-4").stdout) == 110e-6


def test_iref_defaults_to_100_ua():
    assert float(reference_current(None).stdout) == 100e-6


def test_garbled_iref_fails():
    assert reference_current("ninety").returncode != 0


def test_tester_iref_is_apart_from_operating_iref():
    assert float(reference_current("9.7e-05", "SIGNOFF_TESTER_IREF", "TESTER_IREF_AMPS").stdout) == 97e-6
    assert float(reference_current("9.7e-05", "SIGNOFF_TESTER_IREF", "IREF_AMPS").stdout) == 100e-6
    assert float(reference_current("9e-05", "SIGNOFF_IREF", "TESTER_IREF_AMPS").stdout) == 100e-6


def test_garbled_tester_iref_fails():
    assert reference_current("ninety", "SIGNOFF_TESTER_IREF", "TESTER_IREF_AMPS").returncode != 0
