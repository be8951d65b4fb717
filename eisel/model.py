import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

FIGURES = ("gain_db", "nf_db", "s11_db")
LIMITS = {"gain_db": (13.0, "min"), "nf_db": (5.0, "max"), "s11_db": (-7.0, "max")}
HIDDEN = 12
CODES = range(5)
NOMINAL = (2, 2)
INPUTS = ("sense_rfin_s", "sense_outp_s", "sense_outn_s", "sense_n1_s", "sense_p1_s",
          "sense_vbp_s", "sense_vbg_s", "sense_vcn_s", "sense_vcp_s", "sense_vr_s",
          "bias_code", "rf_code")
VOLTAGES = len(INPUTS) - 2
START_OUTPUT_WEIGHT = 0.1

# MINPACK's QR of a 12,500-row Jacobian takes about a quarter of a second, so 40
# evaluations keep the fit of three networks near 25 s on one core.
MAX_EVALUATIONS = 40

# A light ridge (extra residuals sqrt(RIDGE) times each weight) keeps the steps well
# conditioned when two neurons fit the same feature, and stops weights drifting into saturation.
RIDGE = 1e-4

# A reading may leave its training range by this much and still count as in range. Beyond
# the range the network extrapolates steeply: 10 mV moves the predicted gain by 3 to 3.5 dB,
# against about 0.7 dB inside it. 1 mV therefore costs at most about 0.3 dB of the 0.5 dB
# gain error allowed at the test condition, which the error inside the range leaves free.
RANGE_MARGIN_V = 1e-3


class ModelError(ValueError):
    pass


# ONE NETWORK
@dataclass
class Network:
    W: np.ndarray   # hidden x inputs
    b: np.ndarray
    v: np.ndarray
    c: float
    mean: float     # of the training targets
    scale: float    # their standard deviation

    def predict(self, u):
        """The figure for rows of scaled inputs."""
        u = np.asarray(u, float)
        return self.mean + self.scale * (self.c + np.tanh(u @ self.W.T + self.b) @ self.v)


def unpack(parameters, inputs):
    """W, b, v and c from the flat vector that the fit moves (W row by row, then b, v, c)."""
    weights = HIDDEN * inputs
    W = parameters[:weights].reshape(HIDDEN, inputs)
    b = parameters[weights:weights + HIDDEN]
    v = parameters[weights + HIDDEN:weights + 2 * HIDDEN]
    return W, b, v, parameters[-1]


def standard_output(parameters, u):
    W, b, v, c = unpack(parameters, u.shape[1])
    return c + np.tanh(u @ W.T + b) @ v


def output_jacobian(parameters, u):
    """Derivative of standard_output for every row with respect to every parameter."""
    rows, inputs = u.shape
    W, b, v, c = unpack(parameters, inputs)
    hidden = np.tanh(u @ W.T + b)
    slope = (1 - hidden**2) * v
    weights = HIDDEN * inputs
    jacobian = np.empty((rows, parameters.size))
    jacobian[:, :weights] = (slope[:, :, None] * u[:, None, :]).reshape(rows, weights)
    jacobian[:, weights:weights + HIDDEN] = slope
    jacobian[:, weights + HIDDEN:weights + 2 * HIDDEN] = hidden
    jacobian[:, -1] = 1
    return jacobian


def fit_network(u, y, seed, max_evaluations=MAX_EVALUATIONS):
    """One network fitted by Levenberg-Marquardt to targets y at scaled inputs u."""
    u, y = np.asarray(u, float), np.asarray(y, float)
    if u.ndim != 2 or y.ndim != 1 or u.shape[0] != y.size:
        raise ModelError("one row of inputs is needed for each target value")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise ModelError("inputs and targets must be finite")
    rows, inputs = u.shape
    count = HIDDEN * (inputs + 2) + 1
    if rows < count:
        raise ModelError(f"{rows} rows are too few for {count} weights")
    mean, scale = float(y.mean()), float(y.std())
    if scale == 0:
        raise ModelError("a constant target cannot be standardised")
    target = (y - mean) / scale

    # fixed-seed start
    rng = np.random.default_rng(seed)
    spread = 1 / math.sqrt(inputs)
    start = np.concatenate([rng.normal(0, spread, HIDDEN * inputs), rng.normal(0, spread, HIDDEN),
                            rng.normal(0, START_OUTPUT_WEIGHT, HIDDEN), [0.0]])

    # residuals with the ridge rows below
    ridge = math.sqrt(RIDGE)
    ridge_rows = ridge * np.eye(count)

    def residuals(parameters):
        return np.concatenate([standard_output(parameters, u) - target, ridge * parameters])

    def jacobian(parameters):
        return np.vstack([output_jacobian(parameters, u), ridge_rows])

    # x_scale is given because scipy 1.16 changed the default for method lm
    result = least_squares(residuals, start, jac=jacobian, method="lm", x_scale="jac",
                           max_nfev=max_evaluations)
    if result.status < 0 or not np.all(np.isfinite(result.x)):
        raise ModelError(f"the fit failed: {result.message}")
    W, b, v, c = unpack(result.x.copy(), inputs)
    return Network(W=W, b=b, v=v, c=float(c), mean=mean, scale=scale)


