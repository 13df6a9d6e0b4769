"""Device-voltage figures of the review runs: peak rail, least top plate, largest forward bias."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402
from bench import main, run_folder  # noqa: E402
from waveform import MeasureError, crossings, print_figures, read_wrdata  # noqa: E402

NODES = ["vddod", "vddp", "vc", "top1", "top2", "well1", "well2", "wellh", "bottom1", "bottom2", "ina",
         "inb", "lsa", "lsb"]


def junctions(wave):
    """Forward bias of each pump junction, by group: n+ on VC and the top plates against the
    substrate, p+ on a top plate and on VDDOD against that plate's transfer well, p+ on VDDP
    and on VDDOD against the hold device's well, and the bottom-plate drivers' output and
    input nodes against the substrate, VDDP's well and the transfer wells."""
    return {
        "substrate": [-wave["vc"], -wave["top1"], -wave["top2"]],
        "transfer": [wave["top1"] - wave["well1"], wave["vddod"] - wave["well1"],
                     wave["top2"] - wave["well2"], wave["vddod"] - wave["well2"]],
        "hold": [wave["vddp"] - wave["wellh"], wave["vddod"] - wave["wellh"]],
        "driver": [-wave["bottom1"], -wave["bottom2"], wave["bottom1"] - wave["vddp"],
                   wave["bottom2"] - wave["vddp"], -wave["ina"], -wave["inb"], -wave["lsa"],
                   -wave["lsb"], wave["lsa"] - wave["vddp"], wave["lsb"] - wave["vddp"],
                   wave["ina"] - wave["well1"], wave["lsa"] - wave["well1"],
                   wave["inb"] - wave["well2"], wave["lsb"] - wave["well2"]],
    }


def forward_bias(wave):
    """Largest forward bias over all junctions, its time, and the largest of each group."""
    groups = {name: np.max(np.vstack(biases), axis=0) for name, biases in junctions(wave).items()}
    largest = np.max(np.vstack(list(groups.values())), axis=0)
    index = int(np.argmax(largest))
    return (float(largest[index]), float(wave["time"][index]),
            {name: float(bias.max()) for name, bias in groups.items()})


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
    bias, bias_time, groups = forward_bias(wave)
    figures = {
        "peak_v": wave["vddod"].max(),
        "top_min_v": min(wave["top1"].min(), wave["top2"].min()),
        "bias_max_v": bias,
        "bias_at_us": bias_time * 1e6,
        "bias_substrate_v": groups["substrate"],
        "bias_transfer_v": groups["transfer"],
        "bias_hold_v": groups["hold"],
        "bias_driver_v": groups["driver"],
    }
    if sequence:
        edges, time = release_edges(wave, wave["vdd"].max())
        figures["release_edges"] = edges
        figures["release_us"] = time * 1e6
    print_figures(figures)


if __name__ == "__main__":
    main(measure)
