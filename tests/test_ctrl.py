import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/salto_ctrl.sv", "tests/ctrl/kit_cells.sv", "tests/ctrl/salto_por.sv", "tests/ctrl/power_up.sv"]
STATES = 512


def run_power_up(tmp_path):
    binary = tmp_path / "power_up"
    subprocess.run(["iverilog", "-g2012", "-s", "power_up", "-o", str(binary), *SOURCES],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, check=True,
                            capture_output=True, text=True, timeout=120)
    return result.stdout.splitlines()


def test_loop_on_rises_from_every_state(tmp_path):
    lines = run_power_up(tmp_path)
    misses = [line for line in lines if line.startswith("miss")]
    cases = [line for line in lines if line.startswith("case")]
    assert not misses, "\n".join(misses[:10])
    assert len(cases) == 4 * STATES + 2


def test_power_on_clear_releases_on_sixteenth_edge_from_every_state(tmp_path):
    lines = run_power_up(tmp_path)
    released = [int(re.search(r"release (\d+)", line).group(1)) for line in lines
                if line.startswith("case") and " por 37 " in line]
    assert len(released) == 2 * STATES
    assert set(released) == {16}


def test_reset_releases_on_sixteenth_edge(tmp_path):
    lines = run_power_up(tmp_path)
    released = [int(re.search(r"release (\d+)", line).group(1)) for line in lines
                if line.startswith("case") and " reset 1 " in line]
    assert released == [16, 16]
