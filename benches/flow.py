import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "eisel_ctrl" / "config.mk"
SDC = ROOT / "flow" / "eisel_ctrl" / "constraint.sdc"
CORNERS = ("slow", "fast")


def fail(message, log=None):
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]), file=sys.stderr)
    raise SystemExit(message)


def flow_variables(work, names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the flow's Makefile could not print {', '.join(names)}:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow's Makefile gave no value for {', '.join(missing)}")
    return values


def drc_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (report, metrics):
        if not path.exists():
            fail(f"{path} is missing")
    counted = sum(1 for line in report.read_text().splitlines() if "violation type:" in line)
    reported = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(reported, int):
        fail(f"{metrics} holds no detailedroute__route__drc_errors")
    if counted != reported:
        fail(f"{report} lists {counted} violations where {metrics} gives {reported}")
    return reported


def corner_slack(corner, liberty, results, folder):
    if len(liberty) != 1:
        fail(f"the {corner} corner lists {len(liberty)} Liberty files, and this timing run reads one")
    log = folder / f"sta_{corner}.log"
    environment = dict(os.environ, STA_LIBERTY=liberty[0], STA_ODB=str(results / "6_final.odb"),
                       STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef"))
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.exists():
            fail(f"{path} is missing")
    with log.open("w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "benches" / "flow_sta.tcl")],
                                cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"timing at the {corner} corner failed (exit {result.returncode})", log)
    text = log.read_text()
    slack = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_ns = (-?\d+\.\d+)$", text, re.M)
        if len(found) != 1:
            fail(f"{log} gives {len(found)} {check} slacks, not one", log)
        slack[check] = float(found[0])
    return slack


def routed_function(results, folder):
    """The logic bench's testbenches on the routed netlist, which holds the flow's own cells and port buffers."""
    netlist = results / "6_final.v"
    if not netlist.exists():
        fail(f"{netlist} is missing")
    found = {}
    try:
        for testbench, name in icarus.TESTBENCHES.items():
            found[name] = icarus.simulate(testbench, "routed", [netlist] + icarus.cell_models(), folder / "icarus",
                                          icarus.GATE_DEFINES)[name]
    except icarus.IcarusError as error:
        fail(f"the routed netlist could not be simulated: {error}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # FLOW
    log = folder / "flow.log"
    with log.open("w") as handle:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"the flow stopped with exit {result.returncode}", log)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    results, reports, logs = (Path(variables[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # ROUTING
    print(f"drc_violations = {drc_violations(reports, logs)}")

    # ROUTED NETLIST
    print(f"# {', '.join(icarus.TESTBENCHES)} on 6_final.v, {2 ** icarus.INPUT_BITS} vectors each")
    for name, count in routed_function(results, folder).items():
        print(f"routed_{name} = {count}")

    # TIMING
    final = logs / "6_report.json"
    if not final.exists():
        fail(f"{final} is missing, so the final report did not run")
    metrics = json.loads(final.read_text())
    own = [metrics.get(f"finish__timing__{check}__ws") for check in ("setup", "hold")]
    if not all(isinstance(value, (int, float)) for value in own):
        fail(f"{final} holds no worst setup and hold slack")
    print(f"# the flow's own worst slack over both corners: setup {own[0]:.4f} ns, hold {own[1]:.4f} ns")
    print("# worst of setup and hold, each corner timed alone on 6_final.odb with its SPEF and the 5% derate")
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        slack = corner_slack(corner, liberty, results, folder)
        print(f"# {corner}: {Path(liberty[0]).name}")
        print(f"{corner}_setup_ns = {slack['setup']:.4f}")
        print(f"{corner}_hold_ns = {slack['hold']:.4f}")
        print(f"slack_{corner}_ns = {min(slack.values()):.4f}")


if __name__ == "__main__":
    main()
