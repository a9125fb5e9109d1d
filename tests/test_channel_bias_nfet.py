# ----------------------------------------------------------------
# test_channel_bias_nfet.py: mirror bank and the bias_nfet cell
# ----------------------------------------------------------------

import importlib.util
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import mirror
from husaro import netlist
from husaro import rows
from husaro import tech
from husaro.mirror import Bank, interleave
from husaro.rows import Row, SharedGateRow, Unit

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "build" / "netlist" / "csa_channel.spice"
CASES = Path(__file__).resolve().parent / "cases" / "bias_nfet"
PORTS = ["IBIAS", "VBP", "VBL", "VBPC", "VCN", "PRE", "D1", "IN", "PRST", "AVSS"]
SIDES = {"IBIAS": "left", "VBP": "left", "VBL": "left", "VBPC": "left", "AVSS": "left", "VCN": "top",
         "PRE": "right", "D1": "right", "IN": "right", "PRST": "right"}
# the first column is as wide as the input device (69.2 um) and this cell
WIDTH_MAX = 70.5


def cell():
    path = ROOT / "blocks" / "csa_channel" / "bias_nfet.py"
    spec = importlib.util.spec_from_file_location("channel_bias_nfet", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nfet(drain, gate="G"):
    return Unit("nfet_01v8", 4.83, 2.0, source="AVSS", drain=drain, gate=gate)


def bank(**changes):
    values = {"device": "nfet_01v8", "w": 4.83, "l": 2.0, "reference_units": 2,
              "outputs": {"VBP": 2, "VBL": 1, "VBPC": 1}, "input": "IBIAS"}
    values.update(changes)
    return Bank(**values)


# ---------------------------------------------------------------- shared-gate rows

def test_shared_gate_row_holds_its_most_devices():
    letters = "ABCDEFGH"[:rows.SHARED_GATE_DEVICES_MAX]
    row = SharedGateRow({letter: nfet(f"D{letter}") for letter in letters}, letters)
    assert len(row.units) == rows.SHARED_GATE_DEVICES_MAX


def test_shared_gate_row_of_one_device_too_many_is_refused():
    letters = "ABCDEFGHI"[:rows.SHARED_GATE_DEVICES_MAX + 1]
    with pytest.raises(HusaroError, match=rf"a shared-gate row holds at most {rows.SHARED_GATE_DEVICES_MAX} "
                                          rf"devices, got {rows.SHARED_GATE_DEVICES_MAX + 1}"):
        SharedGateRow({letter: nfet(f"D{letter}") for letter in letters}, letters)


def test_row_with_independent_gates_still_holds_two():
    units = {"A": nfet("D1", "G1"), "B": nfet("D2", "G2"), "C": nfet("D3", "G3")}
    with pytest.raises(HusaroError, match=r"a row holds at most two devices, got 3"):
        Row(units, "ABC")


@pytest.mark.parametrize("order", [("AVSS",), ("AVSS", "D1", "D2", "D3"), ("AVSS", "D1", "D1", "D2")])
def test_strap_order_that_misses_or_repeats_a_net_is_refused(order):
    with pytest.raises(HusaroError, match=r"row strap order .* must name each of the row's nets AVSS, D1, D2 once"):
        SharedGateRow({"A": nfet("D1"), "B": nfet("D2")}, "AB", order=order)


# ---------------------------------------------------------------- bank

def test_interleave_centres_every_device():
    pattern = interleave({"A": 2, "B": 2, "C": 1, "D": 1})
    assert pattern == "BACDAB"
    middle = (len(pattern) - 1) / 2
    for letter in "ABCD":
        places = [index for index, name in enumerate(pattern) if name == letter]
        assert abs(sum(places) / len(places) - middle) <= 0.5


def test_interleave_of_one_output_is_the_mirror_pattern():
    assert interleave({"A": 1, "B": 4}) == mirror.Mirror("nfet_01v8", "nfet_01v8", 4.83, 2.0, 4).pattern


def test_bank_puts_the_input_on_the_top_band():
    built = bank()
    assert built.pattern == "BACDAB"
    assert built.row.order == ("AVSS", "VBP", "VBL", "VBPC", "IBIAS")
    assert built.fingers() == {"IBIAS": 4, "VBP": 4, "VBL": 2, "VBPC": 2}
    assert isinstance(built.row, SharedGateRow)


@pytest.mark.parametrize("changes, message", [
    ({"reference_units": 0}, r"mirror reference_units 0 is outside the library's range of 1 to 4"),
    ({"reference_units": mirror.REFERENCE_UNITS_MAX + 1}, r"mirror reference_units 5 is outside .* 1 to 4"),
    ({"outputs": {}}, r"mirror outputs 0 is outside the library's range of 1 to 6"),
    ({"outputs": {f"O{index}": 1 for index in range(mirror.OUTPUTS_MAX + 1)}}, r"mirror outputs 7 is outside"),
    ({"outputs": {"VBP": 0}}, r"mirror output VBP units 0 is outside the library's range of 1 to 16"),
    ({"outputs": {"VBP": mirror.RATIO_MAX + 1}}, r"mirror output VBP units 17 is outside .* 1 to 16"),
    ({"outputs": {"VBP": 1.5}}, r"mirror output VBP units must be a whole number, got 1\.5"),
    ({"outputs": {"IBIAS": 1}}, r"mirror bank nets input, rail and outputs must differ, got IBIAS, AVSS, IBIAS"),
    ({"device": "cap_mim_m3_1"}, r"mirror device 'cap_mim_m3_1' is neither an nfet nor a pfet"),
])
def test_bank_past_its_limits_is_refused(changes, message):
    with pytest.raises(HusaroError, match=message):
        bank(**changes)


def test_bank_at_its_limits_is_built():
    built = bank(reference_units=mirror.REFERENCE_UNITS_MAX,
                 outputs={f"O{index}": 1 for index in range(mirror.OUTPUTS_MAX)})
    assert len(built.pattern) == mirror.REFERENCE_UNITS_MAX + mirror.OUTPUTS_MAX


def test_bank_letter_of_an_unknown_drain_is_refused():
    assert bank().letter("VBL") == "C"
    with pytest.raises(HusaroError, match=r"mirror bank has no device with drain VBX"):
        bank().letter("VBX")


# ---------------------------------------------------------------- netlist

def test_parts_read_from_the_channel():
    found = cell().parts(CHANNEL)
    circuit = netlist.read(CHANNEL, "csa_channel")
    for name, item in found.items():
        width, length, fingers = netlist.size(circuit, name, "w", "l", "nf")
        assert (item.w, item.l, item.nf) == (width, length, fingers)
        assert abs(item.finger * item.nf - width) <= 0.001 * width
    assert found["XMNB"].finger == pytest.approx(4.83)
    assert cell().pins(found) == PORTS


def test_stored_case_reads_as_the_channel():
    stored, built = cell().parts(CASES / "channel.spice"), cell().parts(CHANNEL)
    assert {name: (item.w, item.l, item.nf) for name, item in stored.items()} == \
           {name: (item.w, item.l, item.nf) for name, item in built.items()}


@pytest.mark.parametrize("name", ["XMNB", "XMN2", "XMN3", "XMN4", "XMN5", "XCN", "XMC", "XMR"])
def test_channel_without_an_instance_is_refused(name, tmp_path):
    lines = (CASES / "channel.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{name} ")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "channel.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(HusaroError, match=rf"subcircuit csa_channel has no instance {name}$"):
        cell().parts(path)


@pytest.mark.parametrize("case, message", [
    ("no_xmn3", r"subcircuit csa_channel has no instance XMN3"),
    ("garbled", r"garbled\.spice:5: '9\.66u7' is not a number"),
    ("wide_finger", r"XMN3 needs the finger of XMNB, W/nf 4\.83 L 2\.0, got W/nf 4\.85 L 2\.0"),
    ("odd_fingers", r"XMC needs an even number of fingers, got nf 5"),
    ("pfet_output", r"XMN4 is a sky130_fd_pr__pfet_01v8; this cell draws only nfet_01v8"),
    ("open_reference", r"XMNB must be diode-connected, got drain VBX and gate IBIAS"),
    ("open_reset", r"XMR source PRX must be the XMC drain PRE"),
    ("missing", r"netlist .*missing\.spice does not exist"),
])
def test_bad_channel_is_refused(case, message):
    with pytest.raises(HusaroError, match=message):
        cell().parts(CASES / f"{case}.spice")


def test_unknown_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(HusaroError, match=r"unknown kit 'nokit'"):
        cell().build(CHANNEL, build=tmp_path)


# ---------------------------------------------------------------- schematic

def test_schematic_holds_the_channel_lines_and_the_dummies(tmp_path):
    path = cell().schematic(CHANNEL, tmp_path / "bias_nfet.spice")
    text = path.read_text()
    assert re.search(r"^\.subckt bias_nfet IBIAS VBP VBL VBPC VCN PRE D1 IN PRST AVSS$", text, re.M)
    channel = CHANNEL.read_text()
    for name in cell().INSTANCES:
        line = re.search(rf"^{name} .*(?:\n\+.*)*", text, re.M).group(0)
        assert line in channel
    circuit = netlist.read(path, "bias_nfet")
    assert sorted(circuit.instances) == sorted(cell().INSTANCES + ("XMCD", "XMRD"))
    # two dummies of two fingers at each row's source, gates on the rail
    assert circuit.instances["XMCD"].nodes == ["D1", "AVSS", "D1", "AVSS"]
    assert netlist.size(circuit, "XMCD", "w", "l", "nf") == [pytest.approx(4 * 6.95), 0.5, 4]
    assert circuit.instances["XMRD"].nodes == ["PRE", "AVSS", "PRE", "AVSS"]
    assert netlist.size(circuit, "XMRD", "w", "l", "nf") == [pytest.approx(4 * 2.17), 0.15, 4]


def test_schematic_of_a_bad_channel_writes_nothing(tmp_path):
    path = tmp_path / "bias_nfet.spice"
    with pytest.raises(HusaroError, match=r"no instance XMN3"):
        cell().schematic(CASES / "no_xmn3.spice", path)
    assert not path.exists()


# ---------------------------------------------------------------- layout

@pytest.fixture(scope="module")
def drawn(build_folder):
    return cell().build(CHANNEL, build=build_folder)


@pytest.fixture(scope="module")
def written(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_nfet")
    gds, _ = drawn.write(folder / "bias_nfet.gds", folder / "bias_nfet.json")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def test_every_device_is_drawn_at_its_netlist_size(drawn, written):
    top = written.cell("bias_nfet")
    placed = Counter(written.cell(instance.cell_index).name for instance in top.each_inst())
    found = drawn.parts
    bank = drawn.bank
    rows_drawn = drawn.rows

    # mirror: every unit and both dummies are one cell
    mirror_key = bank.row.request("A").key
    assert bank.row.dummy_request().key == mirror_key
    for name in ("XMNB", "XMN2", "XMN3", "XMN4"):
        item = found[name]
        units = bank.pattern.count(bank.letter(item.drain))
        assert 2 * units == item.nf
        assert 2 * units * bank.row.units["A"].w == pytest.approx(item.w, rel=0.001)
        assert bank.row.units["A"].l == item.l
    assert placed[mirror_key] == len(bank.pattern) + 2

    # cascode and reset rows, units then their two dummies
    for name, row in rows_drawn.items():
        item = found[name]
        request = row.request("A")
        assert placed[request.key] == item.nf // 2
        assert 2 * len(row.pattern) * request.get("w") == pytest.approx(item.w, rel=0.001)
        assert request.get("l") == item.l
        assert placed[row.dummy_request().key] == 2

    # diode and capacitor, one cell each
    for name, request in drawn.requests.items():
        item = found[name]
        assert placed[request.key] == 1
        assert request.get("nf") * request.get("w") == pytest.approx(item.w, rel=0.001)
        assert (request.get("l"), request.get("nf")) == (item.l, item.nf)
    assert sum(placed.values()) == 11 + 3 + 2 + 2 + 2 + 2


def test_mirror_units_share_the_row_centre(drawn):
    pattern = drawn.bank.pattern
    assert pattern == "DDBACABDD"
    middle = (len(pattern) - 1) / 2
    for letter in "ABD":
        places = [index for index, name in enumerate(pattern) if name == letter]
        assert sum(places) / len(places) == middle


def test_pins_lie_on_the_cell_edge(drawn, written):
    box = drawn.box()
    assert list(drawn.pins) == PORTS
    edges = {"left": lambda pin: pin.left == pytest.approx(box.left),
             "right": lambda pin: pin.right == pytest.approx(box.right),
             "top": lambda pin: pin.top == pytest.approx(box.top)}
    labels = {}
    for layer in ("met1.label", "met2.label"):
        for shape in written.cell("bias_nfet").shapes(written.layer(*tech.LAYERS[layer])).each():
            labels.setdefault(shape.text.string, []).append(shape.text.position().to_dtype(written.dbu))
    for net, pin in drawn.pins.items():
        assert edges[SIDES[net]](pin), f"pin {net} at {pin} is not on the {SIDES[net]} edge of {box}"
        assert any(pin.contains(point) for point in labels.get(net, [])), f"pin {net} has no label on it"
        assert drawn.covers("met2", pin.center())
    assert set(labels) == set(PORTS)


def test_cell_is_narrow_enough_for_the_channel(drawn):
    assert drawn.box().width() <= WIDTH_MAX


def test_dummy_gates_reach_their_ring(drawn):
    ring = drawn.rings["switch"]
    reset = drawn.rows["XMR"]
    # short fingers: one dummy pad on top and one below
    assert len(reset.dummy_gates) == 2 and len(reset.dummy_gates_bottom) == 2
    for pad in reset.dummy_gates + drawn.rows["XMC"].dummy_gates:
        assert drawn.covers("met1", db.DPoint(pad.center().x, ring.inner.top + 0.005))
    for pad in reset.dummy_gates_bottom:
        assert drawn.covers("met1", db.DPoint(pad.center().x, ring.inner.bottom - 0.005))
    mirror_ring = drawn.rings["mirror"]
    for pad in drawn.bank.row.dummy_gates:
        assert drawn.covers("met1", db.DPoint(pad.center().x, mirror_ring.inner.top + 0.005))
