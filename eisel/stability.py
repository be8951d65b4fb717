import numpy as np
import skrf

SLACK = 1e-3  # relative, at the ends of a frequency range
# weights of OUTP and OUTN in each output port, and its reference impedance
OUTPUTS = {
    "differential": ((1.0, -1.0), 100.0),
    "outp": ((1.0, 0.0), 50.0),
    "outn": ((0.0, 1.0), 50.0),
    "common": ((0.5, 0.5), 25.0),
}
INPUT_OHMS = 50.0


def s_from_z(z, z0):
    z = np.asarray(z, complex)
    if not np.all(np.isfinite(z)):
        raise ValueError("Z holds NaN or infinity")
    return skrf.network.z2s(z, np.asarray(z0, complex))


def mu_factor(s):
    s = np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"S must have shape (n, 2, 2), not {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S holds NaN or infinity")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def z_from_injections(responses, injected_amps=1.0):
    """Z of the ports RFIN, OUTP, OUTN from one run per port.

    responses[j] holds the three port voltages, each over frequency, while a current of
    injected_amps flows into port j alone.
    """
    voltages = np.asarray(responses, complex)
    if voltages.ndim != 3 or voltages.shape[:2] != (3, 3):
        raise ValueError(f"need three runs of three port voltages, not {voltages.shape[:2]}")
    # z[f, i, j] is the voltage at port i per unit current into port j
    return np.transpose(voltages, (2, 1, 0)) / injected_amps


def twoport(z3, output):
    """Z and reference impedances of RFIN against one output port of the three-port.

    The output port's current enters OUTP and OUTN with the weights of OUTPUTS, and its
    voltage is the same weighting of theirs, so the other combination of OUTP and OUTN
    stays on the circuit's own load.
    """
    weights, ohms = OUTPUTS[output]
    ports = np.array([[1.0, 0.0, 0.0], [0.0, *weights]])
    return np.einsum("ai,fij,bj->fab", ports, np.asarray(z3, complex), ports), (INPUT_OHMS, ohms)


def mu_min(frequency, mu, low, high):
    """(mu, frequency) at the smallest mu from low to high."""
    frequency, mu = np.asarray(frequency, float), np.asarray(mu, float)
    if frequency.shape != mu.shape or frequency.ndim != 1:
        raise ValueError("mu needs one value at each frequency")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("the frequency axis holds NaN or infinity")
    inside = (frequency >= low * (1 - SLACK)) & (frequency <= high * (1 + SLACK))
    if not inside.any():
        raise ValueError(f"no sweep point from {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(mu[inside])):
        raise ValueError("mu holds NaN or infinity")
    index = np.nonzero(inside)[0][np.argmin(mu[inside])]
    return float(mu[index]), float(frequency[index])


def least_stable(results):
    """(key, (mu, frequency)) with the smallest mu among results."""
    if not results:
        raise ValueError("no results to compare")
    for key, (mu, _) in results.items():
        if not np.isfinite(mu):
            raise ValueError(f"mu is not finite at {key}")
    key = min(results, key=lambda name: results[name][0])
    return key, results[key]


# BENCH RUNS
def code_results(plots, ports, codes, spans):
    """{(output, span): {(bias, rf): (mu, frequency)}} from one AC run per port at each code.

    The runs come bias code first, then RF code, then port in the order of ports, and each
    holds v(port) of every port. spans maps a name to its (low, high) in Hz.
    """
    expected = len(ports) * len(codes) ** 2
    if len(plots) != expected:
        raise ValueError(f"{len(plots)} AC runs, not {expected}")
    results = {(output, span): {} for output in OUTPUTS for span in spans}
    for index in range(0, expected, len(ports)):
        runs = plots[index:index + len(ports)]
        frequency = np.real(runs[0].scale)
        for run in runs[1:]:
            if not np.array_equal(np.real(run.scale), frequency):
                raise ValueError("the runs of one code do not share a frequency axis")
        z3 = z_from_injections([[run[f"v({name})"] for name in ports] for run in runs])
        bias_code, rf_code = divmod(index // len(ports), len(codes))
        code = (codes[bias_code], codes[rf_code])
        for output in OUTPUTS:
            mu = mu_factor(s_from_z(*twoport(z3, output)))
            for span, (low, high) in spans.items():
                results[output, span][code] = mu_min(frequency, mu, low, high)
    return results


def least_stable_figures(results, name):
    """The smallest mu among codes, with its codes and frequency in MHz, as named figures."""
    (bias_code, rf_code), (mu, frequency) = least_stable(results)
    return {name: mu, f"{name}_bias_code": int(bias_code), f"{name}_rf_code": int(rf_code),
            f"{name}_frequency_mhz": frequency / 1e6}
