"""Measurements on ngspice waveforms for the SALTO benches."""
import math
import os

import numpy as np

CLOCK_PERIOD = 10e-9
SETTLE_SPAN = 0.2e-6
SETTLE_LIMIT = 5e-3


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    """Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no header line starting with {scale}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    columns = {scale: data[:, 0]}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    step = np.diff(columns[scale])
    if np.any(step < 0):
        raise MeasureError(f"{path}: {scale} falls")
    # the simulator's finest steps can print as equal times; keep the last of each
    keep = np.append(step > 0, True)
    columns = {name: column[keep] for name, column in columns.items()}
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return columns


def span(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def mean(time, value, start, stop):
    """Time average over [start, stop], on the trapezoid rule with interpolated ends."""
    span(time, value, start, stop)
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(window_value, window_time) / (stop - start)


def clock_average(time, value, period=CLOCK_PERIOD, step=None):
    """Running average over one period, on a uniform grid (centre times)."""
    step = step or period / 50
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    width = int(round(period / step))
    if len(grid) <= width:
        raise MeasureError("run shorter than one averaging period")
    cumulative = np.concatenate(([0.0], np.cumsum(uniform)))
    average = (cumulative[width:] - cumulative[:-width]) / width
    centre = grid[: len(average)] + (width - 1) * step / 2
    return centre, average


def check_settled(time, vddod, window_start, span_before=SETTLE_SPAN, limit=SETTLE_LIMIT):
    """Refuse a window whose clock-averaged VDDOD moved by more than limit just before it."""
    centre, average = clock_average(time, vddod)

    # the last average ends at the window's start, so an event there (a load step) stays out
    end = window_start - CLOCK_PERIOD / 2
    _, before = span(centre, average, end - span_before, end)
    moved = before.max() - before.min()
    if moved > limit:
        raise MeasureError(
            f"window at {window_start * 1e6:.3f} us refused: VDDOD average moved {moved * 1e3:.1f} mV "
            f"in the {span_before * 1e6:.1f} us before it"
        )
    return moved


def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, with the direction (+1 rising)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def run_levels(bits, minimum_run=3):
    """Indices of bits that are at least the minimum_run-th bit of a run of equal bits."""
    settled = []
    run = 0
    for index, bit in enumerate(bits):
        run = run + 1 if index and bits[index - 1] == bit else 1
        if run >= minimum_run:
            settled.append(index)
    return settled


def sample(time, value, times):
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(times, time, value)


def align(time, value, bits, start, interval, search_bits=4, steps=40):
    """Channel delay: the middle of the run of lags that best match the bit pattern."""
    pattern = 2.0 * np.asarray(bits) - 1.0
    pattern = pattern - pattern.mean()
    lags, scores = [], []
    for lag in np.arange(-interval / 2, search_bits * interval, interval / steps):
        centres = start + (np.arange(len(bits)) + 0.5) * interval + lag
        if centres[0] < time[0]:
            continue
        if centres[-1] > time[-1]:
            break
        samples = sample(time, value, centres)
        spread = np.linalg.norm(samples - samples.mean()) * np.linalg.norm(pattern)
        lags.append(lag)
        scores.append(np.dot(samples - samples.mean(), pattern) / spread if spread else 0.0)
    if not lags:
        raise MeasureError("the run ends before the pattern does")
    scores = np.array(scores)
    best = int(np.argmax(scores))
    if scores[best] < 0.5:
        raise MeasureError(f"the waveform does not follow the data (correlation {scores[best]:.2f})")
    near = scores >= scores[best] - 0.02
    low, high = best, best
    while low > 0 and near[low - 1]:
        low -= 1
    while high < len(lags) - 1 and near[high + 1]:
        high += 1
    return float((lags[low] + lags[high]) / 2)


def levels(time, value, bits, start, interval, lag, minimum_run=3):
    """Settled one and zero levels: mean over the middle fifth of bits late in a run."""
    ones, zeros = [], []
    for index in run_levels(bits, minimum_run):
        centre = start + (index + 0.5) * interval + lag
        level = mean(time, value, centre - 0.1 * interval, centre + 0.1 * interval)
        (ones if bits[index] else zeros).append(level)
    if not ones or not zeros:
        raise MeasureError("the pattern has no settled one or no settled zero")
    return float(np.mean(ones)), float(np.mean(zeros))


def jitter(time, value, level, start, stop, interval):
    """Peak-to-peak spread of the crossings against the best-fitting ideal bit clock."""
    window_time, window_value = span(time, value, start, stop)
    times, _ = crossings(window_time, window_value, level)
    if len(times) < 2:
        raise MeasureError("fewer than two crossings in the window")
    phase = 2 * np.pi * times / interval
    centre = np.angle(np.mean(np.exp(1j * phase)))
    offset = np.angle(np.exp(1j * (phase - centre))) * interval / (2 * np.pi)
    return float(offset.max() - offset.min()), float(centre * interval / (2 * np.pi))


def eye_height(time, value, bits, start, interval, lag, level, phase_time):
    """Vertical opening at the eye centre, half an interval from the mean crossing."""
    index = np.arange(len(bits))
    edge = start + index * interval + lag
    shift = np.mod(phase_time - edge + interval / 2, interval) - interval / 2
    centres = edge + shift + interval / 2
    inside = (centres >= time[0]) & (centres <= time[-1])
    values = sample(time, value, centres[inside])
    chosen = np.asarray(bits)[inside]
    if not chosen.any() or chosen.all():
        raise MeasureError("the window holds only one kind of bit")
    return float(values[chosen == 1].min() - values[chosen == 0].max())


def settle_time(time, value, start, final, tolerance=0.02):
    """Time after start from which value stays within tolerance of final."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 1:
        raise MeasureError(f"still outside {tolerance * 100:g}% of {final:.4f} at the end of the run")
    return float(time[last + 1] - start)


def ring_ratio(time, value, start, final):
    """Second excursion about the final value over the first, after start."""
    after = time >= start
    deviation = value[after] - final
    first_index = int(np.argmax(np.abs(deviation)))
    first = deviation[first_index]
    if first == 0:
        raise MeasureError("no excursion after the step")
    later = deviation[first_index:] * np.sign(first)
    crossed = np.nonzero(later < 0)[0]
    if len(crossed) == 0:
        return 0.0
    rest = later[crossed[0]:]
    back = np.nonzero(rest > 0)[0]
    lobe = rest[: back[0]] if len(back) else rest
    return float(-lobe.min() / abs(first))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
