# ----------------------------------------------------------------
# test_capacitor.py: MiM values against hand and simulation
# ----------------------------------------------------------------

import csv
import re
import subprocess
from pathlib import Path

import pytest

from husaro import HusaroError
from husaro import capacitor
from husaro import magic
from husaro import netlist
from husaro import tech
from husaro.capacitor import Array, Capacitor

from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "feedback_caps.spice"
BENCH = ROOT / "benches" / "primitives" / "feedback_caps.sp"
VALUES_CSV = ROOT / "build" / "signoff" / "primitives" / "spec" / "values.csv"


# ---------------------------------------------------------------- formula

def test_unit_capacitance_by_hand():
    # 2.00 fF/um2 x (9.47 + 0.15)^2 um2
    assert capacitor.capacitance(9.47, 9.47) == pytest.approx(185.0888, abs=1e-3)
    assert capacitor.capacitance(9.47, 9.47, "high") == pytest.approx(2.23 * 9.715 ** 2, rel=1e-9)
    assert capacitor.capacitance(9.47, 9.47, "low") == pytest.approx(1.78 * 9.525 ** 2, rel=1e-9)


def test_unit_capacitance_unknown_corner():
    with pytest.raises(HusaroError, match="unknown cap corner 'slow'"):
        capacitor.capacitance(9.47, 9.47, "slow")


def test_unit_side_for_the_channel_values(gallery):
    values = gallery("feedback_caps").VALUES
    assert capacitor.unit_side(values["CF"], 1) == pytest.approx(9.47)
    assert capacitor.unit_side(values["C2"], 1) == pytest.approx(7.76)


