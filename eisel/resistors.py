import re
from collections import Counter
from dataclasses import dataclass

from eisel.netlist import NetlistError, logical_lines

KIT_PREFIX = "sky130_fd_pr__"
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_\w+")
WIDTH_SUFFIX = re.compile(r"_(\d+)p(\d+)$")
PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")
DIGITS = 3  # sizes are compared to 1 nm, below Magic's 5 nm grid


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    body: str  # "" for a resistor with no body terminal
    model: str
    width: float
    length: float
    units: int

    @property
    def size(self):
        return (self.model, self.width, self.length)


# PARSING
def subcircuits(text):
    """{name: (ports, elements)} with every element as its joined words, all in lower case."""
    found, current = {}, None
    for _, _, line in logical_lines(text.split("\n")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"'{line.strip()}' names no subcircuit")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f"the netlist defines {current} twice")
            found[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.strip())
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{what} is '{text}', not a plain number") from None
    if not value > 0:
        raise NetlistError(f"{what} is {text}, not above zero")
    return value


def resistor(name, nodes, model, parameters):
    """One kit resistor from its instance line. Whatever is missing or unreadable is an error."""
    if len(nodes) < 2:
        raise NetlistError(f"{name} ({model}) has {len(nodes)} nodes, not two ends")
    if "l" not in parameters:
        raise NetlistError(f"{name} ({model}) has no length")
    length = number(parameters["l"], f"the length of {name}")
    suffix = WIDTH_SUFFIX.search(model)
    kit_width = float(f"{suffix[1]}.{suffix[2]}") if suffix else None
    if "w" in parameters:
        width = number(parameters["w"], f"the width of {name}")
        if kit_width is not None and round(width, DIGITS) != round(kit_width, DIGITS):
            raise NetlistError(f"{name} has w={parameters['w']}, but its model {model} is {kit_width:g} um wide")
    elif kit_width is not None:
        width = kit_width
    else:
        raise NetlistError(f"{name} ({model}) has no width, in its model's name or as w")
    units = number(parameters.get("m", "1"), f"the m of {name}")
    if units != int(units):
        raise NetlistError(f"{name} has m={parameters['m']}, not a whole number of units")
    body = nodes[2] if len(nodes) > 2 else ""
    return Resistor(name, tuple(nodes[:2]), body, model.removeprefix(KIT_PREFIX), round(width, DIGITS),
                    round(length, DIGITS), int(units))


def resistors(text, top):
    """Every kit resistor below the subcircuit top, flattened with nets named path_net as in an extraction."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"the netlist defines no {top}")
    found = []

    def walk(cell, prefix, connections, stack):
        for element in cells[cell][1]:
            words = element.split()
            kind, name = words[0][0].lower(), f"{prefix}{words[0].lower()}"
            if kind == "r":
                raise NetlistError(f"{name} is an ideal resistor, which has no width or length to compare")
            if kind != "x":
                continue
            head = re.split(r"\s\w+\s*=", element, maxsplit=1)
            names = head[0].lower().split()[1:]
            if len(names) < 2:
                raise NetlistError(f"instance {name} has no nodes")
            model, nodes = names[-1], names[:-1]
            nets = [connections.get(node, f"{prefix}{node}") for node in nodes]
            if model in cells:
                if model in stack:
                    raise NetlistError(f"{model} instantiates itself")
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{name} gives {model} {len(nets)} nodes for {len(inner_ports)} ports")
                walk(model, f"{name}_", dict(zip(inner_ports, nets)), stack | {model})
            elif RESISTOR_MODEL.fullmatch(model):
                rest = element[len(head[0]):]
                parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
                found.append(resistor(name, nets, model, parameters))

    top = top.lower()
    walk(top, "", {port: port for port in cells[top][0]}, {top})
    return found


# GROUPS
def shorted(found):
    return [item for item in found if item.ends[0] == item.ends[1]]


def groups(found, named):
    """{named nets that a group reaches: Counter of (size, body)} for resistors joined at nets outside named.

    A group is a series chain or any other network whose inner nets are not named in both
    netlists, so the extraction's own names for those nets do not matter. LVS leaves the
    body terminal out, so it is compared here where both netlists name it.
    """
    found = [item for item in found if item.ends[0] != item.ends[1]]
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_at = {}
    for index, item in enumerate(found):
        for net in item.ends:
            if net in named:
                continue
            if net in first_at:
                parent[root(index)] = root(first_at[net])
            else:
                first_at[net] = index

    members = {}
    for index in range(len(found)):
        members.setdefault(root(index), []).append(found[index])
    result = {}
    for items in members.values():
        key = tuple(sorted({net for item in items for net in item.ends if net in named}))
        sizes = result.setdefault(key, Counter())
        for item in items:
            sizes[(*item.size, item.body if item.body in named else "")] += item.units
    return result


def describe(size):
    model, width, length, *body = size
    text = f"{model} W {width:g} L {length:g}"
    return f"{text}, body on {body[0]}" if body and body[0] else text


def net_names(found):
    return {net for item in found for net in (*item.ends, item.body) if net}


def differences(schematic, layout):
    """One line for each size whose count differs between the two lists, group by group."""
    named = net_names(schematic) & net_names(layout)
    wanted, drawn = groups(schematic, named), groups(layout, named)
    lines = []
    for key in sorted(set(wanted) | set(drawn)):
        place = " to ".join(key) if key else "no named net"
        have, want = drawn.get(key, Counter()), wanted.get(key, Counter())
        for size in sorted(set(have) | set(want)):
            if have[size] != want[size]:
                lines.append(f"{place}: {describe(size)}: {want[size]} in the schematic, {have[size]} in the layout")
    return lines


def totals(found):
    sizes = Counter()
    for item in found:
        if item.ends[0] != item.ends[1]:
            sizes[item.size] += item.units
    return sizes
