import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eisel import bench, netlist, ngspice, top

# core node that each sensor node copies, in mux channel order; None is a net of eisel_top,
# and VR_S, the reference copy's drop across one RT unit below VBP_S, copies no core node
CORE_NODES = ((None, "rfin"), ("core", "xcore.outpi"), ("core", "fb"), ("core", "xcore.n1"), ("core", "xcore.p1"),
              (None, "xtop.ibias"), ("core", "xcore.vbg"), ("core", "xcore.vcn"), ("core", "xcore.vcp"), ("reading", None))
INNER_NODES = (("xsensor.rbias_top", "xcore.vr"),)  # sensor nodes off the mux, probed beside their core nodes
SENSOR_SUPPLIES = {"VDD": "vsensor", "SENSE_VDD": "vstrings"}  # the sensor's own pin and its resistor strings
POWER_DOWN_SUPPLIES = {"bias_mirror": "vmirror", "sense_mux": "vmux"}  # every VDD current of these two blocks
ON_S = 2e-6
STOP_S = 8e-6
EDGE_S = 10e-9
ON_WINDOW_S = (ON_S / 2, ON_S)
OFF_WINDOW_S = (STOP_S - 2e-6, STOP_S)


# TRACKING

def probe(text, level, net):
    return f"v({top.core_net(text, net) if level else net})"


def tracking(corner):
    """Each sensor node, loaded by the mux and tester with its channel selected, beside its core node."""
    count = len(top.SENSE_NODES)
    if len(CORE_NODES) != count:
        raise SystemExit("the bench names a core node, or none, for every sensor node")
    text = corner.netlist.read_text()
    copies = [(channel, node, probe(text, *CORE_NODES[channel])) for channel, node in enumerate(top.SENSE_NODES)
              if CORE_NODES[channel][0] != "reading"]
    inner = [(sensor.split(".")[-1] + "_s", probe(text, "core", sensor), probe(text, "core", core))
             for sensor, core in INNER_NODES]

    # Vectors made before the first analysis live in the constants plot, which every later plot sees.
    # The inner nodes follow the ten channels in the sensor and core vectors.
    size = count + len(inner)
    control = [".control", f"let sensor = vector({size})", f"let reading = vector({count})", f"let core = vector({size})",
               top.alter_pins(top.NOMINAL, top.NOMINAL, True, 0, corner.vdd), "op"]
    control += [f"let core[{channel}] = {core}" for channel, _, core in copies]
    for index, (_, sensor, core) in enumerate(inner):
        control += [f"let sensor[{count + index}] = {sensor}", f"let core[{count + index}] = {core}"]
    for channel, node in enumerate(top.SENSE_NODES):
        control += [top.alter_pins(top.NOMINAL, top.NOMINAL, True, channel, corner.vdd), "op",
                    f"let sensor[{channel}] = v(xtop.{node})", f"let reading[{channel}] = v(sense_out)"]
    for channel, node in enumerate(top.SENSE_NODES):
        control += [f"let sensor_{node}_v = sensor[{channel}]", f"let reading_{node}_v = reading[{channel}]",
                    f"print sensor_{node}_v reading_{node}_v"]
    for channel, node, _ in copies:
        control += [f"let core_{node}_v = core[{channel}]", f"print core_{node}_v"]
    for index, (name, _, _) in enumerate(inner):
        control += [f"let sensor_{name}_v = sensor[{count + index}]", f"let core_{name}_v = core[{count + index}]",
                    f"print sensor_{name}_v core_{name}_v"]
    control += [".endc", ".end", ""]

    deck = corner.folder / "tracking.spice"
    deck.write_text(top.circuit(corner, "Eisel sensor beside the core") + "\n".join(control))
    log = ngspice.run(deck, corner.folder)
    rows, readouts = [], []
    for channel, node in enumerate(top.SENSE_NODES):
        sensor, reading = ngspice.printed(log, f"sensor_{node}_v"), ngspice.printed(log, f"reading_{node}_v")
        core = ngspice.printed(log, f"core_{node}_v") if CORE_NODES[channel][0] != "reading" else None
        rows.append((node, sensor, core, reading, None if core is None else bench.tracking_mv(sensor, core)))
        if core is not None:
            readouts.append(bench.tracking_mv(reading, core))
    inner_rows = []
    for name, _, _ in inner:
        sensor, core = ngspice.printed(log, f"sensor_{name}_v"), ngspice.printed(log, f"core_{name}_v")
        inner_rows.append((name, sensor, core, bench.tracking_mv(sensor, core)))
    differences = [row[4] for row in rows if row[4] is not None] + [row[3] for row in inner_rows]
    return rows, inner_rows, max(differences), max(readouts)


# POWER-DOWN

# each path that SENSE_EN low may leave, as a sum of 0 V sources; the mirror's VDD holds its
# header, whose current is the strings' current, so the off count takes the mirror once
# (source, sign): MPOFF's current flows out of its pin into ISENSE, so its source reads negative
OFF_PATHS = {"sensor_supply": ("vsensor", 1), "strings": ("vstrings", 1), "mpoff": ("vmpoff", -1), "mux": ("vmux", 1),
             "mirror": ("vmirror", 1)}
