"""Start-up from enable: settling time to 2%, peak rail and least top-plate voltage."""
from bench import load, main, need
from waveform import check_settled, clock_average, mean, print_figures, settle_time

FINAL_SPAN = 0.5e-6


def measure():
    timing, wave = load(["vddod", "top1", "top2"])
    enable, stop = need(timing, "ten", "tstop")
    time = wave["time"]
    check_settled(time, wave["vddod"], stop - 20e-9)
    centre, average = clock_average(time, wave["vddod"])
    final = mean(centre, average, centre[-1] - FINAL_SPAN, centre[-1])
    settle = settle_time(centre, average, enable, final)

    print_figures({
        "settle_us": settle * 1e6,
        "peak_v": wave["vddod"].max(),
        "final_v": final,
        "top_min_v": min(wave["top1"].min(), wave["top2"].min()),
    })


if __name__ == "__main__":
    main(measure)
