# ----------------------------------------------------------------
# test_rc_hand.py: IR drop against shift of M1's sources
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rc_hand", ROOT / "blocks" / "csa_channel" / "rc_hand.py")
rc_hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rc_hand)

FET = "sky130_fd_pr__nfet_01v8 w=10 l=0.5"


def netlist(*lines):
    return rc_hand.joined("\n".join([".subckt csa_channel IN OUT AVSS", *lines, ".ends"]))


def test_fingers_of_the_input_device_are_found_with_either_side_on_d1():
    lines = netlist(f"X0 D1 IN AVSS.t1 AVSS.t2 {FET}", f"X1 AVSS.t3 IN D1 AVSS.t2 {FET}",
                    f"X2 OUT IBIAS AVSS.t4 AVSS.t2 {FET}")
    assert [terminal for _, terminal in rc_hand.sources(lines)] == ["AVSS.t1", "AVSS.t3"]


def test_a_finger_with_its_source_off_avss_is_refused():
    with pytest.raises(rc_hand.HandError, match="source on AVDD.t1"):
        rc_hand.sources(netlist(f"X0 D1 IN AVDD.t1 AVSS.t2 {FET}"))


def test_a_netlist_without_the_input_device_is_refused():
    with pytest.raises(rc_hand.HandError, match="no transistor with gate IN"):
        rc_hand.sources(netlist(f"X2 OUT IBIAS AVSS.t4 AVSS.t2 {FET}"))


def test_a_garbled_transistor_line_is_refused():
    with pytest.raises(rc_hand.HandError, match="cannot read the transistor line"):
        rc_hand.sources(netlist("X0 D1 IN sky130_fd_pr__nfet_01v8 w=10"))


def test_a_netlist_without_avss_resistors_is_refused():
    with pytest.raises(rc_hand.HandError, match="no resistor of AVSS"):
        rc_hand.resistors(netlist(f"X0 D1 IN AVSS.t1 AVSS.t2 {FET}", "R0 OUT OUT.n1 3.0"))


def test_resistance_of_a_ladder_matches_the_hand_figure(tmp_path):
    # two fingers: 10 ohm each to a common node, then 4 ohm to the port. With 1 mA into
    # each finger, the common node sits at 8 mV and each finger at 18 mV, so the two
    # fingers taken together see 18 mV over 2 mA: 9 ohm (4 + 10/2).
    lines = netlist(f"X0 D1 IN AVSS.t1 AVSS.t9 {FET}", f"X1 D1 IN AVSS.t2 AVSS.t9 {FET}",
                    "R0 AVSS.t1 AVSS.n1 10", "R1 AVSS.t2 AVSS.n1 10", "R2 AVSS.n1 AVSS 4",
                    "R3 AVSS.t9 AVSS 1")
    ohms, fingers = rc_hand.resistance(lines, tmp_path)
    assert fingers == 2
    assert ohms == pytest.approx(9.0, rel=1e-4)


def test_a_leg_source_is_put_in_each_finger():
    lines = netlist(f"X0 D1 IN AVSS.t1 AVSS.t2 {FET}", f"X1 AVSS.t3 IN D1 AVSS.t2 {FET}")
    out, names = rc_hand.probed(lines)
    assert [name for name, _, _ in names] == ["vleg0", "vleg1"]
    assert "X0 D1 IN AVSS.t1_leg0 AVSS.t2" in out[1] and "X1 AVSS.t3_leg1 IN D1" in out[2]
    assert "vleg0 AVSS.t1_leg0 AVSS.t1 0" in out and out[-1] == ".ends"


@pytest.mark.parametrize("changes, expected", [((50e-6, -80e-6), -80e-6), ((-80e-6, 50e-6), -80e-6),
                                               ((80e-6, -50e-6), 80e-6)])
def test_the_greatest_change_of_current_is_picked_in_either_order_and_sign(changes, expected):
    base = 400e-6
    rows = [(400e-9, base, 0.005), (451e-9, base, 0.005),
            (590e-9, base + changes[0], 0.006), (600e-9, base + changes[1], 0.004), (700e-9, base + 1e-3, 0.0)]
    i0, v0, i1, v1, at = rc_hand.pick(rows)
    assert i0 == base and i1 - i0 == pytest.approx(expected)
    # a change outside the window is not picked
    assert at < 614e-9


def test_a_transient_short_of_the_window_is_refused():
    with pytest.raises(rc_hand.HandError, match="does not reach"):
        rc_hand.pick([(400e-9, 1e-4, 0.0), (451e-9, 1e-4, 0.0)])


def test_garbled_data_is_refused(tmp_path):
    path = tmp_path / "hand.txt"
    path.write_text("1e-9 2e-4 1e-9\n")
    with pytest.raises(rc_hand.HandError, match="cannot read the line"):
        rc_hand.read_data(path)
    path.write_text("")
    with pytest.raises(rc_hand.HandError, match="holds no rows"):
        rc_hand.read_data(path)


def test_a_missing_netlist_stops_the_script(tmp_path):
    with pytest.raises(SystemExit, match="rc_hand: "):
        rc_hand.main([str(tmp_path / "none.spice"), str(tmp_path / "run.sp"), str(tmp_path / "out")])