def test_schematic_sizes_follow_the_values(gallery):
    module = gallery("feedback_caps")
    for found in module.capacitors(SCHEMATIC):
        assert found.side == pytest.approx(capacitor.unit_side(module.VALUES[found.name], found.units))


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("value, units, message", [
    (8.0, 1, "below the kit's minimum of 2.0 um"),
    (2000.0, 1, "above the generator's maximum of 30.0 um"),
    (185.0, 0, "whole number of units of at least 1"),
    (0.0, 1, "capacitance must be positive"),
])
def test_unit_side_limits(value, units, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        capacitor.unit_side(value, units)


def test_unit_side_just_inside_limits():
    assert capacitor.unit_side(9.3, 1) >= 2.0
    assert capacitor.unit_side(1800.0, 1) <= 30.0


@pytest.mark.parametrize("side", [1.99, 30.01])
def test_capacitor_side_outside_generator(side):
    with pytest.raises(HusaroError, match="unit side"):
        Capacitor("CX", side, 1, top="A", bottom="B")


def test_capacitor_side_at_generator_limits():
    assert Capacitor("CX", 2.0, 1, top="A", bottom="B").side == 2.0
    assert Capacitor("CX", 30.0, 1, top="A", bottom="B").side == 30.0


@pytest.mark.parametrize("capacitors, message", [
    ([], "at least one capacitor"),
    ([Capacitor("CX", 5.0, 1, "A", "B"), Capacitor("CX", 5.0, 1, "A", "C")], "names repeat"),
    ([Capacitor("CX", 5.0, 1, "AVSS", "B")], "dummy net AVSS"),
    ([Capacitor("CX", 5.0, 1, "A", "A")], "both plates on A"),
])
def test_array_refuses(capacitors, message):
    with pytest.raises(HusaroError, match=message):
        Array(capacitors, dummy_net="AVSS")


def test_mim_request_limits():
    with pytest.raises(HusaroError, match="below the kit's minimum of 2.0 um"):
        magic.mim("cap_mim_m3_1", 1.99, 5.0)
    with pytest.raises(HusaroError, match="above the library's maximum of 30.0 um"):
        magic.mim("cap_mim_m3_1", 5.0, 30.01)
    with pytest.raises(HusaroError, match="off the generator's 0.01 um grid"):
        magic.mim("cap_mim_m3_1", 5.005, 5.0)


# ---------------------------------------------------------------- simulation

def bench_figures(tmp_path, subcircuit):
    return run_bench(tmp_path, BENCH, subcircuit, ("cf_ff", "c2_ff"))


def test_schematic_simulation_matches_formula(tmp_path, gallery):
    figures = bench_figures(tmp_path, SCHEMATIC)
    for found in gallery("feedback_caps").capacitors(SCHEMATIC):
        measured = figures[{"CF": "cf_ff", "C2": "c2_ff"}[found.name]]
        assert measured == pytest.approx(found.drawn(), rel=0.01)


def test_bench_sees_a_doubled_capacitor(tmp_path):
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(SCHEMATIC.read_text().replace("XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47",
                                                     "XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47\n"
                                                     "XCF2 IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47"))
    figures = bench_figures(tmp_path, doubled)
    assert figures["cf_ff"] == pytest.approx(2 * capacitor.capacitance(9.47, 9.47), rel=0.01)
    assert figures["c2_ff"] == pytest.approx(capacitor.capacitance(7.76, 7.76), rel=0.01)


# ---------------------------------------------------------------- extraction

def extracted_value(row):
    """The tt value of one row from signoff's table of the last primitives run."""
    if not VALUES_CSV.is_file():
        pytest.fail(f"{VALUES_CSV.relative_to(ROOT)} is missing: run `signoff run signoff/primitives.toml` first",
                    pytrace=False)
    with open(VALUES_CSV) as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and record["where"] == "tt" and record["netlist"] == "layout":
                return float(record["value"])
    pytest.fail(f"{VALUES_CSV.relative_to(ROOT)} has no extracted tt value of {row}", pytrace=False)


def lone_unit_coupling(tmp_path, side):
    """Plate-to-plate capacitance in fF that Magic extracts beside the device for one kit unit alone."""
    request = magic.mim("cap_mim_m3_1", side, side)
    path = magic.generate([request], tmp_path / "devices")[request.key]
    script = tmp_path / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {path}", f"load {request.key}", "select top cell",
        "flatten lone", "load lone", "extract do local", "ext2spice cthresh 0", "extract all",
        "ext2spice -o lone.spice", "quit -noprompt"]) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)], cwd=tmp_path,
                   capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    spice = tmp_path / "lone.spice"
    if not spice.is_file():
        pytest.fail("Magic wrote no extraction of the lone unit")
    devices = re.findall(r"^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1", spice.read_text(), re.M)
    if len(devices) != 1:
        pytest.fail(f"lone unit extracted as {len(devices)} devices")
    plates = set(devices[0])
    total = 0.0
    for first, second, value in re.findall(r"^C\S* (\S+) (\S+) ([0-9.eE+-]+)f\s*$", spice.read_text(), re.M):
        if {first, second} == plates:
            total += float(value)
    return total


@pytest.mark.signoff
@pytest.mark.xfail(strict=True, reason="Magic's sky130 extraction adds the met4-to-met3 overlap through the capm "
                                       "plate, about 8.6 fF beside a 9.47 um unit, so the extracted Cf reads 4.7 % high")
@pytest.mark.parametrize("name, row", [("CF", "feedback_cf"), ("C2", "restore_c2")])
def test_extracted_bench_matches_formula(gallery, name, row):
    found = {item.name: item for item in gallery("feedback_caps").capacitors(SCHEMATIC)}[name]
    assert extracted_value(row) == pytest.approx(found.drawn(), rel=0.01)


@pytest.mark.signoff
@pytest.mark.parametrize("name, row", [("CF", "feedback_cf"), ("C2", "restore_c2")])
def test_extracted_bench_matches_formula_plus_magic_plate_term(tmp_path, gallery, name, row):
    found = {item.name: item for item in gallery("feedback_caps").capacitors(SCHEMATIC)}[name]
    expected = found.drawn() + found.units * lone_unit_coupling(tmp_path, found.side)
    assert extracted_value(row) == pytest.approx(expected, rel=0.01)
