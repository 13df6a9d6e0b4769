import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "review"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post_review  # noqa: E402

TIME = np.linspace(0, 1e-6, 101)


def quiet_wave():
    """Settled levels: the transfer wells sit on VDDOD, every other junction is reverse-biased."""
    level = {"vddod": 3.8, "vddp": 3.3, "vc": 0.8, "top1": 3.6, "top2": 0.8,
             "well1": 3.8, "well2": 3.8, "wellh": 3.8, "bottom1": 3.3, "bottom2": 0.0,
             "ina": 3.3, "inb": 0.0, "lsa": 3.3, "lsb": 0.0}
    return {"time": TIME, **{name: np.full_like(TIME, value) for name, value in level.items()}}


def test_quiet_wave_has_no_forward_bias():
    bias, _, groups = post_review.forward_bias(quiet_wave())
    assert bias == pytest.approx(0.0, abs=1e-12)
    assert groups["substrate"] == pytest.approx(-0.8)
    assert groups["hold"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("node, well, group", [("top1", "well1", "transfer"),
                                               ("vddod", "well2", "transfer"),
                                               ("vddp", "wellh", "hold"),
                                               ("bottom1", "vddp", "driver")])
def test_step_above_a_well_is_found_with_its_time(node, well, group):
    wave = quiet_wave()
    wave[node] = wave[node].copy()
    wave[node][40] = wave[well][40] + 0.45
    bias, time, groups = post_review.forward_bias(wave)
    assert bias == pytest.approx(0.45)
    assert time == pytest.approx(0.4e-6)
    assert groups[group] == pytest.approx(0.45)


def test_larger_of_two_events_wins_in_either_order():
    for first, second in [(0.35, 0.6), (0.6, 0.35)]:
        wave = quiet_wave()
        wave["top2"] = wave["top2"].copy()
        wave["top2"][20] = -first
        wave["top2"][70] = -second
        bias, time, groups = post_review.forward_bias(wave)
        assert bias == pytest.approx(0.6)
        assert time == pytest.approx(0.2e-6 if first > second else 0.7e-6)
        assert groups["substrate"] == pytest.approx(0.6)


def test_run_without_the_well_columns_fails(tmp_path):
    wave = quiet_wave()
    names = ["vddod", "vddp", "vc", "top1", "top2"]
    with open(tmp_path / "wave.txt", "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for row in zip(TIME, *(wave[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "review", "post_review.py"),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "well1" in result.stdout + result.stderr
