# ----------------------------------------------------------------
# test_guard.py: input guard ring and shield check
# ----------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from husaro.__main__ import main
from husaro.checks import guard

CASES = Path(__file__).resolve().parent / "cases" / "guard"
sys.path.insert(0, str(CASES))

import cells  # noqa: E402

# riser and first wire of every guarded cell
RISER = (1.0, 1.55)
FIRST_ROW = cells.RING[3] + 0.3 + 1.0


def run(tmp_path, cell):
    path = cell.write(tmp_path / "cell.gds")
    return guard.check(path)


def verdicts(report):
    return {verdict.name: verdict for verdict in report.verdicts}


# ---------------------------------------------------------------- ring

def test_clean_cell_passes(tmp_path):
    report = run(tmp_path, cells.guarded(covers=(1.0, 1.0)))
    assert report.passed
    assert [line.split()[:2] for line in report.lines()] == [["PASS", "ring"], ["PASS", "shield"], ["PASS", "plates"]]
    assert "IN has no MiM plate" in verdicts(report)["plates"].text


@pytest.mark.parametrize("gap", [0.005, 0.01])
def test_ring_with_a_gap_fails(tmp_path, gap):
    # 0.005 um is one step of the kit's grid, the smallest gap a layout can hold
    found = verdicts(run(tmp_path, cells.guarded(gap=gap)))
    assert not found["ring"].passed
    assert "no closed p+ tap ring" in found["ring"].text


def test_ring_on_another_net_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(ring_net="AVDD")))
    assert not found["ring"].passed and "is not on AVSS" in found["ring"].text


@pytest.mark.parametrize("bottom, passed", [(0.0, True), (0.005, False)])
def test_ring_hole_must_hold_the_whole_gate(tmp_path, bottom, passed):
    # the gate's lower edge lies at y = 0, so 0.005 um leaves one grid step of it under the ring
    inner = (cells.RING[0], bottom, cells.RING[2], cells.RING[3])
    found = verdicts(run(tmp_path, cells.guarded(inner=inner)))
    assert found["ring"].passed is passed
    if not passed:
        assert "no closed p+ tap ring surrounds the device at (0.90, 0.00; 1.10, 1.00)" in found["ring"].text


@pytest.mark.parametrize("ground_inner, passed", [(True, True), (False, False)])
def test_nested_rings_are_judged_by_the_inner_one(tmp_path, ground_inner, passed):
    found = verdicts(run(tmp_path, cells.nested(ground_inner=ground_inner)))
    assert found["ring"].passed is passed
    if not passed:
        assert "is not on AVSS" in found["ring"].text


# ---------------------------------------------------------------- shield

def test_one_bare_wire_fails_the_shield(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(covers=(1.0, 0.0))))
    assert found["ring"].passed
    assert not found["shield"].passed
    # only the end under the riser's strip is covered
    assert "is 6.9 % covered" in found["shield"].text
    assert "1 of 3 wires are short of full cover (li)" in found["shield"].text


def test_wire_just_short_of_full_cover_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(covers=(0.999,))))
    assert not found["shield"].passed and "is 99.9 % covered" in found["shield"].text


@pytest.mark.parametrize("covers, row", [((0.8, 0.5), 1), ((0.5, 0.8), 0)])
def test_shield_reports_the_worst_wire_in_either_order(tmp_path, covers, row):
    found = verdicts(run(tmp_path, cells.guarded(covers=covers)))
    y = FIRST_ROW + 1.5 * row
    assert "is 52.0 % covered" in found["shield"].text
    assert f", {y:.2f}; " in found["shield"].text
    assert "2 of 3 wires are short" in found["shield"].text


@pytest.mark.parametrize("wire, cover", [("poly", "li"), ("poly", "met1"), ("poly", "met2"), ("li", "met1"),
                                         ("li", "met2")])
def test_covered_wire_passes(tmp_path, wire, cover):
    found = verdicts(run(tmp_path, cells.guarded(wire=wire, cover=cover)))
    assert found["ring"].passed and found["shield"].passed


@pytest.mark.parametrize("wire", ["poly", "li"])
def test_bare_wire_fails_naming_its_layer_and_place(tmp_path, wire):
    found = verdicts(run(tmp_path, cells.guarded(covers=(0.0,), wire=wire)))
    y = FIRST_ROW
    assert not found["shield"].passed
    assert f"on {wire} at (0.80, {y:.2f}; 11.00, {y + 0.4:.2f}), is 6.9 % covered" in found["shield"].text
    assert f"({wire})" in found["shield"].text