# THE MODEL
def as_rows(x):
    """x as a 2-D array of raw inputs, and whether it was given as one row."""
    x = np.asarray(x, float)
    single = x.ndim == 1
    x = np.atleast_2d(x)
    if x.ndim != 2 or x.shape[1] != len(INPUTS):
        raise ModelError(f"each row must hold {len(INPUTS)} inputs, got shape {np.shape(x)}")
    if not np.all(np.isfinite(x)):
        raise ModelError("inputs must be finite")
    return x, single


@dataclass
class Model:
    low: np.ndarray
    high: np.ndarray
    networks: dict
    rms_error: dict   # held-out RMS error of each figure, set after training
    seed: int
    trained_on: str

    def scale(self, x):
        rows, single = as_rows(x)
        u = 2 * (rows - self.low) / (self.high - self.low) - 1
        return u[0] if single else u

    def range_margin(self, x):
        """Smallest distance of any voltage inside its training range widened by RANGE_MARGIN_V, negative when out.

        The codes are not voltages and are held to their own range with no margin.
        """
        rows, single = as_rows(x)
        voltages = rows[:, :VOLTAGES]
        distance = np.minimum(voltages - (self.low[:VOLTAGES] - RANGE_MARGIN_V),
                              (self.high[:VOLTAGES] + RANGE_MARGIN_V) - voltages).min(axis=1)
        codes = rows[:, VOLTAGES:]
        codes_inside = np.all((codes >= self.low[VOLTAGES:]) & (codes <= self.high[VOLTAGES:]), axis=1)
        distance = np.where(codes_inside, distance, -np.inf)
        return float(distance[0]) if single else distance

    def in_range(self, x):
        inside = np.asarray(self.range_margin(x)) >= 0
        return bool(inside) if inside.ndim == 0 else inside

    def predict(self, x):
        """figure -> predictions for rows of raw inputs, or one float each for a single row."""
        rows, single = as_rows(x)
        u = self.scale(rows)
        predicted = {figure: self.networks[figure].predict(u) for figure in FIGURES}
        return {figure: float(value[0]) for figure, value in predicted.items()} if single else predicted


def train(x, targets, seed, *, trained_on=None, max_evaluations=MAX_EVALUATIONS):
    """A model with one network for each figure, its rms_error still empty."""
    x, _ = as_rows(x)
    if set(targets) != set(FIGURES):
        raise ModelError(f"targets must be exactly {', '.join(FIGURES)}")
    low, high = x.min(axis=0), x.max(axis=0)
    constant = [name for name, bottom, top in zip(INPUTS, low, high) if top <= bottom]
    if constant:
        raise ModelError(f"constant over the training set: {', '.join(constant)}")
    model = Model(low=low, high=high, networks={}, rms_error={}, seed=int(seed),
                  trained_on=trained_on or f"{x.shape[0]} rows")
    u = model.scale(x)
    for index, figure in enumerate(FIGURES):
        network_seed = int(np.random.SeedSequence([int(seed), index]).generate_state(1)[0])
        model.networks[figure] = fit_network(u, targets[figure], network_seed, max_evaluations)
    return model


def prediction_rms(model, x, targets):
    """figure -> RMS of predicted minus simulated over the rows given (held-out rows for rms_error)."""
    rows = as_rows(x)[0]
    predicted = model.predict(rows)
    found = {}
    for figure in FIGURES:
        simulated = np.asarray(targets[figure], float)
        if simulated.shape != (rows.shape[0],) or not np.all(np.isfinite(simulated)):
            raise ModelError(f"{figure} needs one finite target for each row")
        found[figure] = float(np.sqrt(np.mean((predicted[figure] - simulated)**2)))
    return found


# FIGURES OF MERIT
def fom(predicted, simulated):
    """RMS(predicted - simulated) over the population standard deviation (ddof=0) of simulated."""
    predicted, simulated = np.asarray(predicted, float), np.asarray(simulated, float)
    if predicted.shape != simulated.shape or simulated.size == 0:
        raise ModelError("predicted and simulated must be the same non-empty shape")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(simulated))):
        raise ModelError("predicted and simulated must be finite")
    spread = simulated.std()
    if spread == 0:
        raise ModelError("a constant simulated figure has no figure of merit")
    return float(np.sqrt(np.mean((predicted - simulated)**2)) / spread)


