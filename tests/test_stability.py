import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stability as st  # noqa: E402
from waveform import MeasureError  # noqa: E402

TONES = np.array(st.TONES)
START, SPAN = st.FIT_START, st.FIT_SPAN
STOP = START + st.WINDOWS * SPAN + 20e-9


def ideal_loop(frequency, gain=1.3e14, zero=1.2e6, pole=40e6):
    """Double integrator with a zero and one far pole, the regulation loop's shape."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * (1 + s / (2 * np.pi * zero)) / (s ** 2 * (1 + s / (2 * np.pi * pole)))


def exact_crossover(loop, low=1e5, high=1e8):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + np.degrees(np.angle(loop(low)))


def uneven_time(stop, step=0.25e-9, seed=3):
    """Time points with ngspice-like uneven steps."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.05, 1.0, int(3 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def injected(loop, tones=TONES, amplitude=3e-3, stop=STOP, ripple=10e-3, drift=0.0):
    """Forward and returned sides of a series injection with a loop of known gain; drift in V/s on fa."""
    time = uneven_time(stop)
    forward = 2.2 + drift * time
    returned = 2.2 + drift * time
    for frequency in tones:
        phase = 2 * np.pi * frequency * time + 0.3 * frequency / 1e6
        gain = loop(frequency)
        # v_gate = v_return + v_inject and v_return = -L v_gate, so v_gate = v_inject / (1 + L)
        gate = amplitude / (1 + gain)
        forward += np.real(gate * np.exp(1j * phase))
        returned += np.real(-gain * gate * np.exp(1j * phase))
    pump = ripple * np.sin(2 * np.pi * 200e6 * time)
    return time, forward + pump, returned + pump


def test_phasor_of_a_known_tone():
    time = uneven_time(2e-6)
    value = 0.5 + 0.004 * np.cos(2 * np.pi * 3e6 * time - 0.7) + 0.02 * np.sin(2 * np.pi * 100e6 * time)
    result = st.phasors(time, value, [3e6], 0.5e-6, 1.5e-6)[0]
    assert abs(result) == pytest.approx(0.004, rel=1e-3)
    assert np.angle(result) == pytest.approx(-0.7, abs=2e-3)


def test_loop_gain_recovers_a_known_loop():
    time, forward, returned = injected(ideal_loop)
    gain = st.loop_gain(time, forward, returned, TONES, START, START + SPAN)
    expected = ideal_loop(TONES)
    assert np.allclose(np.abs(gain), np.abs(expected), rtol=5e-3)
    assert np.allclose(np.angle(gain), np.angle(expected), atol=5e-3)


def test_margin_of_a_known_loop():
    crossover, margin = exact_crossover(ideal_loop)
    time, forward, returned = injected(ideal_loop)
    gain = st.loop_gain(time, forward, returned, TONES, START, START + SPAN)
    measured, measured_crossover = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    assert 2e6 < crossover < 4e6 and 50 < margin < 70
    assert measured_crossover == pytest.approx(crossover, rel=0.06)
    assert measured == pytest.approx(margin, abs=3)


def test_margin_catches_a_factor_of_two():
    crossover, _ = exact_crossover(ideal_loop)
    gain = ideal_loop(TONES) * 2
    _, doubled = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    assert doubled > 1.3 * crossover


def test_margin_of_a_power_law_is_exact():
    # |L| = 3 MHz / f with a flat phase: the interpolation is exact
    gain = 3e6 / TONES * np.exp(-1j * np.radians(118))
    margin, crossover = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    assert crossover == pytest.approx(3e6, rel=1e-9)
    assert margin == pytest.approx(62, abs=1e-6)


def test_swapped_sides_give_no_margin():
    time, forward, returned = injected(ideal_loop)
    with pytest.raises(MeasureError):
        # the sides swapped: 1/L rises through unity, it never falls through it
        gain = st.loop_gain(time, returned, forward, TONES, START, START + SPAN)
        st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))


