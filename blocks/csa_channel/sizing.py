# ----------------------------------------------------------------
# sizing.py: gm/ID sizing of the charge-sensitive channel
# ----------------------------------------------------------------

import argparse
import json
import math
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from husaro import HusaroError  # noqa: E402
from husaro import capacitor  # noqa: E402
from husaro import resistor  # noqa: E402
from husaro.sizing import CORNERS, TEMPERATURES, lookup  # noqa: E402

LIMITS = ROOT / "signoff" / "csa_channel.limits.toml"

# ---------------------------------------------------------------- specification

SUPPLY     = 1.8
SUPPLIES   = (1.62, 1.8)
REFERENCE  = 10e-6
DETECTOR   = 10e-12
RESTORE    = 1.0
FULL_SCALE = 120e-15
CF_SIDE    = 9.47
C2_SIDE    = 7.76

# ---------------------------------------------------------------- design choices

M1_CURRENT       = 400e-6
SPLIT_SHARE      = 0.8
FOLLOWER_CURRENT = 60e-6
SPLIT_UNIT       = 10e-6
LOAD_UNIT        = 5e-6
MIRROR_UNIT      = 5e-6
CASCODE_BIAS     = 20e-6
LOAD_CASCODE_BIAS = 20e-6

M1_GM_ID         = 20.7
SPLIT_GM_ID      = 4.5
LOAD_GM_ID       = 15.0
LOAD_CASCODE_GM_ID = 10.0
LOAD_CASCODE_LENGTH = 1.0
CASCODE_GM_ID    = 17.0
CASCODE_LENGTH   = 0.5
# VCN's diode is short, so that 20 uA keeps it a narrow device
DIODE_LENGTH     = 1.0
FOLLOWER_GM_ID   = 17.0
FOLLOWER_LENGTH  = 1.0
MIRROR_GM_ID     = 17.5

M1_DRAIN         = 0.30
LOAD_DROP        = 0.15
DAMPING          = 1.0
DAMPING_RANGE    = (0.8, 1.2)
FILTER_CORNER    = 40e3
FILTER_LIMIT     = 50e3
FILTER_RESISTANCE = 540e3
# cascode gate decoupling, gate widths in um
DECOUPLING       = {"XCN": 107.88, "XCPC": 49.68}

FINGER    = 10.0
SWITCH_FINGER = 2.2
FINGER_GRID = 0.01
MIN_FINGER  = 0.42
GRID      = 0.05
STRIP     = 40.0

# gain loss at cap high on the schematic, and Vds - Vdsat of every device
LOSS_BUDGET      = 0.025
LOSS_TEMPERATURE = 27
LOSS_CROSSINGS   = (("ff", 85, 1.62),)
HEADROOM         = 0.100
HEADROOM_CROSSINGS = (("ss", 85, 1.62), ("ff", 85, 1.62))

# windows that every bench holds the operating point to
M1_WINDOW  = (350e-6, 450e-6)
SUPPLY_WINDOW = (440e-6, 550e-6)
PRE_WINDOW = (1.1, 1.45)

ELECTRON = 1.602177e-19

# ---------------------------------------------------------------- devices


@dataclass
class Device:
    name:  str
    model: str
    width: float
    length: float
    fingers: int

    @property
    def finger(self):
        return self.width / self.fingers


def round_grid(value):
    return round(round(value / GRID) * GRID, 4)


def fingers_for(width):
    """An even count of fingers of at most FINGER um, as the row primitive draws them in pairs."""
    return 2 * max(1, math.ceil(width / (2 * FINGER) - 1e-9))


# ---------------------------------------------------------------- tables


