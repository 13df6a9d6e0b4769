"""Eye diagram of the VCSEL junction current from one channel run folder."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench import read_timing  # noqa: E402
from post_channel import PERIODS, first_window_bit  # noqa: E402
from prbs7 import prbs7  # noqa: E402
from waveform import align, read_wrdata, span  # noqa: E402


def main(folder, png):
    timing = read_timing(folder)
    wave = read_wrdata(os.path.join(folder, "wave.txt"), ["ijunc"])
    data_start, interval, window_start = timing["tdata"], timing["ui"], timing["twindow"]
    first = first_window_bit(window_start, data_start, interval)
    bits = prbs7(first + PERIODS * 127)[first:]
    start = data_start + first * interval
    current = wave["ijunc"] * 1e3
    lag = align(wave["time"], current, bits, start, interval)
    time, value = span(wave["time"], current, start + lag, start + lag + len(bits) * interval)
    phase = np.mod(time - start - lag + interval / 2, 2 * interval) - interval / 2

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for segment_time, segment_value in zip(np.split(phase, breaks), np.split(value, breaks)):
        axes.plot(segment_time * 1e12, segment_value, color="tab:blue", linewidth=0.5)
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("VCSEL junction current (mA)")
    corner = os.path.basename(os.path.normpath(folder)).split("_bitrate")[0]
    axes.set_title(f"PRBS7 at {1e-9 / interval:g} Gb/s, {corner}, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
