import numpy as np
import pytest

from conftest import CASES
from eisel.ngspice import run
from eisel import stability
from eisel.raw import Plot, read_raw
from eisel.stability import least_stable, mu_factor, mu_min, s_from_z, twoport, z_from_injections

# a three-port with no reciprocity, so a transpose or a swapped port shows
Z3 = np.array([[[10.0, 1.0, 2.0], [3.0, 20.0, 4.0], [5.0, 6.0, 30.0]]])


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


# S FROM Z
def test_s_of_an_l_pad():
    # series 50 ohm then 100 ohm to ground at port 2, worked by hand
    z = np.array([[[150.0, 100.0], [100.0, 100.0]]])
    np.testing.assert_allclose(s_from_z(z, 50.0), [[[0.25, 0.5], [0.5, 0.0]]], atol=1e-12)


def test_s_with_unequal_port_impedances():
    # the minimum-loss pad from 50 to 100 ohm is matched at both ports when each sees its own
    shunt = series = 50 * np.sqrt(2)
    z = np.array([[[shunt, shunt], [shunt, shunt + series]]])
    s = s_from_z(z, [50.0, 100.0])
    np.testing.assert_allclose(s, [[[0.0, np.sqrt(2) - 1], [np.sqrt(2) - 1, 0.0]]], atol=1e-12)
    assert abs(s_from_z(z, [100.0, 50.0])[0, 0, 0]) > 0.3


# MU
def test_mu_of_an_l_pad():
    # S = [[0.25, 0.5], [0.5, 0]], delta = -0.25, so mu = 0.9375 / (0.0625 + 0.25) = 3
    # while the output-side mu' would be 1 / (0.25 + 0.25) = 2
    s = np.array([[[0.25, 0.5], [0.5, 0.0]]])
    assert mu_factor(s)[0] == pytest.approx(3.0, rel=1e-12)


def test_mu_of_a_matched_pad_is_its_loss():
    through = 10 ** (-6 / 20)
    s = np.array([[[0.0, through], [through, 0.0]]])
    assert mu_factor(s)[0] == pytest.approx(10**0.6, rel=1e-12)


def test_mu_of_a_potentially_unstable_two_port():
    # delta = 0.25 - 0.4 = -0.15, so mu = 0.75 / (0.575 + 0.4) = 10/13
    s = np.array([[[0.5, 0.2], [2.0, 0.5]]])
    assert mu_factor(s)[0] == pytest.approx(10 / 13, rel=1e-12)


def test_mu_agrees_with_rollett_on_random_two_ports():
    generator = np.random.default_rng(7)
    s = (generator.uniform(0, 0.9, (400, 2, 2)) * np.exp(2j * np.pi * generator.uniform(size=(400, 2, 2))))
    s[:, 1, 0] *= generator.uniform(0.5, 6, 400)
    k, delta = rollett(s)
    stable = (k > 1) & (delta < 1)
    assert 50 < stable.sum() < 350
    np.testing.assert_array_equal(mu_factor(s) > 1, stable)


def test_mu_over_frequency_and_shape_check():
    s = np.array([[[0.25, 0.5], [0.5, 0.0]], [[0.5, 0.2], [2.0, 0.5]]])
    np.testing.assert_allclose(mu_factor(s), [3.0, 10 / 13])
    with pytest.raises(ValueError):
        mu_factor(s[0])


def test_mu_rejects_nan():
    s = np.array([[[0.25, 0.5], [0.5, np.nan]]])
    with pytest.raises(ValueError):
        mu_factor(s)
    with pytest.raises(ValueError):
        s_from_z(np.array([[[np.nan, 1.0], [1.0, 50.0]]]), 50.0)


# THREE-PORT FROM INJECTIONS
def test_z_from_one_run_per_port():
    # responses[j][i] is the voltage at port i while port j is driven
    responses = [[Z3[:, i, j] for i in range(3)] for j in range(3)]
    np.testing.assert_array_equal(z_from_injections(responses), Z3)
    np.testing.assert_array_equal(z_from_injections([[2 * v for v in run] for run in responses], 2.0), Z3)
    with pytest.raises(ValueError):
        z_from_injections(responses[:2])


def test_z_from_ngspice_runs(tmp_path):
    folder = tmp_path / "three_port"
    folder.mkdir()
    deck = folder / "three_port.spice"
    deck.write_text((CASES / "three_port.spice").read_text())
    run(deck, folder)
    runs = read_raw(folder / "three_port.raw").plots
    z = z_from_injections([[plot[f"v(p{port})"] for port in (1, 2, 3)] for plot in runs])[0]

    # nodal admittances: r1, r2, r3 to ground, r12 between 1 and 2, and g21 pulling current out of 2
    y = np.array([[1 / 100 + 1 / 1e3, -1 / 1e3, 0], [-1 / 1e3 + 10e-3, 1 / 200 + 1 / 1e3, 0], [0, 0, 1 / 400]])
    np.testing.assert_allclose(z, np.linalg.inv(y), rtol=1e-9, atol=1e-9)
    assert abs(z[1, 0] - z[0, 1]) > 10


# TWO-PORTS OF THE THREE-PORT
@pytest.mark.parametrize("output, expected, ohms", [
    ("differential", [[10.0, 1.0 - 2.0], [3.0 - 5.0, 20.0 - 4.0 - 6.0 + 30.0]], 100.0),
    ("outp", [[10.0, 1.0], [3.0, 20.0]], 50.0),
    ("outn", [[10.0, 2.0], [5.0, 30.0]], 50.0),
    ("common", [[10.0, 1.5], [4.0, 15.0]], 25.0),
])
def test_two_ports_of_a_three_port(output, expected, ohms):
    z, references = twoport(Z3, output)
    np.testing.assert_allclose(z[0], expected)
    assert references == (50.0, ohms)


