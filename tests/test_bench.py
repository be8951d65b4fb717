import numpy as np
import pytest

from eisel import bench, top
from eisel.raw import Plot

BOLTZMANN = 1.380649e-23
FREQUENCY = np.array([1e8, 2e8, 5e8, 1e9])


def corner_at(temp_c):
    return top.Corner("c", "tt", 1.8, temp_c, "1", None, None, None)


def ac_plot(z_in, v_outp, v_outn, frequency=FREQUENCY):
    v_rfin = np.full(len(frequency), 0.8 + 0.1j)
    vectors = {"frequency": np.asarray(frequency, complex), "v(rfin)": v_rfin,
               f"i({top.SOURCE})": -v_rfin / np.asarray(z_in, complex),
               "v(outp)": np.asarray(v_outp, complex), "v(outn)": np.asarray(v_outn, complex)}
    return Plot(name="AC Analysis", vectors=vectors)


def noise_plot(source_psd, device_psd):
    # ngspice keeps densities in V/sqrt(Hz); the source's own part and one device
    vectors = {"frequency": np.array([1e9]), "onoise_spectrum": np.sqrt([source_psd + device_psd]),
               f"onoise_{top.SOURCE_RESISTOR}": np.sqrt([source_psd]), "onoise_m.xtop.xcore.xmn1.msky130_fd_pr__nfet_01v8":
               np.sqrt([device_psd])}
    return Plot(name="Noise Spectral Density Curves", vectors=vectors)


GOOD = dict(z_in=[100.0, 50.0, 60.0, 75.0], v_outp=[1, 1, 1, 5.0], v_outn=[1, 1, 1, -4.0 * np.exp(1j * np.radians(10))])


# TRIM FIGURES
def test_gain_is_the_differential_output_over_half_the_emf():
    figures = bench.trim_figures(corner_at(27.0), ac_plot(**GOOD), noise_plot(1e-18, 1e-18))
    # the source EMF is 2, so the available voltage is 1
    assert top.SOURCE_EMF == 2.0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(5.0 + 4.0 * np.exp(1j * np.radians(10)))), abs=1e-9)


@pytest.mark.parametrize("z_in, worst_db, at_1ghz_db", [
    ([100.0, 50.0, 60.0, 75.0], 20 * np.log10(1 / 3), 20 * np.log10(1 / 5)),
    ([75.0, 50.0, 60.0, 100.0], 20 * np.log10(1 / 3), 20 * np.log10(1 / 3)),
    ([60.0, 25.0, 75.0, 50.0], 20 * np.log10(1 / 3), None),
])
def test_s11_is_the_worst_over_the_band(z_in, worst_db, at_1ghz_db):
    figures = bench.trim_figures(corner_at(27.0), ac_plot(z_in, GOOD["v_outp"], GOOD["v_outn"]), noise_plot(1e-18, 1e-18))
    assert figures["s11_db"] == pytest.approx(worst_db, abs=1e-9)
    if at_1ghz_db is None:
        assert figures["s11_1ghz_db"] < -200
    else:
        assert figures["s11_1ghz_db"] == pytest.approx(at_1ghz_db, abs=1e-9)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_noise_figure_at_the_corner_temperature(temp_c):
    # a device as noisy as the source: F = 1 + T/290 once the source is referred to 290 K
    figures = bench.trim_figures(corner_at(temp_c), ac_plot(**GOOD), noise_plot(2e-18, 2e-18))
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + (temp_c + 273.15) / 290), abs=1e-9)


def test_balance_at_1_ghz():
    figures = bench.trim_figures(corner_at(27.0), ac_plot(**GOOD), noise_plot(1e-18, 1e-18))
    assert figures["balance_amplitude_db"] == pytest.approx(20 * np.log10(5 / 4), abs=1e-9)
    assert figures["balance_phase_deg"] == pytest.approx(10.0, abs=1e-9)


