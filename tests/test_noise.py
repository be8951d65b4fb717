import pytest

from eisel.noise import contributions, device_of
from eisel.raw import Plot, read_raw


# TWO RESISTORS
# r1 (1k) and xload.ra (3k) drive one node, so their noise powers there go as 1/R, 3 to 1
def test_shares_of_two_resistors(noise_pair_run):
    folder, _ = noise_pair_run
    raw = read_raw(folder / "noise_pair.raw")
    assert [plot.name for plot in raw.plots] == ["Noise Spectral Density Curves"] * 2 + ["Integrated Noise"]
    for plot in raw.plots:
        shares = contributions(plot)
        assert set(shares) == {"r1", "xload.ra"}
        assert shares["r1"] == pytest.approx(0.75, abs=1e-6)
        assert shares["xload.ra"] == pytest.approx(0.25, abs=1e-6)


def test_shares_at_a_later_point(noise_pair_run):
    folder, _ = noise_pair_run
    spectrum = read_raw(folder / "noise_pair.raw").plots[1]
    assert len(spectrum.scale) == 7
    assert contributions(spectrum, point=6)["r1"] == pytest.approx(0.75, abs=1e-6)


def test_plot_without_generators_is_refused(noise_pair_run):
    folder, _ = noise_pair_run
    plot = read_raw(folder / "noise_pair.raw").plots[0]
    bare = Plot(name=plot.name, vectors={name: plot.vectors[name] for name in ("frequency", "onoise_spectrum")})
    with pytest.raises(ValueError, match="points per summary"):
        contributions(bare)
    with pytest.raises(ValueError, match="onoise"):
        contributions(Plot(name="AC Analysis", vectors={"frequency": plot.scale}))


def test_double_counting_is_caught(noise_pair_run):
    folder, _ = noise_pair_run
    plot = read_raw(folder / "noise_pair.raw").plots[0]
    vectors = dict(plot.vectors, onoise_r9=plot.vectors["onoise_r1"])
    with pytest.raises(ValueError, match="add up"):
        contributions(Plot(name=plot.name, vectors=vectors))


# KIT DEVICES
def test_kit_devices_are_grouped_by_instance(kit_noise_run):
    folder, _ = kit_noise_run
    raw = read_raw(folder / "kit_noise.raw")
    for plot in raw.plots:
        shares = contributions(plot)
        assert set(shares) == {"xamp.xm1", "xamp.xr1", "rs"}
        assert sum(shares.values()) == pytest.approx(1.0, abs=1e-9)
        assert shares["xamp.xm1"] > shares["xamp.xr1"] > shares["rs"] > 0


@pytest.mark.parametrize("element, device", [
    ("rs", "rs"),
    ("r.xload.ra", "xload.ra"),
    ("m.xamp.xm1.msky130_fd_pr__nfet_01v8", "xamp.xm1"),
    ("m.xm1.msky130_fd_pr__pfet_01v8_lvt", "xm1"),
    ("r.xamp.xr1.x0.rbody", "xamp.xr1"),
    ("r.xamp.xr1.x0.rhead", "xamp.xr1"),
    ("r.xr2.rbody", "xr2"),
])
def test_device_names(element, device):
    assert device_of(element) == device