def margins(predicted, rms_error):
    """figure -> distance to its limit in units of its RMS error, positive when the limit is met."""
    found = {}
    for figure in FIGURES:
        limit, kind = LIMITS[figure]
        error = rms_error.get(figure)
        if error is None or not error > 0:
            raise ModelError(f"no positive RMS error for {figure}")
        value = np.asarray(predicted[figure], float)
        found[figure] = (value - limit if kind == "min" else limit - value) / error
    return found


# CODE PICK
@dataclass(frozen=True)
class Pick:
    bias_code: int
    rf_code: int
    margin: float      # smallest of the three margins at this code
    in_range: bool     # every voltage within its training range, widened by RANGE_MARGIN_V
    range_margin: float  # volts to spare in the widened range, negative when out
    predicted: dict


def pick(model, voltages, excluded=()):
    """The code with the largest smallest margin for one die's ten voltages."""
    voltages = np.asarray(voltages, float)
    if voltages.shape != (VOLTAGES,) or not np.all(np.isfinite(voltages)):
        raise ModelError(f"{VOLTAGES} finite voltages are needed")
    every = [(bias, rf) for bias in CODES for rf in CODES]
    excluded = {(int(bias), int(rf)) for bias, rf in excluded}
    if not excluded <= set(every):
        raise ModelError(f"not a code: {sorted(excluded - set(every))}")
    codes = [code for code in every if code not in excluded]
    if not codes:
        raise ModelError("every code is excluded")

    x = np.column_stack([np.tile(voltages, (len(codes), 1)), np.array(codes, float)])
    predicted = model.predict(x)
    smallest = np.min(np.stack(list(margins(predicted, model.rms_error).values())), axis=0)

    # Ties go to the fewest steps from nominal, then the lower code, so the pick is repeatable.
    def rank(index):
        bias, rf = codes[index]
        return -smallest[index], abs(bias - NOMINAL[0]) + abs(rf - NOMINAL[1]), bias, rf

    best = min(range(len(codes)), key=rank)
    spare = model.range_margin(x[best])
    return Pick(bias_code=codes[best][0], rf_code=codes[best][1], margin=float(smallest[best]),
                in_range=spare >= 0, range_margin=spare,
                predicted={figure: float(predicted[figure][best]) for figure in FIGURES})


def range_margin_mv(chosen):
    """The pick's range margin in mV."""
    if not math.isfinite(chosen.range_margin):
        raise ModelError("the pick's range margin is not finite")
    return chosen.range_margin * 1e3


def gain_error_db(chosen, simulated):
    """Size of the picked code's predicted gain less its simulated gain."""
    error = abs(chosen.predicted["gain_db"] - float(simulated["gain_db"]))
    if not math.isfinite(error):
        raise ModelError("the predicted or simulated gain is not finite")
    return error


# TRIM MAP GUARD
# The trim bench holds every corner to the specification's gain and S11 and to the
# design's own NF target, which is tighter than the specification's NF.
CORNER_LIMITS = {"gain_db": (13.0, "min"), "nf_db": (4.3, "max"), "s11_db": (-7.0, "max")}

