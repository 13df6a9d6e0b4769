"""Phase margins of salto_feedback's two amplifier loops, by injection at one transistor gate.

The V-to-I loop is broken at the vifb gate and run in .ac. The regulation loop runs through the
switched pump, so it is broken at the OTA's fa gate and driven with tones in a transient run; the
loop gain at each tone is the ratio of the two sides of the injection over whole tone periods.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waveform import CLOCK_PERIOD, MeasureError, clock_average, read_wrdata  # noqa: E402

CELL = "salto_feedback"
VTOI_NET = "vifb"
REGULATION_NET = "fa"
CORE = os.path.join(ROOT, "spice", "salto_core.spice")
LOOP_DECK = os.path.join(ROOT, "benches", "stability_loop.sp")

# four harmonics of 1/FIT_SPAN; two consecutive windows must agree, each with its rail settled
TONES = (5e6 / 3, 10e6 / 3, 5e6, 20e6 / 3)
FIT_START = 1.2e-6
FIT_SPAN = 0.6e-6
WINDOWS = 2

# the lowest tone meets the most loop gain, so the least of it reaches the gate; it is larger
# to stand as far above the pump's residue as the others do
TONE_AMPLITUDES = (18e-3, 10e-3, 6e-3, 6e-3)
DRIFT_LIMIT = 0.5e-3 / 1e-6
AGREEMENT = 1.0
MIN_TONE = 1e-6
AVERAGE_POINTS = 50

# pump loads with the data held at zero, as in the load-step bench: (itot, imod) codes
LOADS = {"2.5mA": (5, 0), "8.5mA": (20, 24)}

# settled VDDOD, VC, VG, OTA first-stage and anode levels (V) at VF 2.8 V, the clock averages of
# scratch runs of this deck; a level a few mV off lengthens the settling into the fit windows,
# most of all the anode, which moves with VDDOD through the ITOT mirror
SETTLED = {
    ("tt", "2.5mA"): (3.7791, 0.774, 1.835, 1.766, 2.7798),
    ("tt", "8.5mA"): (3.7739, 0.995, 0.868, 1.777, 2.7747),
    ("ss_cold", "2.5mA"): (3.7855, 1.009, 1.384, 1.388, 2.7865),
    ("ss_cold", "8.5mA"): (3.7745, 1.204, 0.439, 1.410, 2.7767),
    ("ss_hot", "2.5mA"): (3.7678, 1.026, 1.490, 1.469, 2.7686),
    ("ss_hot", "8.5mA"): (3.7570, 1.272, 0.325, 1.507, 2.7605),
    ("ff_cold", "2.5mA"): (3.7907, 0.543, 2.173, 2.057, 2.7912),
    ("ff_cold", "8.5mA"): (3.7831, 0.747, 1.380, 2.065, 2.7833),
}
SETTLED_VF = 2.8

# with the data held at zero the bench VCSEL carries 2 mA, 0.2 V below its 5 mA level; its vf is
# raised by 0.18 V so that the anode sits where the mean anode with data does (2.78 V at VF 2.8 V)
ANODE_LIFT = 0.18

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

VTOI_DECK = """stability of the V-to-I loop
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
* the floor idle: its threshold source holds FLI at VDDP
xdut vddp vdd 0 vddod sense vref ibota loop_on vg vddp {cell}_probe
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


def probe_subckt(netlist_text, net=VTOI_NET, sources=None, cell=CELL, name=None):
    """The cell's subcircuit with sources between net and its one gate (net_gate), by default a 1 V ac one."""
    if sources is None:
        sources = [f"vloop_probe {net}_gate {net} dc 0 ac 1"]
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {name or cell + '_probe'}", lines[0], flags=re.I)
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
    for source in sources:
        lines.insert(-1, source)
    return "\n".join(lines) + "\n"


def tone_sources(net, count):
    """Sine sources in series from net_gate down to net, one per tone parameter."""
    nodes = [f"{net}_gate"] + [f"{net}_tone{index}" for index in range(1, count)] + [net]
    return [
        f"vtone{index} {nodes[index - 1]} {nodes[index]} dc 0 sin(0 {{amplitude{index}}} {{tone{index}}})"
        for index in range(1, count + 1)
    ]


