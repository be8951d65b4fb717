import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import trim
from eisel import bench, dies, ngspice, session, top
from eisel.fit import loo_linear_fom

DIE_SEEDS = range(5001, 5031)
CHECK_SEEDS = range(7001, 7021)
WORKERS = int(os.environ.get("EISEL_WORKERS", "4"))
COPIES = 6

# KIT CORNER FILES FOR EACH CHECK POINT
CORNER_FILES = {
    "ss": ("fet_ss", "res_high", "cap_high", (3, 3, 3, 3)),
    "ff": ("fet_ff", "res_low", "cap_low", (-3, -3, -3, -3)),
    "sf": ("fet_sf", "res_high", "cap_low", (-3, 3, 3, -3)),
    "fs": ("fet_fs", "res_low", "cap_high", (3, -3, -3, 3)),
}


# DEVICE DECK
def device_deck(header):
    lines = ["* Eisel die check: identical devices on one die", f".include {header}", "vdd vdd 0 1.8", "vg g 0 0.9", "vgp gp 0 0.9"]
    for copy in range(COPIES):
        lines += [f"vn{copy} dn{copy} 0 1.8", f"xn{copy} dn{copy} g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 {top.MOS_AREAS}",
                  f"vp{copy} dp{copy} 0 0", f"xp{copy} dp{copy} gp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 {top.MOS_AREAS}",
                  f"vr{copy} r{copy} 0 1", f"xr{copy} r{copy} 0 0 sky130_fd_pr__res_high_po_1p41 L=10"]
    lines += [".control", "op"]
    for kind in "npr":
        lines += [f"let {kind}{copy} = abs(i(v{kind}{copy}))" for copy in range(COPIES)]
        lines += [f"print {kind}{copy}" for copy in range(COPIES)]
    return "\n".join(lines + [".endc", ".end", ""])


def device_currents(header_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    deck = folder / "devices.spice"
    deck.write_text(device_deck(folder / "header.spice"))
    log = ngspice.run(deck, folder)
    return {kind: np.array([ngspice.printed(log, f"{kind}{copy}") for copy in range(COPIES)]) for kind in "npr"}


def without_mismatch(header_text):
    return re.sub(r"(?m)^\.param MC_MM_SWITCH=1$", ".param MC_MM_SWITCH=0", header_text)


def kit_corner_header(header_text, files):
    fet, res, cap, _ = files
    text = header_text
    for old, new in (("parameters_fet_tt", f"parameters_{fet}"), ("parameters_res_nom", f"parameters_{res}"),
                     ("parameters_cap_nom", f"parameters_{cap}")):
        if text.count(old) != 1:
            raise SystemExit(f"the typical header holds {old} {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


# MACHINERY CHECKS
def check_machinery(corner, kit, base):
    # identical devices on one die, without and with mismatch
    die = dies.draw_die(CHECK_SEEDS[0])
    header = dies.die_header(base, die, kit)
    global_only = device_currents(without_mismatch(header), corner.folder / "check_global")
    with_mismatch = device_currents(header, corner.folder / "check_mismatch")

    # a die drawn at three sigma against the kit's corner
    references, extremes = {}, {}
    for name, files in CORNER_FILES.items():
        references[name] = device_currents(kit_corner_header(base, files), corner.folder / f"kit_{name}")
        extreme = dies.Die(CHECK_SEEDS[0], *files[3])
        extremes[name] = device_currents(without_mismatch(dies.die_header(base, extreme, kit)), corner.folder / f"die_{name}")

    # die means over the check seeds
    checks = [device_currents(without_mismatch(dies.die_header(base, dies.draw_die(seed), kit)), corner.folder / f"check_{seed}")
              for seed in CHECK_SEEDS]
    return dies.machinery_figures(global_only, with_mismatch, extremes, references, checks)


# DIES AT THE TEST CONDITION
def simulate_die(corner, kit, base, seed):
    die = dies.draw_die(seed)
    folder = corner.folder / f"die_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(dies.die_header(base, die, kit))
    die_corner = replace(corner, header=folder / "header.spice", folder=folder)
    voltages = trim.read_sensor(die_corner)
    figures, _ = trim.measure_rf(die_corner, top.NOMINAL, top.NOMINAL)
    return die, voltages, figures


def main():
    corner = top.corner_from_environment()
    session.require_test_condition(corner, "spread")
    kit = dies.KitCorners()
    base = corner.header.read_text()

    print("\n".join(bench.figure_lines(check_machinery(corner, kit, base), 6)))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: simulate_die(corner, kit, base, seed), DIE_SEEDS))

    print(f"# {len(results)} dies at tt, {session.TEST_TEMP} C, {session.TEST_VDD} V, nominal codes, seeds {DIE_SEEDS.start} to {DIE_SEEDS.stop - 1}")
    for die, voltages, figures in results:
        print(f"# die {die.seed}: nmos {die.nmos:+.2f} pmos {die.pmos:+.2f} res {die.res:+.2f} cap {die.cap:+.2f} sigma, "
              f"gain {figures['gain_db']:.3f} dB, nf {figures['nf_db']:.3f} dB, s11 {figures['s11_db']:.2f} dB, "
              f"sensor {' '.join(f'{volts:.4f}' for volts in voltages)} V")
    readings = np.array([voltages for _, voltages, _ in results])
    figures = {}
    for name in ("gain_db", "nf_db", "s11_db"):
        figures |= dies.population_figures([found[name] for _, _, found in results], name)
    figures["fom_gain_linear_loo"] = loo_linear_fom(readings, [found["gain_db"] for _, _, found in results])
    figures["dies"] = len(results)
    print("\n".join(bench.figure_lines(figures)))


if __name__ == "__main__":
    main()
