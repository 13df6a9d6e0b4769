"""Start-up from enable: settling time to 2%, peak rail and least top-plate voltage."""
from bench import load, main, need
from waveform import MeasureError, check_settled, clock_average, mean, print_figures, settle_time

FINAL_SPAN = 0.5e-6
TOLERANCE = 0.02

# VREF R2/R1, two res_high_po units each in salto_feedback
DELTA_V = 1.0


def measure():
    timing, wave = load(["vddod", "top1", "top2", "vout", "loop_on"])
    enable, stop, vdd = need(timing, "ten", "tstop", "vdd")
    time = wave["time"]
    check_settled(time, wave["vddod"], stop - 20e-9)

    # loop released and the rail at its target, not merely still
    if wave["loop_on"][-1] < vdd / 2:
        raise MeasureError(f"LOOP_ON is {wave['loop_on'][-1]:.3f} V at the end of the run: the loop was never released")
    centre, average = clock_average(time, wave["vddod"])
    final = mean(centre, average, centre[-1] - FINAL_SPAN, centre[-1])
    target = mean(time, wave["vout"], time[-1] - FINAL_SPAN, time[-1]) + DELTA_V
    if abs(final - target) > TOLERANCE * target:
        raise MeasureError(f"VDDOD ends at {final:.4f} V, {(final - target) * 1e3:+.0f} mV from its target "
                           f"{target:.4f} V (mean anode plus {DELTA_V:g} V)")
    settle = settle_time(centre, average, enable, final)

    print_figures({
        "settle_us": settle * 1e6,
        "peak_v": wave["vddod"].max(),
        "final_v": final,
        "top_min_v": min(wave["top1"].min(), wave["top2"].min()),
    })


if __name__ == "__main__":
    main(measure)
