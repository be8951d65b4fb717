import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CONTINUOUS = "sky130A/libs.tech/combined/continuous"
SIGMAS_AT_CORNER = 3.0
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*\}", re.MULTILINE)

# Each kit corner file as a point in (NMOS, PMOS) in units of the corner distance,
# slow positive. The kit's file named sf holds fast NMOS with slow PMOS, which the
# currents of one device of each kind at 27 C show.
FET_CORNERS = {"ss": (1, 1), "ff": (-1, -1), "sf": (-1, 1), "fs": (1, -1)}


class DieError(ValueError):
    pass


@dataclass(frozen=True)
class Die:
    seed: int
    nmos: float  # sigmas, slow positive
    pmos: float
    res: float   # sigmas, high positive
    cap: float


def read_parameters(path):
    """name -> value at corner_factor = 1 for every corner-moved .param line of a kit file."""
    text = Path(path).read_text()
    found = {name: float(base) + float(delta) for name, base, delta in PARAM_LINE.findall(text)}
    if not found:
        raise DieError(f"{path}: no corner parameters found")
    return found


class KitCorners:
    """The kit's continuous corner files, read once."""

    def __init__(self, pdk_root=None):
        root = Path(pdk_root or os.environ["PDK_ROOT"]) / CONTINUOUS
        self.fet = {corner: read_parameters(root / f"parameters_fet_{corner}.spice")
                    for corner in ("tt", *FET_CORNERS)}
        self.res = {corner: read_parameters(root / f"parameters_res_{corner}.spice") for corner in ("nom", "high", "low")}
        self.cap = {corner: read_parameters(root / f"parameters_cap_{corner}.spice") for corner in ("nom", "high", "low")}
        for group in (self.fet, self.res, self.cap):
            names = [set(table) for table in group.values()]
            if any(table != names[0] for table in names):
                raise DieError("the kit's corner files do not list the same parameters")

    def fet_values(self, nmos, pmos):
        # Bilinear in the two axes plus an even term, so the five kit points are met
        # exactly; u and v are the die's place in units of the corner distance.
        u, v = nmos / SIGMAS_AT_CORNER, pmos / SIGMAS_AT_CORNER
        values = {}
        for name, typical in self.fet["tt"].items():
            ss, ff, sf, fs = (self.fet[corner][name] - typical for corner in ("ss", "ff", "sf", "fs"))
            along_n = (ss - ff + fs - sf) / 4
            along_p = (ss - ff - fs + sf) / 4
            cross = (ss + ff - sf - fs) / 4
            even = (ss + ff + sf + fs) / 4
            values[name] = typical + along_n * u + along_p * v + cross * u * v + even * (u * u + v * v) / 2
        return values

    @staticmethod
    def passive_values(table, sigmas):
        # high and low files sit at plus and minus three sigma
        side = "high" if sigmas >= 0 else "low"
        share = abs(sigmas) / SIGMAS_AT_CORNER
        return {name: nominal + share * (table[side][name] - nominal) for name, nominal in table["nom"].items()}

    def values(self, die):
        return {**self.fet_values(die.nmos, die.pmos),
                **self.passive_values(self.res, die.res),
                **self.passive_values(self.cap, die.cap)}

    def group_of(self, name):
        for group, table in (("fet", self.fet["tt"]), ("res", self.res["nom"]), ("cap", self.cap["nom"])):
            if name in table:
                return group
        raise DieError(f"{name} is in none of the kit's parameter files")


def truncated_normal(rng, limit=SIGMAS_AT_CORNER):
    # redrawn beyond the kit's corners, which are the process limits
    while True:
        value = rng.standard_normal()
        if abs(value) <= limit:
            return float(value)


def draw_die(seed):
    rng = np.random.default_rng(seed)
    return Die(seed, *(truncated_normal(rng) for _ in range(4)))


def die_header(header_text, die, kit):
    """signoff's header turned into one die: global values as numbers, local mismatch on, the die's seed.

    The numbers take the place of the kit's parameter files, ahead of the model files, because
    the models derive parameters of their own from them as they are read.
    """
    text = header_text
    for pattern, line in ((r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={die.seed}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise DieError(f"the header has {count} lines matching {pattern}, not one")
    if not re.search(r"^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", text, re.MULTILINE):
        raise DieError("the header does not hold MC_PR_SWITCH=0, so the kit would draw process terms per device")

    groups = {"fet": {}, "res": {}, "cap": {}}
    for name, value in kit.values(die).items():
        groups[kit.group_of(name)][name] = value
    for group, members in groups.items():
        pattern = rf"^\.include\s+\S*/parameters_{group}_\w+\.spice\s*$"
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise DieError(f"the header includes {len(found)} parameter files of kind {group}, not one")
        lines = [f"* die {die.seed}, {group}: nmos {die.nmos:+.4f}, pmos {die.pmos:+.4f}, "
                 f"res {die.res:+.4f}, cap {die.cap:+.4f} sigma"]
        lines += [f".param {name} = {value:.10g}" for name, value in sorted(members.items())]
        text = text.replace(found[0], "\n".join(lines))
    return text


# MACHINERY CHECKS
KINDS = {"n": "nfet", "p": "pfet", "r": "res"}


def spread_pct(values):
    """Range of values over their mean, in percent."""
    values = finite_currents(values)
    return float(100 * (values.max() - values.min()) / values.mean())


def error_pct(value, reference):
    return float(100 * abs(value / reference - 1))


def finite_currents(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DieError("currents must be positive and finite")
    return values


def machinery_figures(global_only, with_mismatch, extremes, references, checks):
    """The die machinery's own checks from device currents, each {kind: currents} over KINDS.

    global_only and with_mismatch hold identical copies on one die, without and with
    mismatch. extremes and references map a kit corner to a die drawn at three sigma towards
    it and to the kit's own corner file, and checks lists dies drawn without mismatch in
    seed order. Each device's first copy stands for its die.
    """
    figures = {}
    for kind, name in KINDS.items():
        figures[f"identical_{name}_spread_global_pct"] = spread_pct(global_only[kind])
        figures[f"identical_{name}_spread_mismatch_pct"] = spread_pct(with_mismatch[kind])

    worst = 0.0
    for corner, reference in references.items():
        for kind in KINDS:
            error = error_pct(finite_currents(extremes[corner][kind])[0], finite_currents(reference[kind])[0])
            figures[f"corner_{corner}_{kind}_error_pct"] = error
            worst = max(worst, error)
    figures["corner_error_max_pct"] = worst

    # the slow and fast corners bound each transistor's current
    limits = {kind: sorted(references[corner][kind][0] for corner in ("ss", "ff")) for kind in "np"}
    means = {kind: finite_currents([die[kind][0] for die in checks]) for kind in KINDS}
    outside = sum(not limits[kind][0] <= current <= limits[kind][1] for kind in "np" for current in means[kind])
    figures["check_dies"] = len(checks)
    figures["check_dies_outside_corners"] = int(outside)
    for kind, name in KINDS.items():
        figures[f"die_{name}_sigma_pct"] = float(100 * np.std(means[kind]) / np.mean(means[kind]))
    figures["two_seeds_nfet_difference_pct"] = error_pct(means["n"][1], means["n"][0])
    return figures


def population_figures(values, name):
    """Mean and sample standard deviation of one figure over dies."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise DieError(f"{name} needs two or more finite values")
    return {f"{name}_mean": float(values.mean()), f"{name}_sigma": float(values.std(ddof=1))}
