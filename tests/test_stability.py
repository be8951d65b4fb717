import numpy as np
import pytest

from eisel.stability import mu_factor, s_from_z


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
