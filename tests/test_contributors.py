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
CHAIN  = LOGS / "chain"
LINE   = re.compile(r"^noise contributor: (\w+) ([0-9.]+) e rms, ([0-9.]+) % of the noise power$")

# netlist of each log in a schematic run
NETLISTS = {"rank_first_larger.log": "pair_cells.spice", "rank_second_larger.log": "pair_cells.spice",
            "sum_high.log": "pair_cells.spice", "sum_low.log": "pair_cells.spice",
            "sum_inside.log": "pair_cells.spice"}


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


def schematic_run(folder, log):
    """LOG run beside its netlist, which is also the schematic, as in a run of the schematic."""
    netlist = LOGS / NETLISTS.get(log, "normal_cells.spice")
    (folder / "run.log").write_text((LOGS / log).read_text())
    (folder / "cells.spice").write_text(netlist.read_text())
    return run(folder / "run.log", "--schematic", netlist)


def extracted_run(folder, log_edits=(), netlist_edits=(), schematic_edits=()):
    """The chain case copied into FOLDER with (old, new) edits, each of which must occur once."""
    for name, edits in (("run.log", log_edits), ("cells.spice", netlist_edits), ("schematic.spice", schematic_edits)):
        text = (CHAIN / name).read_text()
        for old, new in edits:
            assert text.count(old) == 1, f"'{old}' occurs {text.count(old)} times in {name}"
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return run(folder / "run.log", "--schematic", folder / "schematic.spice")


