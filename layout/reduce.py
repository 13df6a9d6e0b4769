"""Put the wiring resistance of a cell's high-current nets into its merged extraction.

Usage: reduce.py MERGED RC RES_EXT OUT [SCHEMATIC]

MERGED is the capacitance extraction with fingers and units merged, RC the flat
resistance extraction of the same cell, made for the nets meant, and RES_EXT its
node positions. SCHEMATIC, where given, sets the ports and their order.
"""

import heapq
import itertools
import re
import sys
from collections import defaultdict

UNIT_UM = 0.005
PIECE = re.compile(r"^(.*?)\.[nt]\d+$")

JOINED = 1e-4

# links weaker than a hundredth of both ends' conductance move no rail figure
# by more than 1.5% and would slow every bench that carries the network
NEGLIGIBLE = 1e-2


def plain(net):
    """A flattened net's name as the sign-off gives it: x1/n and x1.n as x1_n."""
    return re.sub(r"[/.]", "_", net)


# other labels of a net, which Magic's resistance extraction keeps as nodes
# of their own, to the net's name in the merged netlist
ALIASES = {}


def base(node):
    found = PIECE.match(node)
    net = plain(found.group(1) if found else node)
    return ALIASES.get(net, net)


def rc_node(node):
    """Magic's pieces keep their names; a net's own node takes its plain name."""
    return node if PIECE.match(node) else plain(node)


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def device_key(nodes, model, values):
    """The merge step's grouping: drain and source in name order, then gate, body and size."""
    if re.match(r"sky130_fd_pr__[np]fet", model):
        drain, gate, source, body = (base(node) for node in nodes)
        first, second = sorted([drain, source])
        return ("mos", first, gate, second, body, model, values["w"], values["l"])
    return ("unit", *(base(node) for node in nodes), model, tuple(sorted(values.items())))


def role(model, position):
    """Kind of a device terminal: rails carry current only through channels and plates."""
    if re.match(r"sky130_fd_pr__[np]fet", model):
        return ("channel", "gate", "channel", "body")[position]
    if "cap_mim" in model:
        return "plate"
    return "end" if position < 2 else "body"


def split_device(line):
    words = line.split()
    for index, word in enumerate(words):
        if word.startswith("sky130_fd_pr__"):
            return words[0], words[1:index], word, words[index + 1:]
    raise ValueError(f"no kit model in: {line}")


def plain_nodes(line):
    words = line.split()
    if not words or words[0][0] not in "XCR":
        return line
    if words[0][0] == "X":
        name, nodes, model, rest = split_device(line)
        return " ".join([name, *map(plain, nodes), model, *rest])
    return " ".join([words[0], plain(words[1]), plain(words[2]), *words[3:]])


def read_merged(path):
    """Lines of the merged netlist, and {key: line index} of its devices."""
    lines = [plain_nodes(line) for line in open(path).read().split("\n")]
    groups = {}
    for index, line in enumerate(lines):
        if not line.startswith("X"):
            continue
        name, nodes, model, rest = split_device(line)
        values = params(w for w in rest if not w.startswith("m="))
        if name.startswith("Xm"):
            key = device_key(nodes, model, values)
        else:
            key = ("unit", *nodes, model, tuple(sorted(values.items())))
        groups[key] = index
    if not groups:
        raise ValueError(f"{path} holds no merged device")
    return lines, groups


def read_rc(path):
    """Resistors, and each device's terminal pieces."""
    resistors = []
    devices = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("R") and len(words) >= 4:
            resistors.append((rc_node(words[1]), rc_node(words[2]), float(words[3])))
        elif words[0].startswith("X"):
            name, nodes, model, rest = split_device(line)
            devices.append((name, [rc_node(node) for node in nodes], model, rest))
    if not resistors:
        raise ValueError(f"{path} holds no resistor")
    return resistors, devices


def find_aliases(resistors, known):
    """Join the names that resistors join, each group under the one name the merged netlist knows."""
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    for a, b, _ in resistors:
        parent[root(base(a))] = root(base(b))
    groups = defaultdict(set)
    for name in list(parent):
        groups[root(name)].add(name)
    for names in groups.values():
        named = sorted(names & known)
        if len(named) != 1:
            raise ValueError(f"the merged netlist knows {len(named)} of the joined names {' '.join(sorted(names))}")
        for name in names:
            if name != named[0]:
                ALIASES[name] = named[0]


def split_by_net(resistors):
    """Resistors of each net; where the net's own name has no node, its first other label takes it."""
    found = defaultdict(list)
    for a, b, ohms in resistors:
        found[base(a)].append((a, b, ohms))
    for net, wires in found.items():
        nodes = {node for a, b, _ in wires for node in (a, b)}
        if net not in nodes:
            labels = sorted(node for node in nodes if not PIECE.match(node))
            if not labels:
                raise ValueError(f"no node of {net} bears a label")
            found[net] = [tuple(net if node == labels[0] else node for node in (a, b)) + (ohms,) for a, b, ohms in wires]
    return found