def core_probe(core_text, cell=CELL):
    """salto_core with the feedback cell replaced by its probed copy."""
    if not re.search(rf"\s{cell}\s*$", core_text, re.M):
        raise MeasureError(f"no instance of {cell} in salto_core")
    return re.sub(rf"(\s){cell}(\s*)$", rf"\1{cell}_probe\2", core_text, flags=re.M)


def phase_margin(frequency, magnitude, phase):
    """180 degrees plus the loop gain's phase where its magnitude falls through one."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(frequency) < 2 or not (len(frequency) == len(magnitude) == len(phase)):
        raise MeasureError("the loop gain needs two or more points of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise MeasureError("the loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("the loop gain needs rising positive frequencies and positive magnitudes")
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError(
            f"the loop gain never falls through unity ({magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    index = below[0]
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    fraction = (np.log(magnitude[index])) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    at_unity = unwrapped[index] + fraction * (unwrapped[index + 1] - unwrapped[index])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    margin = 180 + at_unity
    margin = (margin + 180) % 360 - 180
    return margin, crossover


def fit_tones(time, value, frequencies, start, stop, period=CLOCK_PERIOD):
    """Offset, slope (V/s) and complex tone amplitudes of the clock-averaged value over [start, stop].

    The line takes up a rail that still drifts, which a plain Fourier coefficient would read as
    part of every tone. The pump's ripple is taken out by the clock average first, because it
    leaks into a fitted slope; the tones are scaled back by the average's response. The window
    must hold whole periods of each tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise through the run")
    span = stop - start
    if start < time[0] or stop > time[-1] or span <= 0:
        raise MeasureError(f"fit window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    for frequency in frequencies:
        periods = span * frequency
        if abs(periods - round(periods)) > 1e-6 * max(periods, 1) or round(periods) < 1:
            raise MeasureError(f"the fit window holds {periods:.4g} periods of {frequency:g} Hz, not a whole number")
    step = period / AVERAGE_POINTS
    centre, average = clock_average(time, value, period, step)
    if start < centre[0] - step / 2 or stop > centre[-1] + step / 2:
        raise MeasureError(f"fit window {start:g} to {stop:g} s reaches within half a clock period of the run's ends")

    # uniform grid of the average with interpolated ends, trapezoid weights
    inside = (centre > start) & (centre < stop)
    grid = np.concatenate(([start], centre[inside], [stop]))
    samples = np.interp(grid, centre, average)
    interval = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += interval / 2
    weights[1:] += interval / 2
    middle = (start + stop) / 2
    columns = [np.ones_like(grid), (grid - middle) / span]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    matrix = np.column_stack(columns) * np.sqrt(weights)[:, None]
    solution = np.linalg.lstsq(matrix, samples * np.sqrt(weights), rcond=None)[0]

    # response of the running average of AVERAGE_POINTS samples, centred so without phase
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.sin(np.pi * frequencies * period) / (AVERAGE_POINTS * np.sin(np.pi * frequencies * step))
    tones = (solution[2::2] - 1j * solution[3::2]) / response
    return solution[0], solution[1] / span, tones


def phasors(time, value, frequencies, start, stop):
    """Complex amplitude of each tone over [start, stop], fitted together with a line."""
    return fit_tones(time, value, frequencies, start, stop)[2]


def loop_gain(time, forward, returned, frequencies, start, stop):
    """L = -v(returned)/v(forward) at each tone, forward on the gate side of the injection."""
    ahead = phasors(time, forward, frequencies, start, stop)
    back = phasors(time, returned, frequencies, start, stop)
    if np.any(np.abs(ahead) < MIN_TONE):
        raise MeasureError("no tone on the forward side of the injection")
    return -back / ahead


def least_margin(margins):
    """The smallest of named margins, with its name; a missing or non-finite one fails."""
    if not margins:
        raise MeasureError("no margin to judge")
    for name, value in margins.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"margin {name} is missing or not finite")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def run_ngspice(folder, deck, log):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as out:
        out.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise MeasureError(f"ngspice failed, see {folder}/{log}")
    elapsed = re.findall(r"Total elapsed time \(seconds\) = ([0-9.]+)", text)
    return float(elapsed[-1]) if elapsed else float("nan")