@pytest.mark.filterwarnings("ignore:invalid value")
def test_trim_figures_fail_on_garbled_plots():
    z_in = [100.0, np.nan, 60.0, 75.0]
    with pytest.raises(ValueError):
        bench.trim_figures(corner_at(27.0), ac_plot(z_in, GOOD["v_outp"], GOOD["v_outn"]), noise_plot(1e-18, 1e-18))
    with pytest.raises(ValueError):
        bench.trim_figures(corner_at(27.0), ac_plot(**GOOD, frequency=[1e8, 2e8, 5e8, 9e8]), noise_plot(1e-18, 1e-18))
    with pytest.raises(ValueError):
        bench.trim_figures(corner_at(27.0), ac_plot(**GOOD, frequency=[2e8, 3e8, 5e8, 1e9]), noise_plot(1e-18, 1e-18))


# SWEEP POINTS
def test_point_and_band():
    assert bench.point_at([1e8, 5e8, 1.0004e9], 1e9) == 2
    with pytest.raises(ValueError):
        bench.point_at([1e8, 5e8, 1.01e9], 1e9)
    np.testing.assert_array_equal(bench.in_band([5e7, 1e8, 1e9, 2e9], 1e8, 1e9), [False, True, True, False])
    with pytest.raises(ValueError):
        bench.in_band([2e8, 1e9], 1e8, 1e9)


@pytest.mark.parametrize("frequency", [[1e8, np.nan, 1e9], [np.nan, 1e8, 1e9], [1e8, 1e9, np.inf], [1e8, -np.inf, 1e9], []])
def test_a_sweep_with_a_point_that_is_not_a_number_is_refused(frequency):
    with pytest.raises(ValueError):
        bench.point_at(frequency, 1e9)
    with pytest.raises(ValueError):
        bench.in_band(frequency, 1e8, 1e9)


@pytest.mark.parametrize("target", [np.nan, np.inf, 0.0])
def test_a_target_that_is_not_a_frequency_is_refused(target):
    with pytest.raises(ValueError):
        bench.point_at([1e8, 1e9], target)


def test_gain_at_1_ghz_is_not_taken_from_another_point():
    # a NaN between 100 MHz and 1 GHz must not hand the 100 MHz gain on as the 1 GHz gain
    frequency = [1e8, np.nan, 5e8, 1e9]
    with pytest.raises(ValueError):
        bench.trim_figures(corner_at(27.0), ac_plot(**GOOD, frequency=frequency), noise_plot(1e-18, 1e-18))


def test_noise_figure_is_read_at_1_ghz_of_a_sweep():
    # five times the device noise at 500 MHz must not move NF or the parts at 1 GHz
    low, swept = noise_plot(1e-18, 5e-18), noise_plot(1e-18, 1e-18)
    low.vectors["frequency"] = np.array([5e8])
    swept.vectors = {name: np.concatenate([low.vectors[name], vector]) for name, vector in swept.vectors.items()}
    at_one_point = bench.trim_figures(corner_at(27.0), ac_plot(**GOOD), noise_plot(1e-18, 1e-18))["nf_db"]
    assert bench.trim_figures(corner_at(27.0), ac_plot(**GOOD), swept)["nf_db"] == pytest.approx(at_one_point, abs=1e-12)
    assert bench.noise_parts(swept) == pytest.approx(bench.noise_parts(noise_plot(1e-18, 1e-18)))


# POWER AND NOISE PARTS
def test_supply_power_counts_the_supply_and_the_reference_in_mw():
    # ngspice gives -4 mA through a supply that delivers 4 mA
    assert bench.supply_power_mw(-4e-3, 1.8, 0.6) == pytest.approx(7.2 + 0.06, rel=1e-12)
    assert bench.supply_power_mw(-5.3e-3, 1.8, 0.7) == pytest.approx(9.61, rel=1e-12)
    assert bench.supply_power_mw(-5.3e-3, 1.62, 0.7) == pytest.approx(8.656, rel=1e-12)
    assert top.IREF_AMPS == 100e-6


