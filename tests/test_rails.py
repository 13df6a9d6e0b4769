import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rails  # noqa: E402
import reduce  # noqa: E402


def plates(net):
    return "\n".join(f"X{net}{n} {net}__{n} other sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1" for n in (1, 2))


def netlist(tmp_path, left=(1.0, 2.0, 3.0), inner=(2.0, 4.0), extra=""):
    """Each port net: port, a plate left of the axis and one right of it;
    T1 and T2 each a plate and a switch, mirrored about x = 50."""
    a, b, c = left
    lines = [".subckt salto_pump VDDP VSS VDDOD VC"]
    for net in ("VDDP", "VSS", "VDDOD", "VC"):
        lines += [f"* {net} 0 0 port", f"* {net}__1 10 0 plate", f"* {net}__2 90 0 plate", plates(net),
                  f"R{net}1 {net} {net}__1 {a}", f"R{net}2 {net}__1 {net}__2 {b}", f"R{net}3 {net} {net}__2 {c}"]
    for net, ohms, x in (("T1", inner[0], 10), ("T2", inner[1], 80), ("B1", 1.0, 10), ("B2", 1.0, 80)):
        lines += [f"* {net}__1 {x} 0 plate", f"* {net}__2 {x + 10} 0 plate", plates(net), f"R{net} {net}__1 {net}__2 {ohms}"]
    lines += [extra, ".ends"]
    path = tmp_path / "pump.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_network(tmp_path):
    found = rails.figures(netlist(tmp_path))
    # port to the right plate: 3 ohm beside 1 + 2 ohm
    assert found["rail_vddp_ohm"] == pytest.approx(1.5)
    # left plate: 1 ohm beside 2 + 3 ohm, so the right half is 44% worse
    assert found["rail_vss_halves_mismatch_pct"] == pytest.approx(100 * (1.5 - 5 / 6) / 1.5)
    assert found["rail_t1_ohm"] == pytest.approx(2.0)
    assert found["rail_t2_ohm"] == pytest.approx(4.0)
    assert found["rail_t1_t2_mismatch_pct"] == pytest.approx(50.0)
    assert found["rail_b1_b2_mismatch_pct"] == pytest.approx(0.0)


def test_worst_in_either_order(tmp_path):
    one = rails.figures(netlist(tmp_path, left=(3.0, 2.0, 1.0), inner=(4.0, 2.0)))
    assert one["rail_vc_ohm"] == pytest.approx(1.5)
    assert one["rail_vc_halves_mismatch_pct"] == pytest.approx(100 * (1.5 - 5 / 6) / 1.5)
    assert one["rail_t1_ohm"] == pytest.approx(4.0)
    assert one["rail_t1_t2_mismatch_pct"] == pytest.approx(50.0)


def test_narrow_devices_are_not_judged(tmp_path):
    narrow = "* VDDP__3 40 0 channel\nRn VDDP VDDP__3 500\nXn a b VDDP__3 VDDP__3 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 m=2"
    assert rails.figures(netlist(tmp_path, extra=narrow))["rail_vddp_ohm"] == pytest.approx(1.5)
    wide = narrow.replace("m=2", "m=20")
    assert rails.figures(netlist(tmp_path, extra=wide))["rail_vddp_ohm"] == pytest.approx(500.0)


def test_printed_figures(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "rails.py"), str(netlist(tmp_path))],
                         capture_output=True, text=True, check=True)
    assert "rail_vddp_ohm = 1.5\n" in run.stdout
    assert "rail_b2_ohm = 1\n" in run.stdout


def test_simulated_netlist_gives_the_wiring(tmp_path):
    placed = netlist(tmp_path)
    simulated = tmp_path / "simulated.spice"
    simulated.write_text(placed.read_text().replace("RVDDP3 VDDP VDDP__2 3.0", "RVDDP3 VDDP VDDP__2 7.0"))
    # 7 ohm beside 3 ohm
    assert rails.figures(placed, simulated=simulated)["rail_vddp_ohm"] == pytest.approx(2.1)
    simulated.write_text(placed.read_text().replace("* VDDP__2 90 0 plate", ""))
    assert rails.figures(placed, simulated=simulated)["rail_vddp_ohm"] == pytest.approx(1.5)
    placed.write_text(placed.read_text().replace("* VDDP__2 90 0 plate", ""))
    with pytest.raises(ValueError):
        rails.figures(placed, simulated=simulated)


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "rails.py"), str(tmp_path / "none.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    with pytest.raises(ValueError):
        rails.figures(netlist(tmp_path), cell="salto_core")


def test_garbled_input_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace("RVSS1 VSS VSS__1 1.0", "RVSS1 VSS VSS__1 one"))
    with pytest.raises(ValueError):
        rails.figures(path)
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace("RT2 T2__1 T2__2 4.0", ""))
    with pytest.raises(ValueError):
        rails.figures(path)


def test_reduction_keeps_the_resistance_between_kept_nodes():
    # a chain, and a star whose mesh is known
    chain = reduce.reduce_net([("N", "N.n1", 1.0), ("N.n1", "N.n2", 2.0), ("N.n2", "N.t1", 3.0)], {"N.t1": "N__1"}, "N")
    assert chain == [("N", "N__1", pytest.approx(6.0))]
    star = reduce.reduce_net([("N", "N.n0", 1.0), ("N.n0", "N.t1", 1.0), ("N.n0", "N.t2", 2.0)],
                             {"N.t1": "N__1", "N.t2": "N__2"}, "N")
    links = {(a, b): ohms for a, b, ohms in star}
    # star to mesh: Rab = (Ra Rb + Rb Rc + Rc Ra) / Rc
    assert links["N", "N__1"] == pytest.approx(5.0 / 2.0)
    assert links["N", "N__2"] == pytest.approx(5.0 / 1.0)
    assert links["N__1", "N__2"] == pytest.approx(5.0 / 1.0)


def test_fingers_of_one_device_join(tmp_path):
    joined = reduce.reduce_net([("N", "N.t1", 2.0), ("N", "N.t2", 2.0)], {"N.t1": "N__1", "N.t2": "N__1"}, "N")
    assert joined == [("N", "N__1", pytest.approx(1.0))]
    with pytest.raises(ValueError):
        reduce.reduce_net([("N", "N.n1", 2.0)], {"N.t1": "N__1"}, "N")


def test_other_labels_join_the_net():
    reduce.ALIASES.clear()
    wires = [("xfeedback.VG", "vg.n0", 1.0), ("vg.n0", "vg.t1", 2.0)]
    reduce.find_aliases(wires, {"vg", "VSS"})
    assert reduce.base("xfeedback.VG") == "vg"
    # the net's own name has no node, so its first other label takes it
    found = reduce.split_by_net(wires)
    assert found["vg"][0][0] == "vg"
    reduce.ALIASES.clear()
    with pytest.raises(ValueError):
        reduce.find_aliases(wires, {"VSS"})
    reduce.ALIASES.clear()
