"""Load step 2.5 to 8.5 mA: recovery to 2% of the means before and after it, and ringing about the new one."""
from bench import load, main, need
from waveform import check_settled, clock_average, mean, print_figures, ring_ratio, settle_time

MEAN_SPAN = 0.3e-6


def measure():
    timing, wave = load(["vddod", "vout"])
    step, stop = need(timing, "tstep", "tstop")
    time = wave["time"]
    check_settled(time, wave["vddod"], step)
    check_settled(time, wave["vddod"], stop - 20e-9)
    centre, average = clock_average(time, wave["vddod"])
    before = mean(centre, average, step - MEAN_SPAN, step)
    after = mean(centre, average, centre[-1] - MEAN_SPAN, centre[-1])
    recover = settle_time(centre, average, step, before)

    # back within 2% of the level before the step and of the settled level after it
    settled = max(recover, settle_time(centre, average, step, after))
    out_before = mean(time, wave["vout"], step - MEAN_SPAN, step)
    out_after = mean(time, wave["vout"], stop - MEAN_SPAN, stop)

    print_figures({
        "recover_us": recover * 1e6,
        "settled_us": settled * 1e6,
        "ring_ratio": ring_ratio(centre, average, step, after),
        "shift_mv": (after - before) * 1e3,
        "vout_shift_mv": (out_after - out_before) * 1e3,
    })


if __name__ == "__main__":
    main(measure)
