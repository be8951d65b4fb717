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


def test_im3_growth_of_a_cubic_is_three():
    t = uneven_time(10e-6, 40000, seed=5)
    products = {}
    for level, amplitude in ((-40.0, 0.01), (-45.0, 0.01 * 10**(-5 / 20))):
        x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
        products[level] = tone_amplitudes(t, 10 * x - 20 * x**3, [2 * F1 - F2, 2 * F2 - F1])
    assert twotone.im3_growth(-40.0, products[-40.0], -45.0, products[-45.0]) == pytest.approx(3.0, abs=0.01)
    # the levels may come in either order
    assert twotone.im3_growth(-45.0, products[-45.0], -40.0, products[-40.0]) == pytest.approx(3.0, abs=0.01)


def test_im3_growth_sees_a_factor_of_two_and_a_swap():
    # products of 1 and 2 uV over 5 dB of tone power grow 6.02 / 5 dB per dB
    assert twotone.im3_growth(-40.0, (2e-6, 2e-6), -45.0, (1e-6, 1e-6)) == pytest.approx(20 * np.log10(2) / 5, abs=1e-9)
    assert twotone.im3_growth(-40.0, (1e-6, 1e-6), -45.0, (2e-6, 2e-6)) == pytest.approx(-20 * np.log10(2) / 5, abs=1e-9)


def test_im3_growth_needs_two_levels_and_products():
    with pytest.raises(ValueError):
        twotone.im3_growth(-40.0, (1e-6, 1e-6), -40.0, (2e-6, 2e-6))
    with pytest.raises(ValueError):
        twotone.im3_growth(-40.0, (0.0, 0.0), -45.0, (2e-6, 2e-6))
    with pytest.raises(ValueError):
        twotone.im3_growth(-40.0, (np.nan, 1e-6), -45.0, (2e-6, 2e-6))


@pytest.mark.parametrize("pin_dbm", [-45.0, -40.0, -10.0])
def test_each_tone_makes_the_stated_power_available(pin_dbm):
    text = twotone.tone_sources("vs", "src", pin_dbm, (490e6, 510e6))
    first, second = text.splitlines()
    assert first.startswith("vs src 0 dc 0 sin(0 ") and first.endswith(" 4.9e+08)")
    assert second.startswith("vs2 src2 src sin(0 ") and second.endswith(" 5.1e+08)")
    for line in (first, second):
        emf = float(line.split("sin(0 ")[1].split()[0])
        # half the EMF across a matched 50 ohm load, as a peak
        assert dbm(emf / 2) == pytest.approx(pin_dbm, abs=1e-4)


def test_the_bench_level_is_6_32_mv_of_emf_for_each_tone():
    for line in twotone.tone_sources("vs", "src", -40.0, (490e6, 510e6)).splitlines():
        assert float(line.split("sin(0 ")[1].split()[0]) == pytest.approx(0.00632456, rel=1e-5)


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