OFF_COUNT = ("vsensor", "vmirror", "vmux")


def supply_current(corner):
    """The sensor's supply current on, and each current that SENSE_EN low leaves, from one transient.

    On, the sensor's own pin and its resistor strings. Off, the sensor's own pin, its strings,
    MPOFF's drain, every VDD current of the mirror and every VDD current of the mux.
    """
    text = top.cells_and_top(corner)
    for pin, source in SENSOR_SUPPLIES.items():
        text, _ = netlist.metered(text, pin, source, subckt="eisel_core", model="replica_sensor")
    for model, source in POWER_DOWN_SUPPLIES.items():
        text, _ = netlist.metered(text, "VDD", source, subckt="eisel_top", model=model)
    text, _ = netlist.metered(text, "ISENSE", "vmpoff", subckt="bias_mirror", model="sky130_fd_pr__pfet_01v8")
    cells = corner.folder / "sensor_supply_cells.spice"
    cells.write_text(text)

    text = top.circuit(corner, "Eisel sensor supply current", netlist=cells)
    # SENSE_EN falls after the sensor has settled, through the same 1 kohm as every pin
    text = top.replaced(text, "vsense_en sense_en_drive 0 0",
                        f"vsense_en sense_en_drive 0 pwl(0 {corner.vdd:g} {ON_S:g} {corner.vdd:g} {ON_S + EDGE_S:g} 0)")

    paths = {"vsensor": f"v.{top.PATHS['eisel_core']}.vsensor", "vstrings": f"v.{top.PATHS['eisel_core']}.vstrings",
             "vmirror": f"v.{top.PATHS['eisel_top']}.vmirror", "vmux": f"v.{top.PATHS['eisel_top']}.vmux",
             "vmpoff": f"v.{top.PATHS['eisel_top']}.xmirror.vmpoff"}
    levels = top.pin_levels(top.NOMINAL, top.NOMINAL, True, 15, corner.vdd)
    control = [".control"] + [f"alter v{pin.lower()} dc={level:g}" for pin, level in levels.items() if pin != "SENSE_EN"]
    control += [f"tran 10n {STOP_S:g}",
                f"let sensor_current = i({paths['vsensor']}) + i({paths['vstrings']})",
                "let off_count = " + " + ".join(f"i({paths[source]})" for source in OFF_COUNT),
                f"meas tran on_current avg sensor_current from={ON_WINDOW_S[0]:g} to={ON_WINDOW_S[1]:g}",
                f"meas tran off_current avg off_count from={OFF_WINDOW_S[0]:g} to={OFF_WINDOW_S[1]:g}"]
    for name, (source, sign) in OFF_PATHS.items():
        control += [f"let off_{name} = {sign} * i({paths[source]})",
                    f"meas tran off_{name}_current avg off_{name} from={OFF_WINDOW_S[0]:g} to={OFF_WINDOW_S[1]:g}"]
    control += [".endc", ".end", ""]
    deck = corner.folder / "supply.spice"
    deck.write_text(text + "\n".join(control))
    log = ngspice.run(deck, corner.folder)
    by_path = {name: bench.microamps(ngspice.measured(log, f"off_{name}_current", *OFF_WINDOW_S)) for name in OFF_PATHS}
    return (bench.milliamps(ngspice.measured(log, "on_current", *ON_WINDOW_S)),
            bench.microamps(ngspice.measured(log, "off_current", *OFF_WINDOW_S)), by_path)


def main():
    corner = top.corner_from_environment()
    rows, inner_rows, worst_mv, readout_mv = tracking(corner)
    on_ma, off_ua, off_by_path = supply_current(corner)

    print(f"# each sensor node beside its core node at {corner.vdd:g} V and {corner.temp:g} C, nominal codes, with its mux reading")
    for node, sensor, core, reading, difference in rows:
        print(f"sensor_{node}_v = {sensor:.5f}")
        if core is not None:
            print(f"core_{node}_v = {core:.5f}")
        print(f"reading_{node}_v = {reading:.5f}")
        if difference is not None:
            print(f"difference_{node}_mv = {difference:.3f}")
    print("# sensor nodes off the mux")
    for name, sensor, core, difference in inner_rows:
        print(f"sensor_{name}_v = {sensor:.5f}")
        print(f"core_{name}_v = {core:.5f}")
        print(f"difference_{name}_mv = {difference:.3f}")
    print(f"tracking_mv = {worst_mv:.3f}")
    print("# the mux adds its own error at the corner's supply and temperature; the tester reads at 27 C and 1.8 V")
    print(f"readout_mv = {readout_mv:.3f}")
    print("# sensor supply current from a transient, SENSE_EN high, then every current that SENSE_EN low leaves")
    print(f"on_current_ma = {on_ma:.4f}")
    print(f"off_current_ua = {off_ua:.5f}")
    print("# the same by path: the sensor's VDD pin, its strings, MPOFF's drain, the mux's VDD and the mirror's VDD")
    for name, microamps in off_by_path.items():
        print(f"off_{name}_ua = {microamps:.5f}")


if __name__ == "__main__":
    main()
