import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import trim
from eisel import bench, dies, model, session, top

TRAINING_SEEDS = range(11001, 11501)
HELD_OUT_SEEDS = range(12001, 12061)
KIT_DIES = [(fet, passive) for fet in ("tt", "ss", "ff", "fs", "sf") for passive in ("nom", "high", "low")]
NETWORK_SEED = 1
# the cores this process may run on, so a run under taskset keeps to them
WORKERS = bench.workers()
GENERATOR = "make model: benches/calibration.py through signoff sim at tt, fitted by eisel/model.py"


# DIES
def training_codes(index):
    # Five codes a training die, one of each bias and each RF code, on a diagonal that
    # moves from die to die, so each of the 25 codes meets 100 dies. A die at every
    # code would cost five times the simulation for little more knowledge of the sensor.
    return [(bias_code, (bias_code + index) % 5) for bias_code in range(5)]


def kit_die_header(header_text, fet, passive):
    """The typical header turned into one of the kit's corners, still at the test condition."""
    rescap = "typical" if passive == "nom" else passive
    text = header_text
    for old, new in (("parameters_fet_tt", f"parameters_fet_{fet}"), ("parameters_res_nom", f"parameters_res_{passive}"),
                     ("parameters_cap_nom", f"parameters_cap_{passive}"), ("corners/tt.spice", f"corners/{fet}.spice"),
                     ("corners/tt/", f"corners/{fet}/"), ("res_typical__cap_typical.spice", f"res_{rescap}__cap_{rescap}.spice"),
                     ("res_typical__cap_typical__lin.spice", f"res_{rescap}__cap_{rescap}__lin.spice")):
        if text.count(old) != 1:
            raise SystemExit(f"the typical header holds {old} {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def simulate(corner, task):
    group, label, header_text, codes = task
    folder = corner.folder / "dies" / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    die_corner = session.test_corner(corner, folder / "header.spice", folder)
    start = time.monotonic()
    voltages, figures = session.run_die(die_corner, codes, f"Eisel calibration die {label}")
    return group, label, voltages, figures, time.monotonic() - start


def rows_of(records):
    """Model inputs and targets, one row for each die and code."""
    inputs, targets = [], {figure: [] for figure in model.FIGURES}
    for _, _, voltages, figures in records:
        for code, found in figures.items():
            inputs.append([*voltages, *code])
            for figure in model.FIGURES:
                targets[figure].append(found[figure])
    return np.array(inputs), {figure: np.array(values) for figure, values in targets.items()}


def write_dies(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "die", *model.INPUTS, *model.FIGURES])
        for group, label, voltages, figures in records:
            for code, found in figures.items():
                writer.writerow([group, label, *(f"{volts:.7g}" for volts in voltages), *code,
                                 *(f"{found[figure]:.6g}" for figure in model.FIGURES)])


# SCORES ON THE HELD-OUT DIES
def passes(found):
    return all((found[figure] >= limit) if kind == "min" else (found[figure] <= limit)
               for figure, (limit, kind) in model.LIMITS.items())


def simulated_margin(found, rms_error):
    return min(float(value) for value in model.margins(found, rms_error).values())


def score(network, held_out, excluded):
    """The locked figures and their references for one network on the held-out dies."""
    x, targets = rows_of(held_out)
    predicted = network.predict(x)
    figures = {"fom_gain": model.fom(predicted["gain_db"], targets["gain_db"]),
               "fom_nf": model.fom(predicted["nf_db"], targets["nf_db"]),
               "fom_s11": model.fom(predicted["s11_db"], targets["s11_db"])}
    for code in session.EVERY_CODE:
        at = np.all(x[:, -2:] == code, axis=1)
        figures[f"fom_gain_b{code[0]}_r{code[1]}"] = model.fom(predicted["gain_db"][at], targets["gain_db"][at])

    picked, nominal, best, in_range, per_die = [], [], [], 0, []
    for _, label, voltages, found in held_out:
        chosen = model.pick(network, voltages, excluded)
        in_range += chosen.in_range
        code = (chosen.bias_code, chosen.rf_code)
        ideal = max(session.EVERY_CODE, key=lambda each: simulated_margin(found[each], network.rms_error))
        row = [label]
        for collected, each in ((picked, code), (nominal, model.NOMINAL), (best, ideal)):
            expected = network.predict(np.array([*voltages, *each]))["gain_db"]
            collected.append((passes(found[each]), abs(expected - found[each]["gain_db"])))
            row += [f"{each[0]}{each[1]}", int(collected[-1][0]), f"{expected:.4f}", f"{found[each]['gain_db']:.4f}"]
        per_die.append(row)

    dies_passing_best = sum(passed for passed, _ in best)
    if dies_passing_best == 0:
        raise SystemExit("no held-out die meets the limits with its best code, so pick_pass_pct is undefined")
    figures["pick_pass_pct"] = 100 * sum(a[0] and b[0] for a, b in zip(picked, best)) / dies_passing_best
    for name, collected in (("picked", picked), ("nominal", nominal), ("best", best)):
        figures[f"pass_pct_{name}"] = 100 * sum(passed for passed, _ in collected) / len(collected)
        figures[f"gain_error_db_{name}"] = max(error for _, error in collected)
    figures["gain_error_db"] = figures["gain_error_db_picked"]
    figures["readings_in_range"] = in_range
    return figures, per_die