class Corner:
    """The three device tables at one corner and temperature."""

    def __init__(self, corner, temp, folder):
        self.corner = corner
        self.temp = temp
        self.tables = {name: lookup(name, corner, temp, folder)
                       for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")}

    def value(self, model, quantity, vgs, vds, vsb, length):
        result = float(self.tables[model].lookup(quantity, VGS=vgs, VDS=vds, VSB=vsb, L=length))
        if not math.isfinite(result):
            raise HusaroError(f"{model} at {self.corner}, {self.temp} C: no {quantity} at VGS {vgs:.3f}, "
                              f"VDS {vds:.3f}, VSB {vsb:.3f}, L {length}")
        return result

    def vgs(self, model, density, vds, vsb, length):
        result = float(self.tables[model].lookupVGS(ID_W=density, VDS=vds, VSB=vsb, L=length))
        if not math.isfinite(result):
            raise HusaroError(f"{model} at {self.corner}, {self.temp} C: no VGS for {density * 1e6:.3f} uA/um "
                              f"at VDS {vds:.3f}, VSB {vsb:.3f}, L {length}")
        return result

    def diode(self, model, density, length, vsb=0.0):
        vgs = self.vgs(model, density, 0.9, vsb, length)
        for _ in range(4):
            vgs = self.vgs(model, density, vgs, vsb, length)
        return vgs

    def density(self, model, gm_id, vds, vsb, length):
        result = float(self.tables[model].lookup("ID_W", GM_ID=gm_id, VDS=vds, VSB=vsb, L=length))
        if not math.isfinite(result) or result <= 0:
            raise HusaroError(f"{model} at {self.corner}, {self.temp} C: gm/ID {gm_id} is out of reach at L {length}")
        return result

    def current(self, device, vgs, vds, vsb=0.0):
        density = self.value(device.model, "ID", vgs, vds, vsb, device.length) / 5.0
        return density * device.width

    def small_signal(self, device, current, vds, vsb=0.0):
        vgs = self.vgs(device.model, current / device.width, vds, vsb, device.length)
        scale = device.width / 5.0
        names = ("GM", "GMB", "GDS", "CGG", "CGD", "CDD")
        return {"vgs": vgs, **{name.lower(): self.value(device.model, name, vgs, vds, vsb, device.length) * scale
                               for name in names}}


# ---------------------------------------------------------------- sizing


def strip_resistance(length=STRIP):
    return resistor.strip_resistance(length)


def size(folder):
    """Every device of the channel, sized at tt and 27 C."""
    table = Corner("tt", 27, folder)
    devices = {}

    def add(name, model, width, length, fingers):
        # each finger on Magic's 0.01 um grid
        finger = round(round(width / fingers / FINGER_GRID) * FINGER_GRID, 2)
        devices[name] = Device(name, model, round(finger * fingers, 4), length, fingers)
        return devices[name]

    # input device, in two-finger units of 10 um, as wide as M1_GM_ID asks
    density = table.density("nfet_01v8", M1_GM_ID, M1_DRAIN, 0.0, 0.5)
    width = 2 * FINGER * round(M1_CURRENT / density / (2 * FINGER))
    add("XM1", "nfet_01v8", width, 0.5, int(width / FINGER))

    # split source and its diode, in two-finger units of SPLIT_UNIT
    split = SPLIT_SHARE * M1_CURRENT
    density = table.density("pfet_01v8", SPLIT_GM_ID, 1.4, 0.0, 4.0)
    unit = 2 * SPLIT_UNIT / 2 / density
    count = round(split / SPLIT_UNIT)
    add("XMS", "pfet_01v8", unit * count, 4.0, 2 * count)
    add("XMPB", "pfet_01v8", unit, 4.0, 2)
    add("XMP5", "pfet_01v8", unit * CASCODE_BIAS / SPLIT_UNIT, 4.0, 2)

    # output branch: load, its diode and both cascodes
    load = M1_CURRENT - split
    density = table.density("pfet_01v8", LOAD_GM_ID, LOAD_DROP, 0.0, 1.0)
    unit = LOAD_UNIT / density
    count = round(load / LOAD_UNIT)
    add("XML", "pfet_01v8", unit * count, 1.0, 2 * count)
    ratio = round(MIRROR_UNIT / LOAD_UNIT)
    add("XMPL", "pfet_01v8", unit * ratio, 1.0, 2 * ratio)

    density = table.density("pfet_01v8", LOAD_CASCODE_GM_ID, 0.3, LOAD_DROP, LOAD_CASCODE_LENGTH)
    width = round_grid(load / density)
    cascode_p = add("XMLC", "pfet_01v8", width, LOAD_CASCODE_LENGTH, fingers_for(width))

    density = table.density("nfet_01v8", CASCODE_GM_ID, 1.0, M1_DRAIN, CASCODE_LENGTH)
    width = round_grid(load / density)
    cascode_n = add("XMC", "nfet_01v8", width, CASCODE_LENGTH, fingers_for(width))

    # follower, lvt with its body on its source
    density = table.density("nfet_01v8_lvt", FOLLOWER_GM_ID, 1.0, 0.0, FOLLOWER_LENGTH)
    width = round_grid(FOLLOWER_CURRENT / density)
    add("XMF", "nfet_01v8_lvt", width, FOLLOWER_LENGTH, fingers_for(width))

    # nfet mirror from IBIAS, in two-finger units of MIRROR_UNIT
    density = table.density("nfet_01v8", MIRROR_GM_ID, 0.7, 0.0, 2.0)
    unit = MIRROR_UNIT / density
    add("XMNB", "nfet_01v8", 2 * unit, 2.0, 4)
    add("XMN2", "nfet_01v8", 2 * unit, 2.0, 4)
    add("XMN3", "nfet_01v8", unit, 2.0, 2)
    count = round(LOAD_CASCODE_BIAS / MIRROR_UNIT)
    add("XMN4", "nfet_01v8", unit * count, 2.0, 2 * count)

    count = round(FOLLOWER_CURRENT / MIRROR_UNIT)
    add("XMK", "nfet_01v8", unit * count, 2.0, 2 * count)

    # cascode gate diodes: VCN puts M1's drain at M1_DRAIN, VBPC leaves LOAD_DROP across the load
    target = table.vgs("nfet_01v8", load / cascode_n.width, 1.0, M1_DRAIN, CASCODE_LENGTH) + M1_DRAIN
    width = CASCODE_BIAS / (table.value("nfet_01v8", "ID", target, target, 0.0, DIODE_LENGTH) / 5.0)
    add("XMN5", "nfet_01v8", max(width, 2 * MIN_FINGER), DIODE_LENGTH, 2)
    target = table.vgs("pfet_01v8", load / cascode_p.width, 0.3, LOAD_DROP, cascode_p.length) + LOAD_DROP
    width = LOAD_CASCODE_BIAS / (table.value("pfet_01v8", "ID", target, target, 0.0, 4.0) / 5.0)
    add("XMPC", "pfet_01v8", max(width, 2 * MIN_FINGER), 4.0, fingers_for(width))

    # reset switch for the damping target at the low supply, where PRST drives it least; its
    # fingers stay short, so that the switch row keeps the height of the cascode's
    devices["XMR"] = Device("XMR", "nfet_01v8", 2.0, 0.15, 2)
    for _ in range(6):
        point = evaluate(devices, table, SUPPLIES[0])
        width = devices["XMR"].width * (DAMPING / point["damping"]) ** 2
        fingers = 2 * max(1, math.ceil(width / (2 * SWITCH_FINGER) - 1e-9))
        finger = round(round(width / fingers / FINGER_GRID) * FINGER_GRID, 2)
        devices["XMR"] = Device("XMR", "nfet_01v8", round(finger * fingers, 4), 0.15, fingers)

    # bias filters: res_high_po strips and MOS capacitors below FILTER_CORNER
    strips = math.ceil(FILTER_RESISTANCE / strip_resistance())
    resistance = strips * strip_resistance()
    capacitance = 1.0 / (2 * math.pi * FILTER_CORNER * resistance)
    operating = evaluate(devices, table)
    for name, node in (("XCS", "split_gate"), ("XCL", "load_gate")):
        per_um = table.value("pfet_01v8", "CGG", operating[node], 0.0, 0.0, 8.0) / 5.0
        width = round_grid(capacitance / per_um)
        add(name, "pfet_01v8", width, 8.0, fingers_for(width))

    # cascode gate decoupling
    for name, model in (("XCN", "nfet_01v8"), ("XCPC", "pfet_01v8")):
        width = DECOUPLING[name]
        add(name, model, width, 4.0 if model == "nfet_01v8" else 8.0, fingers_for(width))

    return devices, strips


def evaluate(devices, table, supply=SUPPLY, cap="typical"):
    """Operating point, loop figures, losses, headroom and current of the sized channel at one corner."""
    d = devices
    cf = capacitor.capacitance(CF_SIDE, CF_SIDE, cap) * 1e-15
    c2 = capacitor.capacitance(C2_SIDE, C2_SIDE, cap) * 1e-15

    # nfet mirror
    reference_gate = table.diode("nfet_01v8", REFERENCE / d["XMNB"].width, 2.0)

    # split and load currents through their pfet diodes
    drain = M1_DRAIN
    split_gate = table.diode("pfet_01v8", table.current(d["XMN2"], reference_gate, 0.4) / d["XMPB"].width, 4.0)
    load_gate = table.diode("pfet_01v8", table.current(d["XMN3"], reference_gate, 0.8) / d["XMPL"].width, 1.0)
    bias_current = table.current(d["XMP5"], split_gate, 0.8)
    cascode_gate = table.diode("nfet_01v8", bias_current / d["XMN5"].width, d["XMN5"].length)
    load_cascode_current = table.current(d["XMN4"], reference_gate, 0.3)
    load_cascode_gate = table.diode("pfet_01v8", load_cascode_current / d["XMPC"].width, d["XMPC"].length)

    drop = LOAD_DROP
    for _ in range(4):
        load = table.current(d["XML"], load_gate, drop)
        split = table.current(d["XMS"], split_gate, supply - drain)
        drain = cascode_gate - table.vgs("nfet_01v8", load / d["XMC"].width, 1.0, drain, d["XMC"].length)
        drop = load_cascode_gate - table.vgs("pfet_01v8", load / d["XMLC"].width, 0.3, drop, d["XMLC"].length)

    m1_current = split + load
    input_level = table.vgs("nfet_01v8", m1_current / d["XM1"].width, drain, 0.0, 0.5)
    restored = input_level + RESTORE * c2 / cf
    full_scale = restored - FULL_SCALE / cf
    m1 = table.small_signal(d["XM1"], m1_current, drain)

    # cascodes and load at the restored level
    cascode = table.small_signal(d["XMC"], load, restored - drain, drain)
    load_cascode = table.small_signal(d["XMLC"], load, supply - drop - restored, drop)
    load_device = table.small_signal(d["XML"], load, drop)
    split_device = table.small_signal(d["XMS"], split, supply - drain)

    # follower and its sink
    sink = table.current(d["XMK"], reference_gate, 0.8)
    follower = table.small_signal(d["XMF"], sink, supply - restored + 0.5)
    output = restored - follower["vgs"]
    follower = table.small_signal(d["XMF"], sink, supply - output)
    sink_device = table.small_signal(d["XMK"], sink, output)

    # open-loop gain, follower gain and the feedback through M1's drain
    drain_conductance = m1["gds"] + split_device["gds"]
    lower = (cascode["gm"] + cascode["gmb"] + cascode["gds"]) / (cascode["gds"] * drain_conductance)
    upper = (load_cascode["gm"] + load_cascode["gmb"] + load_cascode["gds"]) / (load_cascode["gds"] * load_device["gds"])
    open_loop = m1["gm"] * lower * upper / (lower + upper)
    follower_gain = follower["gm"] / (follower["gm"] + follower["gds"] + sink_device["gds"])
    parallel = abs(m1["cgd"]) * cascode["gds"] / (cascode["gm"] + cascode["gmb"] + drain_conductance)
    input_capacitance = DETECTOR + m1["cgg"] + c2
    losses = {
        "open_loop": input_capacitance / (open_loop * cf),
        "follower": 1 - follower_gain,
        "parallel": parallel / (cf + parallel),
    }
    gain = (1 / cf) * (1 - losses["open_loop"]) * follower_gain * cf / (cf + parallel)

    # reset loop, with the follower not following while OUT sits on its sink
    loop = reset_loop(devices, table, m1, split_device, load_cascode, load_device, load, input_level, drain,
                      cf, c2, supply)

    # the supply row is read in reset, where OUT sits low and the sink leaves saturation
    reset_output = reset_level(d, table, reference_gate, input_level, supply)
    reset_sink = table.current(d["XMK"], reference_gate, reset_output)
    bias = (REFERENCE + table.current(d["XMN2"], reference_gate, 0.4) + table.current(d["XMN3"], reference_gate, 0.8)
            + load_cascode_current + bias_current)
    current = bias + m1_current + reset_sink
    acquisition_current = bias + m1_current + sink

    # node voltages to AVSS; the pfet diodes' figures are source-gate magnitudes from AVDD
    nodes = {"AVDD": supply, "D1": drain, "PL": supply - drop, "IBIAS": reference_gate,
             "VBP": supply - split_gate, "VBL": supply - load_gate, "VCN": cascode_gate,
             "VBPC": supply - load_cascode_gate, "IN": input_level}
    currents = {"XMF": sink}
    headroom = {"baseline": margins(d, table, nodes, currents, restored),
                "full_scale": margins(d, table, nodes, currents, full_scale)}

    return {
        "corner": table.corner, "temp": table.temp, "supply": supply, "cap": cap,
        "m1_current": m1_current, "m1_gm": m1["gm"], "m1_cgg": m1["cgg"], "m1_drain": drain,
        "input_level": input_level, "restored": restored,
        "full_scale": full_scale, "output": output,
        "follower_current": sink, "split_current": split, "load_current": load, "load_drop": drop,
        "reference_gate": reference_gate, "split_gate": split_gate, "load_gate": load_gate,
        "cascode_gate": cascode_gate, "load_cascode_gate": load_cascode_gate,
        "open_loop": open_loop, "follower_gain": follower_gain, "parallel": parallel,
        "losses": losses, "loss": sum(losses.values()), "ideal_gain": 1e-12 / cf,
        "input_capacitance": input_capacitance, "output_capacitance": loop["output_capacitance"],
        "drain_capacitance": loop["drain_capacitance"], "switch_resistance": loop["switch_resistance"],
        "damping": loop["damping"], "loop_poles": [[pole.real, pole.imag] for pole in loop["poles"]],
        "gain": gain * 1e-12, "current": current, "acquisition_current": acquisition_current,
        "reset_output": reset_output, "headroom": headroom, "nodes": nodes,
    }


def margins(devices, table, nodes, currents, level):
    """Vds - Vdsat of every device in saturation, with PRE at LEVEL; diodes and switches left out."""
    d = devices
    n = nodes
    supply = n["AVDD"]
    follower = table.vgs("nfet_01v8_lvt", currents["XMF"] / d["XMF"].width, supply - level + 0.5, 0.0,
                         d["XMF"].length)
    output = level - follower

    # name: (gate-source, drain-source, source-bulk), magnitudes
    bias = {
        "XM1":  (n["IN"], n["D1"], 0.0),
        "XMS":  (supply - n["VBP"], supply - n["D1"], 0.0),
        "XMC":  (n["VCN"] - n["D1"], level - n["D1"], n["D1"]),
        "XML":  (supply - n["VBL"], supply - n["PL"], 0.0),
        "XMLC": (n["PL"] - n["VBPC"], n["PL"] - level, supply - n["PL"]),
        "XMF":  (follower, supply - output, 0.0),
        "XMK":  (n["IBIAS"], output, 0.0),
        "XMN2": (n["IBIAS"], n["VBP"], 0.0),
        "XMN3": (n["IBIAS"], n["VBL"], 0.0),
        "XMN4": (n["IBIAS"], n["VBPC"], 0.0),
        "XMP5": (supply - n["VBP"], supply - n["VCN"], 0.0),
    }
    result = {}
    for name, (vgs, vds, vsb) in bias.items():
        device = d[name]
        saturation = table.value(device.model, "VDSAT", vgs, max(vds, 0.0), min(vsb, 0.6), device.length)
        result[name] = vds - abs(saturation)
    return result


def reset_level(devices, table, reference_gate, input_level, supply=SUPPLY):
    """OUT in reset, where the follower's gate sits at IN's level: the sink's current equals the follower's."""
    low, high = 0.0, input_level
    for _ in range(30):
        output = (low + high) / 2
        follower = table.current(devices["XMF"], input_level - output, supply - output)
        if follower > table.current(devices["XMK"], reference_gate, output):
            low = output
        else:
            high = output
    return (low + high) / 2


def reset_loop(devices, table, m1, split_device, load_cascode, load_device, load, input_level, drain, cf, c2,
               supply=SUPPLY):
    """Poles and damping of the loop that holds IN in reset, on three nodes: IN, M1's drain and PRE.

    The switch's conductance and Cf join IN and PRE; M1 drives its drain, and the cascode carries
    that current to PRE. The pole at M1's drain, gm of the cascode over all that hangs on the drain,
    lies within a factor of four of the loop's own and takes most of its damping. The damping is
    that of the complex pair, or of the two slowest real poles."""
    d = devices
    switch = d["XMR"]
    vsb = min(input_level, 0.6)
    scale = switch.width / 5.0
    conductance = table.value("nfet_01v8", "GDS", supply - input_level, 0.0, vsb, switch.length) * scale
    switch_drain = table.value("nfet_01v8", "CDD", supply - input_level, 0.0, vsb, switch.length) * scale
    switch_source = table.value("nfet_01v8", "CSS", supply - input_level, 0.0, vsb, switch.length) * scale

    cascode = table.small_signal(d["XMC"], load, max(input_level - drain, 0.05), drain)
    cascode_source = table.value("nfet_01v8", "CSS", cascode["vgs"], max(input_level - drain, 0.05), drain,
                                 d["XMC"].length) / 5.0 * d["XMC"].width
    follower = table.small_signal(d["XMF"], table.current(d["XMK"], table.diode(
        "nfet_01v8", REFERENCE / d["XMNB"].width, 2.0), 0.8), supply - input_level + 0.5)

    overlap = abs(m1["cgd"])
    input_capacitance = DETECTOR + c2 + m1["cgg"] - overlap + switch_source
    drain_capacitance = m1["cdd"] - overlap + split_device["cdd"] + cascode_source
    output_capacitance = cascode["cdd"] + load_cascode["cdd"] + follower["cgg"] + switch_drain
    transconductance = cascode["gm"] + cascode["gmb"]
    load_conductance = (load_cascode["gds"] * load_device["gds"]
                        / (load_cascode["gm"] + load_cascode["gmb"] + load_cascode["gds"] + load_device["gds"]))

    # G v + C dv/dt = 0 on (IN, drain, PRE)
    g = np.zeros((3, 3))
    c = np.diag([input_capacitance, drain_capacitance, output_capacitance])
    for matrix, (a, b), value in ((g, (0, 2), conductance), (c, (0, 2), cf), (c, (0, 1), overlap)):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    g[1, 0] += m1["gm"]
    g[1, 1] += m1["gds"] + split_device["gds"] + transconductance + cascode["gds"]
    g[1, 2] -= cascode["gds"]
    g[2, 1] -= transconductance + cascode["gds"]
    g[2, 2] += cascode["gds"] + load_conductance
    poles = np.linalg.eigvals(-np.linalg.solve(c, g))
    if np.any(poles.real >= 0):
        raise HusaroError(f"reset loop at {table.corner}, {table.temp} C is unstable: poles {poles}")
    return {"poles": [complex(pole) for pole in sorted(poles, key=abs)], "damping": damping_of(poles),
            "switch_resistance": 1 / conductance, "input_capacitance": input_capacitance,
            "drain_capacitance": drain_capacitance, "output_capacitance": output_capacitance}


def damping_of(poles):
    """Damping of the complex pair, or of the two slowest real poles."""
    pair = [pole for pole in poles if abs(pole.imag) > 1e-6 * abs(pole)]
    first, second = pair[:2] if len(pair) >= 2 else sorted(poles, key=abs)[:2]
    return float(-(first + second).real / (2 * np.sqrt((first * second).real)))


# ---------------------------------------------------------------- checks


def limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["gain"]["min"], rows["gain"]["max"], rows["current"]["max"]


def filter_corner(devices, strips, table, node_voltage, name):
    per_um = table.value("pfet_01v8", "CGG", node_voltage, 0.0, 0.0, devices[name].length) / 5.0
    return 1 / (2 * math.pi * strips * strip_resistance() * per_um * devices[name].width)


# The noise bench's CR-RC shaper and the filters' noise
SHAPER_TAU = 50e-9
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FILTERS = {"split": ("XCS", "XMS", "split_gate", "split_current", "D1", (("XMP5", "VCN"),)),
           "load": ("XCL", "XML", "load_gate", "load_current", "PL", ())}
NOISE_TEMPERATURE = 85


def filter_noise(point, devices, strips, table):
    """ENC in e rms of each filter's strips, referred through its source to M1's gate.

    The strips' thermal noise 4kTR reaches the source's gate through the filter's RC, and
    above its corner fc falls as fc / f. The source turns it into drain current, which
    enters the preamplifier as M1's own would, so at M1's gate it is gm_source / gm_M1 of
    it. The filter's capacitance is its MOS capacitor's and the gates it drives: the
    source's and, for the split filter, XMP5's. Behind a CR-RC shaper of time constant tau, whose weighting is (w tau)^2 /
    (1 + (w tau)^2)^2, that noise gives ENC = e C_in (gm_source / gm_M1) sqrt(4kTR) pi fc
    sqrt(tau / 2) / q, with e Euler's number (the shaper's peak per unit step is 1 / e);
    the noise below fc, which the shaper's weighting suppresses as f^2, is left out."""
    resistance = strips * resistor.strip_resistance(STRIP, table.temp)
    kelvin = table.temp + 273.15
    found = {}
    for name, (capacitor, source, gate, current, drain, others) in FILTERS.items():
        per_um = table.value("pfet_01v8", "CGG", point[gate], 0.0, 0.0, devices[capacitor].length) / 5.0
        vds = point["supply"] - point["nodes"][drain]
        driven = table.small_signal(devices[source], point[current], vds)
        gm = driven["gm"]
        load = per_um * devices[capacitor].width + driven["cgg"]
        for other, node in others:
            load += table.value("pfet_01v8", "CGG", point[gate], point["supply"] - point["nodes"][node], 0.0,
                                devices[other].length) / 5.0 * devices[other].width
        corner = 1 / (2 * math.pi * resistance * load)
        density = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
        charge = (math.e * point["input_capacitance"] * gm / point["m1_gm"] * density * math.pi * corner
                  * math.sqrt(SHAPER_TAU / 2))
        found[name] = {"enc": charge / ELECTRON, "corner": corner, "gm": gm, "resistance": resistance,
                       "capacitance": load}
    return found


def faults(point, devices, strips, table, gain_range, current_limit):
    found = []
    low, high = gain_range
    if not low <= point["gain"] <= high:
        found.append(f"gain {point['gain']:.3f} mV/fC outside {low} to {high}")
    if point["current"] * 1e6 > current_limit:
        found.append(f"current {point['current'] * 1e6:.1f} uA above {current_limit}")
    if point["acquisition_current"] * 1e6 > current_limit:
        found.append(f"current in acquisition {point['acquisition_current'] * 1e6:.1f} uA above {current_limit}")
    if not DAMPING_RANGE[0] <= point["damping"] <= DAMPING_RANGE[1]:
        found.append(f"damping {point['damping']:.2f} outside {DAMPING_RANGE[0]} to {DAMPING_RANGE[1]}")
    for name, label in (("current", "supply current in reset"), ("acquisition_current", "supply current")):
        if not SUPPLY_WINDOW[0] <= point[name] <= SUPPLY_WINDOW[1]:
            found.append(f"{label} {point[name] * 1e6:.1f} uA outside the bench window")
    if not M1_WINDOW[0] <= point["m1_current"] <= M1_WINDOW[1]:
        found.append(f"M1 current {point['m1_current'] * 1e6:.1f} uA outside the bench window")
    if not PRE_WINDOW[0] <= point["restored"] <= PRE_WINDOW[1]:
        found.append(f"restored level {point['restored']:.3f} V outside the bench window")
    for name, node in (("XCS", "split_gate"), ("XCL", "load_gate")):
        corner = filter_corner(devices, strips, table, point[node], name)
        if corner > FILTER_LIMIT:
            found.append(f"filter {name} corner {corner / 1e3:.1f} kHz above {FILTER_LIMIT / 1e3:.0f} kHz")
    return found


def over_budget(points, budget=LOSS_BUDGET):
    """Points at cap high whose loss sum leaves the budget: 27 C at either supply, and the crossings."""
    held = []
    for point in points:
        if point["cap"] != "high":
            continue
        place = (point["corner"], point["temp"], point["supply"])
        if point["temp"] == LOSS_TEMPERATURE or place in LOSS_CROSSINGS:
            if not math.isfinite(point["loss"]) or point["loss"] > budget:
                held.append(f"{point['corner']}, {point['temp']} C, {point['supply']:g} V: loss "
                            f"{point['loss'] * 100:.2f} % above {budget * 100:g} %")
    return held


def short_of_headroom(points, bound=HEADROOM):
    """Devices whose Vds - Vdsat is under the bound at the locked corners (1.8 V) or under zero at a crossing."""
    named = []
    for point in points:
        if point["cap"] != "typical":
            continue
        place = (point["corner"], point["temp"], point["supply"])
        if point["supply"] == SUPPLY:
            least = bound
        elif place in HEADROOM_CROSSINGS:
            least = 0.0
        else:
            continue
        for state, margins_of in point["headroom"].items():
            for name, margin in margins_of.items():
                if not math.isfinite(margin) or margin < least:
                    named.append(f"{point['corner']}, {point['temp']} C, {point['supply']:g} V, {state}: "
                                 f"{name} {margin * 1e3:.0f} mV under {least * 1e3:.0f} mV")
    return named


# ---------------------------------------------------------------- report


def report(devices, strips, points, folder):
    nominal = next(point for point in points if point["corner"] == "tt" and point["temp"] == 27)
    print("operating point at tt, 27 C")
    rows = [
        ("M1", f"W {devices['XM1'].width:g} um in {devices['XM1'].fingers} fingers, L {devices['XM1'].length:g} um, "
               f"{nominal['m1_current'] * 1e6:.0f} uA, gm {nominal['m1_gm'] * 1e3:.2f} mS, "
               f"Cgg {nominal['m1_cgg'] * 1e12:.2f} pF"),
        ("IN in reset", f"{nominal['input_level']:.3f} V"),
        ("M1 drain", f"{nominal['m1_drain']:.3f} V"),
        ("preamplifier after restore", f"{nominal['restored']:.3f} V"),
        ("preamplifier at 120 fC", f"{nominal['full_scale']:.3f} V"),
        ("follower output", f"{nominal['output']:.3f} V"),
        ("split, load, follower", f"{nominal['split_current'] * 1e6:.0f}, {nominal['load_current'] * 1e6:.1f}, "
                                  f"{nominal['follower_current'] * 1e6:.1f} uA"),
        ("open-loop gain, follower gain", f"{nominal['open_loop']:.0f}, {nominal['follower_gain']:.4f}"),
        ("parallel to Cf through M1's drain", f"{nominal['parallel'] * 1e15:.2f} fF"),
        ("reset switch", f"{nominal['switch_resistance']:.0f} Ohm, Cout {nominal['output_capacitance'] * 1e12:.2f} pF"),
        ("filters", f"{strips} strips of {STRIP:g} um, {strips * strip_resistance() / 1e3:.0f} kOhm"),
    ]
    for label, text in rows:
        print(f"  {label:36s} {text}")

    print()
    print(f"{'corner':8s} {'temp':>5s} {'IN':>6s} {'M1 uA':>7s} {'A':>7s} {'Gsf':>7s} {'gain':>7s} "
          f"{'damping':>8s} {'current':>8s} {'in acq.':>8s}")
    for point in points:
        print(f"{point['corner']:8s} {point['temp']:5d} {point['input_level']:6.3f} {point['m1_current'] * 1e6:7.1f} "
              f"{point['open_loop']:7.0f} {point['follower_gain']:7.4f} {point['gain']:7.3f} "
              f"{point['damping']:8.2f} {point['current'] * 1e6:8.1f} {point['acquisition_current'] * 1e6:8.1f}")

    print()
    print(f"filters' noise at {NOISE_TEMPERATURE} C, ENC of the strips behind the {SHAPER_TAU * 1e9:g} ns CR-RC shaper")
    for point in points:
        if point["temp"] != NOISE_TEMPERATURE:
            continue
        text = ", ".join(f"{name} {figures['enc']:.1f} e (corner {figures['corner'] / 1e3:.1f} kHz, "
                         f"gm {figures['gm'] * 1e3:.2f} mS)" for name, figures in point["filters"].items())
        print(f"  {point['corner']:8s} {text}")

    print()
    print("devices")
    for device in devices.values():
        print(f"  {device.name:6s} {device.model:14s} W {device.width:9.2f}  L {device.length:5.2f}  nf {device.fingers}")
    print(f"  XRS1-{strips}, XRL1-{strips} res_high_po_0p35 L {STRIP:g}")


def sizes(folder):
    """Device sizes as the schematic must hold them: name to (model, W, L, nf), strips as L only."""
    devices, strips = size(folder)
    result = {name: (device.model, device.width, device.length, device.fingers) for name, device in devices.items()}
    for prefix in ("XRS", "XRL"):
        for index in range(1, strips + 1):
            result[f"{prefix}{index}"] = ("res_high_po_0p35", None, STRIP, None)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID sizing of the charge-sensitive channel")
    parser.add_argument("--tables", default=str(ROOT / "build" / "sizing"), help="folder of the gm/ID tables")
    parser.add_argument("--json", help="write the device sizes and corner figures here")
    args = parser.parse_args(argv)

    try:
        devices, strips = size(args.tables)
        gain_low, gain_high, current_limit = limits()
        points, spread, found = [], [], []
        for corner in CORNERS:
            for temp in TEMPERATURES:
                table = Corner(corner, temp, args.tables)
                point = evaluate(devices, table)
                point["filters"] = filter_noise(point, devices, strips, table)
                points.append(point)
                found += [f"{corner}, {temp} C: {text}"
                          for text in faults(point, devices, strips, table, (gain_low, gain_high), current_limit)]
                for supply in SUPPLIES:
                    for cap in ("typical", "high"):
                        spread.append(point if (supply, cap) == (SUPPLY, "typical")
                                      else evaluate(devices, table, supply, cap))
    except HusaroError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    report(devices, strips, points, args.tables)
    report_spread(spread)
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps({"devices": [asdict(device) for device in devices.values()],
                                               "strips": strips, "points": points, "spread": spread},
                                              indent=1) + "\n")

    # budget and headroom misses stand on signoff/pending, so they are printed, not failed
    open_items = over_budget(spread) + short_of_headroom(spread)
    if open_items:
        print()
        for text in open_items:
            print(f"open: {text}")
    if found:
        print()
        for text in found:
            print(f"sizing: {text}", file=sys.stderr)
        return 1
    return 0