def read_positions(path):
    positions = {}
    for line in open(path):
        found = re.match(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', line)
        if found:
            positions[rc_node(found.group(1))] = (int(found.group(2)) * UNIT_UM, int(found.group(3)) * UNIT_UM)
    if not positions:
        raise ValueError(f"{path} holds no node position")
    return positions


def eliminate(links, kept):
    """Kron reduction by star-mesh steps, fewest links first; links maps node to {node: siemens}."""
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        for a, b in itertools.combinations(around, 2):
            share = around[a] * around[b] / total
            links[a][b] = links[a].get(b, 0) + share
            links[b][a] = links[b].get(a, 0) + share
        for other in around:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))
    return links


def reduce_net(resistors, pieces, port, named=()):
    """Resistors between the kept nodes: pieces maps a Magic node to the kept node it joins,
    and named lists kept nodes that hold no piece of their own."""
    links = defaultdict(dict)
    for a, b, ohms in resistors:
        a, b = pieces.get(a, a), pieces.get(b, b)
        if a != b:
            siemens = 1 / max(ohms, 1e-6)
            links[a][b] = links[a].get(b, 0) + siemens
            links[b][a] = links[b].get(a, 0) + siemens
    kept = set(pieces.values()) | {port} | set(named)
    links = eliminate(links, kept)
    totals = {node: sum(around.values()) for node, around in links.items()}
    found = []
    for a, around in links.items():
        for b, siemens in around.items():
            if a < b and siemens > NEGLIGIBLE * min(totals[a], totals[b]):
                found.append((a, b, 1 / siemens))
    unreached = kept - set(links) - {port} if len(kept) > 1 else set()
    if unreached:
        raise ValueError(f"{port}: no wire reaches {' '.join(sorted(unreached))}")
    return sorted(found)


def schematic_ports(path, cell):
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path} has no subcircuit {cell}")


def main(merged, rc, res_ext, out, schematic=None):
    lines, groups = read_merged(merged)
    resistors, devices = read_rc(rc)
    known = {word for line in lines if line[:1] in ("X", "C", ".") for word in line.split()[1:]}
    find_aliases(resistors, known)
    resistors = split_by_net(resistors)
    nets = sorted(resistors)
    positions = read_positions(res_ext)

    # kept node of each merged device on each net
    terminals = defaultdict(lambda: defaultdict(list))
    for name, nodes, model, rest in devices:
        key = device_key(nodes, model, params(rest))
        if key not in groups:
            raise ValueError(f"device {name} of {rc} has no merged group")
        for position, node in enumerate(nodes):
            if base(node) in nets:
                terminals[groups[key]][base(node), role(model, position)].append((position, node))

    # name the kept nodes from left to right
    pieces = {net: {} for net in nets}
    placed = {net: [] for net in nets}
    for index, by_net in terminals.items():
        for (net, kind), found in by_net.items():
            spots = [positions[node] for _, node in found if node in positions]
            if not spots:
                raise ValueError(f"no position for the {net} terminals of {lines[index].split()[0]}")
            x = sum(spot[0] for spot in spots) / len(spots)
            y = sum(spot[1] for spot in spots) / len(spots)
            placed[net].append((round(x, 3), round(y, 3), index, kind, found))
    names = {}
    notes = []
    for net in nets:
        number = 0
        for x, y, index, kind, found in sorted(placed[net]):
            # a device on the net's own node keeps its name
            if any(node == net for _, node in found):
                kept = net
            else:
                number += 1
                kept = f"{net}__{number}"
            names[index, net, kind] = kept
            for _, node in found:
                # a piece shared by two devices joins their nodes
                if pieces[net].get(node, kept) != kept:
                    resistors[net].append((pieces[net][node], kept, JOINED))
                pieces[net].setdefault(node, kept)
            if kept != net:
                notes.append(f"* {kept} {x:.3f} {y:.3f} {kind}")
        if net in positions:
            notes.append(f"* {net} {positions[net][0]:.3f} {positions[net][1]:.3f} port")

    # merged devices take their kept nodes
    for (index, net, kind), kept in names.items():
        name, nodes, model, rest = split_device(lines[index])
        # fingers differ in which end is the drain, so a channel takes both ends on the net
        nodes = [kept if node == net and role(model, position) == kind else node for position, node in enumerate(nodes)]
        lines[index] = " ".join([name, *nodes, model, *rest])

    wires = []
    for net in nets:
        wires += reduce_net(resistors[net], pieces[net], net, [kept for (_, each, _), kept in names.items() if each == net])
    ends = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    wiring = [f"Rr{number} {a} {b} {ohms:.6g}" for number, (a, b, ohms) in enumerate(wires, 1)]
    lines[ends:ends] = notes + wiring
    # a flattened cell's inner labels read back as ports too
    if schematic:
        top = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
        end = top + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        words = " ".join(line.lstrip("+") for line in lines[top:end]).split()
        del lines[top + 1:end]
        ports = schematic_ports(schematic, words[1])
        missing = [port for port in ports if port not in words[2:]]
        if missing:
            raise ValueError(f"{merged} lacks the ports {' '.join(missing)}")
        lines[top] = " ".join(words[:2] + ports)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit(__doc__)
    main(*sys.argv[1:])
