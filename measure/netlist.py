"""Reading the rectifier's subcircuit: its string of main devices from VSS to VOUT."""

import re
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(pmos|nmos)$", re.IGNORECASE)
MIM = re.compile(r"cap_(rf)?cmim$", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist that the bench cannot use."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(path, name):
    """Return (ports, [(instance, nodes, model)]) of subcircuit `name`."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    body, ports, inside = [], None, False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            body.append((words[0], nodes[:-1], nodes[-1]))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return ports, body


def main_string(path, name="rectifier"):
    """Nodes from VSS to VOUT along the longest chain of MOS channels.

    A step of the string joins two chain nets: VSS, VOUT, or a net with a MIM to RF or to VSS.
    A gate net's MIM goes to its own cathode, so auxiliaries and divider halves, which all touch
    a gate net, are no steps. Auxiliaries of a diode chain can bridge two chain nets, so a shortest
    path would skip nodes; the longest simple path follows every main device instead.
    """
    ports, body = subcircuit(path, name)
    if len(ports) != 3:
        raise NetlistError(f"{name} has ports {ports}, expected RF VOUT VSS")
    rf, vout, vss = ports

    # chain nets
    chain = {vss, vout}
    for _, nodes, model in body:
        if MIM.search(model) and len(nodes) >= 2:
            top, bottom = nodes[:2]
            if bottom in (rf, vss):
                chain.add(top)
            if top in (rf, vss):
                chain.add(bottom)
    chain.discard(rf)

    # steps
    links = {}
    for _, nodes, model in body:
        if MOS.search(model) and len(nodes) == 4:
            drain, _, source, _ = nodes
            if drain != source and drain in chain and source in chain:
                links.setdefault(drain, set()).add(source)
                links.setdefault(source, set()).add(drain)

    best = []
    budget = [200000]

    def walk(path, seen):
        budget[0] -= 1
        if budget[0] < 0:
            raise NetlistError(f"{name}: too many MOS paths to search")
        node = path[-1]
        if node == vout:
            if len(path) > len(best):
                best[:] = path
            return
        for neighbour in sorted(links.get(node, ())):
            if neighbour not in seen and neighbour != vss:
                seen.add(neighbour)
                path.append(neighbour)
                walk(path, seen)
                path.pop()
                seen.discard(neighbour)

    walk([vss], {vss})
    if not best:
        raise NetlistError(f"{name}: no MOS path from {vss} to {vout}")
    return best


def gate_nets(path, name="rectifier"):
    """Map each main device's own gate net to the device's cathode, in string order.

    A main device joins two neighbouring string nodes. Its gate is a net of its own
    when it is neither of those nodes nor a port; diode-connected devices have none.
    An extracted netlist lists each finger as a device, so one gate net may drive
    several devices across the same pair of nodes.
    """
    string = main_string(path, name)
    ports, body = subcircuit(path, name)
    steps = {frozenset(pair): pair[1] for pair in zip(string, string[1:])}
    gates = {}
    for instance, nodes, model in body:
        if not (MOS.search(model) and len(nodes) == 4):
            continue
        drain, gate, source, _ = nodes
        cathode = steps.get(frozenset((drain, source)))
        if cathode is None or gate in (drain, source) or gate in ports or gate in string:
            continue
        if gates.get(gate, cathode) != cathode:
            raise NetlistError(f"{name}: gate net {gate} drives main devices at {gates[gate]} and {cathode}")
        gates[gate] = cathode
    return gates


def main_device(path, index, name="rectifier"):
    """Return (anode, cathode, [(instance, model)] of its fingers) of main device `index` from VSS.

    An extracted netlist lists each finger as a device of its own, some with drain and
    source swapped, so every MOS channel across the pair of string nodes counts.
    """
    string = main_string(path, name)
    if not 1 <= index < len(string):
        raise NetlistError(f"{name}: no main device {index} in a string of {len(string) - 1}")
    anode, cathode = string[index - 1], string[index]
    _, body = subcircuit(path, name)
    fingers = [(instance, model) for instance, nodes, model in body
               if MOS.search(model) and len(nodes) == 4 and {nodes[0], nodes[2]} == {anode, cathode}]
    return anode, cathode, fingers