def report_spread(spread):
    print()
    print(f"gain loss at cap high, % of 1/Cf (budget {LOSS_BUDGET * 100:g} %)")
    print(f"{'corner':8s} {'temp':>5s} {'AVDD':>5s} {'1/Cf':>6s} {'A':>7s} {'open':>6s} {'Gsf':>6s} "
          f"{'Cpar':>6s} {'sum':>6s} {'gain':>6s}")
    for point in spread:
        if point["cap"] != "high":
            continue
        losses = point["losses"]
        print(f"{point['corner']:8s} {point['temp']:5d} {point['supply']:5.2f} {point['ideal_gain']:6.3f} "
              f"{point['open_loop']:7.0f} {losses['open_loop'] * 100:6.2f} {losses['follower'] * 100:6.2f} "
              f"{losses['parallel'] * 100:6.2f} {point['loss'] * 100:6.2f} {point['gain']:6.3f}")

    print()
    print("Vds - Vdsat in mV at the baseline and at 120 fC, typical caps")
    names = list(spread[0]["headroom"]["baseline"])
    print(f"{'corner':8s} {'temp':>5s} {'AVDD':>5s} {'state':8s} " + " ".join(f"{name:>5s}" for name in names))
    for point in spread:
        if point["cap"] != "typical":
            continue
        for state, label in (("baseline", "baseline"), ("full_scale", "120 fC")):
            margins_of = point["headroom"][state]
            print(f"{point['corner']:8s} {point['temp']:5d} {point['supply']:5.2f} {label:8s} "
                  + " ".join(f"{margins_of[name] * 1e3:5.0f}" for name in names))


if __name__ == "__main__":
    sys.exit(main())
