import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import waveform as wf  # noqa: E402
from prbs7 import prbs7  # noqa: E402

UI = 1e-9
EDGE = 0.1e-9


def nrz(bits, one, zero, start=0.0, lag=0.0, interval=UI, edge=EDGE, shifts=None, step=5e-12, pad=10):
    """Piecewise-linear NRZ with finite edges; shifts moves each edge (by bit index)."""
    time = np.arange(start - pad * interval, start + (len(bits) + pad) * interval, step)
    value = np.full_like(time, zero if not bits[0] else one)
    level = bits[0]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        centre = start + index * interval + lag + (shifts or {}).get(index, 0.0)
        ramp = np.clip((time - (centre - edge / 2)) / edge, 0, 1)
        before, after = (one, zero) if level else (zero, one)
        active = time >= centre - edge / 2
        value[active] = (before + (after - before) * ramp)[active]
        level = bit
    return time, value


def write_run(folder, names, columns, timing):
    with open(os.path.join(folder, "wave.txt"), "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "timing.txt"), "w") as out:
        for name, value in timing.items():
            out.write(f"{name} {value:g}\n")


# reading


def test_missing_file_fails(tmp_path):
    with pytest.raises(wf.MeasureError, match="no waveform file"):
        wf.read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a\n0 1\n1e-9 x\n")
    with pytest.raises(wf.MeasureError, match="not a row of numbers"):
        wf.read_wrdata(str(path), ["a"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a\n0 1\n1e-9 2\n")
    with pytest.raises(wf.MeasureError, match="no column b"):
        wf.read_wrdata(str(path), ["b"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a b\n0 1 2\n1e-9 2\n")
    with pytest.raises(wf.MeasureError, match="columns"):
        wf.read_wrdata(str(path), ["a"])


def test_reads_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a b\n0 1 2\n1e-9 3 4\n")
    columns = wf.read_wrdata(str(path), ["b"])
    assert list(columns["b"]) == [2, 4]


# averages and the settled window


def test_clock_average_removes_ripple():
    time = np.arange(0, 1e-6, 10e-12)
    ripple = 3.8 + 0.04 * np.sign(np.sin(2 * np.pi * time / 10e-9))
    centre, average = wf.clock_average(time, ripple)
    assert np.all(np.abs(average[100:-100] - 3.8) < 2e-3)


@pytest.mark.parametrize("slope", [+1, -1])
def test_window_refused_when_rail_moves(slope):
    time = np.arange(0, 1e-6, 50e-12)
    rail = 3.8 + slope * 0.05 * time / 1e-6
    with pytest.raises(wf.MeasureError, match="refused"):
        wf.check_settled(time, rail, 0.8e-6)


@pytest.mark.parametrize("jump", [+0.05, -0.05])
def test_window_ignores_a_step_at_its_start(jump):
    time = np.arange(0, 1e-6, 50e-12)
    rail = 3.8 + jump * (time >= 0.8e-6)
    assert wf.check_settled(time, rail, 0.8e-6) < 1e-3


@pytest.mark.parametrize("jump", [+0.05, -0.05])
def test_window_refused_for_a_step_just_before_it(jump):
    time = np.arange(0, 1e-6, 50e-12)
    rail = 3.8 + jump * (time >= 0.78e-6)
    with pytest.raises(wf.MeasureError, match="refused"):
        wf.check_settled(time, rail, 0.8e-6)


def test_window_taken_when_rail_is_flat():
    time = np.arange(0, 1e-6, 50e-12)
    rail = 3.8 + 0.03 * np.sin(2 * np.pi * time / 10e-9)
    assert wf.check_settled(time, rail, 0.8e-6) < 1e-3


# modulation, jitter and eye


def eye_case(shifts=None, one=8.0, zero=2.0):
    bits = prbs7(254)
    time, value = nrz(bits, one, zero, lag=0.23e-9, shifts=shifts)
    return bits, time, value


def test_modulation_of_known_levels():
    bits, time, value = eye_case()
    lag = wf.align(time, value, bits, 0.0, UI)
    one, zero = wf.levels(time, value, bits, 0.0, UI, lag)
    assert one - zero == pytest.approx(6.0, abs=0.01)
    assert lag == pytest.approx(0.23e-9, abs=0.05e-9)


def test_inverted_data_is_not_read_as_modulation():
    bits, time, value = eye_case()
    with pytest.raises(wf.MeasureError, match="does not follow"):
        wf.align(time, -value, bits, 0.0, UI)


def test_clean_eye_has_no_jitter_and_full_height():
    bits, time, value = eye_case()
    spread, phase = wf.jitter(time, value, 5.0, 0.2e-9, 254e-9, UI)
    assert spread < 1e-12
    height = wf.eye_height(time, value, bits, 0.0, UI, 0.23e-9, 5.0, phase)
    assert height == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("first,second", [(30e-12, -10e-12), (-10e-12, 30e-12)])
def test_jitter_is_peak_to_peak_in_either_order(first, second):
    bits = prbs7(254)
    edges = [index for index in range(1, 254) if bits[index] != bits[index - 1]]
    shifts = {edges[10]: first, edges[40]: second}
    _, time, value = eye_case(shifts)
    spread, _ = wf.jitter(time, value, 5.0, 0.2e-9, 254e-9, UI)
    assert spread == pytest.approx(40e-12, abs=2e-12)


def test_eye_height_takes_the_worst_bits():
    bits, time, value = eye_case()
    centre = (100 + 0.5) * UI + 0.23e-9
    worst_one = 7.0 if bits[100] else 2.5
    value = value + np.where(np.abs(time - centre) < 0.2e-9, worst_one - (8.0 if bits[100] else 2.0), 0)
    spread, phase = wf.jitter(time, value, 5.0, 0.2e-9, 254e-9, UI)
    height = wf.eye_height(time, value, bits, 0.0, UI, 0.23e-9, 5.0, phase)
    assert height == pytest.approx(5.0 if bits[100] else 5.5, abs=0.02)


# settling and ringing


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_an_exponential(sign):
    tau = 0.3e-6
    time = np.arange(0, 4e-6, 1e-9)
    value = 3.8 + sign * 0.5 * np.exp(-time / tau)
    expected = tau * math.log(0.5 / (0.02 * 3.8))
    assert wf.settle_time(time, value, 0.0, 3.8) == pytest.approx(expected, rel=0.01)


def test_settle_time_fails_when_never_inside():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(wf.MeasureError, match="still outside"):
        wf.settle_time(time, 3.3 + 0 * time, 0.0, 3.8)


@pytest.mark.parametrize("sign", [+1, -1])
def test_ring_ratio_of_a_damped_sine(sign):
    tau, frequency = 0.4e-6, 2e6
    time = np.arange(0, 4e-6, 1e-9)
    value = 3.8 + sign * 0.2 * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)
    first_peak = 0.2 * np.exp(-0.125e-6 / tau)
    half_period = 0.5 / frequency
    expected = math.exp(-half_period / tau)
    ratio = wf.ring_ratio(time, value, 0.0, 3.8)
    assert ratio == pytest.approx(expected, rel=0.05)
    assert first_peak > 0


def test_ring_ratio_of_a_monotonic_recovery_is_zero():
    time = np.arange(0, 2e-6, 1e-9)
    value = 3.8 - 0.2 * np.exp(-time / 0.2e-6)
    assert wf.ring_ratio(time, value, 0.0, 3.8) == 0.0


# data


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]


# post scripts end to end


def channel_run(folder, invert=False):
    timing = {"tdata": 0.0, "ui": UI, "twindow": 0.5e-6, "vdd": 1.8, "vddp": 3.3}
    bits = prbs7(7 * 127)
    time, current = nrz(bits, 8e-3, 2e-3, lag=0.3e-9, step=20e-12, pad=0)
    time = np.concatenate(([-0.3e-6], time))
    current = np.concatenate(([5e-3], current))
    if invert:
        current = 10e-3 - current
    rail = 3.8 + 0 * time
    write_run(folder, ["ijunc", "vddod", "ivdd", "ivddp"],
              [time, current, rail, 0.02 + 0 * time, 0.017 + 0 * time], timing)


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_channel_post_on_a_known_eye(tmp_path):
    channel_run(tmp_path)
    result = run_post("post_channel.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mod_ma"] == pytest.approx(6.0, abs=0.01)
    assert values["dj_ps"] < 1
    assert values["eye_pct"] == pytest.approx(100, abs=0.5)
    assert values["power_mw"] == pytest.approx(1.8 * 20 + 3.3 * 17, rel=1e-3)


def test_channel_post_refuses_inverted_data(tmp_path):
    channel_run(tmp_path, invert=True)
    result = run_post("post_channel.py", tmp_path)
    assert result.returncode != 0
    assert "does not follow" in result.stderr


def test_channel_post_fails_without_timing(tmp_path):
    channel_run(tmp_path)
    os.remove(tmp_path / "timing.txt")
    result = run_post("post_channel.py", tmp_path)
    assert result.returncode != 0
    assert "no timing file" in result.stderr


def test_loadstep_post_on_a_known_step(tmp_path):
    tau, frequency, step = 0.3e-6, 1.5e6, 1.0e-6
    time = np.arange(0, 4e-6 + 1e-10, 0.5e-9)
    after = np.clip(time - step, 0, None)
    dip = -0.2 * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    rail = 3.8 + np.where(time > step, dip, 0.0)
    write_run(tmp_path, ["vddod", "vout"], [time, rail, 2.8 + 0 * time], {"tstep": step, "tstop": 4e-6})
    result = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ring_ratio"] == pytest.approx(math.exp(-0.5 / frequency / tau), rel=0.08)
    peak_time = math.atan(2 * np.pi * frequency * tau) / (2 * np.pi * frequency)
    assert 0 < values["recover_us"] < 2.5
    assert peak_time > 0


@pytest.mark.parametrize("shift, dominant", [(0.01, 0.07676), (-0.01, 0.038)])
def test_loadstep_settled_takes_the_later_of_the_two_levels(tmp_path, shift, dominant):
    tau, step = 0.3e-6, 1.0e-6
    time = np.arange(0, 4e-6 + 1e-10, 0.5e-9)
    after = np.clip(time - step, 0, None)
    rail = np.where(time > step, 3.8 * (1 + shift) - 0.2 * np.exp(-after / tau), 3.8)
    write_run(tmp_path, ["vddod", "vout"], [time, rail, 2.8 + 0 * time], {"tstep": step, "tstop": 4e-6})
    result = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settled_us"] == pytest.approx(tau * math.log(0.2 / dominant) * 1e6, rel=0.03)
    assert values["settled_us"] >= values["recover_us"]


def loop_run(folder, sense_dip=0.0, names=None):
    timing = {"tdata": 0.0, "ui": UI, "twindow": 0.6e-6, "tstop": 0.9e-6, "vf": 2.8, "vddp": 3.3}
    time = np.arange(0.3e-6, 0.9e-6 + 1e-12, 20e-12)
    bits = [1 if (index // 5) % 2 == 0 else 0 for index in range(900)]
    _, current = nrz(bits, 8e-3, 2e-3, step=20e-12, pad=0)
    current = np.interp(time, np.arange(len(current)) * 20e-12, current)
    sense = 2.354 - sense_dip * np.exp(-((time - 0.75e-6) / 10e-9) ** 2)
    columns = {"ijunc": current, "vddod": 3.78 + 0 * time, "iload": 8.5e-3 + 0 * time,
               "ipump": 0.02 + 0 * time, "vc": 1.0 + 0 * time, "top1": 0.7 + 0 * time,
               "top2": 0.8 + 0 * time, "tail": 0.72 + 0 * time, "fb": sense}
    names = names or list(columns)
    write_run(folder, names, [time] + [columns[name] for name in names], timing)


def test_loop_post_on_a_known_wave(tmp_path):
    loop_run(tmp_path, sense_dip=0.02)
    result = run_post("post_loop.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["mod_ma"] == pytest.approx(6.0, abs=0.02)
    assert values["dv_min_v"] == pytest.approx(0.98, abs=1e-6)
    assert values["top_min_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["fb_min_v"] == pytest.approx(2.334, abs=1e-4)
    assert values["eff_pct"] == pytest.approx(100 * 3.78 * 8.5e-3 / (3.3 * 0.02), rel=1e-3)


def test_loop_post_fails_without_the_sense_node(tmp_path):
    loop_run(tmp_path, names=["ijunc", "vddod", "iload", "ipump", "vc", "top1", "top2", "tail"])
    result = run_post("post_loop.py", tmp_path)
    assert result.returncode != 0
    assert "no column fb" in result.stderr


# loop gain


import stability  # noqa: E402


def two_pole(dc_gain, first, second):
    frequency = np.logspace(2, 10, 2000)
    gain = dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, np.abs(gain), np.degrees(np.angle(gain))


@pytest.mark.parametrize("first,second", [(1e4, 1e7), (1e7, 1e4)])
def test_phase_margin_of_two_poles(first, second):
    frequency, magnitude, phase = two_pole(1000, first, second)
    crossover = 0.786e7
    expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 1e7))
    margin, found = stability.phase_margin(frequency, magnitude, phase)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_phase_margin_needs_a_crossover():
    frequency, magnitude, phase = two_pole(0.5, 1e4, 1e7)
    with pytest.raises(wf.MeasureError, match="never falls"):
        stability.phase_margin(frequency, magnitude, phase)


NETLIST = """.subckt salto_feedback VDDP VDD VSS VDDOD SENSE VREF IBOTA LOOP_ON VG
XM_VIFB n1 vifb tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
+ ad=1 as=1
XM2 n2 vref tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
XR1 vifb VSS VSS sky130_fd_pr__res_high_po W=1 L=10
.ends
"""


def test_probe_breaks_the_one_gate():
    text = stability.probe_subckt(NETLIST)
    assert ".subckt salto_feedback_probe" in text
    assert "XM_VIFB n1 vifb_gate tail VSS" in text
    assert "vloop_probe vifb_gate vifb dc 0 ac 1" in text
    assert "XR1 vifb VSS" in text


def test_probe_refuses_two_gates():
    with pytest.raises(wf.MeasureError, match="2 transistor gates"):
        stability.probe_subckt(NETLIST.replace("n2 vref tail", "n2 vifb tail"))


def test_probe_refuses_a_missing_cell():
    with pytest.raises(wf.MeasureError, match="no .subckt"):
        stability.probe_subckt(NETLIST.replace("salto_feedback", "other"))


def test_equal_times_keep_the_last_row(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    columns = wf.read_wrdata(str(path), ["a"])
    assert list(columns["a"]) == [1, 3, 4]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(wf.MeasureError, match="falls"):
        wf.read_wrdata(str(path), ["a"])


def test_mean_between_two_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 2.0])
    assert wf.mean(time, value, 0.2e-9, 0.4e-9) == pytest.approx(0.3)
    assert wf.mean(time, value, 0.5e-9, 1.5e-9) == pytest.approx(1.0)


# review runs


def review_run(folder, top_dip=0.0, hold_dip=0.0, sequence=False):
    time = np.arange(0, 1e-6, 1e-9)
    vddod = 3.8 - hold_dip * (time > 0.5e-6)
    low = np.floor(time / 5e-9) % 2
    top1 = vddod - (vddod - 1.0) * low - top_dip * (np.abs(time - 0.3075e-6) < 2e-9)
    top2 = 1.0 + (vddod - 1.0) * low
    columns = [time, vddod, 3.3 + 0 * time, 1.0 + 0 * time, top1, top2]
    names = ["vddod", "vddp", "vc", "top1", "top2"]

    # wells on vddod, drivers at rest
    columns += [vddod, vddod, vddod, 3.3 * low, 3.3 * (1 - low)] + [0 * time] * 4
    names += ["well1", "well2", "wellh", "bottom1", "bottom2", "ina", "inb", "lsa", "lsb"]
    if sequence:
        clock = 1.8 * ((time > 0.2e-6) & (np.mod(time, 10e-9) < 5e-9))
        loop_on = 1.8 * (time > 0.2e-6 + 15.7 * 10e-9)
        columns += [clock, loop_on, 1.8 + 0 * time]
        names += ["clkp", "loop_on", "vdd"]
    write_run(folder, names, columns, {})


def test_review_post_finds_the_worst_junction(tmp_path):
    review_run(tmp_path, top_dip=1.4, hold_dip=0.5)
    result = run_post("review/post_review.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["top_min_v"] == pytest.approx(-0.4, abs=1e-3)
    assert values["bias_max_v"] == pytest.approx(0.4, abs=1e-3)
    assert values["peak_v"] == pytest.approx(3.8, abs=1e-6)


def test_review_post_sees_vddp_above_the_rail(tmp_path):
    review_run(tmp_path, hold_dip=0.9)
    result = run_post("review/post_review.py", tmp_path)
    values = figures(result.stdout)
    assert values["bias_max_v"] == pytest.approx(0.4, abs=1e-3)


def test_review_post_counts_the_release_edges(tmp_path):
    review_run(tmp_path, sequence=True)
    result = run_post("review/post_review.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["release_edges"] == 16


def test_review_post_fails_without_a_top_plate(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_run(tmp_path, ["vddod", "vddp", "vc", "top1"], [time] + [3.3 + 0 * time] * 4, {})
    result = run_post("review/post_review.py", tmp_path)
    assert result.returncode != 0
    assert "no column top2" in result.stderr
