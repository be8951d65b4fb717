import numpy as np
import pytest

from eisel.raw import read_raw
from eisel.rf import noise_figure_db, transducer_gain_db

LOSS_DB = 6.0
TEMPERATURES_C = (16.85, 27.0, 85.0)


def expected_nf_db(temp_c):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * np.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)


def noise_plots(folder):
    raw = read_raw(folder / "pad_6db.raw")
    plots = [plot for plot in raw.plots if plot.name == "Noise Spectral Density Curves"]
    assert len(plots) == len(TEMPERATURES_C)
    return raw, plots


def test_pad_runs_at_each_temperature(pad_run):
    _, log = pad_run
    for temp_c in TEMPERATURES_C:
        assert f"Doing analysis at TEMP = {temp_c:.6f}" in log


def test_pad_loss_from_ac(pad_run):
    folder, _ = pad_run
    raw, _ = noise_plots(folder)
    ac = raw["AC Analysis"]
    assert transducer_gain_db(ac["v(out)"], ac["v(src)"])[0] == pytest.approx(-LOSS_DB, abs=1e-6)


@pytest.mark.parametrize("index, temp_c", list(enumerate(TEMPERATURES_C)))
def test_pad_noise_figure(pad_run, index, temp_c):
    folder, _ = pad_run
    _, plots = noise_plots(folder)
    plot = plots[index]

    # ngspice gives noise as a density in V/sqrt(Hz)
    total = plot["onoise_spectrum"][0] ** 2
    source = plot["onoise_rsource"][0] ** 2
    nf_db = noise_figure_db(total, source, temp_c)

    assert nf_db == pytest.approx(expected_nf_db(temp_c), abs=0.01)
    if temp_c == 16.85:
        assert nf_db == pytest.approx(LOSS_DB, abs=0.05)


def test_pad_noise_figure_moves_with_temperature(pad_run):
    folder, _ = pad_run
    _, plots = noise_plots(folder)
    figures = [noise_figure_db(plot["onoise_spectrum"][0] ** 2, plot["onoise_rsource"][0] ** 2, temp_c)
               for plot, temp_c in zip(plots, TEMPERATURES_C)]
    assert figures[2] - figures[0] == pytest.approx(expected_nf_db(85.0) - LOSS_DB, abs=0.01)
    assert figures[2] - figures[0] > 0.6


def test_bench_load_adds_no_noise(pad_run):
    folder, _ = pad_run
    _, plots = noise_plots(folder)
    assert not any("rload" in name for name in plots[0].vectors)