def test_positive_feedback_reads_a_negative_margin():
    time, forward, returned = injected(ideal_loop)
    gain = st.loop_gain(time, forward, 4.4 - returned, TONES, START, START + SPAN)
    margin, _ = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    _, expected = exact_crossover(ideal_loop)
    assert margin == pytest.approx(expected - 180, abs=3)


def test_least_margin_in_both_orders():
    assert st.least_margin({"vtoi": 89.9, "regulation 2.5mA": 57.7}) == ("regulation 2.5mA", 57.7)
    assert st.least_margin({"regulation 2.5mA": 57.7, "vtoi": 89.9}) == ("regulation 2.5mA", 57.7)
    assert st.least_margin({"vtoi": 45.0, "regulation 8.5mA": 70.0}) == ("vtoi", 45.0)
    assert st.least_margin({"regulation 8.5mA": 70.0, "vtoi": 45.0}) == ("vtoi", 45.0)


@pytest.mark.parametrize("margins", [{}, {"vtoi": 80.0, "regulation 8.5mA": None}, {"vtoi": float("nan")}])
def test_least_margin_refuses_a_missing_margin(margins):
    with pytest.raises(MeasureError):
        st.least_margin(margins)


def test_window_of_broken_periods_fails():
    time, forward, returned = injected(ideal_loop)
    with pytest.raises(MeasureError):
        st.loop_gain(time, forward, returned, TONES, START, START + 0.9 * SPAN)


def test_window_outside_the_run_fails():
    time, forward, returned = injected(ideal_loop, stop=START + 0.5 * SPAN)
    with pytest.raises(MeasureError):
        st.loop_gain(time, forward, returned, TONES, START, START + SPAN)


def test_garbled_waveform_fails():
    time, forward, returned = injected(ideal_loop)
    forward[100] = np.nan
    with pytest.raises(MeasureError):
        st.loop_gain(time, forward, returned, TONES, START, START + SPAN)
    with pytest.raises(MeasureError):
        st.loop_gain(time[:-5], forward, returned, TONES, START, START + SPAN)


def test_no_tone_on_the_forward_side_fails():
    time = uneven_time(STOP)
    flat = np.full_like(time, 2.2)
    with pytest.raises(MeasureError):
        st.loop_gain(time, flat, flat, TONES, START, START + SPAN)


@pytest.mark.parametrize("magnitude", [[4.0, 3.0, 2.0, 1.5], [0.08, 0.06, 0.05, 0.04]])
def test_no_crossing_fails(magnitude):
    with pytest.raises(MeasureError):
        st.phase_margin(TONES, magnitude, [-120, -120, -120, -120])


def test_margin_refuses_garbled_points():
    with pytest.raises(MeasureError):
        st.phase_margin(TONES, [3.0, 1.5, np.nan, 0.4], [-120] * 4)
    with pytest.raises(MeasureError):
        st.phase_margin(TONES[::-1], [3.0, 1.5, 0.7, 0.4], [-120] * 4)
    with pytest.raises(MeasureError):
        st.phase_margin(TONES, [3.0, 1.5, 0.7], [-120] * 4)


NETLIST = """* test
.subckt salto_feedback VDDP VSS VDDOD VG
XRA2 fa ra1 VSS sky130_fd_pr__res_high_po W=1.41 L=85.5 mult=1 m=1
XMI1 fa vio vifb vifb sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2
XMINF o1 fa sb VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
.ends
"""


def test_probe_breaks_the_one_gate():
    text = st.probe_subckt(NETLIST, "fa", st.tone_sources("fa", 2))
    assert ".subckt salto_feedback_probe " in text
    assert "XMINF o1 fa_gate sb VSS" in text
    assert "XMI1 fa vio vifb vifb" in text
    assert "vtone1 fa_gate fa_tone1 dc 0 sin(0 {amplitude1} {tone1})" in text and "vtone2 fa_tone1 fa " in text
    assert text.strip().endswith(".ends")


