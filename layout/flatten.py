"""Flatten a drawn cell for its extraction, naming its instances' nets as the sign-off does.

Usage: flatten.py GDS OUT NETLIST SUBCELL_NETLIST...

NETLIST gives the cell's instances (xpump ... salto_pump), the others each
instance's ports. A label of an instance becomes INSTANCE_NAME, and its port
labels are dropped, since the top cell names those nets.
"""

import re
import sys

import klayout.db as db


def subcircuits(paths):
    """{cell: ports} and, for the top netlist, {cell: instance name}."""
    ports, instances = {}, {}
    for path in paths:
        for line in open(path):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = set(words[2:])
            elif words and words[0][0] in "xX":
                instances[words[-1]] = words[0]
    return ports, instances


def flatten(source, target, netlist, subcell_netlists):
    ports = subcircuits(subcell_netlists)[0]
    instances = subcircuits([netlist])[1]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    named = 0
    for child in list(top.each_inst()):
        cell = layout.cell(child.cell_index).name
        if cell not in instances or cell not in ports:
            raise ValueError(f"{cell} is not an instance of {netlist}")
        prefix = instances[cell]
        for layer in layout.layer_indexes():
            for shape in layout.cell(child.cell_index).begin_shapes_rec(layer):
                if not shape.shape().is_text():
                    continue
                text = shape.shape().text.transformed(child.cplx_trans * shape.trans())
                if text.string in ports[cell]:
                    continue
                text.string = f"{prefix}_{re.sub(r'[/.]', '_', text.string)}"
                top.shapes(layer).insert(text)
                named += 1
    if not named:
        raise ValueError(f"{source} gives its instances no label")

    # the instances' own labels are replaced by the ones above
    for index in range(layout.cells()):
        cell = layout.cell(index)
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                shapes = cell.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    top.flatten(True)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    flatten(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
