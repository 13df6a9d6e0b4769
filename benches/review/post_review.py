"""Device-voltage figures of the review runs: peak rail, least top plate, largest forward bias."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402
from bench import main, run_folder  # noqa: E402
from waveform import MeasureError, crossings, print_figures, read_wrdata  # noqa: E402

NODES = ["vddod", "vddp", "vc", "top1", "top2"]


def forward_bias(wave):
    """Largest forward bias of the pump's junctions: n+ on VC and the top plates against the
    substrate, p+ on the top plates and on VDDP against the VDDOD n-well."""
    junctions = [-wave["vc"], -wave["top1"], -wave["top2"], wave["top1"] - wave["vddod"],
                 wave["top2"] - wave["vddod"], wave["vddp"] - wave["vddod"]]
    return float(np.max(np.vstack(junctions)))


def release_edges(wave, vdd):
    """Pump clock rising edges from the first one up to LOOP_ON rising, counted at mid-supply."""
    rises, direction = crossings(wave["time"], wave["clkp"], vdd / 2)
    rises = rises[direction > 0]
    on, on_direction = crossings(wave["time"], wave["loop_on"], vdd / 2)
    on = on[on_direction > 0]
    if len(on) == 0:
        raise MeasureError("LOOP_ON never rises")
    if len(rises) == 0:
        raise MeasureError("the pump clock never starts")
    return int(np.sum(rises < on[0])), float(on[0])


def measure():
    folder = run_folder()
    path = os.path.join(folder, "wave.txt")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    header = open(path).readline().split()
    sequence = "loop_on" in header
    wave = read_wrdata(path, NODES + (["clkp", "loop_on", "vdd"] if sequence else []))
    figures = {
        "peak_v": wave["vddod"].max(),
        "top_min_v": min(wave["top1"].min(), wave["top2"].min()),
        "bias_max_v": forward_bias(wave),
    }
    if sequence:
        edges, time = release_edges(wave, wave["vdd"].max())
        figures["release_edges"] = edges
        figures["release_us"] = time * 1e6
    print_figures(figures)


if __name__ == "__main__":
    main(measure)
