# ----------------------------------------------------------------
# test_rows.py: short, odd, narrow and pfet rows and their rings
# ----------------------------------------------------------------

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import device as devices
from husaro import magic
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.mirror import Mirror
from husaro.rows import Row, Unit

from conftest import Extracted

def unit(generator="nfet_01v8", w=1.3, l=0.15, fingers=2, source="AVSS", drain="D", gate="G"):
    return Unit(generator, w, l, source=source, drain=drain, gate=gate, fingers=fingers)


def pair(width=2.0, length=0.5):
    """Units A and B of two gate nets and two drains on one source."""
    return {"A": unit(w=width, l=length, drain="D1", gate="G1"), "B": unit(w=width, l=length, drain="D2", gate="G2")}


def prepared(build_folder, row, name="row"):
    block = Block(name, build=build_folder)
    block.prepare(row.requests())
    return block


def drawn(build_folder, row, name="row"):
    block = prepared(build_folder, row, name)
    row.draw(block, 0.0, 0.0)
    return block


# ---------------------------------------------------------------- short length

@pytest.mark.parametrize("pattern", ["A", "AA"])
def test_short_row_joins_every_gate_of_the_unit(build_folder, pattern):
    row = Row({"A": unit()}, pattern)
    block = drawn(build_folder, row)
    extracted = Extracted(block)
    bars = dict(row.gates["G"])
    assert set(bars) == {"top", "bottom"}
    top = extracted.net("met1", bars["top"].center())
    bottom = extracted.net("met1", bars["bottom"].center())
    assert top == bottom
    assert extracted.gates_on(top) == 2 * len(pattern)
    assert len(extracted.fingers) == 2 * len(pattern) + 4


def test_short_row_without_the_join_leaves_the_bars_apart(build_folder):
    row = Row({"A": unit()}, "AA", join_gates=False)
    block = drawn(build_folder, row)
    extracted = Extracted(block)
    bars = dict(row.gates["G"])
    top = extracted.net("met1", bars["top"].center())
    bottom = extracted.net("met1", bars["bottom"].center())
    assert top != bottom
    assert extracted.gates_on(top) == 2 and extracted.gates_on(bottom) == 2


def test_long_row_needs_no_riser(build_folder):
    row = Row({"A": unit(l=0.5)}, "AA")
    drawn(build_folder, row)
    assert row.risers == {}
    assert {side for side, _ in row.gates["G"]} == {"top", "bottom"}


@pytest.mark.parametrize("length, refused", [(0.25, True), (0.3, False)])
def test_two_gate_nets_need_the_length_that_keeps_pads_on_one_side(build_folder, length, refused):
    row = Row(pair(length=length), "ABBA")
    block = prepared(build_folder, row, "pair")
    if refused:
        with pytest.raises(HusaroError, match=r"gate nets G1 and G2 .* at least 0\.3 um"):
            row.draw(block, 0.0, 0.0)
    else:
        row.draw(block, 0.0, 0.0)
        extracted = Extracted(block)
        for net in ("G1", "G2"):
            (side, bar), = row.gates[net]
            assert extracted.gates_on(extracted.net("met1", bar.center())) == 4


def test_dummy_pads_on_both_sides_are_given_for_the_ring(build_folder):
    row = Row({"A": unit()}, "A")
    drawn(build_folder, row)
    assert len(row.dummy_gates) == 2 and len(row.dummy_gates_bottom) == 2
    assert row.dummy_pads == row.dummy_gates + row.dummy_gates_bottom


# ---------------------------------------------------------------- letters in both orders

@pytest.mark.parametrize("pattern", ["AB", "BA"])
@pytest.mark.parametrize("reverse", [False, True])
def test_first_letter_takes_the_top_whatever_the_order(build_folder, pattern, reverse):
    units = pair()
    if reverse:
        units = dict(reversed(list(units.items())))
    row = Row(units, pattern)
    block = drawn(build_folder, row)
    extracted = Extracted(block)
    assert [side for side, _ in row.gate_bars["A"]] == ["top"]
    assert [side for side, _ in row.gate_bars["B"]] == ["bottom"]
    for net in ("G1", "G2"):
        (_, bar), = row.gates[net]
        assert extracted.gates_on(extracted.net("met1", bar.center())) == 2


# ---------------------------------------------------------------- odd counts

@pytest.mark.parametrize("fingers, length", [(3, 0.15), (7, 0.5)])
def test_odd_unit_ends_the_row_on_its_drain(build_folder, fingers, length):
    row = Row({"A": unit(l=length, fingers=fingers)}, "A")
    block = drawn(build_folder, row)
    nets = [net for _, net in row.columns]
    assert nets[:2] == ["AVSS", "AVSS"] and nets[-3:] == ["D", "D", "D"]
    assert nets[2:-3] == ["D" if index % 2 else "AVSS" for index in range(fingers)]
    extracted = Extracted(block)
    bars = dict(row.gates["G"])
    assert extracted.gates_on(extracted.net("met1", bars["top"].center())) == fingers


