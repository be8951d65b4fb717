import re
from dataclasses import dataclass

class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    subckt: str
    name: str
    nodes: list
    model: str
    first: int  # first and last physical line of the element
    last: int


def replace_line(text, old, new):
    """text with the one whole line equal to old replaced by new (which may hold several lines)."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip() == old.strip()]
    if len(found) != 1:
        raise NetlistError(f"the netlist holds the line '{old}' {len(found)} times, not once")
    lines[found[0]] = new
    return "\n".join(lines)


# ELEMENTS
def logical_lines(lines):
    """Each element as (first line, last line, joined text), with continuation lines folded in."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            yield start, index - 1, " ".join(part.lstrip("+") for part in lines[start:index])
        start = index
    if start is not None:
        yield start, len(lines) - 1, " ".join(part.lstrip("+") for part in lines[start:])


def instances(text):
    """Every subcircuit instance (an X line) inside a .subckt, with its nodes and model."""
    found, subckt = [], None
    for first, last, line in logical_lines(text.split("\n")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif keyword.startswith("x") and subckt is not None:
            # nodes and the model come before the first parameter
            names = []
            for word in words[1:]:
                if "=" in word:
                    break
                names.append(word)
            if len(names) < 2:
                raise NetlistError(f"instance '{words[0]}' in {subckt} has no nodes")
            found.append(Instance(subckt, keyword, [name.lower() for name in names[:-1]], names[-1].lower(),
                                  first, last))
    return found


def split_net(text, net, new_net, *, subckt=None, model=None, touching=()):
    """text with one instance's connection to net moved to new_net.

    The instance is the only one (in subckt, of model) whose nodes hold net once and every
    net in touching. It fails where no instance or more than one fits.
    """
    net = net.lower()
    wanted = [net] + [other.lower() for other in touching]
    chosen = [instance for instance in instances(text)
              if (subckt is None or instance.subckt == subckt.lower())
              and (model is None or instance.model == model.lower())
              and all(name in instance.nodes for name in wanted)]
    where = f"{subckt or 'any subcircuit'}, model {model or 'any'}, nets {', '.join(wanted)}"
    if len(chosen) != 1:
        raise NetlistError(f"{len(chosen)} instances fit ({where}), not one")
    instance = chosen[0]
    if instance.nodes.count(net) != 1:
        raise NetlistError(f"instance {instance.name} meets {net} {instance.nodes.count(net)} times, not once")

    lines = text.split("\n")
    words = " ".join(part.lstrip("+") for part in lines[instance.first:instance.last + 1]).split()
    position = instance.nodes.index(net) + 1
    words[position] = new_net
    lines[instance.first:instance.last + 1] = [" ".join(words)]
    return "\n".join(lines), instance


def metered(text, net, source, **where):
    """text with a 0 V source named source put between net and one instance's pin on it.

    where chooses the instance as in split_net. The source's + side is on net, so ngspice's
    i(source) is the current that flows from net into that pin.
    """
    text, instance = split_net(text, net, f"{source}_side", **where)
    return inserted_in_subckt(text, instance.subckt, [f"{source} {net} {source}_side 0"]), instance


def inserted_in_subckt(text, subckt, new_lines):
    """text with new_lines added at the end of the one .subckt subckt."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(subckt)}\b", line)]
    if len(starts) != 1:
        raise NetlistError(f"the netlist defines {subckt} {len(starts)} times, not once")
    end = next((index for index in range(starts[0] + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise NetlistError(f".subckt {subckt} has no .ends")
    return "\n".join(lines[:end] + list(new_lines) + lines[end:])


def transistors(text, subckt):
    """(instance, model) of every kit MOSFET in subckt."""
    inside = [instance for instance in instances(text) if instance.subckt == subckt.lower()]
    if not inside:
        raise NetlistError(f"the netlist holds no instances in .subckt {subckt}")
    return [(instance.name, instance.model) for instance in inside
            if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8", instance.model)]
