import shutil

import pytest

from conftest import CASES
from eisel.ngspice import NgspiceError, printed, run


def test_start_up_file_and_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = shutil.copy(CASES / "noise_pair.spice", tmp_path)
    log = run(deck, tmp_path)
    assert (tmp_path / ".spiceinit").read_text().split("\n")[:3] == [
        "set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    assert "hs a" in log
    assert (tmp_path / "noise_pair.log").read_text() == log
    assert (tmp_path / "noise_pair.raw").is_file()


def test_failed_deck_raises(tmp_path):
    deck = shutil.copy(CASES / "missing_include.spice", tmp_path)
    with pytest.raises(NgspiceError, match="not_there.spice"):
        run(deck, tmp_path)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(NgspiceError, match="no such deck"):
        run(tmp_path / "absent.spice", tmp_path)


def test_error_line_after_progress_output(tmp_path):
    deck = tmp_path / "no_plot.spice"
    deck.write_text("plot that does not exist\nvin in 0 dc 0 ac 1\nr1 in 0 1k\n"
                    ".control\nnoise v(in) vin lin 1 1k 1k 1\nsetplot noise9\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="no such plot"):
        run(deck, tmp_path)


def test_printed_reads_one_value():
    log = "Doing analysis\nsense3 = 4.500000e-01\nsense30 = 9.9e-01\n"
    assert printed(log, "sense3") == pytest.approx(0.45)
    assert printed(log, "sense30") == pytest.approx(0.99)


def test_printed_rejects_a_missing_or_repeated_value():
    with pytest.raises(NgspiceError):
        printed("sense1 = 1.0\n", "sense2")
    with pytest.raises(NgspiceError):
        printed("sense1 = 1.0\nsense1 = 2.0\n", "sense1")
