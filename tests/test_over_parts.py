# ----------------------------------------------------------------
# test_over_parts.py: gallery cells of tracks and an array above a part
# ----------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro.checks import guard

ROOT = Path(__file__).resolve().parents[1]
GALLERY = ROOT / "blocks" / "primitives"


def load(name):
    spec = importlib.util.spec_from_file_location(f"gallery_{name}", GALLERY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tracks = load("tracks_over_mirror")
array = load("array_over_strips")
gridded = load("grid_over_mirror")


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    return tracks.build(build=tmp_path_factory.mktemp("tracks"))


@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    block = array.build(build=folder)
    gds, _ = block.write(folder / "array.gds", folder / "array.json")
    return block, gds


def region(block, layer):
    return block.region(layer).merged()


# ---------------------------------------------------------------- tracks over the mirror

def test_every_port_has_a_track_over_the_devices(mirror):
    dbu = mirror.layout.dbu
    gates = region(mirror, "diff") & region(mirror, "poly")
    assert {net for net, _ in mirror.router.tracks} == set(tracks.PORTS)
    for (net, _), track in mirror.router.tracks.items():
        over = db.Region(track.box().to_itype(dbu)) & gates
        assert not over.is_empty(), f"the track of {net} crosses no gate"


def test_ports_are_labelled_on_their_tracks(mirror):
    index = mirror.layer("met3.label")
    found = {shape.text.string: shape.dtext.position() for shape in mirror.top.shapes(index).each()}
    assert set(found) == set(tracks.PORTS)
    for net, point in found.items():
        assert mirror.router.tracks[(net, "all")].box().contains(point), net


# ---------------------------------------------------------------- AVSS grid over the mirror

@pytest.fixture(scope="module")
def grid_mirror(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid")
    block = gridded.build(build=folder)
    gds, _ = block.write(folder / "grid.gds", folder / "grid.json")
    return block, gds


def test_avss_straps_lie_over_the_devices_and_are_one_net(grid_mirror):
    block, gds = grid_mirror
    dbu = block.layout.dbu
    straps = block.grid.straps
    assert {strap.net for strap in straps} == {"AVSS"}
    assert {strap.layer for strap in straps} == {"met3", "met4"}
    assert all(strap.cuts > 0 for strap in straps)
    gates = region(block, "diff") & region(block, "poly")
    over = db.Region()
    for strap in straps:
        over.insert(strap.area.to_itype(dbu))
    assert not (over & gates).is_empty()
    # every strap lies on the net of the AVSS port
    nets = guard.Nets.read(gds)
    (avss,) = {net.cluster_id for text, _, _, net in nets.labels() if text == "AVSS"}
    for strap in straps:
        centre = strap.area.center()
        net = nets.l2n.probe_net(nets.layers[strap.layer], db.DPoint(centre.x, centre.y))
        assert net is not None and net.cluster_id == avss, strap


# ---------------------------------------------------------------- array over the strips

def test_array_lies_over_the_strips(stacked):
    block, _ = stacked
    dbu = block.layout.dbu
    plates = region(block, "capm")
    strips = region(block, "poly") & plates
    # most of the plates' area lies over poly strips
    assert strips.area() > 0.3 * plates.area()
    assert (plates - db.Region(block.plane.to_itype(dbu))).is_empty()


def test_plates_of_in_pass_the_guard_plate_verdict(stacked):
    _, gds = stacked
    nets = guard.Nets.read(gds)
    verdict = guard.plates(nets, nets.labelled("IN"), nets.labelled("AVSS"))
    assert verdict.passed, verdict.text


def test_one_avss_label_on_the_ring(stacked):
    block, _ = stacked
    texts = []
    for name in ("met1", "met2", "met3", "met4"):
        texts += [shape.text.string for shape in block.top.shapes(block.layer(f"{name}.label")).each()
                  if shape.is_text()]
    assert sorted(texts) == sorted(["A", "B", "AVSS", "IN", "PRE", "PHDR"])


def test_a_stranger_device_is_refused(tmp_path):
    text = (GALLERY / "array_over_strips.spice").read_text().replace(
        ".ends", "XM1 A IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends")
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    with pytest.raises(HusaroError, match=re.escape("draws strips and MiM capacitors only, not XM1")):
        array.split(broken, tmp_path)


def test_a_cell_without_capacitors_is_refused(tmp_path):
    lines = [line for line in (GALLERY / "array_over_strips.spice").read_text().splitlines()
             if not line.startswith("XC")]
    broken = tmp_path / "broken.spice"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(HusaroError, match="holds no sky130_fd_pr__cap_mim_m3_1"):
        array.split(broken, tmp_path)