# SMALLEST MU
FREQUENCY = np.array([1e3, 1e5, 1e7, 1e8, 1e9, 2e10])


@pytest.mark.parametrize("mu, low, high, expected", [
    ([0.5, 1.3, 1.2, 1.4, 1.1, 1.6], 1e7, 2e10, (1.1, 1e9)),
    ([0.5, 1.3, 1.1, 1.4, 1.2, 1.6], 1e7, 2e10, (1.1, 1e7)),
    ([1.6, 1.3, 1.1, 1.4, 1.2, 0.5], 1e7, 2e10, (0.5, 2e10)),
    ([1.6, 0.9, 1.1, 1.4, 1.2, 0.5], 1e3, 1e7, (0.9, 1e5)),
])
def test_mu_min_over_a_range(mu, low, high, expected):
    assert mu_min(FREQUENCY, mu, low, high) == pytest.approx(expected)


def test_mu_min_rejects_nan_and_an_empty_range():
    with pytest.raises(ValueError):
        mu_min(FREQUENCY, [1.2, 1.3, np.nan, 1.4, 1.1, 1.6], 1e7, 2e10)
    with pytest.raises(ValueError):
        mu_min(FREQUENCY, [1.2, 1.3, np.inf, 1.4, 1.1, 1.6], 1e7, 2e10)
    with pytest.raises(ValueError):
        mu_min(FREQUENCY, [1.2] * 6, 2e3, 5e4)
    with pytest.raises(ValueError):
        mu_min(FREQUENCY, [1.2] * 5, 1e7, 2e10)


@pytest.mark.parametrize("at", [0, 2, 4])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_mu_min_rejects_a_frequency_that_is_not_a_number(at, bad):
    frequency = FREQUENCY.copy()
    frequency[at] = bad
    with pytest.raises(ValueError):
        mu_min(frequency, [1.6, 1.3, 0.5, 1.4, 1.2, 1.5], 1e7, 2e10)


@pytest.mark.parametrize("order", [((0, 0), (2, 4), (4, 1)), ((4, 1), (2, 4), (0, 0)), ((2, 4), (4, 1), (0, 0))])
def test_least_stable_code_in_any_order(order):
    values = {(0, 0): (1.3, 1e8), (2, 4): (1.05, 2e7), (4, 1): (1.2, 1e9)}
    assert least_stable({code: values[code] for code in order}) == ((2, 4), (1.05, 2e7))


def test_least_stable_rejects_a_nan_at_any_code():
    with pytest.raises(ValueError):
        least_stable({(0, 0): (1.3, 1e8), (1, 0): (np.nan, 1e8), (2, 0): (1.2, 1e8)})
    with pytest.raises(ValueError):
        least_stable({})


# BENCH RUNS
PORTS = ("rfin", "outp", "outn")
RUN_FREQUENCY = np.array([1e4, 1e6, 1e8, 1e10])


def code_z(bias, rf):
    # a passive three-port that differs between codes (1, 0) and (0, 1) and over frequency
    base = np.array([[60.0, 5.0, -4.0], [8.0, 45.0, 9.0], [-3.0, 7.0, 50.0]])
    return np.array([base * (1 + 0.1 * bias + 0.3 * rf) + np.diag([index, 2 * bias, rf]) * 10.0 + 1j * index * base / 20
                     for index in range(RUN_FREQUENCY.size)])


def runs_for(codes):
    plots = []
    for bias in codes:
        for rf in codes:
            z = code_z(bias, rf)
            for driven in range(3):
                vectors = {"frequency": RUN_FREQUENCY.astype(complex)}
                vectors.update({f"v({port})": z[:, sensed, driven] for sensed, port in enumerate(PORTS)})
                plots.append(Plot("AC Analysis", vectors=vectors))
    return plots


def test_code_results_keep_each_code_and_port_apart():
    codes = (0, 3)
    spans = {"band": (1e6, 1e10), "below": (1e4, 1e6)}
    results = stability.code_results(runs_for(codes), PORTS, codes, spans)
    assert set(results) == {(output, span) for output in stability.OUTPUTS for span in spans}
    for bias in codes:
        for rf in codes:
            for output in stability.OUTPUTS:
                mu = mu_factor(s_from_z(*twoport(code_z(bias, rf), output)))
                for span, (low, high) in spans.items():
                    assert results[output, span][bias, rf] == pytest.approx(mu_min(RUN_FREQUENCY, mu, low, high))
    # the codes must differ, so a swap of bias and RF shows
    assert results["differential", "band"][0, 3][0] != pytest.approx(results["differential", "band"][3, 0][0])


def test_code_results_refuse_a_missing_run_or_a_garbled_axis():
    plots = runs_for((0, 3))
    with pytest.raises(ValueError):
        stability.code_results(plots[:-1], PORTS, (0, 3), {"band": (1e6, 1e10)})
    plots[4].vectors["frequency"] = plots[4].vectors["frequency"] * np.array([1, 1, 1.5, 1])
    with pytest.raises(ValueError):
        stability.code_results(plots, PORTS, (0, 3), {"band": (1e6, 1e10)})


@pytest.mark.parametrize("order", [((0, 0), (2, 4), (4, 1)), ((4, 1), (2, 4), (0, 0))])
def test_least_stable_figures_name_the_code_and_the_frequency_in_mhz(order):
    values = {(0, 0): (1.3, 1e8), (2, 4): (1.05, 2.5e7), (4, 1): (1.2, 1e9)}
    figures = stability.least_stable_figures({code: values[code] for code in order}, "mu_min")
    assert figures == {"mu_min": 1.05, "mu_min_bias_code": 2, "mu_min_rf_code": 4, "mu_min_frequency_mhz": 25.0}
