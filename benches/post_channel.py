"""Eye of the whole channel: modulation, jitter, eye height and power."""
import math

from bench import load, main, need
from prbs7 import prbs7
from waveform import check_settled, eye_height, jitter, levels, align, mean, print_figures

PERIODS = 2


def first_window_bit(start, data_start, interval):
    return math.ceil((start - data_start) / interval / 127 - 1e-9) * 127


def measure():
    timing, wave = load(["ijunc", "vddod", "ivdd", "ivddp"])
    data_start, interval, window_start, vdd, vddp = need(timing, "tdata", "ui", "twindow", "vdd", "vddp")
    time = wave["time"]
    check_settled(time, wave["vddod"], window_start)

    first = first_window_bit(window_start, data_start, interval)
    bits = prbs7(first + PERIODS * 127)[first:]
    start = data_start + first * interval
    current = wave["ijunc"] * 1e3
    lag = align(time, current, bits, start, interval)
    one, zero = levels(time, current, bits, start, interval, lag)
    modulation = one - zero
    threshold = (one + zero) / 2
    stop = start + len(bits) * interval + lag
    spread, phase = jitter(time, current, threshold, start + lag, stop, interval)
    height = eye_height(time, current, bits, start, interval, lag, threshold, phase)
    power = vdd * wave["ivdd"] + vddp * wave["ivddp"]

    print_figures({
        "mod_ma": modulation,
        "dj_ps": spread * 1e12,
        "eye_pct": 100 * height / modulation,
        "power_mw": mean(time, power, start, stop) * 1e3,
        "one_ma": one,
        "zero_ma": zero,
    })


if __name__ == "__main__":
    main(measure)
