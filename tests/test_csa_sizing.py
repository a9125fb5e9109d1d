# ----------------------------------------------------------------
# test_csa_sizing.py: channel sizing against schematic and benches
# ----------------------------------------------------------------

import dataclasses
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from husaro import HusaroError
from husaro import netlist
from husaro.sizing import lookup, table_path

from conftest import run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "sizing"
NETLIST = ROOT / "build" / "netlist" / "csa_channel.spice"
BENCHES = ROOT / "benches" / "csa_channel"
RESET_LOOP = Path(__file__).parent / "cases" / "sizing" / "reset_loop.sp"
SWITCH_ACROSS = Path(__file__).parent / "cases" / "sizing" / "switch_across.sp"
BIAS_NODES = Path(__file__).parent / "cases" / "sizing" / "bias_nodes.sp"
PARAMS = {"vdd": 1.8, "cdet": "10p", "qin": "20f"}
PREFIX = "sky130_fd_pr__"

spec = importlib.util.spec_from_file_location("csa_sizing", ROOT / "blocks" / "csa_channel" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


@pytest.fixture(scope="module")
def nominal():
    """Devices, strips, tables and operating point at tt, 27 C."""
    devices, strips = sizing.size(TABLES)
    table = sizing.Corner("tt", 27, TABLES)
    return devices, strips, table, sizing.evaluate(devices, table)


# ---------------------------------------------------------------- schematic

def kind(instance):
    model = instance.model.lower()
    if "cap_mim" in model:
        return "MiM"
    if "fet" in model or instance.name[0] in "mM":
        return "MOS"
    if "res_" in model or instance.name[0] in "rR":
        return "resistor"
    return None


def dummy(instance):
    """A layout dummy: a MOS device whose gate sits on a rail and whose source is its drain."""
    if kind(instance) != "MOS":
        return False
    drain, gate, source = instance.nodes[:3]
    return gate in ("AVSS", "AVDD") and drain == source


def test_dummy_needs_rail_gate_and_shorted_channel():
    device = netlist.Instance("XMD", ["D1", "AVSS", "D1", "AVSS"], "sky130_fd_pr__nfet_01v8")
    assert dummy(device)
    assert not dummy(netlist.Instance("XMD", ["D1", "VCN", "D1", "AVSS"], "sky130_fd_pr__nfet_01v8"))
    assert not dummy(netlist.Instance("XMD", ["D1", "AVSS", "PRE", "AVSS"], "sky130_fd_pr__nfet_01v8"))
    assert not dummy(netlist.Instance("XRD", ["A", "A", "AVSS"], "sky130_fd_pr__res_high_po_0p35"))


def test_schematic_holds_the_sizes():
    circuit = netlist.read(NETLIST, "csa_channel")
    expected = dict(sizing.sizes(TABLES))
    for name, side in (("XCF", sizing.CF_SIDE), ("XC2", sizing.C2_SIDE)):
        expected[name] = ("cap_mim_m3_1", side, side, None)
    problems = []
    for name, (model, width, length, fingers) in expected.items():
        instance = circuit.instances.get(name)
        if instance is None:
            problems.append(f"{name}: missing from the schematic, sized as {model}")
            continue
        if instance.model != PREFIX + model:
            problems.append(f"{name}: model {instance.model} in the schematic, {PREFIX + model} from the sizing")
        for key, value in (("w", width), ("l", length), ("nf", fingers)):
            if value is None:
                continue
            found = instance.params.get(key)
            if found is None or abs(found - value) > 1e-6:
                problems.append(f"{name}: {key.upper()} {found} in the schematic, {value} from the sizing")
        for key in ("mult", "m", "mf"):
            if instance.params.get(key, 1) != 1:
                problems.append(f"{name}: {key} {instance.params[key]} in the schematic, 1 from the sizing")
    extra = [f"{name}: {kind(instance)} {instance.model} in the schematic, not in the sizing"
             for name, instance in circuit.instances.items()
             if kind(instance) and name not in expected and not dummy(instance)]
    assert not problems + extra, "\n".join(problems + extra)


# ---------------------------------------------------------------- gain and current

def test_gain_matches_pulse_bench(nominal, tmp_path):
    predicted = nominal[3]["gain"]
    figures, _ = run_channel_deck(tmp_path, BENCHES / "pulse.sp", NETLIST, PARAMS)
    if "gain_mv_fc" not in figures:
        pytest.fail(f"pulse.sp gave no gain: {figures}", pytrace=False)
    print(f"gain: predicted {predicted:.3f}, simulated {figures['gain_mv_fc']:.3f} mV/fC")
    assert predicted == pytest.approx(figures["gain_mv_fc"], rel=0.015)


def test_current_matches_supply_bench(nominal, tmp_path):
    predicted = nominal[3]["current"] * 1e6
    figures, _ = run_channel_deck(tmp_path, BENCHES / "supply.sp", NETLIST, PARAMS)
    if "current_ua" not in figures:
        pytest.fail(f"supply.sp gave no current: {figures}", pytrace=False)
    print(f"current: predicted {predicted:.1f}, simulated {figures['current_ua']:.1f} uA")
    assert predicted == pytest.approx(figures["current_ua"], rel=0.03)


# ---------------------------------------------------------------- reset loop
# A 1 uA, 1 ns pulse into IN in reset; after it ends, v(IN) rings down at the
# loop's poles, found by a matrix pencil fit of order 3.

def pencil(samples, step, order):
    """Poles of a sum of ORDER exponentials through uniform SAMPLES."""
    rows = len(samples) // 2
    hankel = np.array([samples[index:index + rows + 1] for index in range(len(samples) - rows)])
    basis = np.linalg.svd(hankel, full_matrices=False)[2][:order].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    return np.log(roots.astype(complex)) / step


# The sizing's three-node loop is held to 10 %: the damping window 0.8 to 1.2
# is 20 % either side of the target, and half of it is left to the spread over
# corners and temperatures (0.99 to 1.13 predicted). The simulated damping must
# also lie in the window itself at every corner and temperature.
LOOP_CORNERS = [(corner, temp) for temp in sizing.TEMPERATURES for corner in sizing.CORNERS]


@pytest.mark.parametrize("corner, temp", LOOP_CORNERS)
def test_damping_matches_reset_loop(nominal, tmp_path, corner, temp):
    devices, strips, _, _ = nominal
    predicted = sizing.evaluate(devices, sizing.Corner(corner, temp, TABLES))["damping"]
    figures, _ = run_channel_deck(tmp_path, RESET_LOOP, NETLIST, PARAMS, corner=corner, temp=temp)
    low, high = sizing.M1_WINDOW
    if not low * 1e6 <= figures.get("m1_ua", 0) <= high * 1e6:
        pytest.fail(f"M1 current {figures.get('m1_ua')} uA outside the bench window in reset", pytrace=False)
    data = np.loadtxt(tmp_path / "response.txt")
    time, response = data[:, 0], data[:, 1]

    # every fourth point, 20 ps apart
    tail = np.flatnonzero(time >= 2.1e-9)[::4]
    samples = response[tail] / np.abs(response).max()
    poles = pencil(samples, time[tail[1]] - time[tail[0]], 3)

    # the fit must rebuild the response
    modes = np.exp(np.outer(time[tail] - time[tail[0]], poles))
    residue = samples - (modes @ np.linalg.lstsq(modes, samples.astype(complex), rcond=None)[0]).real
    if np.abs(residue).max() > 0.01:
        pytest.fail(f"three poles {poles} leave {np.abs(residue).max():.3f} of the response", pytrace=False)
    # a real pole ten times slower than the loop's is the cascode gates' bias settling
    loop = [pole for pole in poles if abs(pole) > 0.1 * np.abs(poles).max()]
    simulated = sizing.damping_of(np.array(loop if len(loop) >= 2 else poles))
    print(f"reset loop damping at {corner}, {temp} C: simulated {simulated:.3f}, predicted {predicted:.3f}; poles "
          + ", ".join(f"{pole:.3e}" for pole in poles))
    low, high = sizing.DAMPING_RANGE
    if not low <= simulated <= high:
        pytest.fail(f"reset loop damping {simulated:.3f} simulated, outside {low} to {high}", pytrace=False)
    assert simulated == pytest.approx(predicted, rel=0.10), \
        f"reset loop damping {simulated:.3f} simulated, {predicted:.3f} predicted"


@pytest.mark.parametrize("poles, expected", [
    # a pair at 60 degrees from the real axis, with a faster real pole either side of it in the list
    ([-1 + 1.7320508j, -1 - 1.7320508j, -10], 0.5),
    ([-10, -1 + 1.7320508j, -1 - 1.7320508j], 0.5),
    # two real poles at 1 and 4: (1 + 4) / (2 * 2), whatever their order, with a faster third
    ([-1, -4, -40], 1.25),
    ([-40, -4, -1], 1.25),
])
def test_damping_of_poles(poles, expected):
    assert sizing.damping_of(np.array(poles, dtype=complex)) == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------- limits

STEP = 0.001
WINDOW = re.compile(r"\$?supply_ua < ([\d.]+) or \$?supply_ua > ([\d.]+) or \$?pre_dc\w* < ([\d.]+) or \$?pre_dc\w* > ([\d.]+)")


@pytest.mark.parametrize("bench", ["pulse", "reset", "linearity", "noise"])
def test_windows_match_bench(bench):
    found = WINDOW.findall((BENCHES / f"{bench}.sp").read_text())
    assert found, f"{bench}.sp holds no operating point window"
    for window in found:
        m1_low, m1_high, pre_low, pre_high = map(float, window)
        assert (m1_low * 1e-6, m1_high * 1e-6) == pytest.approx(sizing.SUPPLY_WINDOW)
        assert (pre_low, pre_high) == pytest.approx(sizing.PRE_WINDOW)


def moved(nominal, **figures):
    devices, strips, table, point = nominal
    gain_low, gain_high, current_limit = sizing.limits()
    return sizing.faults({**point, **figures}, devices, strips, table, (gain_low, gain_high), current_limit)


def test_real_point_passes(nominal):
    assert moved(nominal) == []


@pytest.mark.parametrize("figure, index, scale, offset, label", [
    ("gain", 0, 1.0, -STEP, "gain"),
    ("gain", 1, 1.0, STEP, "gain"),
    ("current", 2, 1e-6, 0.1, "current"),
    ("acquisition_current", 2, 1e-6, 0.1, "current in acquisition"),
])
def test_limit_just_past(nominal, figure, index, scale, offset, label):
    # a current at the 600 uA limit also lies outside the benches' 440 to 550 uA window
    edge = sizing.limits()[index]
    found = [text for text in moved(nominal, **{figure: (edge + offset) * scale}) if "bench window" not in text]
    assert len(found) == 1 and found[0].startswith(label), found
    assert [text for text in moved(nominal, **{figure: (edge - offset) * scale}) if "bench window" not in text] == []


@pytest.mark.parametrize("figure, window, step, label", [
    ("damping", sizing.DAMPING_RANGE, STEP, "damping"),
    ("m1_current", sizing.M1_WINDOW, 0.1e-6, "M1 current"),
    ("acquisition_current", sizing.SUPPLY_WINDOW, 0.1e-6, "supply current"),
    ("restored", sizing.PRE_WINDOW, STEP, "restored level"),
])
def test_window_just_past(nominal, figure, window, step, label):
    low, high = window
    for outside in (low - step, high + step):
        found = moved(nominal, **{figure: outside})
        assert len(found) == 1 and found[0].startswith(label), found
    for inside in (low + step, high - step):
        assert moved(nominal, **{figure: inside}) == []


@pytest.mark.parametrize("narrow", ["XCS", "XCL"])
def test_filter_just_past(nominal, narrow):
    devices, strips, table, point = nominal
    node = {"XCS": "split_gate", "XCL": "load_gate"}[narrow]
    corner = sizing.filter_corner(devices, strips, table, point[node], narrow)
    gain_low, gain_high, current_limit = sizing.limits()
    for factor, count in ((1 + 1e-4, 1), (1 - 1e-4, 0)):
        width = devices[narrow].width * corner / (sizing.FILTER_LIMIT * factor)
        changed = {**devices, narrow: dataclasses.replace(devices[narrow], width=width)}
        found = sizing.faults(point, changed, strips, table, (gain_low, gain_high), current_limit)
        assert len(found) == count and all(f"filter {narrow} " in text for text in found), found


# ---------------------------------------------------------------- main

@pytest.mark.parametrize("made", [True, False])
def test_main_names_missing_table(tmp_path, capsys, made):
    folder = tmp_path / "tables"
    if made:
        folder.mkdir()
    assert sizing.main(["--tables", str(folder)]) == 2
    assert str(table_path(folder, "nfet_01v8", "tt", 27)) in capsys.readouterr().err


@pytest.mark.parametrize("corner, temp", [("tt", -20), ("ff", 85)])
def test_main_flags_one_corner(monkeypatch, capsys, corner, temp):
    evaluate = sizing.evaluate

    def shifted(devices, table, *others):
        point = evaluate(devices, table, *others)
        if (table.corner, table.temp) == (corner, temp):
            point["gain"] = sizing.limits()[1] + 0.01
        return point

    monkeypatch.setattr(sizing, "evaluate", shifted)
    assert sizing.main(["--tables", str(TABLES)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"sizing: {corner}, {temp} C: gain "), lines


def test_main_flags_current_limit(monkeypatch, capsys):
    gain_low, gain_high, current_limit = sizing.limits()
    monkeypatch.setattr(sizing, "limits", lambda: (gain_low, gain_high, 450.0))
    assert sizing.main(["--tables", str(TABLES)]) == 1
    lines = capsys.readouterr().err.splitlines()
    # each corner and temperature misses twice: in reset, the row's figure, and in acquisition
    assert len(lines) == 18 and all("above 450" in line for line in lines), lines
    assert sum(": current in acquisition " in line for line in lines) == 9, lines
    assert sum(re.search(r"C: current \d", line) is not None for line in lines) == 9, lines


def test_main_passes_real_tables(capsys):
    assert sizing.main(["--tables", str(TABLES)]) == 0
    output = capsys.readouterr()
    assert output.err == "" and "damping" in output.out


# ---------------------------------------------------------------- tables

def test_garbled_table(tmp_path, capsys):
    for model in ("nfet_01v8", "nfet_01v8_lvt"):
        table_path(tmp_path, model, "tt", 27).symlink_to(table_path(TABLES, model, "tt", 27))
    data = table_path(TABLES, "pfet_01v8", "tt", 27).read_bytes()
    garbled = table_path(tmp_path, "pfet_01v8", "tt", 27)
    garbled.write_bytes(data[:len(data) // 2])
    with pytest.raises(HusaroError, match="garbled"):
        lookup("pfet_01v8", "tt", 27, tmp_path)
    with pytest.raises(HusaroError, match="garbled"):
        sizing.size(tmp_path)
    assert sizing.main(["--tables", str(tmp_path)]) == 2
    assert str(garbled) in capsys.readouterr().err


# ---------------------------------------------------------------- loss budget at cap high

def spread_point(corner="tt", temp=27, supply=1.8, cap="high", loss=0.02, headroom=None):
    margins_of = headroom or {"XM1": 0.2}
    return {"corner": corner, "temp": temp, "supply": supply, "cap": cap, "loss": loss,
            "headroom": {"baseline": dict(margins_of), "full_scale": dict(margins_of)}}


@pytest.mark.parametrize("supply", [1.62, 1.8])
def test_budget_just_past(supply):
    budget = sizing.LOSS_BUDGET
    assert sizing.over_budget([spread_point(supply=supply, loss=budget - 1e-5)]) == []
    found = sizing.over_budget([spread_point(supply=supply, loss=budget + 1e-5)])
    assert len(found) == 1 and found[0].startswith(f"tt, 27 C, {supply:g} V: loss 2.50 %"), found


def test_budget_held_at_its_points_only():
    points = [spread_point(temp=85, loss=0.05), spread_point(cap="typical", loss=0.05),
              spread_point("ff", 85, 1.62, loss=0.05)]
    found = sizing.over_budget(points)
    assert found == ["ff, 85 C, 1.62 V: loss 5.00 % above 2.5 %"]


def test_budget_names_a_loss_that_is_no_number():
    assert len(sizing.over_budget([spread_point(loss=float("nan"))])) == 1


def test_budget_refuses_a_point_without_its_loss():
    point = spread_point()
    del point["loss"]
    with pytest.raises(KeyError):
        sizing.over_budget([point])


def test_loss_matches_pulse_bench_at_tt(nominal, tmp_path):
    # the bench at the kit's hh section (tt devices, res and cap high) against the model's sum at 27 C
    devices, _, table, _ = nominal
    point = sizing.evaluate(devices, table, 1.8, "high")
    figures, _ = run_channel_deck(tmp_path, BENCHES / "pulse.sp", NETLIST, PARAMS, corner="hh")
    if "gain_mv_fc" not in figures:
        pytest.fail(f"pulse.sp gave no gain: {figures}", pytrace=False)
    simulated = 1 - figures["gain_mv_fc"] / point["ideal_gain"]
    print(f"loss at cap high: predicted {point['loss'] * 100:.2f} %, simulated {simulated * 100:.2f} %")
    assert point["ideal_gain"] == pytest.approx(1e-12 / (sizing.capacitor.capacitance(9.47, 9.47, "high") * 1e-15))
    assert point["loss"] == pytest.approx(simulated, rel=0.25)


def test_switch_capacitance_across_cf(tmp_path):
    circuit = netlist.read(NETLIST, "csa_channel")
    width, length = (circuit.instances["XMR"].params[key] for key in ("w", "l"))
    figures, _ = run_channel_deck(tmp_path, SWITCH_ACROSS, "", {"w": width, "l": length})
    assert 0 <= figures["across_ff"] < 0.5


BUDGET_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="the loss at cap high is 2.8 to 3.1 % at 1.8 V and up to 9 % at 1.62 V "
                                       "by the model (misses:case:loss_budget)")


@BUDGET_MISS
def test_design_holds_the_loss_budget(nominal):
    devices, _, _, _ = nominal
    points = [sizing.evaluate(devices, sizing.Corner(corner, 27, TABLES), supply, "high")
              for corner in sizing.CORNERS for supply in sizing.SUPPLIES]
    assert sizing.over_budget(points) == []


# ---------------------------------------------------------------- headroom

def test_headroom_just_past_at_the_locked_supply():
    bound = sizing.HEADROOM
    assert sizing.short_of_headroom([spread_point(cap="typical", headroom={"XMK": bound + 1e-4})]) == []
    found = sizing.short_of_headroom([spread_point(cap="typical", headroom={"XMK": bound - 1e-4})])
    assert len(found) == 2 and all("XMK 100 mV under 100 mV" in text for text in found), found


def test_headroom_just_past_at_a_crossing():
    assert sizing.short_of_headroom([spread_point("ss", 85, 1.62, "typical", headroom={"XML": 1e-4})]) == []
    found = sizing.short_of_headroom([spread_point("ss", 85, 1.62, "typical", headroom={"XML": -1e-4})])
    assert len(found) == 2 and found[0] == "ss, 85 C, 1.62 V, baseline: XML -0 mV under 0 mV", found
    assert sizing.short_of_headroom([spread_point("ss", 27, 1.62, "typical", headroom={"XML": -0.5})]) == []


@pytest.mark.parametrize("order", [("XMK", "XML"), ("XML", "XMK")])
def test_headroom_names_the_short_device_in_either_order(order):
    margins_of = {name: {"XMK": 0.05, "XML": 0.2}[name] for name in order}
    found = sizing.short_of_headroom([spread_point(cap="typical", headroom=margins_of)])
    assert [text.split(": ")[1].split()[0] for text in found] == ["XMK", "XMK"]


def test_headroom_names_a_margin_that_is_no_number():
    assert len(sizing.short_of_headroom([spread_point(cap="typical", headroom={"XM1": float("nan")})])) == 2


def test_headroom_refuses_a_point_without_its_margins():
    point = spread_point(cap="typical")
    del point["headroom"]
    with pytest.raises(KeyError):
        sizing.short_of_headroom([point])


def test_headroom_nodes_match_the_schematic(nominal, tmp_path):
    # the bias nodes do not move with the reset, so the .op in reset holds them
    nodes = nominal[3]["nodes"]
    figures, _ = run_channel_deck(tmp_path, BIAS_NODES, NETLIST, PARAMS)
    for name in ("IBIAS", "VBP", "VBL", "VBPC", "VCN"):
        print(f"{name}: predicted {nodes[name]:.3f}, simulated {figures[name.lower() + '_v']:.3f} V")
        assert nodes[name] == pytest.approx(figures[name.lower() + "_v"], abs=0.03), name


HEADROOM_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                  reason="XML keeps 50 to 55 mV at every locked corner, XMK -16 to 42 mV at 120 fC, "
                                         "and XMLC -12 mV at ss, 85 C, 1.62 V (misses:case:headroom)")


@HEADROOM_MISS
def test_design_holds_its_headroom(nominal):
    devices, _, _, _ = nominal
    points = [sizing.evaluate(devices, sizing.Corner(corner, temp, TABLES), supply)
              for corner in sizing.CORNERS for temp in sizing.TEMPERATURES for supply in sizing.SUPPLIES]
    assert sizing.short_of_headroom(points) == []


# ---------------------------------------------------------------- filters' noise

STRIPS_LINE = re.compile(r"^noise of strips: (\w+) ([0-9.]+) e rms")


@pytest.fixture(scope="module")
def hot():
    devices, strips = sizing.size(TABLES)
    table = sizing.Corner("tt", sizing.NOISE_TEMPERATURE, TABLES)
    point = sizing.evaluate(devices, table)
    return devices, strips, table, point


def test_filter_noise_matches_the_noise_bench(hot, tmp_path):
    # the noise bench on the schematic at tt and 85 C, its strips gathered by the bench's post script
    import subprocess
    import sys
    devices, strips, table, point = hot
    model = sizing.filter_noise(point, devices, strips, table)
    _, output = run_channel_deck(tmp_path, BENCHES / "noise.sp", NETLIST, {"vdd": 1.8, "cdet": "10p"},
                                 temp=sizing.NOISE_TEMPERATURE)
    (tmp_path / "run.log").write_text(output)
    result = subprocess.run([sys.executable, str(BENCHES / "contributors.py"), str(tmp_path / "run.log"),
                             "--schematic", str(NETLIST)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"contributors.py failed: {result.stderr}", pytrace=False)
    simulated = {match[1]: float(match[2]) for match in map(STRIPS_LINE.match, result.stdout.splitlines()) if match}
    print(f"filters' ENC at 85 C: model {model['split']['enc']:.1f} and {model['load']['enc']:.1f} e, "
          f"bench {simulated.get('xrs')} and {simulated.get('xrl')} e")
    assert set(simulated) == {"xrs", "xrl"}
    assert model["split"]["enc"] == pytest.approx(simulated["xrs"], rel=0.25)
    assert model["load"]["enc"] == pytest.approx(simulated["xrl"], rel=0.25)


def test_filter_noise_by_hand(hot):
    # e C_in (gm / gm1) sqrt(4kTR) pi fc sqrt(tau / 2) / q from the model's own figures
    devices, strips, table, point = hot
    figures = sizing.filter_noise(point, devices, strips, table)["split"]
    kelvin = sizing.NOISE_TEMPERATURE + 273.15
    hand = (2.718281828 * point["input_capacitance"] * figures["gm"] / point["m1_gm"]
            * (4 * 1.380649e-23 * kelvin * figures["resistance"]) ** 0.5 * 3.14159265 * figures["corner"]
            * (50e-9 / 2) ** 0.5 / 1.602176634e-19)
    assert figures["enc"] == pytest.approx(hand, rel=1e-6)
    assert figures["corner"] == pytest.approx(1 / (2 * 3.14159265 * figures["resistance"] * figures["capacitance"]),
                                              rel=1e-6)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_filter_noise_falls_with_more_capacitance(hot, monkeypatch, scale):
    # fc falls as 1 / C, so the noise does too; the capacitor's width scales its part of C
    devices, strips, table, point = hot
    before = sizing.filter_noise(point, devices, strips, table)
    wider = dict(devices)
    for name in ("XCS", "XCL"):
        wider[name] = dataclasses.replace(devices[name], width=devices[name].width * scale)
    after = sizing.filter_noise(point, wider, strips, table)
    for name in ("split", "load"):
        assert (after[name]["enc"] < before[name]["enc"]) is (scale > 1)
        assert after[name]["enc"] * after[name]["capacitance"] == pytest.approx(
            before[name]["enc"] * before[name]["capacitance"], rel=1e-6)