def test_probe_refuses_two_gates_or_no_cell():
    doubled = NETLIST.replace(".ends", "XMX o2 fa sc VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n.ends")
    with pytest.raises(MeasureError):
        st.probe_subckt(doubled, "fa", [])
    with pytest.raises(MeasureError):
        st.probe_subckt(NETLIST.replace("salto_feedback", "other"), "fa", [])


def test_core_probe():
    core = ".subckt salto_core A B\nxpump A B salto_pump\nxfeedback A B salto_feedback\n.ends salto_core\n"
    assert "xfeedback A B salto_feedback_probe\n" in st.core_probe(core)
    with pytest.raises(MeasureError):
        st.core_probe(core.replace("xfeedback A B salto_feedback\n", ""))


def test_regulation_deck_fills_every_placeholder():
    text = st.regulation_deck("h.spice", "n.spice", "p.spice", "tt", "8.5mA", 2.8)
    assert "@" not in text.replace("a_1108_47#", "")
    assert ".param itot=20 imod=24 " in text
    assert "tone1=1666666.667 amplitude1=0.018 tone2=3333333.333 amplitude2=0.01 tone3=5000000" in text
    assert "vcsel_vf=2.98 vddod_ic=3.7739 vc_ic=0.995 " in text and "sense_ic=2.7747" in text
    shifted = st.regulation_deck("h.spice", "n.spice", "p.spice", "tt", "8.5mA", 2.2)
    assert "vcsel_vf=2.38 vddod_ic=3.1739 vc_ic=0.395 " in shifted
    with pytest.raises(MeasureError):
        st.regulation_deck("h.spice", "n.spice", "p.spice", "sf", "8.5mA", 2.8)


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stability.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure error" in result.stderr


