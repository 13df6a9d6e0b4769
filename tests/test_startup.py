import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ENABLE, STOP, VDD = 0.1e-6, 4e-6, 1.8
ANODE = 2.78


def write_run(folder, time, columns, timing):
    with open(os.path.join(folder, "wave.txt"), "w") as out:
        out.write(" ".join(["time"] + list(columns)) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "timing.txt"), "w") as out:
        for name, value in timing.items():
            out.write(f"{name} {value:g}\n")


def startup_run(folder, final=ANODE + 1.0, release=1.2e-6, loop_on_end=VDD, tau=0.15e-6, timing=None):
    """Rail from the VDDP floor to final after release, with 200 MHz ripple and LOOP_ON rising at release."""
    time = np.arange(0, STOP + 1e-12, 0.5e-9)
    floor = 3.36
    after = np.clip(time - release, 0, None)
    rail = np.where(time < ENABLE, 0.0, floor + (final - floor) * (1 - np.exp(-after / tau)))
    rail = rail + 0.02 * np.sin(2 * np.pi * 200e6 * time)
    loop_on = np.where(time < release, 0.0, loop_on_end)
    columns = {"vddod": rail, "top1": 0.3 + 0 * time, "top2": -0.05 + 0 * time,
               "vout": ANODE + 0.001 * np.sin(2 * np.pi * 7e6 * time), "loop_on": loop_on}
    write_run(folder, time, columns, timing or {"ten": ENABLE, "tstop": STOP, "vdd": VDD})
    return time, rail


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_startup.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_settles_to_target_with_the_right_time(tmp_path):
    time, rail = startup_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    final = ANODE + 1.0
    # 2% of the final level reached from a 0.42 V step: tau ln(0.42 / (0.02 final))
    expected = 1.2e-6 - ENABLE + 0.15e-6 * np.log((final - 3.36) / (0.02 * final))
    assert values["settle_us"] == pytest.approx(expected * 1e6, abs=0.01)
    assert values["final_v"] == pytest.approx(final, abs=1e-3)
    assert values["peak_v"] == pytest.approx(final + 0.02, abs=2e-3)
    assert values["top_min_v"] == pytest.approx(-0.05, abs=1e-9)


def test_a_slower_release_reads_a_longer_time(tmp_path):
    startup_run(tmp_path, release=2.2e-6)
    late = figures(run_post(tmp_path).stdout)["settle_us"]
    startup_run(tmp_path, release=1.2e-6)
    early = figures(run_post(tmp_path).stdout)["settle_us"]
    assert late - early == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("final", [3.36, ANODE + 1.0 + 0.09, ANODE + 1.0 - 0.09])
def test_rail_off_its_target_fails(tmp_path, final):
    startup_run(tmp_path, final=final)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "from its target" in result.stderr


def test_rail_within_two_percent_passes(tmp_path):
    startup_run(tmp_path, final=ANODE + 1.0 + 0.06)
    assert run_post(tmp_path).returncode == 0


def test_loop_on_low_at_the_end_fails(tmp_path):
    startup_run(tmp_path, loop_on_end=0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "LOOP_ON" in result.stderr


def test_missing_column_fails(tmp_path):
    startup_run(tmp_path)
    lines = open(tmp_path / "wave.txt").read().splitlines()
    header = lines[0].split()
    index = header.index("vout")
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
    (tmp_path / "wave.txt").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no column vout" in result.stderr


def test_missing_supply_in_timing_fails(tmp_path):
    startup_run(tmp_path, timing={"ten": ENABLE, "tstop": STOP})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vdd" in result.stderr


def test_garbled_wave_fails(tmp_path):
    startup_run(tmp_path)
    with open(tmp_path / "wave.txt", "a") as out:
        out.write("4.1e-6 3.7 nonsense 0.1 2.78 1.8\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "measure error" in result.stderr


def test_missing_wave_fails(tmp_path):
    startup_run(tmp_path)
    os.remove(tmp_path / "wave.txt")
    assert run_post(tmp_path).returncode != 0
