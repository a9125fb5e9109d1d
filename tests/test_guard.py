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


def run(tmp_path, cell):
    path = cell.write(tmp_path / "cell.gds")
    return guard.check(path)


def verdicts(report):
    return {verdict.name: verdict for verdict in report.verdicts}


# ---------------------------------------------------------------- verdicts

def test_clean_cell_passes(tmp_path):
    report = run(tmp_path, cells.guarded(covers=(1.0, 1.0)))
    assert report.passed
    assert [line.split()[:2] for line in report.lines()] == [["PASS", "ring"], ["PASS", "shield"]]


@pytest.mark.parametrize("gap", [0.005, 0.01])
def test_ring_with_a_gap_fails(tmp_path, gap):
    # 0.005 um is one step of the kit's grid, the smallest gap a layout can hold
    found = verdicts(run(tmp_path, cells.guarded(gap=gap)))
    assert not found["ring"].passed
    assert "no closed p+ tap ring" in found["ring"].text


def test_ring_on_another_net_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(ring_net="AVDD")))
    assert not found["ring"].passed and "is not on AVSS" in found["ring"].text


def test_one_bare_wire_fails_the_shield(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(covers=(1.0, 0.0))))
    assert found["ring"].passed
    assert not found["shield"].passed
    # only the end under the riser's strip is covered
    assert "is 6.9 % covered" in found["shield"].text and "the worst of 3" in found["shield"].text


def test_wire_just_short_of_full_cover_fails(tmp_path):
    found = verdicts(run(tmp_path, cells.guarded(covers=(0.999,))))
    assert not found["shield"].passed and "is 99.9 % covered" in found["shield"].text


@pytest.mark.parametrize("covers, row", [((0.8, 0.5), 1), ((0.5, 0.8), 0)])
def test_shield_reports_the_worst_wire_in_either_order(tmp_path, covers, row):
    found = verdicts(run(tmp_path, cells.guarded(covers=covers)))
    y = cells.RING[3] + 0.3 + 1.0 + 1.5 * row
    assert "is 52.0 % covered" in found["shield"].text
    assert f", {y:.2f}; " in found["shield"].text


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


def test_label_on_no_gate_is_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="no device has its gate on IN"):
        run(tmp_path, cells.floating())


def test_two_candidate_devices_are_undecided(tmp_path):
    with pytest.raises(guard.Undecided, match="2 candidate devices"):
        run(tmp_path, cells.two_devices())


def test_two_top_cells_are_undecided(tmp_path):
    cell = cells.guarded()
    cell.layout.create_cell("stray").shapes(cell.layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(guard.Undecided, match="2 top cells"):
        run(tmp_path, cell)


def test_labels_on_two_nets_are_undecided(tmp_path):
    cell = cells.guarded()
    cell.box("met1", 20.0, 0.0, 21.0, 1.0)
    cell.label("met1", "IN", 20.5, 0.5)
    with pytest.raises(guard.Undecided, match="labels IN sit on 2 different nets"):
        run(tmp_path, cell)


# ---------------------------------------------------------------- command

@pytest.mark.parametrize("cell, code, last", [
    (lambda: cells.guarded(), 0, "GUARD PASS"),
    (lambda: cells.guarded(gap=0.01), 1, "GUARD FAIL"),
    (lambda: cells.guarded(signal="X"), 3, "UNDECIDED"),
])
def test_command_exit_codes(tmp_path, capsys, cell, code, last):
    path = cell().write(tmp_path / "cell.gds")
    assert main(["check-guard", str(path)]) == code
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith(last)


def test_command_without_a_layout_prints_its_usage(capsys):
    assert main(["check-guard"]) == 2
    assert "usage: husaro check-guard GDS" in capsys.readouterr().err


def test_command_runs_as_a_module(tmp_path):
    path = cells.guarded(gap=0.01).write(tmp_path / "cell.gds")
    result = subprocess.run([sys.executable, "-m", "husaro", "check-guard", str(path)], capture_output=True,
                            text=True, cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 1
    assert "FAIL  ring" in result.stdout
