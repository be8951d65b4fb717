import json
import os
import re
import sys
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd__"
TIE_CELL = LIBRARY + "conb_1"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def kit_spice():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cell_pin_orders(path):
    if not path.is_file():
        raise NetlistError(f"cell SPICE {path} not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    return orders


def legal(name):
    # A leading digit is prefixed, because ngspice can read a node such as 00 as ground.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
    return "n" + name if name[0].isdigit() else name


def port_bit_names(name, port):
    width = len(port["bits"])
    if width == 1:
        return [legal(name)]
    offset = port.get("offset", 0)
    indices = range(offset, offset + width)
    if port.get("upto"):
        indices = reversed(indices)
    return [f"{legal(name)}_{index}" for index in indices]


def top_module(design):
    modules = {
        name: module for name, module in design["modules"].items()
        if not int(str(module.get("attributes", {}).get("blackbox", 0)), 2)
    }
    if len(modules) != 1:
        raise NetlistError(f"expected one module that is not a blackbox, found {sorted(modules)}")
    return next(iter(modules.items()))


def build(design, orders):
    module_name, module = top_module(design)
    node_of = {}
    taken = {"vdd", "vss", "0"}
    inputs, outputs = [], []

    def claim(bit, node):
        if node.lower() in taken:
            raise NetlistError(f"node name {node} is used twice")
        taken.add(node.lower())
        node_of[bit] = node

    # MODULE PORTS
    # ports as VDD VSS, inputs, outputs, in declaration order with bit 0 of a bus first
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}, only input and output are handled")
        for bit, node in zip(port["bits"], port_bit_names(name, port)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {node} is tied to constant '{bit}', map constants to conb_1")
            if bit in node_of:
                raise NetlistError(f"port bits {node_of[bit]} and {node} share one net, buffer one of them")
            claim(bit, node)
            (inputs if port["direction"] == "input" else outputs).append(node)

    # NAMED INTERNAL NETS
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in node_of:
                node = legal(name) if len(net["bits"]) == 1 else f"{legal(name)}_{index}"
                while node.lower() in taken:
                    node += "_"
                claim(bit, node)

    def node(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant or undefined bit '{bit}'")
        if bit not in node_of:
            claim(bit, f"n{bit}")
        return node_of[bit]

    # CELLS
    drivers = {bit: "input" for name, port in module["ports"].items()
               if port["direction"] == "input" for bit in port["bits"]}
    readers = {bit for name, port in module["ports"].items()
               if port["direction"] == "output" for bit in port["bits"]}
    lines, instances = [], set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if not kind.startswith(LIBRARY) or kind not in orders:
            raise NetlistError(f"cell {name} is of type {kind}, which has no subcircuit in the kit's cell SPICE")
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {name} ({kind}) has no pin directions, read the Liberty before writing the JSON")
        connections = cell["connections"]
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        while instance.lower() in instances:
            instance += "_"
        instances.add(instance.lower())

        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)

            # Yosys gives directions only for connected pins, so the unused side of a
            # tie cell has none and is left open before the direction is looked up.
            if not bits and kind == TIE_CELL:
                pins.append(f"nc_{legal(name)}_{pin}")
                continue
            direction = directions.get(pin)
            if direction is None:
                raise NetlistError(f"pin {pin} of {kind} is in the kit's cell SPICE but not in the Liberty")
            if not bits:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is unconnected")
            if len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is tied to {bits}, expected one net")
            bit = bits[0]
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {node(bit)} has two drivers ({drivers[bit]} and {name})")
                drivers[bit] = name
            else:
                readers.add(bit)
            pins.append(node(bit))
        extra = set(connections) - set(orders[kind])
        if extra:
            raise NetlistError(f"cell {name} ({kind}) connects pins {sorted(extra)} that the kit's subcircuit lacks")
        lines.append(f"{instance} {' '.join(pins)} {kind}")

    undriven = sorted(node_of[bit] for bit in readers if bit not in drivers)
    if undriven:
        raise NetlistError(f"nets with no driver: {', '.join(undriven)}")

    return module_name, ["VDD", "VSS"] + inputs + outputs, lines


def wrap(words):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def main(source, target):
    design = json.loads(Path(source).read_text())
    name, ports, cells = build(design, cell_pin_orders(kit_spice()))
    text = [f"* generated by tools/logic_netlist.py from {source}"]
    text += wrap([".subckt", name] + ports)
    text += cells
    text += [f".ends {name}", ""]
    Path(target).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: logic_netlist.py NETLIST.json OUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError, KeyError, ValueError) as error:
        sys.exit(f"logic_netlist.py: {error}")