def test_right_dummy_is_mirrored_after_a_bottom_pad(build_folder):
    row = Row({"A": unit(fingers=3)}, "A")
    drawn(build_folder, row)
    last_column = row.columns[-3][0]
    # the mirrored dummy's first finger has its pad on top
    right_top = [pad for pad in row.dummy_gates if pad.left > last_column]
    assert right_top and min(pad.center().x for pad in right_top) < last_column + 0.5


def test_odd_unit_before_the_end_is_refused():
    units = {"A": unit(fingers=3), "B": unit(drain="D2")}
    with pytest.raises(HusaroError, match="unit A at position 1 of AB has 3 fingers"):
        Row(units, "AB")


@pytest.mark.parametrize("fingers", [0, 2.5, True, magic.MOS["nf_max"] + 1])
def test_unit_finger_count_outside_its_range_is_refused(fingers):
    with pytest.raises(HusaroError, match="fingers must be a whole number from 1 to 200"):
        Row({"A": unit(fingers=fingers)}, "A")


@pytest.mark.parametrize("fingers", [1, magic.MOS["nf_max"]])
def test_unit_finger_count_at_its_limits_is_taken(fingers):
    assert Row({"A": unit(fingers=fingers)}, "A").fingers == {"A": fingers}


# ---------------------------------------------------------------- narrow fingers

def test_two_net_row_too_narrow_for_bands_takes_its_straps_beside(build_folder):
    row = Row({"A": unit(w=0.42)}, "A")
    block = drawn(build_folder, row)
    diffusion = block.region("diff").bbox().to_dtype(block.layout.dbu)
    assert row.straps["AVSS"].top < diffusion.bottom
    assert row.straps["D"].bottom > diffusion.top
    extracted = Extracted(block)
    source = extracted.net("met2", row.straps["AVSS"].center())
    drain = extracted.net("met2", row.straps["D"].center())
    gate = extracted.net("met1", dict(row.gates["G"])["top"].center())
    unit_fingers = [finger for finger in extracted.fingers if finger["G"] == gate]
    assert len(unit_fingers) == 2
    assert all({finger["S"], finger["D"]} == {source, drain} for finger in unit_fingers)


@pytest.mark.parametrize("width, refused", [(1.55, True), (1.56, False)])
def test_three_net_row_needs_its_least_width(build_folder, width, refused):
    row = Row(pair(width=width), "AB")
    block = prepared(build_folder, row, "bands")
    if refused:
        with pytest.raises(HusaroError, match=r"a row of 3 nets needs fingers of at least 1\.56 um"):
            row.draw(block, 0.0, 0.0)
        return
    row.draw(block, 0.0, 0.0)
    straps = sorted(row.straps.values(), key=lambda strap: strap.bottom)
    assert [round(strap.height(), 3) for strap in straps] == [0.32, 0.32, 0.32]
    assert [round(upper.bottom - lower.top, 3) for lower, upper in zip(straps, straps[1:])] == [0.3, 0.3]


def test_dummy_of_another_pitch_is_refused(build_folder):
    class Stretched(Row):
        def dummy_request(self):
            first = self.units["A"]
            return magic.mos(first.generator, first.w, round(first.l + 0.01, 2), nf=2, topc=1, botc=0)

    row = Stretched({"A": unit(l=0.5)}, "A")
    block = prepared(build_folder, row, "stretched")
    with pytest.raises(HusaroError, match="dummy pitch"):
        row.draw(block, 0.0, 0.0)


# ---------------------------------------------------------------- gate pads of a device

def test_gate_pads_that_do_not_match_the_request_are_refused(build_folder):
    block = Block("pads", build=build_folder)
    both = magic.mos("nfet_01v8", 1.0, 0.5, nf=2, topc=1, botc=1)
    block.prepare([both])
    device = block.device(both)
    device.request = magic.mos("nfet_01v8", 1.0, 0.5, nf=2, topc=1, botc=0)
    with pytest.raises(HusaroError, match="found 2 gate pads on top and 2 at the bottom for nf 2, topc 1 and botc 0"):
        devices._pad_sides(device)


def test_gate_pads_that_alternate_are_told(build_folder):
    block = Block("pads", build=build_folder)
    short, long = magic.mos("nfet_01v8", 1.3, 0.15, nf=3, topc=1, botc=0), magic.mos("nfet_01v8", 1.3, 0.5, nf=3)
    block.prepare([short, long])
    assert block.device(short).alternating and not block.device(long).alternating
    assert (len(block.device(short).gates_top), len(block.device(short).gates_bottom)) == (1, 2)