def write_picks(per_die, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die"] + [f"{name}_{column}" for name in ("picked", "nominal", "best")
                                   for column in ("code", "passes", "gain_predicted_db", "gain_db")])
        writer.writerows(per_die)


def codes_only_fom(training, held_out):
    """Pooled gain FoM of a network that sees the two codes and no sensor voltage."""
    x, targets = rows_of(training)
    x_held, targets_held = rows_of(held_out)
    scale = lambda codes: codes / 2 - 1
    network = model.fit_network(scale(x[:, -2:]), targets["gain_db"], NETWORK_SEED)
    return model.fom(network.predict(scale(x_held[:, -2:])), targets_held["gain_db"])


def main():
    corner = top.corner_from_environment()
    session.require_test_condition(corner, "calibration")
    kit = dies.KitCorners()
    base = corner.header.read_text()

    # training, kit-corner and held-out dies
    tasks = [("training", f"train_{seed}", dies.die_header(base, dies.draw_die(seed), kit), training_codes(index))
             for index, seed in enumerate(TRAINING_SEEDS)]
    # The kit-corner dies only widen the training set, so they take the five codes of a
    # training die. Only the held-out dies need all 25 codes, for the pick and its score.
    tasks += [("kit", f"kit_{fet}_{passive}", kit_die_header(base, fet, passive), training_codes(index))
              for index, (fet, passive) in enumerate(KIT_DIES)]
    tasks += [("held_out", f"held_{seed}", dies.die_header(base, dies.draw_die(seed), kit), list(session.EVERY_CODE))
              for seed in HELD_OUT_SEEDS]
    # the long dies go first, so no worker is left with one at the end
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        done = {record[1]: record for record in pool.map(lambda task: simulate(corner, task),
                                                         sorted(tasks, key=lambda task: -len(task[3])))}
    records = [done[task[1]][:4] for task in tasks]
    seconds = [(len(done[task[1]][3]), done[task[1]][4]) for task in tasks]
    elapsed = time.monotonic() - start
    write_dies(records, corner.folder / "dies.csv")
    training = [record for record in records if record[0] in ("training", "kit")]
    held_out = [record for record in records if record[0] == "held_out"]

    # retrain, then score it and the committed network on the same dies
    x, targets = rows_of(training)
    retrained = model.train(x, targets, NETWORK_SEED, trained_on=(
        f"{len(TRAINING_SEEDS)} dies (seeds {TRAINING_SEEDS.start} to {TRAINING_SEEDS.stop - 1}) "
        f"and {len(KIT_DIES)} kit-corner dies at five codes each, tt 27 C 1.8 V, extracted core; held-out seeds "
        f"{HELD_OUT_SEEDS.start} to {HELD_OUT_SEEDS.stop - 1}"))
    retrained.rms_error = model.prediction_rms(retrained, *rows_of(held_out))
    model.save(retrained, corner.folder / "network.txt", GENERATOR)
    committed = model.load(trim.NETWORK)
    excluded = model.excluded_codes(trim.TRIM_MAP)
    scores = {}
    for name, network in (("retrained", retrained), ("committed", committed)):
        scores[name], per_die = score(network, held_out, excluded)
        write_picks(per_die, corner.folder / f"picks_{name}.csv")

    print(f"# {len(TRAINING_SEEDS)} training and {len(KIT_DIES)} kit-corner dies at five codes, "
          f"{len(HELD_OUT_SEEDS)} held-out dies at 25 codes, tt, {session.TEST_TEMP} C, {session.TEST_VDD} V, "
          f"{WORKERS} workers, {elapsed:.0f} s")
    for codes in sorted({count for count, _ in seconds}):
        times = [taken for count, taken in seconds if count == codes]
        print(f"# a die at {codes} codes: {np.median(times):.1f} s median, {max(times):.1f} s longest, "
              f"{len(times)} dies, {sum(times):.0f} worker-seconds")
    print(f"# codes kept out by the trim map: {' '.join(f'b{b}r{r}' for b, r in sorted(excluded)) or 'none'}")
    print("# the worse of the retrained and the committed network")
    print(f"fom_gain = {max(found['fom_gain'] for found in scores.values()):.4f}")
    print(f"pick_pass_pct = {min(found['pick_pass_pct'] for found in scores.values()):.2f}")
    print(f"gain_error_db = {max(found['gain_error_db'] for found in scores.values()):.4f}")
    for name, found in scores.items():
        print(f"# {name} network")
        for figure, value in found.items():
            print(f"{figure}_{name} = {value:.4f}")
    print(f"fom_gain_codes_only = {codes_only_fom(training, held_out):.4f}")
    for figure, error in retrained.rms_error.items():
        print(f"rms_error_{figure}_retrained = {error:.4f}")
    print(f"dies_simulated = {len(records)}")
    print(f"# {elapsed * WORKERS / len(records):.1f} s a die on each worker")


if __name__ == "__main__":
    main()
