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


def injected(loop, tones=TONES, amplitude=3e-3, stop=1.8e-6, ripple=10e-3):
    """Forward and returned sides of a series injection with a loop of known gain."""
    time = uneven_time(stop)
    forward = np.full_like(time, 2.2)
    returned = np.full_like(time, 2.2)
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
    gain = st.loop_gain(time, forward, returned, TONES, 0.8e-6, 1.8e-6)
    expected = ideal_loop(TONES)
    assert np.allclose(np.abs(gain), np.abs(expected), rtol=5e-3)
    assert np.allclose(np.angle(gain), np.angle(expected), atol=5e-3)


def test_margin_of_a_known_loop():
    crossover, margin = exact_crossover(ideal_loop)
    time, forward, returned = injected(ideal_loop)
    gain = st.loop_gain(time, forward, returned, TONES, 0.8e-6, 1.8e-6)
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
        gain = st.loop_gain(time, returned, forward, TONES, 0.8e-6, 1.8e-6)
        st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))


def test_positive_feedback_reads_a_negative_margin():
    time, forward, returned = injected(ideal_loop)
    gain = st.loop_gain(time, forward, 4.4 - returned, TONES, 0.8e-6, 1.8e-6)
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
        st.loop_gain(time, forward, returned, TONES, 0.8e-6, 1.7e-6)


def test_window_outside_the_run_fails():
    time, forward, returned = injected(ideal_loop, stop=1.5e-6)
    with pytest.raises(MeasureError):
        st.loop_gain(time, forward, returned, TONES, 0.8e-6, 1.8e-6)


def test_garbled_waveform_fails():
    time, forward, returned = injected(ideal_loop)
    forward[100] = np.nan
    with pytest.raises(MeasureError):
        st.loop_gain(time, forward, returned, TONES, 0.8e-6, 1.8e-6)
    with pytest.raises(MeasureError):
        st.loop_gain(time[:-5], forward, returned, TONES, 0.8e-6, 1.8e-6)


def test_no_tone_on_the_forward_side_fails():
    time = uneven_time(1.8e-6)
    flat = np.full_like(time, 2.2)
    with pytest.raises(MeasureError):
        st.loop_gain(time, flat, flat, TONES, 0.8e-6, 1.8e-6)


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
    assert "vtone1 fa_gate fa_tone1 " in text and "vtone2 fa_tone1 fa " in text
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
    assert "tone1=1e+06 tone2=2e+06 tone3=4e+06 tone4=8e+06" in text
    with pytest.raises(MeasureError):
        st.regulation_deck("h.spice", "n.spice", "p.spice", "sf", "8.5mA", 2.8)


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stability.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure error" in result.stderr


def test_tone_margin_matches_the_margin():
    gain = ideal_loop(TONES)
    expected = st.phase_margin(TONES, np.abs(gain), np.degrees(np.angle(gain)))
    assert st.tone_margin(TONES, gain) == pytest.approx(expected)


def test_tone_margin_refuses_a_rising_gain():
    gain = ideal_loop(TONES)
    gain[1] = gain[0] * 1.9
    with pytest.raises(MeasureError, match="rises"):
        st.tone_margin(TONES, gain)
