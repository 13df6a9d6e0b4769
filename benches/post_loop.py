"""Rail regulation against VF: modulation, headroom, efficiency and the review's extra figures."""
from bench import load, main, need
from waveform import align, check_settled, levels, mean, print_figures, span

BITS_PER_HALF = 5


def measure():
    timing, wave = load(["ijunc", "vddod", "iload", "ipump", "vc", "top1", "top2", "tail", "fb"])
    data_start, interval, window_start, window_stop, vf, vddp = need(
        timing, "tdata", "ui", "twindow", "tstop", "vf", "vddp")
    time = wave["time"]
    check_settled(time, wave["vddod"], window_start)

    first = int(round((window_start - data_start) / interval / (2 * BITS_PER_HALF))) * 2 * BITS_PER_HALF
    count = int((window_stop - data_start) / interval) - first - 2 * BITS_PER_HALF
    bits = [1 if (index // BITS_PER_HALF) % 2 == 0 else 0 for index in range(count)]
    start = data_start + first * interval
    current = wave["ijunc"] * 1e3
    lag = align(time, current, bits, start, interval, search_bits=2 * BITS_PER_HALF)
    one, zero = levels(time, current, bits, start, interval, lag)
    stop = start + count * interval

    _, rail = span(time, wave["vddod"], start, stop)
    _, vc = span(time, wave["vc"], start, stop)
    _, top1 = span(time, wave["top1"], start, stop)
    _, top2 = span(time, wave["top2"], start, stop)
    _, tail = span(time, wave["tail"], start, stop)
    _, sense = span(time, wave["fb"], start, stop)
    delivered = mean(time, wave["vddod"] * wave["iload"], start, stop)
    drawn = mean(time, vddp * wave["ipump"], start, stop)

    print_figures({
        "mod_ma": one - zero,
        "dv_min_v": rail.min() - vf,
        "dv_max_v": rail.max() - vf,
        "eff_pct": 100 * delivered / drawn,
        "vddod_pp_mv": (rail.max() - rail.min()) * 1e3,
        "vc_min_v": vc.min(),
        "top_min_v": min(top1.min(), top2.min()),
        "tail_min_v": tail.min(),
        "fb_min_v": sense.min(),
    })


if __name__ == "__main__":
    main(measure)