def test_poly_wire_just_short_of_li_cover_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(covers=(0.999,), wire="poly", cover="li")))
    assert not found["shield"].passed
    assert "on poly" in found["shield"].text and "is 99.9 % covered" in found["shield"].text


def test_ground_below_a_wire_is_no_shield(tmp_path):
    x, _ = RISER
    cell = cells.beneath(cells.guarded(covers=(0.0,)), x, FIRST_ROW)
    found = verdicts(run(tmp_path, cell))
    assert not found["shield"].passed
    assert "on li at" in found["shield"].text and "is 6.9 % covered" in found["shield"].text


def test_supply_straps_over_the_device_and_a_wire_pass(tmp_path):
    # the channel's grid: AVSS met3 and met4 over the device, and met4 two layers above the wire
    found = verdicts(run(tmp_path, cells.strapped("AVSS")))
    assert found["ring"].passed and found["shield"].passed


def test_a_strap_of_another_supply_over_a_wire_is_no_shield(tmp_path):
    found = verdicts(run(tmp_path, cells.strapped("AVDD")))
    assert found["ring"].passed
    # only the riser's strip and the AVSS met3 over the device's end of the wire cover it
    assert not found["shield"].passed and "is 21.6 % covered" in found["shield"].text


@pytest.mark.parametrize("wires", [("poly", "li"), ("li", "poly")])
def test_worst_wire_is_found_across_layers_in_either_order(tmp_path, wires):
    # the first wire is half covered and the second bare, whichever layer each is on
    found = verdicts(run(tmp_path, cells.guarded(covers=(0.5, 0.0), wire=wires)))
    row = FIRST_ROW + 1.5
    assert not found["shield"].passed
    assert f"on {wires[1]} at (0.80, {row:.2f}; " in found["shield"].text
    assert "is 6.9 % covered" in found["shield"].text and "(poly, li)" in found["shield"].text


def test_net_wholly_in_its_ring_passes_with_a_note(tmp_path):
    found = verdicts(run(tmp_path, cells.enclosed()))
    assert found["ring"].passed and found["shield"].passed
    assert found["shield"].text == "no wire of IN lies outside the device, so none needs AVSS above it"


def test_net_one_step_out_of_its_ring_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.enclosed(reach=0.005)))
    assert not found["shield"].passed
    assert "on met1 at" in found["shield"].text and "is 0.0 % covered" in found["shield"].text


# ---------------------------------------------------------------- undecided

def test_missing_layout_is_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="does not exist"):
        guard.check(tmp_path / "absent.gds")


def test_garbled_layout_is_undecided(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(guard.Undecided, match="cannot be read"):
        guard.check(garbled)


def test_missing_label_is_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="no IN label"):
        run(tmp_path, cells.guarded(signal="X"))


@pytest.mark.parametrize("gap, match", [(0.0, "no AVSS label tells the ring's net"),
                                        (0.01, "no AVSS label tells the shield's net")])
def test_missing_ground_label_is_undecided(tmp_path, gap, match):
    with pytest.raises(guard.Undecided, match=match):
        run(tmp_path, cells.guarded(gap=gap, ground=False))


@pytest.mark.parametrize("text, x, y", [
    ("AVSS", -0.5, 2.65),
    ("AVSS", -0.995, 0.75),
    ("IN", 1.205, 4.0),
])
def test_label_off_its_metal_is_undecided(tmp_path, text, x, y):
    # the first point is on the ring's li but not on met1, the others one grid step past a met1 edge
    cell = cells.guarded(signal="X" if text == "IN" else "IN", ground=text != "AVSS")
    cell.label("met1", text, x, y)
    with pytest.raises(guard.Undecided, match=f"label {text} at {x:.3f}, {y:.3f} is not on met1"):
        run(tmp_path, cell)


def test_label_on_the_edge_of_its_metal_is_read(tmp_path):
    cell = cells.guarded(signal="X")
    cell.label("met1", "IN", 1.2, 4.0)
    assert run(tmp_path, cell).passed


def test_stray_label_off_its_metal_is_undecided(tmp_path):
    cell = cells.guarded()
    cell.label("met1", "AVSS", 20.0, 20.0)
    with pytest.raises(guard.Undecided, match="label AVSS at 20.000, 20.000 is not on met1"):
        run(tmp_path, cell)


def test_label_on_no_gate_is_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="no device has its gate on IN"):
        run(tmp_path, cells.floating())


def test_two_candidate_devices_are_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="2 candidate devices"):
        run(tmp_path, cells.two_devices())


