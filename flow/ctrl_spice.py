"""Write salto_ctrl as a SPICE subcircuit of the kit's standard cells and the project's own.

Yosys' own write_spice orders pins as Liberty does and drops the supplies, which
does not match the kit's .subckt lines, so the netlist is written here from the
named connections of the JSON netlist against the kit's port lists. The project's
cells (salto_por) are instantiated by their xschem port lists and not copied, as
the sign-off reads their netlists itself.
"""
import json
import re
import sys

PORTS = ["VDD", "VSS", "CLK", "EN", "CLKP", "LOOP_ON"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS", "VDD": "VDD", "VSS": "VSS"}
OUTPUTS = ["Q", "GCLK", "X", "Y", "POR_N"]


def kit_subckts(path):
    text = open(path).read()
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        cells[match.group(1)] = (match.group(2).split(), match.group(0))
    return cells


def net_names(module):
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for bit, number in enumerate(net["bits"]):
            if isinstance(number, int):
                names[number] = name if len(net["bits"]) == 1 else f"{name}_{bit}"
    return names


def port_net(bit, names):
    if bit == "1":
        return "VDD"
    if bit == "0":
        return "VSS"
    if bit in ("x", "z"):
        raise SystemExit(f"ctrl_spice: undriven constant {bit!r} in the netlist")
    name = names.get(bit, f"n{bit}")
    return name.upper() if name.upper() in PORTS else name


def instance_name(index, cell, names):
    """Each cell is named after the net it drives, so benches can address a flop's nodes."""
    for pin in OUTPUTS:
        if pin in cell["connections"]:
            bit = cell["connections"][pin][0]
            if isinstance(bit, int) and bit in names:
                return "x" + names[bit].lower()
    return f"x{index}"


def main(json_path, kit_spice, out_path, *project_spice):
    module = json.load(open(json_path))["modules"]["salto_ctrl"]
    names = net_names(module)
    cells = kit_subckts(kit_spice)
    project = {}
    for path in project_spice:
        project.update(kit_subckts(path))
    if not project.keys() <= {cell["type"] for cell in module["cells"].values()}:
        raise SystemExit(f"ctrl_spice: salto_ctrl does not use all of {' '.join(project)}")
    cells.update(project)
    lines = [f".subckt salto_ctrl {' '.join(PORTS)}"]
    used = []
    for index, (inst, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"ctrl_spice: {kind} is not a cell of the kit")
        pins, _ = cells[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                nodes.append(port_net(cell["connections"][pin][0], names))
            else:
                raise SystemExit(f"ctrl_spice: pin {pin} of {inst} is not connected")
        lines.append(f"{instance_name(index, cell, names)} {' '.join(nodes)} {kind}")
        if kind not in used and kind not in project:
            used.append(kind)
    lines.append(".ends salto_ctrl")
    with open(out_path, "w") as out:
        out.write(f"* written by flow/ctrl_spice.py from {json_path}\n")
        out.write("\n".join(lines) + "\n\n")
        for kind in used:
            out.write(cells[kind][1] + "\n\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