def ranking(result):
    """The printed contributors as (name, electrons, percent), in printed order."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    rows = [LINE.match(line) for line in lines if line.startswith("noise contributor: ")]
    assert rows and all(rows), result.stdout
    return [(row[1], float(row[2]), float(row[3])) for row in rows]


def refused(result, cause):
    assert result.returncode != 0
    assert cause in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert "noise contributor:" not in result.stdout


# ---------------------------------------------------------------- normal log

def test_normal_log_ranks_five_instances(tmp_path):
    rows = ranking(schematic_run(tmp_path, "normal.log"))
    assert [name for name, _, _ in rows] == ["xm1", "xmc", "xrs", "xms", "xmf"]


def test_electrons_by_hand(tmp_path):
    # xm1 gives 2.0e-4 V rms at the shaper and the peak is 0.25 uV per electron:
    # 2.0e-4 / 0.25e-6 = 800 e rms; its power is 4.0e-8 of 4.91e-8 V^2 in all, 81.5 %
    total_power = 2.0e-4 ** 2 + 6.0e-5 ** 2 + 5.0e-5 ** 2 + 4.0e-5 ** 2 + 3.0e-5 ** 2 + 2.0e-5 ** 2 + 1.0e-5 ** 2
    name, electrons, percent = ranking(schematic_run(tmp_path, "normal.log"))[0]
    assert name == "xm1"
    assert electrons == pytest.approx(800.0, abs=0.05)
    assert percent == pytest.approx(4.0e-8 / total_power * 100, abs=0.05)


def test_strips_of_one_resistor_add_in_power(tmp_path):
    # four strips of xrs, each with a body and a head of (5e-5)^2 / 8 V^2
    rows = {name: electrons for name, electrons, _ in ranking(schematic_run(tmp_path, "normal.log"))}
    assert rows["xrs"] == pytest.approx(math.sqrt(8 * 5e-5 ** 2 / 8) / 0.25e-6, abs=0.05)
    assert not any(re.match(r"xrs\d", name) for name in rows)


def test_printed_lines_are_not_figures(tmp_path):
    result = schematic_run(tmp_path, "normal.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip()
    assert " = " not in result.stdout


def test_sum_line_is_printed(tmp_path):
    result = schematic_run(tmp_path, "normal.log")
    assert result.returncode == 0, result.stderr
    assert "noise contributors: 15 device totals add up to 100.00 % of the noise power" in result.stdout


def test_log_from_signoff_dir(tmp_path):
    schematic_run(tmp_path, "normal.log")
    result = run("--schematic", LOGS / "normal_cells.spice",
                 environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert ranking(result)[0][0] == "xm1"


# ---------------------------------------------------------------- ranking

@pytest.mark.parametrize("log, order", [
    ("rank_first_larger.log",  ["xma", "xmb"]),
    ("rank_second_larger.log", ["xmb", "xma"]),
])
def test_larger_device_comes_first(tmp_path, log, order):
    rows = ranking(schematic_run(tmp_path, log))
    assert [name for name, _, _ in rows] == order
    assert [electrons for _, electrons, _ in rows] == pytest.approx([1200.0, 400.0], abs=0.05)
    assert [percent for _, _, percent in rows] == pytest.approx([90.0, 10.0], abs=0.05)


# ---------------------------------------------------------------- bad logs

@pytest.mark.parametrize("log, cause", [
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
def test_bad_log_fails_with_its_cause(tmp_path, log, cause):
    refused(schematic_run(tmp_path, log), cause)


def test_missing_log_fails():
    refused(run(LOGS / "missing.log", "--schematic", LOGS / "normal_cells.spice"), "does not exist")


def test_no_log_given_fails():
    result = run(environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_sum_just_inside_passes(tmp_path):
    result = schematic_run(tmp_path, "sum_inside.log")
    assert result.returncode == 0, result.stderr
    assert "add up to 100.90 %" in result.stdout


@pytest.mark.parametrize("line", ["onoise_totals = 1.0e-05", "peak_uv_per_e2 = 0.3"])
def test_unparsed_line_fails(tmp_path, line):
    refused(extracted_run(tmp_path, log_edits=[("peak_uv_per_e = 0.25\n", f"peak_uv_per_e = 0.25\n{line}\n")]),
            f"unparsed line '{line}'")


def test_part_without_its_device_total_fails(tmp_path):
    whole = "onoise_total.m.xdut.x5.msky130_fd_pr__pfet_01v8 = 1.000000e-05\n"
    refused(extracted_run(tmp_path, log_edits=[(whole, "")]),
            "noise part onoise_total.m.xdut.x5.msky130_fd_pr__pfet_01v8.1overf has no device total")


def test_device_outside_the_channel_fails(tmp_path):
    refused(extracted_run(tmp_path, log_edits=[("peak_uv_per_e = 0.25\n",
                                                "peak_uv_per_e = 0.25\nonoise_total_r.rload = 1.0e-07\n")]),
            "device r.rload is not a device of the channel")


# ---------------------------------------------------------------- extracted netlists

def test_fingers_gather_under_the_schematic_instance(tmp_path):
    rows = ranking(extracted_run(tmp_path))
    assert [name for name, _, _ in rows] == ["xm1", "xms", "xrs", "xmpb"]
    # two fingers of 1.5e-4 V rms each at 0.25 uV per electron: sqrt(2) x 600 e
    assert rows[0][1] == pytest.approx(math.sqrt(2) * 600.0, abs=0.05)


def test_chain_of_strips_is_one_resistor(tmp_path):
    # two strips joined by net_2_555, each with a body and a head of 1.5e-5 V rms
    rows = {name: electrons for name, electrons, _ in ranking(extracted_run(tmp_path))}
    assert rows["xrs"] == pytest.approx(2 * 1.5e-5 / 0.25e-6, abs=0.05)


STRIPS = re.compile(r"^noise of strips: (\w+) ([0-9.]+) e rms, ([0-9.]+) % of the noise power$")


def test_every_resistor_of_strips_is_printed_with_its_share(tmp_path):
    result = extracted_run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [STRIPS.match(line) for line in result.stdout.splitlines() if line.startswith("noise of strips: ")]
    assert len(rows) == 1 and rows[0]
    # the chain of the case above, 120 e, printed again whether it ranks or not
    assert rows[0][1] == "xrs" and float(rows[0][2]) == pytest.approx(2 * 1.5e-5 / 0.25e-6, abs=0.05)
    ranked = {name: percent for name, _, percent in ranking(result)}
    assert float(rows[0][3]) == pytest.approx(ranked["xrs"], abs=0.05)


def test_a_run_without_strips_prints_no_strips_line(tmp_path):
    result = schematic_run(tmp_path, "rank_first_larger.log")
    assert result.returncode == 0, result.stderr
    assert not [line for line in result.stdout.splitlines() if line.startswith("noise of strips")]


def test_shorted_dummies_are_left_out(tmp_path):
    result = extracted_run(tmp_path)
    assert "noise contributors: 8 device totals add up to 100.00 % of the noise power" in result.stdout
    assert not any(name.startswith("x6") or name.startswith("x7") for name, _, _ in ranking(result))


def test_shorted_dummy_with_noise_fails(tmp_path):
    line = "onoise_total.m.xdut.x6.msky130_fd_pr__nfet_01v8 = 0.000000e+00"
    refused(extracted_run(tmp_path, log_edits=[(line, line.replace("0.000000e+00", "1.000000e-07"))]),
            "shorted dummy m.xdut.x6.msky130_fd_pr__nfet_01v8 has a noise total of 1e-07, not zero")


@pytest.mark.parametrize("folder", ["chain", "normal"])
def test_missing_netlist_fails(tmp_path, folder):
    if folder == "chain":
        (tmp_path / "run.log").write_text((CHAIN / "run.log").read_text())
        schematic = CHAIN / "schematic.spice"
    else:
        (tmp_path / "run.log").write_text((LOGS / "normal.log").read_text())
        schematic = LOGS / "normal_cells.spice"
    refused(run(tmp_path / "run.log", "--schematic", schematic),
            f"no netlist: {tmp_path / 'cells.spice'} does not exist beside the log")


def test_unmatched_strip_fails():
    # the strip x3 ends on net_2_555, which no strip of the schematic's chain shares
    refused(run(LOGS / "extracted" / "run.log", "--schematic", LOGS / "schematic.spice"),
            "device x3 (a chain of 1 strips from net_2_555 to vbp) of model res_high_po_0p35 matches no instance")


def test_ambiguous_device_fails(tmp_path):
    twin = "XM1 D1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2\n"
    refused(extracted_run(tmp_path, schematic_edits=[(twin, twin + twin.replace("XM1", "XM2"))]),
            "matches 2 instances of the schematic (xm1, xm2)")


def test_strips_under_two_names_fail(tmp_path):
    refused(extracted_run(tmp_path, schematic_edits=[("XRS2 RS1", "XRL2 RS1")]),
            "the strips xrl2, xrs1 form one resistor under different names")


def test_device_missing_from_the_netlist_fails(tmp_path):
    refused(extracted_run(tmp_path, netlist_edits=[("X2 d1 vbpf", "X9 d1 vbpf")]),
            "device m.xdut.x2.msky130_fd_pr__pfet_01v8 is not in the run's netlist")


def test_device_without_noise_total_fails(tmp_path):
    log = (CHAIN / "run.log").read_text()
    section = "".join(line for line in log.splitlines(keepends=True) if ".xdut.x5." in line)
    refused(extracted_run(tmp_path, log_edits=[(section, "")]), "no noise total for 1 devices of")


@pytest.mark.parametrize("edit, cause", [
    (("W=20 nf=2", "W= nf=2"),               "cannot read parameter 'W='"),
    (("L=0.5 W=20", "L='0.5 W=20"),          "unbalanced quote or brace"),
    (("XMPB VBP", "DMPB VBP"),               "cannot read device line"),
    (("XMPB VBP VBP AVDD AVDD", "XMPB VBP"), "cannot tell the noise of 'XMPB'"),
    ((".ends", "*"),                         "subcircuit csa_channel has no .ends"),
])
def test_garbled_schematic_fails(tmp_path, edit, cause):
    refused(extracted_run(tmp_path, schematic_edits=[edit]), cause)


def test_report_as_a_module():
    spec = importlib.util.spec_from_file_location("contributors", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    lines = module.report(CHAIN / "run.log", CHAIN / "schematic.spice")
    assert lines[0].startswith("noise contributor: xm1 ")
    with pytest.raises(module.LogError, match="matches no instance"):
        module.report(LOGS / "extracted" / "run.log", LOGS / "schematic.spice")
