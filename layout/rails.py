"""Worst wiring resistance of the pump's high-current nets, from the project's extraction.

Usage: rails.py NETLIST [CELL]

Under the sign-off, the netlist simulated ($SIGNOFF_NETLIST) gives the wiring and
NETLIST only the places of its nodes.
"""

import os
import re
import sys

import numpy as np

NETS = ["VDDP", "VSS", "VDDOD", "VC", "T1", "T2", "B1", "B2"]

# each half drives one flying capacitor through its own plate nets
PAIRS = {"T1": "T2", "B1": "B2"}

# a node this close to the mirror axis serves both halves
AXIS_UM = 1.0


def subcircuit(path, cell):
    """The ports and lines of the cell's subcircuit."""
    ports, lines, inside = None, [], False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if ports is None:
        raise ValueError(f"{path} has no subcircuit {cell}")
    return ports, lines


def read(path, cell):
    """Ports, resistors, and the kind of each node that a device's channel or plate holds."""
    ports, lines = subcircuit(path, cell)
    resistors, widths, kinds = [], {}, {}
    for words in lines:
        if words[0][0] in "Rr" and len(words) >= 4:
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if re.search(r"[np]fet", model):
                width = number(values["w"]) * number(values.get("m", "1"))
                for node in {words[1], words[3]}:
                    widths[node] = widths.get(node, 0.0) + width
            elif "cap_mim" in model:
                kinds[words[1]] = kinds[words[2]] = "plate"
    for node, width in widths.items():
        if width >= WIDE_UM:
            kinds.setdefault(node, "wide")
    return ports, resistors, kinds


def read_positions(path, cell):
    """Positions of the kept nodes, which the project's extraction gives in comments."""
    positions = {}
    for words in subcircuit(path, cell)[1]:
        if words[0] == "*" and len(words) == 5:
            positions[words[1]] = (float(words[2]), float(words[3]))
    if not positions:
        raise ValueError(f"{path} gives no node position")
    return positions


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "": 1.0}
    found = re.fullmatch(r"([-+0-9.eE]+)([un]?)", text)
    if not found:
        raise ValueError(f"not a size: {text}")
    return float(found.group(1)) * scale[found.group(2)]


def effective(resistors, nodes):
    """Resistance between every two of the nodes, through the given resistors."""
    index = {node: n for n, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise ValueError(f"resistor of {ohms} ohm between {a} and {b}")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    inverse = np.linalg.pinv(matrix)
    diagonal = np.diag(inverse)
    distance = diagonal[:, None] + diagonal[None, :] - 2 * inverse
    return distance


def net_nodes(net, resistors, positions):
    own = re.compile(rf"^{re.escape(net)}(__\d+)?$")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if own.match(node)} | {node for node in positions if own.match(node)})
    wires = [wire for wire in resistors if own.match(wire[0]) and own.match(wire[1])]
    return nodes, wires


# terminals that carry a rail's current: plates, and channels of the
# drivers and switches, which are the only transistors this wide
CARRIERS = {"wide", "plate"}
WIDE_UM = 100.0


def worst(net, ports, resistors, positions, kinds):
    """Resistances from the port to each device of the net that carries its current, or
    between every two such devices of an inner net."""
    nodes, wires = net_nodes(net, resistors, positions)
    if len(nodes) < 2 or not wires:
        raise ValueError(f"{net} has no wiring resistance in the netlist")
    distance = effective(wires, nodes)
    if not np.all(np.isfinite(distance)) or distance.max() > 1e9:
        raise ValueError(f"{net} is not one connected network")
    devices = [n for n, node in enumerate(nodes) if kinds.get(node) in CARRIERS]
    if not devices:
        raise ValueError(f"{net} reaches no wide channel or plate")
    if net in ports:
        start = nodes.index(net)
        pairs = [(start, n) for n in devices]
    else:
        pairs = [(a, b) for a in devices for b in devices if a < b]
    return [(float(distance[a, b]), nodes[a], nodes[b]) for a, b in pairs]


def sides(found, positions, axis):
    """Worst figure on the left and on the right of the axis, by the device end."""
    left, right = 0.0, 0.0
    for ohms, _, device in found:
        if device not in positions:
            raise ValueError(f"no position for {device}")
        x = positions[device][0]
        if x <= axis + AXIS_UM:
            left = max(left, ohms)
        if x >= axis - AXIS_UM:
            right = max(right, ohms)
    return left, right


def mirror_axis(positions, kinds):
    """Midway between the plate and switch nodes of the two halves' top plates."""
    centres = []
    for net in ("T1", "T2"):
        nodes = [node for node, kind in kinds.items() if kind in CARRIERS and node.split("__")[0] == net]
        if any(node not in positions for node in nodes):
            raise ValueError(f"no position for a node of {net}")
        xs = [positions[node][0] for node in nodes]
        if not xs:
            raise ValueError(f"{net} reaches no wide channel or plate")
        centres.append(sum(xs) / len(xs))
    return sum(centres) / 2


def mismatch(a, b):
    return abs(a - b) / max(a, b) * 100 if max(a, b) > 0 else 0.0


def figures(path, cell="salto_pump", simulated=None):
    """Figures of the netlist simulated, placed by the project's extraction at path."""
    ports, resistors, kinds = read(simulated or path, cell)
    positions = read_positions(path, cell)
    axis = mirror_axis(positions, kinds)
    worst_of, halves = {}, {}
    for net in NETS:
        found = worst(net, ports, resistors, positions, kinds)
        worst_of[net] = max(found)[0]
        halves[net] = sides(found, positions, axis)
    result = {}
    for net in NETS:
        result[f"rail_{net.lower()}_ohm"] = worst_of[net]
    for net in NETS:
        if net in PAIRS:
            result[f"rail_{net.lower()}_{PAIRS[net].lower()}_mismatch_pct"] = mismatch(worst_of[net], worst_of[PAIRS[net]])
        elif net not in PAIRS.values():
            result[f"rail_{net.lower()}_halves_mismatch_pct"] = mismatch(*halves[net])
    return result


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        sys.exit(__doc__)
    simulated = os.environ.get("SIGNOFF_NETLIST")
    for name, value in figures(*arguments, simulated=simulated).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