# 3.7 to 4.6 mismatch sigmas of each figure at tt over 100 samples with the picked codes
# (0.092 dB, 0.032 dB and 0.82 dB)
GUARD = {"gain_db": 0.4, "nf_db": 0.15, "s11_db": 3.0}
TRIM_MAP_COLUMNS = ("corner", "bias_code", "rf_code", *FIGURES, "misses")
TRIM_MAP_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def excluded_codes(path, limits=CORNER_LIMITS, guard=GUARD, corners=TRIM_MAP_CORNERS):
    """Every code that the trim map shows missing a limit, or within its guard band, at any corner.

    The map must hold each of the corners, and no other, with all 25 codes.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from error
    rows = list(csv.DictReader(line for line in text.splitlines() if line.strip() and not line.startswith("#")))
    if not rows or tuple(rows[0].keys()) != TRIM_MAP_COLUMNS:
        raise ModelError(f"{path}: the trim map must have the columns {', '.join(TRIM_MAP_COLUMNS)}")

    seen, excluded = {}, set()
    for number, row in enumerate(rows, start=1):
        try:
            code = (int(row["bias_code"]), int(row["rf_code"]))
            values = {figure: float(row[figure]) for figure in FIGURES}
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: row {number} is not a code with three figures ({error})") from error
        if code[0] not in CODES or code[1] not in CODES or not all(math.isfinite(value) for value in values.values()):
            raise ModelError(f"{path}: row {number} holds no valid code or a figure that is not finite")
        seen.setdefault(row["corner"], []).append(code)
        for figure, (limit, kind) in limits.items():
            margin = values[figure] - limit if kind == "min" else limit - values[figure]
            if margin < guard[figure]:
                excluded.add(code)

    if set(seen) != set(corners):
        raise ModelError(f"{path}: the trim map holds the corners {', '.join(sorted(seen))}, "
                         f"not {', '.join(sorted(corners))}")
    every = sorted((bias, rf) for bias in CODES for rf in CODES)
    for corner, codes in seen.items():
        if sorted(codes) != every:
            raise ModelError(f"{path}: corner {corner} does not hold each of the 25 codes exactly once")
    return excluded


# MODEL FILE
def file_layout():
    """(label, count) of every line after the first, in order; the seed is a whole number and trained_on is text."""
    layout = [("seed", "whole"), ("trained_on", "text")]
    layout += [(f"input {name}", 2) for name in INPUTS]
    layout += [(f"rms_error {figure}", 1) for figure in FIGURES]
    for figure in FIGURES:
        layout += [(f"{figure} mean", 1), (f"{figure} scale", 1), (f"{figure} W", HIDDEN * len(INPUTS)),
                   (f"{figure} b", HIDDEN), (f"{figure} v", HIDDEN), (f"{figure} c", 1)]
    return layout


def save(model, path, generator):
    for text in (generator, model.trained_on):
        if not text or "\n" in text:
            raise ModelError("the generator and trained_on must each be one line of text")
    if set(model.rms_error) != set(FIGURES):
        raise ModelError("the held-out RMS error must be set for every figure before the model is saved")

    def numbers(values):
        return " ".join(repr(float(value)) for value in np.ravel(values))

    lines = [f"# generated by {generator}", f"seed {int(model.seed)}", f"trained_on {model.trained_on}"]
    lines += [f"input {name} {numbers([bottom, top])}" for name, bottom, top in zip(INPUTS, model.low, model.high)]
    lines += [f"rms_error {figure} {numbers(model.rms_error[figure])}" for figure in FIGURES]
    for figure in FIGURES:
        network = model.networks[figure]
        for key in ("mean", "scale", "W", "b", "v", "c"):
            lines.append(f"{figure} {key} {numbers(getattr(network, key))}")
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from error
    if not lines or not lines[0].startswith("# generated by ") or not lines[0][len("# generated by "):].strip():
        raise ModelError(f"{path}: the first line must name its generator ('# generated by ...')")
    layout = file_layout()
    if len(lines) - 1 != len(layout):
        raise ModelError(f"{path}: {len(lines) - 1} lines after the first, {len(layout)} expected")

    # read each labelled line
    values = {}
    for number, (line, (label, count)) in enumerate(zip(lines[1:], layout), start=2):
        if line != label and not line.startswith(label + " "):
            raise ModelError(f"{path}: line {number} should start with '{label}'")
        rest = line[len(label) + 1:]
        if count == "text":
            if not rest.strip():
                raise ModelError(f"{path}: line {number} ({label}) is empty")
            values[label] = rest
            continue
        if count == "whole":
            if not re.fullmatch(r"[-+]?\d+", rest):
                raise ModelError(f"{path}: line {number} ({label}) must hold one whole number")
            values[label] = int(rest)
            continue
        words = rest.split()
        if len(words) != count:
            raise ModelError(f"{path}: line {number} ({label}) holds {len(words)} numbers, {count} expected")
        try:
            found = np.array([float(word) for word in words])
        except ValueError as error:
            raise ModelError(f"{path}: line {number} ({label}): {error}") from error
        if not np.all(np.isfinite(found)):
            raise ModelError(f"{path}: line {number} ({label}) holds a number that is not finite")
        values[label] = found

    # assemble and check
    bounds = np.array([values[f"input {name}"] for name in INPUTS])
    if np.any(bounds[:, 1] <= bounds[:, 0]):
        raise ModelError(f"{path}: every input's high must lie above its low")
    rms_error = {figure: float(values[f"rms_error {figure}"][0]) for figure in FIGURES}
    networks = {}
    for figure in FIGURES:
        part = {key: values[f"{figure} {key}"] for key in ("mean", "scale", "W", "b", "v", "c")}
        networks[figure] = Network(W=part["W"].reshape(HIDDEN, len(INPUTS)), b=part["b"], v=part["v"],
                                   c=float(part["c"][0]), mean=float(part["mean"][0]), scale=float(part["scale"][0]))
    if min(rms_error.values()) <= 0 or min(network.scale for network in networks.values()) <= 0:
        raise ModelError(f"{path}: every RMS error and scale must be positive")
    return Model(low=bounds[:, 0].copy(), high=bounds[:, 1].copy(), networks=networks, rms_error=rms_error,
                 seed=values["seed"], trained_on=values["trained_on"])
