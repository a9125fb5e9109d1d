# ----------------------------------------------------------------
# contributors.py: largest noise contributors of the ENC bench
# ----------------------------------------------------------------

"""Ranks the devices of noise.sp's log by their share of the output noise.

    python3 benches/csa_channel/contributors.py [LOG]

LOG defaults to $SIGNOFF_DIR/run.log, as signoff runs it as the bench's post script. The
whole-device totals of ngspice's integrated-noise plot (onoise_total.m.xdut.xm1.msky130...,
onoise_total_r.xdut.xrs3.x0.rbody) are summed in power by instance of the channel, with the
numbered strips of one resistor (xrs1, xrs2 ...) under one name (xrs), and converted to
electrons rms with the shaper's peak per electron. Where the run's netlist (cells.spice beside
the log) is Magic's extraction, each device is named after the schematic's instance whose model
and nets it shares, so that the fingers of M1 add up under xm1. The printed lines hold no " = ",
so that signoff does not take them for figures.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from husaro import HusaroError  # noqa: E402
from husaro import netlist  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "csa_channel.spice"
SHOWN     = 5
TOLERANCE = 0.01
TOTAL     = "onoise_total"
PEAK      = "peak_uv_per_e"
NUMBER    = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class LogError(Exception):
    pass


# ---------------------------------------------------------------- parsing

def number(text, name, where):
    if not NUMBER.match(text):
        raise LogError(f"unparsed number '{text}' for {name} in {where}")
    value = float(text)
    if not math.isfinite(value):
        raise LogError(f"{name} is not finite ({text}) in {where}")
    return value


def read_log(path):
    """The peak per electron in volts, onoise_total and the noise lines by name."""
    if not path.is_file():
        raise LogError(f"no log: {path} does not exist")
    peak = None
    noise = {}
    window = False
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        window = window or line.startswith("window:")
        if not (line.startswith(TOTAL) or line.startswith(PEAK)):
            continue
        name, equals, text = line.partition(" = ")
        where = f"line {index} of {path}"
        if not equals or " " in name:
            raise LogError(f"unparsed line '{line}' in {where}")
        value = number(text.strip(), name, where)
        if name == PEAK:
            if peak is not None and peak != value:
                raise LogError(f"two values of {PEAK} in {path}")
            peak = value
        elif name == TOTAL or name[len(TOTAL)] in "._":
            if name in noise and noise[name] != value:
                raise LogError(f"two values of {name} in {path}")
            noise[name] = value
    if peak is None:
        raise LogError(f"no {PEAK} in {path}")
    if peak <= 0:
        raise LogError(f"{PEAK} is {peak:g} in {path}, not positive")
    if TOTAL not in noise:
        cause = ", the window check printed no figure" if window else ""
        raise LogError(f"no {TOTAL} in {path}{cause}")
    if noise[TOTAL] <= 0:
        raise LogError(f"{TOTAL} is {noise[TOTAL]:g} in {path}, not positive")
    return peak * 1e-6, noise.pop(TOTAL), noise


# ---------------------------------------------------------------- devices

def whole_devices(noise):
    """The lines of whole devices: those whose name does not extend another's by .PART or _PART."""
    devices = {}
    for name, value in noise.items():
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len(TOTAL)]
        if not any(name[:cut] in noise for cut in cuts):
            devices[name[len(TOTAL) + 1:]] = value
    return devices


def instance(device, names=None):
    """The channel's instance of a flattened device, xm1 for m.xdut.xm1.msky130_fd_pr__nfet_01v8.

    NAMES maps the devices of an extracted netlist to the schematic's instances; a device that
    matches none is counted with the others of its model."""
    parts = device.split(".")
    kind = parts[0][0].lower()
    path = parts[1:] if len(parts) > 1 and len(parts[0]) == 1 else parts
    if len(path) > 1 and path[0].lower() == "xdut":
        path = path[1:]
    name = path[0].lower()
    if names:
        if name not in names:
            raise LogError(f"device {device} is not in the run's netlist")
        name = names[name]
    if kind == "r" and not name.startswith("unmatched_"):
        name = re.sub(r"\d+$", "", name) or name
    return name


def terminals(item):
    """A device's model with its nets, drain and source as a set, all in lower case."""
    nodes = [node.lower() for node in item.nodes]
    model = item.model.lower().removeprefix("sky130_fd_pr__")
    if "fet" in model:
        return (model, nodes[1], frozenset((nodes[0], nodes[2])), nodes[3])
    return (model, frozenset(nodes[:2]))


def schematic_names(cells, schematic):
    """The schematic's instance for each device of the run's netlist, or its model where none fits."""
    if not cells.is_file():
        return {}
    try:
        run = netlist.read(cells, "csa_channel")
        drawn = netlist.read(schematic, "csa_channel")
    except HusaroError as error:
        raise LogError(str(error)) from None
    known = {}
    for name, item in drawn.instances.items():
        known.setdefault(terminals(item), []).append(name.lower())
    names = {}
    for name, item in run.instances.items():
        found = known.get(terminals(item), [])
        names[name.lower()] = found[0] if len(found) == 1 else f"unmatched_{terminals(item)[0]}"
    return names


def contributors(devices, names=None):
    """Noise power in V^2 by instance, largest first."""
    powers = {}
    for device, value in devices.items():
        if value < 0:
            raise LogError(f"device {device} has a negative noise total ({value:g})")
        key = instance(device, names)
        powers[key] = powers.get(key, 0.0) + value * value
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))


# ---------------------------------------------------------------- report

def report(path, schematic=SCHEMATIC):
    peak, total, noise = read_log(path)
    devices = whole_devices(noise)
    if not devices:
        raise LogError(f"no device lines ({TOTAL}.DEVICE) in {path}")
    ranking = contributors(devices, schematic_names(path.parent / "cells.spice", schematic))
    share = sum(power for _, power in ranking) / total ** 2
    if abs(share - 1) > TOLERANCE:
        raise LogError(f"{len(devices)} device totals add up to {share * 100:.2f} % of {TOTAL} squared, "
                       f"outside 100 +- {TOLERANCE * 100:g} %")
    lines = []
    for name, power in ranking[:SHOWN]:
        electrons = math.sqrt(power) / peak
        percent = power / total ** 2 * 100
        lines.append(f"noise contributor: {name} {electrons:.1f} e rms, {percent:.1f} % of the noise power")
    lines.append(f"noise contributors: {len(devices)} device totals add up to {share * 100:.2f} % of the noise power, "
                 f"within {TOLERANCE * 100:g} %")
    return lines


def main(arguments):
    if len(arguments) > 1:
        raise LogError("usage: contributors.py [LOG]")
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise LogError("no log: give its path or set SIGNOFF_DIR")
    print("\n".join(report(path)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogError as error:
        print(f"contributors.py: {error}", file=sys.stderr)
        sys.exit(1)
