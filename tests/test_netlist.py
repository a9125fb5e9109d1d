# ----------------------------------------------------------------
# test_netlist.py: device sizes read from SPICE subcircuits
# ----------------------------------------------------------------

import re
from pathlib import Path

import pytest

from husaro import HusaroError
from husaro import netlist

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = Path(__file__).resolve().parent / "cases" / "netlists"


# ---------------------------------------------------------------- numbers

@pytest.mark.parametrize("text, number", [
    ("800", 800.0),
    ("0.5", 0.5),
    ("2e-6", 2e-6),
    (".5", 0.5),
    ("-3", -3.0),
    ("10p", 10e-12),
    ("10pF", 10e-12),
    ("0.5u", 0.5e-6),
    ("1.5meg", 1.5e6),
    ("1M", 1e-3),
    ("2k", 2e3),
    ("3n", 3e-9),
    ("4f", 4e-15),
    ("1e-15", 1e-15),
    ("2.5u", 2.5e-6),
    ("10meg", 10e6),
    ("1k", 1e3),
    ("1mil", 25.4e-6),
    ("2MIL", 50.8e-6),
    ("10uF", 10e-6),
    ("1pF", 1e-12),
    ("3a", 3e-18),
])
def test_numbers_with_scale_suffixes(text, number):
    assert netlist.value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "u5", "1..2", "e3", "8OO", "10x", "1e", "1e+", "2.5e-", "10u5"])
def test_text_that_is_not_a_number_is_refused(text):
    with pytest.raises(HusaroError, match=rf"'{re.escape(text)}' is not a number"):
        netlist.value(text)


# ---------------------------------------------------------------- good netlist

def test_subcircuit_with_continuations_and_comments():
    circuit = netlist.read(NETLISTS / "good.spice", "amp")
    assert circuit.name == "amp"
    assert circuit.ports == ["OUT", "IN", "VSS", "VDD"]
    assert list(circuit.instances) == ["XM1", "XM2", "XC1", "XR2", "XM3"]

    first = circuit.instances["XM1"]
    assert first.nodes == ["OUT", "IN", "VSS", "VSS"]
    assert first.model == "sky130_fd_pr__nfet_01v8"
    assert first.params == {"l": 0.5, "w": 800.0, "nf": 80.0, "mult": 1.0}


def test_sizes_are_kept_as_written():
    circuit = netlist.read(NETLISTS / "good.spice", "amp")
    assert netlist.size(circuit, "XM1", "w", "l", "nf") == [800.0, 0.5, 80.0]
    assert netlist.size(circuit, "XM2", "w", "l") == [4.2, 0.35]
    assert netlist.size(circuit, "XC1", "c") == [pytest.approx(10e-12)]
    assert netlist.size(circuit, "XR2", "r") == [pytest.approx(1.5e6)]
    assert netlist.size(circuit, "XM3", "l", "w") == [pytest.approx(0.5e-6), pytest.approx(2e-6)]


def test_other_subcircuit_is_read_alone():
    circuit = netlist.read(NETLISTS / "good.spice", "other")
    assert circuit.ports == ["A", "B"]
    assert list(circuit.instances) == ["XR1"]


def test_input_device_schematic():
    circuit = netlist.read(ROOT / "blocks" / "primitives" / "input_device.spice", "input_device")
    assert circuit.ports == ["D", "G", "AVSS"]
    assert netlist.size(circuit, "XM1", "w", "l", "nf") == [800.0, 0.5, 80.0]


def test_quoted_expressions_are_kept_as_text():
    circuit = netlist.read(NETLISTS / "expressions.spice", "amp")
    params = circuit.instances["XM1"].params
    assert netlist.size(circuit, "XM1", "w", "l", "nf", "m") == [800.0, 0.5, 80.0, 1.0]
    assert params["ad"] == "int((nf+1)/2) * W/nf * 0.29"
    assert params["pd"] == "2*int((nf+1)/2) * (W/nf + 0.29)"
    assert params["nrd"] == "0.29 / W"
    assert circuit.instances["XM1"].nodes == ["OUT", "IN", "VSS", "VSS"]


def test_missing_instance_or_parameter_is_named():
    circuit = netlist.read(NETLISTS / "good.spice", "amp")
    with pytest.raises(HusaroError, match=r"subcircuit amp has no instance XM9"):
        netlist.size(circuit, "XM9", "w")
    with pytest.raises(HusaroError, match=r"instance XM2 of amp gives no mult, m$"):
        netlist.size(circuit, "XM2", "w", "mult", "m")


# ---------------------------------------------------------------- bad netlists

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(HusaroError, match=r"netlist .*absent\.spice does not exist"):
        netlist.read(tmp_path / "absent.spice", "amp")


def test_missing_subcircuit_is_refused():
    with pytest.raises(HusaroError, match=r"good\.spice: no subcircuit named amplifier"):
        netlist.read(NETLISTS / "good.spice", "amplifier")


@pytest.mark.parametrize("case, message", [
    ("no_ends", r"no_ends\.spice: subcircuit amp has no \.ends"),
    ("empty_value", r"empty_value\.spice:3: cannot read parameter 'W='"),
    ("bad_number", r"'abc' is not a number"),
    ("duplicate", r"duplicate\.spice:4: instance XM1 appears twice"),
    ("continuation_first", r"continuation_first\.spice:2: continuation line with nothing to continue"),
    ("no_model", r"no_model\.spice:3: instance 'XM1' has no model"),
    ("source_line", r"source_line\.spice:3: cannot read instance line 'V1 IN VSS 0\.9'"),
    ("unbalanced_quote", r"unbalanced_quote\.spice:3: unbalanced quote or brace"),
])
def test_garbled_netlist_is_refused(case, message):
    with pytest.raises(HusaroError, match=message):
        netlist.read(NETLISTS / f"{case}.spice", "amp")


def test_unreadable_number_names_its_file_and_line():
    with pytest.raises(HusaroError, match=r"bad_number\.spice:3: .*'abc' is not a number"):
        netlist.read(NETLISTS / "bad_number.spice", "amp")


def test_letters_after_a_number_name_their_file_and_line():
    with pytest.raises(HusaroError, match=r"letters_after_number\.spice:3: '8OO' is not a number"):
        netlist.read(NETLISTS / "letters_after_number.spice", "amp")


def test_mos_sizes_and_nodes(tmp_path):
    path = tmp_path / "mos.spice"
    path.write_text(".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=0.15 nf=2\n"
                    "XM2 D G S B sky130_fd_pr__nfet_01v8 W=1.88 L=0.15 nf=2.5\n"
                    "XM3 D G S sky130_fd_pr__nfet_01v8 W=1.88 L=0.15 nf=2\n.ends cell\n")
    circuit = netlist.read(path, "cell")
    assert netlist.mos(circuit, "XM1") == (1.88, 0.15, 2, ["D", "G", "S", "B"])
    with pytest.raises(HusaroError, match="XM2: nf = 2.5 is not a whole number of at least 1"):
        netlist.mos(circuit, "XM2")
    with pytest.raises(HusaroError, match="XM3 has 3 nodes, a MOS device has 4"):
        netlist.mos(circuit, "XM3")
