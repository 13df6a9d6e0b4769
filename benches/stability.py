"""Phase margin of the V-to-I loop in salto_feedback, by voltage injection at the vifb gate.

The loop closes on the gate of one input device, so a series source there sees an open
gate and the ratio of the two sides of the source is the loop gain.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, read_wrdata  # noqa: E402

CELL = "salto_feedback"
NET = "vifb"
PORTS = "VDDP VDD VSS VDDOD SENSE VREF IBOTA LOOP_ON VG"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DECK = """stability of the V-to-I loop
.param vf=2.8
.include {header}
.include {netlist}
.include {probe}
vvdd vdd 0 {{vdd}}
vvddp vddp 0 {{vddp}}
vvddod vddod 0 {{vf+1}}
vsense sense 0 {{vf}}
vvref vref 0 1.0
vloop_on loop_on 0 {{vdd}}
ibota ibota 0 20u
cvg vg 0 5p
xdut vddp vdd 0 vddod sense vref ibota loop_on vg {cell}_probe
.control
set num_threads=1
ac dec 40 1k 10g
let gain = -v(xdut.{net})/v(xdut.{net}_gate)
let magnitude = abs(gain)
let phase = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loopgain.txt magnitude phase
.endc
.end
"""


def probe_subckt(netlist_text, cell=CELL, net=NET):
    """The cell's subcircuit with a 0 V, 1 V ac source between net and its one gate."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_probe", lines[0], flags=re.I)
    gates = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xXmM" and fields[2] == net and "fet" in line:
            gates.append(index)
    if len(gates) != 1:
        raise MeasureError(f"{cell}: {len(gates)} transistor gates on {net}, the probe needs exactly one")
    fields = lines[gates[0]].split()
    fields[2] = f"{net}_gate"
    lines[gates[0]] = " ".join(fields)
    lines.insert(-1, f"vloop_probe {net}_gate {net} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def phase_margin(frequency, magnitude, phase):
    """180 degrees plus the loop gain's phase where its magnitude falls through one."""
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through unity")
    index = below[0]
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    fraction = (np.log(magnitude[index])) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    at_unity = unwrapped[index] + fraction * (unwrapped[index + 1] - unwrapped[index])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    margin = 180 + at_unity
    margin = (margin + 180) % 360 - 180
    return margin, crossover


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    probe = os.path.join(folder, "probe.spice")
    with open(probe, "w") as out:
        out.write(probe_subckt(open(netlist).read()))
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)
    deck = os.path.join(folder, "stability.sp")
    with open(deck, "w") as out:
        out.write(DECK.format(header=header, netlist=netlist, probe=probe, cell=CELL, net=NET))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "stability.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise MeasureError(f"ngspice failed, see {folder}/stability.log")
    wave = read_wrdata(os.path.join(folder, "loopgain.txt"), ["magnitude", "phase"], scale="frequency")
    margin, crossover = phase_margin(wave["frequency"], wave["magnitude"], wave["phase"])
    print(f"pm_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