@pytest.mark.parametrize("current, vdd, iref_volts", [(np.nan, 1.8, 0.6), (-4e-3, np.inf, 0.6), (-4e-3, 1.8, np.nan)])
def test_supply_power_refuses_what_is_not_a_number(current, vdd, iref_volts):
    with pytest.raises(ValueError):
        bench.supply_power_mw(current, vdd, iref_volts)


def test_currents_in_microamps_and_milliamps_keep_their_sign():
    # a source that delivers current reads negative in ngspice, and so does its figure
    assert bench.microamps(5.51e-6) == pytest.approx(5.51, rel=1e-12)
    assert bench.microamps(-3.2e-8) == pytest.approx(-0.032, rel=1e-12)
    assert bench.milliamps(5.3e-3) == pytest.approx(5.3, rel=1e-12)
    assert bench.milliamps(-150e-6) == pytest.approx(-0.15, rel=1e-12)
    assert bench.microamps(np.float64(0.0)) == 0.0
    assert type(bench.milliamps(np.float64(1e-3))) is float


@pytest.mark.parametrize("amps", [np.nan, np.inf, -np.inf])
def test_currents_refuse_what_is_not_a_number(amps):
    with pytest.raises(ValueError, match="not finite"):
        bench.microamps(amps)
    with pytest.raises(ValueError, match="not finite"):
        bench.milliamps(amps)


def test_tracking_is_the_distance_between_the_nodes_in_mv():
    assert bench.tracking_mv(0.3512, 0.3422) == pytest.approx(9.0, abs=1e-9)
    assert bench.tracking_mv(0.3422, 0.3512) == pytest.approx(9.0, abs=1e-9)
    assert bench.tracking_mv(-0.0128, 0.0) == pytest.approx(12.8, abs=1e-9)
    assert bench.tracking_mv(np.float64(0.8), 0.8) == 0.0


@pytest.mark.parametrize("sensor, core", [(np.nan, 0.3), (0.3, np.nan), (np.inf, 0.3), (0.3, -np.inf)])
def test_tracking_refuses_a_node_voltage_that_is_not_a_number(sensor, core):
    with pytest.raises(ValueError, match="finite"):
        bench.tracking_mv(sensor, core)


def test_noise_parts_are_in_units_of_the_source():
    parts = bench.noise_parts(noise_plot(2e-18, 6e-18))
    assert parts == pytest.approx({"xtop.xcore.xmn1": 3.0, top.SOURCE_RESISTOR: 1.0})
    assert list(parts) == ["xtop.xcore.xmn1", top.SOURCE_RESISTOR]


def test_noise_part_figures_rank_the_largest_and_sum_the_rest():
    parts = {"xtop.xcore.xmn1": 0.2, "rsrc": 1.0, "xtop.xcore.xmp1": 0.5, "xtop.xbank.xr3": 0.03, "rt": 0.07}
    figures = bench.noise_part_figures(parts, 3)
    assert list(figures) == ["noise_part_rsrc", "noise_part_xtop_xcore_xmp1", "noise_part_xtop_xcore_xmn1", "noise_part_rest"]
    assert figures["noise_part_xtop_xcore_xmp1"] == 0.5
    assert figures["noise_part_rest"] == pytest.approx(0.1, abs=1e-15)
    assert bench.noise_part_figures(parts, 5)["noise_part_rest"] == 0


# PRINTED FIGURES
def test_figure_lines_print_whole_numbers_and_decimals():
    lines = bench.figure_lines({"bias_code": 3, "readings_in_range": True, "gain_db": 20.30449, "nf_db": np.float64(2.9)}, 3)
    assert lines == ["bias_code = 3", "readings_in_range = 1", "gain_db = 20.304", "nf_db = 2.900"]


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_figure_lines_refuse_what_is_not_a_number(value):
    with pytest.raises(ValueError, match="gain_db"):
        bench.figure_lines({"bias_code": 3, "gain_db": value})