@pytest.mark.parametrize("stray, count", [(False, 0), (True, 2)])
def test_top_cell_count_other_than_one_is_undecided(tmp_path, stray, count):
    if stray:
        cell = cells.guarded()
        cell.layout.create_cell("stray").shapes(cell.layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
        path = cell.write(tmp_path / "cell.gds")
    else:
        path = tmp_path / "cell.gds"
        db.Layout().write(str(path))
    with pytest.raises(guard.Undecided, match=f"{count} top cells"):
        guard.check(path)


def test_labels_on_two_nets_are_undecided(tmp_path):
    cell = cells.guarded()
    cell.box("met1", 20.0, 0.0, 21.0, 1.0)
    cell.label("met1", "IN", 20.5, 0.5)
    with pytest.raises(guard.Undecided, match="labels IN sit on 2 different nets"):
        run(tmp_path, cell)


# ---------------------------------------------------------------- command

@pytest.mark.parametrize("cell, code, last", [
    (lambda: cells.guarded(), 0, "GUARD PASS"),
    (lambda: cells.enclosed(), 0, "GUARD PASS"),
    (lambda: cells.guarded(gap=0.01), 1, "GUARD FAIL"),
    (lambda: cells.guarded(covers=(0.0,), wire="poly"), 1, "GUARD FAIL"),
    (lambda: cells.guarded(signal="X"), 3, "UNDECIDED"),
    (lambda: cells.guarded(ground=False), 3, "UNDECIDED  no AVSS label"),
])
def test_command_exit_codes(tmp_path, capsys, cell, code, last):
    path = cell().write(tmp_path / "cell.gds")
    assert main(["check-guard", str(path)]) == code
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1].startswith(last)
    assert ("GUARD PASS" in out) is (code == 0)


def test_command_without_a_layout_prints_its_usage(capsys):
    assert main(["check-guard"]) == 2
    assert "usage: husaro check-guard GDS" in capsys.readouterr().err


def test_command_runs_as_a_module(tmp_path):
    path = cells.guarded(gap=0.01).write(tmp_path / "cell.gds")
    result = subprocess.run([sys.executable, "-m", "husaro", "check-guard", str(path)], capture_output=True,
                            text=True, cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 1
    assert "FAIL  ring" in result.stdout


# ---------------------------------------------------------------- plates

def judge_plates(tmp_path, cell):
    nets = guard.Nets.read(cell.write(tmp_path / "plate.gds"))
    return guard.plates(nets, nets.labelled("IN"), nets.labelled("AVSS"))


def test_plate_over_a_whole_plane_passes(tmp_path):
    verdict = judge_plates(tmp_path, cells.plate())
    assert verdict.passed, verdict.text
    # the capm of IN, 6 um a side
    assert "(36.0 um2)" in verdict.text


@pytest.mark.parametrize("top, passed", [(9.0, True), (8.995, False)])
def test_plane_must_reach_the_whole_plate(tmp_path, top, passed):
    # the capm reaches 9.0 um, so a plane to 8.995 leaves one grid step of it bare
    verdict = judge_plates(tmp_path, cells.plate(plane=(0.0, 0.0, 12.0, top)))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert "has no AVSS met2 under it" in verdict.text


def test_plate_with_no_plane_under_it_fails(tmp_path):
    verdict = judge_plates(tmp_path, cells.plate(plane=None))
    assert not verdict.passed
    assert verdict.text.startswith("100.0 % of the 36.0 um2 of MiM plates of IN has no AVSS met2")


def test_signal_wire_under_the_plate_fails(tmp_path):
    verdict = judge_plates(tmp_path, cells.plate(wire=(4.0, 5.0, 8.0, 5.4)))
    assert not verdict.passed
    assert verdict.text.startswith("met1 of VBP lies under a MiM plate of IN")


def test_signal_wire_beside_the_plate_passes(tmp_path):
    # under the bottom plate's edge, clear of the capm that starts at 3 um
    verdict = judge_plates(tmp_path, cells.plate(wire=(2.1, 5.0, 2.9, 5.4)))
    assert verdict.passed, verdict.text


def test_supply_wire_under_the_plate_passes(tmp_path):
    verdict = judge_plates(tmp_path, cells.plate(wire=(4.0, 5.0, 8.0, 5.4), wire_net="AVDD"))
    assert verdict.passed, verdict.text


def test_plates_without_an_avss_label_are_undecided(tmp_path):
    cell = cells.plate(plane=None)
    cell.top.shapes(cell.layout.layer(*cells.LAYERS["met1.label"])).clear()
    nets = guard.Nets.read(cell.write(tmp_path / "plate.gds"))
    with pytest.raises(guard.Undecided, match="no AVSS label tells the plane's net"):
        guard.plates(nets, nets.labelled("IN"), nets.labelled("AVSS"))
