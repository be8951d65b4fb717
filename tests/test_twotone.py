import numpy as np
import pytest

from eisel import twotone
from eisel.twotone import iip3_dbm, intermodulation, tone_amplitudes

F1, F2 = 100e6, 101e6


def dbm(amplitude, resistance=50.0):
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


def uneven_time(stop, points, seed):
    # ngspice's own steps are uneven, so the record is too
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points - 1)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_amplitudes_of_known_tones():
    t = uneven_time(10e-6, 40000, seed=1)
    v = 0.9 + 0.3 * np.cos(2 * np.pi * F1 * t + 0.4) + 0.02 * np.sin(2 * np.pi * F2 * t)
    amplitudes = tone_amplitudes(t, v, [F1, F2, 2 * F1 - F2])
    np.testing.assert_allclose(amplitudes[:2], [0.3, 0.02], rtol=1e-4)
    assert amplitudes[2] < 1e-6


@pytest.mark.parametrize("a1, a2, a3", [(10.0, 2.0, -1.0), (4.0, 0.0, 0.5)])
def test_iip3_of_a_cubic(a1, a2, a3):
    amplitude = 0.05
    t = uneven_time(10e-6, 40000, seed=2)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    y = 0.2 + a1 * x + a2 * x**2 + a3 * x**3

    fund = tone_amplitudes(t, y, [F1, F2])
    im3 = tone_amplitudes(t, y, [2 * F1 - F2, 2 * F2 - F1])
    np.testing.assert_allclose(im3, 0.75 * abs(a3) * amplitude**3, rtol=2e-3)

    # the input amplitude at which the extrapolated IM3 meets the fundamental
    iip3_amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    assert iip3_dbm(dbm(amplitude), fund, im3) == pytest.approx(dbm(iip3_amplitude), abs=0.2)


def test_iip3_averages_both_tones_and_both_products():
    # equal powers in dB, so a swap of arguments or a lost factor of 2 shows
    assert iip3_dbm(-30.0, (1.0, 1.0), (0.01, 0.01)) == pytest.approx(-30.0 + 20.0, abs=1e-12)
    assert iip3_dbm(-30.0, (2.0, 0.0), (0.01, 0.01)) == pytest.approx(-30.0 + 20.0 + 10 * np.log10(2) / 2, abs=1e-12)
    assert iip3_dbm(-30.0, (1.0, 1.0), (0.02, 0.0)) == pytest.approx(-30.0 + 20.0 - 10 * np.log10(2) / 2, abs=1e-12)


def test_intermodulation_reads_the_differential_output_after_the_start():
    t = uneven_time(10e-6, 40000, seed=3)
    x = 0.01 * np.cos(2 * np.pi * F1 * t) + 0.01 * np.cos(2 * np.pi * F2 * t) + 1e-4 * np.cos(2 * np.pi * (2 * F1 - F2) * t) \
        + 3e-4 * np.cos(2 * np.pi * (2 * F2 - F1) * t)
    junk = np.where(t < 1e-6, 0.5 * np.sin(2 * np.pi * 3.3e6 * t), 0.0)
    common = 0.9 + 0.02 * np.cos(2 * np.pi * F1 * t)
    fundamental, products = intermodulation(t, common + x / 2 + junk, common - x / 2, (F1, F2), 1e-6)
    np.testing.assert_allclose(fundamental, [0.01, 0.01], rtol=2e-3)
    np.testing.assert_allclose(products, [1e-4, 3e-4], rtol=2e-2)


def test_two_tone_figures_in_mv_uv_and_dbm():
    t = uneven_time(10e-6, 40000, seed=3)
    x = 0.01 * np.cos(2 * np.pi * F1 * t) + 0.01 * np.cos(2 * np.pi * F2 * t) + 1e-4 * np.cos(2 * np.pi * (2 * F1 - F2) * t) \
        + 3e-4 * np.cos(2 * np.pi * (2 * F2 - F1) * t)
    figures = twotone.two_tone_figures(t, 0.9 + x / 2, 0.9 - x / 2, (F1, F2), 1e-6, -25.0)
    assert figures["fundamental_mv"] == pytest.approx(10.0, rel=2e-3)
    assert figures["im3_uv"] == pytest.approx(200.0, rel=2e-2)
    # products of 1e-4 and 3e-4 average to a power of 5e-8 against 1e-4 for the tones
    assert figures["iip3_dbm"] == pytest.approx(-25.0 + 10 * np.log10(1e-4 / 5e-8) / 2, abs=0.05)


@pytest.mark.parametrize("pin_dbm", [-25.0, -10.0])
def test_each_tone_makes_the_stated_power_available(pin_dbm):
    text = twotone.tone_sources("vs", "src", pin_dbm, (490e6, 510e6))
    first, second = text.splitlines()
    assert first.startswith("vs src 0 dc 0 sin(0 ") and first.endswith(" 4.9e+08)")
    assert second.startswith("vs2 src2 src sin(0 ") and second.endswith(" 5.1e+08)")
    for line in (first, second):
        emf = float(line.split("sin(0 ")[1].split()[0])
        # half the EMF across a matched 50 ohm load, as a peak
        assert dbm(emf / 2) == pytest.approx(pin_dbm, abs=1e-4)


def test_the_bench_level_is_35_6_mv_of_emf_for_each_tone():
    for line in twotone.tone_sources("vs", "src", -25.0, (490e6, 510e6)).splitlines():
        assert float(line.split("sin(0 ")[1].split()[0]) == pytest.approx(0.0355656, rel=1e-5)


@pytest.mark.parametrize("at", [0, 1000, -1])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_record_that_is_not_a_number_is_refused(at, bad):
    t = uneven_time(10e-6, 40000, seed=4)
    v = 0.01 * np.cos(2 * np.pi * F1 * t)
    time = t.copy()
    time[at] = bad
    with pytest.raises(ValueError):
        tone_amplitudes(time, v, [F1])
    v[at] = bad
    with pytest.raises(ValueError):
        tone_amplitudes(t, v, [F1])


def test_intermodulation_fails_on_one_tone_or_a_short_record():
    t = uneven_time(10e-6, 40000, seed=4)
    x = 0.01 * np.cos(2 * np.pi * F1 * t)
    with pytest.raises(ValueError):
        intermodulation(t, x, 0 * x, (F1, F2), 0.0)
    with pytest.raises(ValueError):
        intermodulation(t, x, 0 * x, (F1, F2), t[-5])
