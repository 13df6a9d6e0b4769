# Layout: wiring resistance of the pump's rails

## Symptom

The project's extraction of salto_pump held wiring capacitance only, so no bench saw the drop
along the pump's high-current nets. The design review of the drawn core (U1) estimated 35 to 57
ohm from the ports to the halves on the 2 um metal4 tracks.

## Extraction

`layout/extract.tcl` still extracts each cell with capacitance and merges fingers and units into
instances with m, so the device count stays near the schematic's. For salto_pump it
then extracts a flattened copy again with Magic's resistance extraction (`extresist`, simplify off,
threshold 0) on the nets listed in the script, and `layout/reduce.py` joins the two.

| Cell | Nets with resistance |
|---|---|
| salto_pump | VDDP, VSS, VDDOD, VC, T1, T2, B1, B2 |

`reduce.py` matches every finger of the resistance extraction to its merged instance by the merge
step's own key (drain and source in name order, gate, body, model, w, l). On each listed net it
joins the pieces that one merged instance touches into one node, separately for its channel,
gate, body, plate or resistor end, named NET__1, NET__2 and so on from left to right; the node at
the net's label keeps the net's name. All other nodes of Magic's network (about 88,000 resistors
for the pump) are removed by Kron reduction, one star-mesh step at a time, fewest links first,
which is exact. Links below a hundredth of both ends' conductance are dropped: a millionth kept
about 3,600 resistors in the compact pump and a hundredth keeps 741, every rail figure moving by
under 1.5%, and the loop bench runs faster with the smaller network. Where two instances share one of
Magic's pieces, their nodes are joined by 0.1 mohm. The capacitors stay on the net's named node,
as in the capacitance-only extraction.

salto_core is extracted with capacitance only, because no bench simulates it yet and its
resistance extraction repeated the pump's for several CPU minutes of every build; the routes
between the cells carry hand figures (core-routes note). When it had resistance too, Magic kept
each instance's port label as a node of its own (xpump.VG beside vg), and `reduce.py` puts such
names under the one name the merged netlist knows. salto_core is read flattened (`layout/flatten.py`), with each instance's labels renamed INSTANCE_NET and its port
labels dropped, so both extractions name the same nets alike and inner nets carry the names that
the sign-off gives a flattened cell.

## What the sign-off accepted

`signoff run signoff/core.toml --only pex` passed both cells with the pump's netlist carrying its
rail resistance (2026-12-21): the netlist is this circuit and holds enough capacitance. The first
attempt was refused with "51 nets in the layout, 49 in the schematic; in the layout, port VSS lacks
2 nfet_g5v0d10v5 body; unmatched nets of the layout: vss__47 (1 nfet_g5v0d10v5 body), vss__76
(1 nfet_g5v0d10v5 body)": two bodies shared one of Magic's pieces with another instance, and one
of the two kept nodes had been dropped. The join above mended it.

## Rail figures

`layout/rails.py` prints, from the netlist that the sign-off simulates and the node places that
the project's extraction gives in comments, the worst resistance of each of the eight nets: from
the port to each wide channel (100 um of total width or more) or MIM plate on the net, and for
the inner nets T1, T2, B1 and B2 between every two such devices. Gates, bodies, resistor ends and
narrow transistors carry no rail current and are left out; a single via to a logic gate would
otherwise dominate. It also prints how far the two halves differ, by the side of the mirror axis
(midway between T1's and T2's devices) for the port nets, and T1 against T2, B1 against B2.

Compact pump (compact-pump note), project's extraction with rail resistance, 2026-12-21:

| Net | Worst (ohm) | Halves differ (%) |
|---|---|---|
| VDDP | 3.36 | 17.1 |
| VSS | 25.5 | 0.6 |
| VDDOD | 2.75 | 54.1 |
| VC | 3.57 | 42.1 |
| T1, T2 | 2.50, 2.61 | 4.4 |
| B1, B2 | 1.50, 1.50 | 0.2 |

The single-row pump before it gave 54.2, 91.1, 27.0 and 31.0 ohm on VDDP, VSS, VDDOD and VC. The
rows pump_rail_* of the core configuration ask for at most 2 ohm each and stand in the pending
list. VSS's worst devices are two wide channels of the device row, near x 826 and 1406 um, one
in each half.
