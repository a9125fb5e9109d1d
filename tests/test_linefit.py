# ----------------------------------------------------------------
# test_linefit.py: the pattern bench's line fit
# ----------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cds_cell" / "linefit.py"
CASES = Path(__file__).resolve().parent / "cases" / "linefit"

spec = importlib.util.spec_from_file_location("linefit", SCRIPT)
linefit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linefit)

LEVELS = (0, 160, 320, 480, 650)


def text(points, order=range(5)):
    return "".join(f"level{cell + 1}_mv = {points[cell][0]}\nread{cell + 1}_mv = {points[cell][1]}\n"
                   for cell in order)


def bent(middle):
    """Reads on 0.975 x level, but the middle cell 'middle' mV off its line."""
    points = [(level, 0.975 * level) for level in LEVELS]
    points[2] = (320, 0.975 * 320 + middle)
    return points


# ---------------------------------------------------------------- fits against worked figures

def test_straight_reads_give_no_error():
    slope, offset, error = linefit.fit(linefit.pairs((CASES / "straight.txt").read_text()))
    assert slope == pytest.approx(0.975, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_one_bent_point_by_hand():
    # the line through five points with the middle one 10 mV high rises by 2 mV everywhere
    # (mean shift), keeps its slope (the middle level is the mean level only nearly: 326 mV),
    # so the middle point lies close to 8 mV above it
    slope, offset, error = linefit.fit(bent(10.0))
    levels = [level for level, _ in bent(10.0)]
    mean = sum(levels) / 5
    shift = 10.0 * (1 / 5 + (320 - mean) ** 2 / sum((level - mean) ** 2 for level in levels))
    assert error == pytest.approx(10.0 - shift, abs=1e-9)
    assert 7.9 < error < 8.1


@pytest.mark.parametrize("middle, passes", [(6.25, True), (6.27, False)])
def test_error_just_past_five_millivolts(middle, passes):
    # the middle point's distance from the fitted line is 0.79965 of its offset
    _, _, error = linefit.fit(bent(middle))
    assert (error <= 5.0) == passes


@pytest.mark.parametrize("order", [range(5), reversed(range(5)), (2, 4, 0, 3, 1)])
def test_cells_printed_in_any_order_give_one_fit(order):
    points = bent(3.0)
    assert linefit.fit(linefit.pairs(text(points, order))) == pytest.approx(linefit.fit(points))


@pytest.mark.parametrize("second, fourth", [(3.0, -1.0), (-1.0, 3.0)])
def test_worst_of_two_unequal_points_in_either_place(second, fourth):
    points = [(level, 0.975 * level) for level in LEVELS]
    points[1] = (160, 0.975 * 160 + second)
    points[3] = (480, 0.975 * 480 + fourth)
    slope, offset = numpy.polyfit([x for x, _ in points], [y for _, y in points], 1)
    residuals = [abs(y - (offset + slope * x)) for x, y in points]
    assert linefit.fit(points)[2] == pytest.approx(max(residuals), abs=1e-9)
    assert residuals.index(max(residuals)) == (1 if abs(second) > abs(fourth) else 3)


# ---------------------------------------------------------------- bad input

def test_missing_cell_fails():
    with pytest.raises(ValueError, match="printed no level of cell 5, read of cell 5"):
        linefit.pairs((CASES / "missing.txt").read_text())


def test_garbled_level_fails():
    with pytest.raises(ValueError, match="read of cell 3 reads '31x.0', which is not a number"):
        linefit.pairs((CASES / "garbled.txt").read_text())


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_level_fails(value):
    with pytest.raises(ValueError, match=f"reads {value}"):
        linefit.pairs(text(bent(0.0)).replace("read2_mv = 156.0", f"read2_mv = {value}"))


def test_repeated_cell_fails():
    with pytest.raises(ValueError, match="printed twice"):
        linefit.pairs(text(bent(0.0)) + "read1_mv = 0.0\n")


def test_equal_levels_fail():
    with pytest.raises(ValueError, match="no line fits"):
        linefit.fit([(100, 97.0)] * 5)


def test_script_exits_non_zero_without_its_log(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True,
                            text=True)
    assert result.returncode == 1 and "linefit:" in result.stderr


def test_script_prints_the_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(text(bent(10.0)))
    result = subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    figure = float(result.stdout.split("error_mv = ")[1])
    assert figure == pytest.approx(linefit.fit(bent(10.0))[2], abs=1e-4)