def vtoi_margin(folder, header, netlist):
    probe = os.path.join(folder, "vtoi_probe.spice")
    with open(probe, "w") as out:
        out.write(probe_subckt(open(netlist).read(), VTOI_NET))
    deck = os.path.join(folder, "stability_vtoi.sp")
    with open(deck, "w") as out:
        out.write(VTOI_DECK.format(header=header, netlist=netlist, probe=probe, cell=CELL, net=VTOI_NET))
    run_ngspice(folder, deck, "stability_vtoi.log")
    wave = read_wrdata(os.path.join(folder, "loopgain.txt"), ["magnitude", "phase"], scale="frequency")
    return phase_margin(wave["frequency"], wave["magnitude"], wave["phase"])


def regulation_deck(header, netlist, probe, corner, load, vf):
    itot, imod = LOADS[load]
    if (corner, load) not in SETTLED:
        raise MeasureError(f"no settled levels for corner {corner} at {load}")
    vddod, vc, vg, o1, anode = SETTLED[(corner, load)]
    shift = vf - SETTLED_VF
    values = {
        "HEADER": header, "NETLIST": netlist, "PROBE": probe, "ROOT": ROOT,
        "ITOT": itot, "IMOD": imod, "TSTART": f"{FIT_START:.10g}",
        "TSTOP": f"{FIT_START + WINDOWS * FIT_SPAN + 2 * CLOCK_PERIOD:.10g}",
        "VCSEL": f"{vf + ANODE_LIFT:g}", "VDDOD": f"{vddod + shift:.5g}",
        "VC": f"{vc + shift:.5g}", "VG": vg, "O1": o1, "SENSE": f"{anode + shift:.5g}",
        "TONES": " ".join(f"tone{index}={frequency:.10g} amplitude{index}={amplitude:g}"
                          for index, (frequency, amplitude) in enumerate(zip(TONES, TONE_AMPLITUDES), start=1)),
    }
    text = open(LOOP_DECK).read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise MeasureError("a placeholder of the regulation deck is left unfilled")
    return text


def regulation_margin(folder, header, netlist, corner, load, vf):
    probe = os.path.join(folder, "regulation_probe.spice")
    with open(probe, "w") as out:
        out.write(probe_subckt(open(netlist).read(), REGULATION_NET, tone_sources(REGULATION_NET, len(TONES))))
        out.write(core_probe(open(CORE).read()))
    tag = load.replace(".", "p")
    deck = os.path.join(folder, f"stability_loop_{tag}.sp")
    with open(deck, "w") as out:
        out.write(regulation_deck(header, netlist, probe, corner, load, vf))
    elapsed = run_ngspice(folder, deck, f"stability_loop_{tag}.log")
    print(f"# {load}: ngspice {elapsed:.0f} s", file=sys.stderr)
    wave_path = os.path.join(folder, f"loopgain_{tag}.txt")
    os.replace(os.path.join(folder, "loopgain_tran.txt"), wave_path)
    wave = read_wrdata(wave_path, ["forward", "returned", "vddod", "vc", "vg", "o1", "vout", "tstart"])
    start = wave["tstart"][0]
    inside = (wave["time"] >= start) & (wave["time"] <= start + WINDOWS * FIT_SPAN)
    levels = ", ".join(f"{name} {np.mean(wave[name][inside]):.4f}" for name in ("vddod", "vc", "vg", "o1", "vout"))
    print(f"# {load}: mean levels in the windows (V): {levels}", file=sys.stderr)
    return settled_margin(wave, TONES, start, FIT_SPAN, WINDOWS, label=load)


