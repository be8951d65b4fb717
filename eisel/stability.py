import numpy as np
import skrf


def s_from_z(z, z0):
    return skrf.network.z2s(np.asarray(z, complex), np.asarray(z0, complex))


def mu_factor(s):
    s = np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"S must have shape (n, 2, 2), not {s.shape}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