def pump_loop(frequency, gain=1.3e14, zero=1.24e6, pole=42.93e6, delay=5e-9):
    """The regulation loop with the pump's transfer delay and output pole: 57.7 degrees at 2.88 MHz."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * (1 + s / (2 * np.pi * zero)) * np.exp(-s * delay) / (s ** 2 * (1 + s / (2 * np.pi * pole)))


@pytest.mark.parametrize("loop", [ideal_loop, pump_loop])
def test_tone_margin_reads_the_exact_margin(loop):
    crossover, margin = exact_crossover(loop)
    gain = loop(TONES)
    measured, measured_crossover = st.tone_margin(TONES, gain)
    assert measured == pytest.approx(margin, abs=0.3)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)
    linear, _ = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    assert abs(measured - margin) < abs(linear - margin)


def test_pump_loop_is_the_reviewed_case():
    crossover, margin = exact_crossover(pump_loop)
    assert margin == pytest.approx(57.7, abs=0.05)
    assert crossover == pytest.approx(2.88e6, rel=0.01)


def plain_fourier(time, value, start, stop):
    grid = np.linspace(start, stop, 20001)
    samples = np.interp(grid, time, value)
    return np.array([2 / (stop - start) * np.trapezoid(samples * np.exp(-2j * np.pi * frequency * grid), grid)
                     for frequency in TONES])


@pytest.mark.parametrize("drift", [3e3, -3e3, -4e3, 4e3])
def test_drift_on_fa_leaves_the_margin(drift):
    _, margin = exact_crossover(pump_loop)
    time, forward, returned = injected(pump_loop, drift=drift)
    for window in range(st.WINDOWS):
        start = START + window * SPAN
        gain = st.loop_gain(time, forward, returned, TONES, start, start + SPAN)
        assert st.tone_margin(TONES, gain)[0] == pytest.approx(margin, abs=0.5)

    # a Fourier coefficient without the line misreads the same window by degrees, with the drift's sign
    plain = -plain_fourier(time, returned, START, START + SPAN) / plain_fourier(time, forward, START, START + SPAN)
    misread = st.phase_margin(TONES, np.abs(plain), np.degrees(np.angle(plain)))[0] - margin
    assert abs(misread) > 2 and np.sign(misread) == -np.sign(drift)


def test_fit_reads_offset_and_slope():
    time = uneven_time(STOP)
    value = 3.78 + 2e3 * (time - 1e-6) + 0.004 * np.cos(2 * np.pi * TONES[1] * time - 0.4)
    value += 0.03 * np.sin(2 * np.pi * 100e6 * time) + 0.01 * np.sin(2 * np.pi * 200e6 * time + 1)
    offset, slope, tones = st.fit_tones(time, value, TONES, START, START + SPAN)
    assert slope == pytest.approx(2e3, rel=5e-3)
    assert offset == pytest.approx(3.78 + 2e3 * (START + SPAN / 2 - 1e-6), abs=1e-5)
    assert abs(tones[1]) == pytest.approx(0.004, rel=2e-3)
    assert np.angle(tones[1]) == pytest.approx(-0.4, abs=2e-3)
    assert np.all(np.abs(tones[[0, 2, 3]]) < 2e-5)


def settled_wave(loop=pump_loop, rail_drift=0.0, gate_drift=0.0, late_gain=1.0):
    """Stability deck output: the injection, and VDDOD and VG with clock ripple and the given drifts (V/s)."""
    time, forward, returned = injected(loop)
    if late_gain != 1.0:
        _, late_forward, late_returned = injected(lambda frequency: late_gain * loop(frequency))
        later = time > START + SPAN
        forward[later], returned[later] = late_forward[later], late_returned[later]
    ripple = 0.03 * np.sin(2 * np.pi * 100e6 * time) + 0.01 * np.sin(2 * np.pi * 200e6 * time + 1)
    tone = 0.01 * np.sin(2 * np.pi * TONES[0] * time)
    return {"time": time, "forward": forward, "returned": returned,
            "vddod": 3.78 + rail_drift * time + ripple + tone, "vg": 1.2 + gate_drift * time + 5 * tone}


def test_settled_margin_of_the_reviewed_loop():
    _, margin = exact_crossover(pump_loop)
    measured, crossover = st.settled_margin(settled_wave(rail_drift=0.4e3, gate_drift=-0.4e3), TONES, START, SPAN)
    assert measured == pytest.approx(margin, abs=0.5)
    assert crossover == pytest.approx(2.88e6, rel=0.02)


@pytest.mark.parametrize("name, drifts", [("VDDOD", (0.6e3, 0)), ("VDDOD", (-0.6e3, 0)),
                                          ("VG", (0, 0.6e3)), ("VG", (0, -0.6e3))])
def test_drifting_window_is_refused(name, drifts):
    with pytest.raises(MeasureError, match=f"{name} drifts"):
        st.settled_margin(settled_wave(rail_drift=drifts[0], gate_drift=drifts[1]), TONES, START, SPAN)


def test_windows_that_disagree_are_refused():
    # a loop gain 15% lower in the second window moves the margin by about 2 degrees
    with pytest.raises(MeasureError, match="disagree"):
        st.settled_margin(settled_wave(late_gain=0.85), TONES, START, SPAN)


def test_settled_margin_takes_the_lesser_window():
    margin, _ = st.settled_margin(settled_wave(late_gain=0.97), TONES, START, SPAN)
    early, _ = st.tone_margin(TONES, pump_loop(TONES))
    late, _ = st.tone_margin(TONES, 0.97 * pump_loop(TONES))
    assert early != pytest.approx(late, abs=0.05)
    assert margin == pytest.approx(min(early, late), abs=0.1)


def test_settled_margin_needs_its_waveforms():
    wave = settled_wave()
    del wave["vg"]
    with pytest.raises((MeasureError, KeyError)):
        st.settled_margin(wave, TONES, START, SPAN)
    wave = settled_wave()
    wave["vddod"][len(wave["vddod"]) // 2] = np.nan
    with pytest.raises(MeasureError):
        st.settled_margin(wave, TONES, START, SPAN)


def test_tone_margin_refuses_a_rising_gain():
    gain = ideal_loop(TONES)
    gain[1] = gain[0] * 1.9
    with pytest.raises(MeasureError, match="rises"):
        st.tone_margin(TONES, gain)