# ---------------------------------------------------------------- mirror riser

@pytest.mark.parametrize("length", [0.15, 1.0])
def test_mirror_riser_cuts_stay_on_the_gate_bars(build_folder, length):
    mirror = Mirror("nfet_01v8", "nfet_01v8", 2.0, length, ratio=2)
    block = Block("riser", build=build_folder)
    block.prepare(mirror.requests())
    row = mirror.draw(block, 0.0, 0.0)
    dbu = block.layout.dbu
    riser = db.Region(mirror.riser.to_itype(dbu))
    bars = db.Region()
    for side, bar in row.gates["IN"]:
        bars.insert(bar.to_itype(dbu))
    cuts = block.region("via1") & riser
    assert not cuts.is_empty()
    assert (cuts - bars - db.Region([strap.to_itype(dbu) for strap in row.straps.values()])).is_empty()
    assert (block.region("via1") - block.region("met1")).is_empty()
    extracted = Extracted(block)
    gate = extracted.net("met2", mirror.riser.center())
    assert extracted.gates_on(gate) == 6


# ---------------------------------------------------------------- rings

def test_substrate_ring_keeps_implant_spacing_to_a_pfet(build_folder):
    row = Row({"A": unit("pfet_01v8", w=1.0, l=0.5)}, "A")
    block = drawn(build_folder, row, "pfet")
    well = rings.guard(block, row.box, "AVDD")
    assert isinstance(well, rings.WellRing)
    ring = rings.substrate_ring(block, well.well, "AVSS")
    psdm = block.region("psdm").merged()
    dbu = block.layout.dbu
    ring_implant = psdm.interacting(db.Region(ring.sides()["left"].to_itype(dbu)))
    inside = psdm - ring_implant
    assert not inside.is_empty()
    assert inside.space_check(round(0.38 / dbu)).is_empty()
    assert ring_implant.separation_check(inside, round(0.38 / dbu)).is_empty()
    nwell = block.region("nwell")
    assert ring_implant.separation_check(nwell, round(0.13 / dbu)).is_empty()


def test_substrate_ring_round_an_untapped_well_is_refused(build_folder):
    row = Row({"A": unit("pfet_01v8", w=1.0, l=0.5)}, "A")
    block = drawn(build_folder, row, "floating")
    with pytest.raises(HusaroError, match="has no n\\+ tap; draw an n-well ring"):
        rings.substrate_ring(block, row.box, "AVSS")


def test_guard_of_nfets_is_a_substrate_ring(build_folder):
    row = Row({"A": unit()}, "A")
    block = drawn(build_folder, row, "nfets")
    ring = rings.guard(block, row.box, "AVSS")
    assert type(ring) is rings.Ring


def test_guard_round_both_diffusions_is_refused(build_folder):
    nfets, pfets = Row({"A": unit()}, "A"), Row({"A": unit("pfet_01v8", l=0.5, w=1.0)}, "A")
    block = Block("mixed", build=build_folder)
    block.prepare(nfets.requests() + pfets.requests())
    nfets.draw(block, 0.0, 0.0)
    pfets.draw(block, nfets.box.right + 2.0, 0.0)
    with pytest.raises(HusaroError, match="both n\\+ and p\\+ diffusion"):
        rings.guard(block, nfets.box + pfets.box, "AVSS")


def test_filled_nwell_ring_round_nfets_is_refused(build_folder):
    row = Row({"A": unit()}, "A")
    block = drawn(build_folder, row, "nfets")
    with pytest.raises(HusaroError, match="n\\+ diffusion .* in the well"):
        rings.nwell_ring(block, row.box, "AVDD", filled=True)


@pytest.mark.parametrize("size, cuts", [(0.165, None), (0.17, 1)])
def test_ring_side_just_too_short_for_a_contact_is_refused(tmp_path, size, cuts):
    block = Block("tiny", build=tmp_path)
    around = wiring.box(0.0, 0.0, size, size)
    if cuts is None:
        with pytest.raises(HusaroError, match="too short for a contact"):
            rings.substrate_ring(block, around, "AVSS")
        return
    ring = rings.substrate_ring(block, around, "AVSS")
    bottom = db.Region(ring.sides()["bottom"].to_itype(block.layout.dbu))
    assert (block.region("licon") & bottom).count() == cuts


def test_device_of_no_known_generator_is_refused(tmp_path):
    request = magic.Request("nfet_nokit", (("l", 0.15), ("nf", 2), ("w", 1.0)))
    with pytest.raises(HusaroError, match="unknown device 'nfet_nokit'"):
        devices.load(Block("unknown", build=tmp_path).layout, request, tmp_path / "missing.gds")
