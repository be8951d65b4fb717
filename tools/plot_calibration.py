import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eisel import model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = [(bias_code, rf_code) for bias_code in range(5) for rf_code in range(5)]
TITLES = {"gain_db": "gain (dB)", "nf_db": "NF (dB)", "s11_db": "S11 (dB)"}


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


# TRIM MAP
def plot_trim_map(trim_map, target):
    rows = read_rows(trim_map)
    excluded = model.excluded_codes(trim_map)
    figure, axes = plt.subplots(1, 3, figsize=(10, 3))
    positions = np.arange(len(CODES))
    for panel, name in zip(axes, model.FIGURES):
        for corner in CORNERS:
            values = {(int(row["bias_code"]), int(row["rf_code"])): float(row[name]) for row in rows if row["corner"] == corner}
            panel.plot(positions, [values[code] for code in CODES], marker=".", label=corner)
        for index, code in enumerate(CODES):
            if code in excluded:
                panel.axvspan(index - 0.5, index + 0.5, color="grey", alpha=0.15, linewidth=0)
        limit = model.CORNER_LIMITS[name][0]
        panel.axhline(limit, color="grey", linestyle="--")
        if name == "nf_db":
            panel.axhline(model.LIMITS[name][0], color="grey", linestyle=":")
        panel.set_xticks(positions[::5], [f"b{bias}" for bias in range(5)])
        panel.set(ylabel=TITLES[name], xlabel="code (RF 0 to 4 within each bias code)")
        panel.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Trim map, extracted core, make trim-map; shaded codes are kept out of the pick", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# PREDICTION AND PASS RATIO
def plot_calibration(dies_csv, picks_csv, target):
    held_out = [row for row in read_rows(dies_csv) if row["group"] == "held_out"]
    network = model.load(Path(__file__).resolve().parents[1] / "model/network.txt")
    x = np.array([[float(row[name]) for name in model.INPUTS] for row in held_out])
    simulated = np.array([float(row["gain_db"]) for row in held_out])
    predicted = network.predict(x)["gain_db"]

    picks = read_rows(picks_csv)
    ratios = {name: 100 * np.mean([int(row[f"{name}_passes"]) for row in picks]) for name in ("nominal", "picked", "best")}

    figure, (scatter, bars) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    scatter.scatter(simulated, predicted, s=4, c=x[:, -2], cmap="viridis")
    span = [simulated.min() - 0.3, simulated.max() + 0.3]
    scatter.plot(span, span, color="black", linewidth=0.8)
    for offset in (-0.5, 0.5):
        scatter.plot(span, np.add(span, offset), color="grey", linestyle="--", linewidth=0.8)
    scatter.set(xlabel="simulated gain (dB)", ylabel="predicted gain (dB)",
                title=f"{len(picks)} held-out dies at 25 codes, colour = bias code")
    scatter.title.set_fontsize(8)
    scatter.grid(True, alpha=0.3)

    labels = ["no trim (nominal)", "picked code", "best code"]
    bars.bar(labels, [ratios["nominal"], ratios["picked"], ratios["best"]], color=["grey", "tab:blue", "tab:green"])
    for index, name in enumerate(("nominal", "picked", "best")):
        bars.text(index, ratios[name] + 1, f"{ratios[name]:.0f}%", ha="center", fontsize=8)
    bars.set(ylim=(0, 110), ylabel="held-out dies meeting gain, NF and S11 (%)")
    bars.tick_params(axis="x", labelsize=7)
    figure.suptitle("Committed network on fresh held-out dies, tt 27 C 1.8 V, extracted core, make plots", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(run_folder, trim_map, target_folder):
    run_folder, target_folder = Path(run_folder), Path(target_folder)
    plot_trim_map(trim_map, target_folder / "trim_map.png")
    plot_calibration(run_folder / "dies.csv", run_folder / "picks_committed.csv", target_folder / "calibration.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
