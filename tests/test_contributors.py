# ----------------------------------------------------------------
# test_contributors.py: noise contributors read from noise.sp logs
# ----------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "csa_channel" / "contributors.py"
LOGS   = Path(__file__).resolve().parent / "cases" / "noise_logs"
LINE   = re.compile(r"^noise contributor: (\w+) ([0-9.]+) e rms, ([0-9.]+) % of the noise power$")


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


def ranking(result):
    """The printed contributors as (name, electrons, percent), in printed order."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    rows = [LINE.match(line) for line in lines if line.startswith("noise contributor: ")]
    assert rows and all(rows), result.stdout
    return [(row[1], float(row[2]), float(row[3])) for row in rows]


# ---------------------------------------------------------------- normal log

def test_normal_log_ranks_five_instances():
    rows = ranking(run(LOGS / "normal.log"))
    assert [name for name, _, _ in rows] == ["xm1", "xmc", "xrs", "xms", "xmf"]


def test_electrons_by_hand():
    # xm1 gives 2.0e-4 V rms at the shaper and the peak is 0.25 uV per electron:
    # 2.0e-4 / 0.25e-6 = 800 e rms; its power is 4.0e-8 of 4.91e-8 V^2 in all, 81.5 %
    total_power = 2.0e-4 ** 2 + 6.0e-5 ** 2 + 5.0e-5 ** 2 + 4.0e-5 ** 2 + 3.0e-5 ** 2 + 2.0e-5 ** 2 + 1.0e-5 ** 2
    name, electrons, percent = ranking(run(LOGS / "normal.log"))[0]
    assert name == "xm1"
    assert electrons == pytest.approx(800.0, abs=0.05)
    assert percent == pytest.approx(4.0e-8 / total_power * 100, abs=0.05)


def test_strips_of_one_resistor_add_in_power():
    # four strips of xrs, each with a body and a head of (5e-5)^2 / 8 V^2
    rows = {name: electrons for name, electrons, _ in ranking(run(LOGS / "normal.log"))}
    assert rows["xrs"] == pytest.approx(math.sqrt(8 * 5e-5 ** 2 / 8) / 0.25e-6, abs=0.05)
    assert not any(re.match(r"xrs\d", name) for name in rows)


def test_printed_lines_are_not_figures():
    result = run(LOGS / "normal.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip()
    assert " = " not in result.stdout


def test_sum_line_is_printed():
    result = run(LOGS / "normal.log")
    assert result.returncode == 0, result.stderr
    assert "noise contributors: 15 device totals add up to 100.00 % of the noise power" in result.stdout


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((LOGS / "normal.log").read_text())
    result = run(environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert ranking(result)[0][0] == "xm1"


# ---------------------------------------------------------------- ranking

@pytest.mark.parametrize("log, order", [
    ("rank_first_larger.log",  ["xma", "xmb"]),
    ("rank_second_larger.log", ["xmb", "xma"]),
])
def test_larger_device_comes_first(log, order):
    rows = ranking(run(LOGS / log))
    assert [name for name, _, _ in rows] == order
    assert [electrons for _, electrons, _ in rows] == pytest.approx([1200.0, 400.0], abs=0.05)
    assert [percent for _, _, percent in rows] == pytest.approx([90.0, 10.0], abs=0.05)


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("log, cause", [
    ("missing.log",        "does not exist"),
    ("no_peak.log",        "no peak_uv_per_e"),
    ("no_total.log",       "no onoise_total"),
    ("window.log",         "the window check printed no figure"),
    ("no_devices.log",     "no device lines"),
    ("garbled_peak.log",   "unparsed number 'nan' for peak_uv_per_e"),
    ("garbled_total.log",  "unparsed number '2.2158.5e-04' for onoise_total"),
    ("garbled_device.log", "unparsed number '3.2e-' for onoise_total.m.xdut.xmz"),
    ("sum_high.log",       "add up to 101.10 %"),
    ("sum_low.log",        "add up to 98.90 %"),
])
def test_bad_log_fails_with_its_cause(log, cause):
    result = run(LOGS / log)
    assert result.returncode != 0
    assert cause in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert "noise contributor:" not in result.stdout


def test_no_log_given_fails():
    result = run(environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_sum_just_inside_passes():
    result = run(LOGS / "sum_inside.log")
    assert result.returncode == 0, result.stderr
    assert "add up to 100.90 %" in result.stdout


# ---------------------------------------------------------------- extracted netlists

def report_of(log, schematic):
    spec = importlib.util.spec_from_file_location("contributors", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, module.report(log, schematic)


def test_fingers_gather_under_the_schematic_instance():
    _, lines = report_of(LOGS / "extracted" / "run.log", LOGS / "schematic.spice")
    rows = [LINE.match(line) for line in lines if line.startswith("noise contributor: ")]
    assert [row[1] for row in rows][:2] == ["xm1", "xms"]
    # two fingers of 1.5e-4 V rms each at 0.25 uV per electron: sqrt(2) x 600 e
    assert float(rows[0][2]) == pytest.approx(math.sqrt(2) * 600.0, abs=0.05)


def test_unmatched_strip_is_named_by_its_model():
    _, lines = report_of(LOGS / "extracted" / "run.log", LOGS / "schematic.spice")
    assert any(line.startswith("noise contributor: unmatched_res_high_po_0p35 ") for line in lines), lines


def test_device_missing_from_the_netlist_fails(tmp_path):
    (tmp_path / "run.log").write_text((LOGS / "extracted" / "run.log").read_text())
    cells = (LOGS / "extracted" / "cells.spice").read_text().replace("X2 d1 vbpf", "X9 d1 vbpf")
    (tmp_path / "cells.spice").write_text(cells)
    module = report_of(LOGS / "extracted" / "run.log", LOGS / "schematic.spice")[0]
    with pytest.raises(module.LogError, match="x2.msky130_fd_pr__pfet_01v8 is not in the run's netlist"):
        module.report(tmp_path / "run.log", LOGS / "schematic.spice")


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "schematic.spice"
    garbled.write_text(".subckt csa_channel IN OUT\nXM1 D1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 W=\n.ends\n")
    module = report_of(LOGS / "extracted" / "run.log", LOGS / "schematic.spice")[0]
    with pytest.raises(module.LogError, match="cannot read parameter"):
        module.report(LOGS / "extracted" / "run.log", garbled)