def settled_margin(wave, frequencies, start, span, windows=WINDOWS, label="loop"):
    """Margin from consecutive windows; the rail and VG must hold still and the margins agree.

    Within one window a drift cannot be told well from the lowest tone, so the drift is read
    between the means of consecutive windows, which hold whole periods of every tone.
    """
    levels = {name: [] for name in ("vddod", "vg")}
    results = []
    for index in range(windows):
        low, high = start + index * span, start + (index + 1) * span
        for name in levels:
            levels[name].append(fit_tones(wave["time"], wave[name], frequencies, low, high)[0])
        gain = loop_gain(wave["time"], wave["forward"], wave["returned"], frequencies, low, high)
        for frequency, value in zip(frequencies, gain):
            print(f"# {label} {low * 1e6:.2f} us, {frequency / 1e6:.3g} MHz: |L| {abs(value):.4g}, "
                  f"{np.degrees(np.angle(value)):.1f} deg", file=sys.stderr)
        margin, crossover = tone_margin(frequencies, gain)
        print(f"# {label} {low * 1e6:.2f} us: {margin:.2f} deg at {crossover / 1e6:.3g} MHz", file=sys.stderr)
        results.append((margin, crossover))

    for name, values in levels.items():
        drifts = np.diff(values) / span
        print(f"# {label}: {name.upper()} {values[0]:.4f} V, drifting "
              f"{', '.join(f'{drift * 1e-3:+.2f}' for drift in drifts)} mV/us", file=sys.stderr)
        worst = int(np.argmax(np.abs(drifts)))
        if abs(drifts[worst]) > DRIFT_LIMIT:
            low = start + worst * span
            raise MeasureError(
                f"windows from {low * 1e6:.2f} to {(low + 2 * span) * 1e6:.2f} us refused: {name.upper()} drifts "
                f"{drifts[worst] * 1e-3:+.2f} mV/us, more than {DRIFT_LIMIT * 1e-3:g}")
    margins = [margin for margin, _ in results]
    if max(margins) - min(margins) > AGREEMENT:
        raise MeasureError(f"consecutive windows disagree: {', '.join(f'{m:.2f}' for m in margins)} deg, "
                           f"more than {AGREEMENT:g} apart")
    return min(results)


def tone_margin(frequencies, gain):
    """Phase margin from the tones; a gain that rises from one tone to the next is no settled loop's.

    Between tones an octave apart a straight line in log f misreads the phase by about a degree,
    and a cubic through all four tones doubles their scatter, so log |L| and the phase are taken
    through the quadratic in log f that passes the tone nearest unity and its two neighbours.
    """
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    rising = np.nonzero(np.diff(magnitude) > 0)[0]
    if len(rising):
        index = rising[0]
        raise MeasureError(
            f"|L| rises from {magnitude[index]:.3g} at {frequencies[index] / 1e6:.3g} MHz to "
            f"{magnitude[index + 1]:.3g} at {frequencies[index + 1] / 1e6:.3g} MHz: the tones do not show a settled loop")
    phase = np.degrees(np.angle(gain))
    phase_margin(frequencies, magnitude, phase)
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    position = np.log(np.asarray(frequencies, dtype=float))
    if len(position) < 3:
        raise MeasureError("the margin needs three or more tones")
    # centred on the tone nearest unity, so a crossover at a tone reads the same from either side
    centre = min(max(int(np.argmin(np.abs(np.log(magnitude)))), 1), len(position) - 2)
    near = slice(centre - 1, centre + 2)
    level = np.polyfit(position[near], np.log(magnitude[near]), 2)
    angle = np.polyfit(position[near], np.degrees(np.unwrap(np.radians(phase)))[near], 2)
    low, high = position[index], position[index + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(level, middle) > 0:
            low = middle
        else:
            high = middle
    margin = 180 + np.polyval(angle, low)
    return (margin + 180) % 360 - 180, float(np.exp(low))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (header and netlist and folder and corner):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    vf = float(os.environ.get("SIGNOFF_VF", "2.8"))
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)

    margins = {}
    vtoi, vtoi_crossover = vtoi_margin(folder, header, netlist)
    margins["vtoi"] = vtoi
    figures = {"pm_vtoi_deg": vtoi, "crossover_vtoi_mhz": vtoi_crossover / 1e6}

    # the V-to-I loop alone, a fraction of a second at each corner
    if "--vtoi" in sys.argv[1:]:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return

    failures = []
    for load in LOADS:
        try:
            margin, crossover = regulation_margin(folder, header, netlist, corner, load, vf)
        except MeasureError as error:
            failures.append(f"regulation loop at {load}: {error}")
            continue
        margins[f"regulation {load}"] = margin
        tag = load.replace(".", "p").replace("mA", "ma")
        figures[f"pm_reg_{tag}_deg"] = margin
        figures[f"crossover_{tag}_mhz"] = crossover / 1e6

    # the other load still runs and logs its tones, but a margin that can't be measured fails the corner
    if failures:
        raise MeasureError("; ".join(failures))
    _, least = least_margin(margins)
    print(f"pm_deg = {least:.4g}")
    print(f"pm_reg_deg = {min(margins[f'regulation {load}'] for load in LOADS):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
