# ----------------------------------------------------------------
# contributors.py: largest noise contributors of the ENC bench
# ----------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "netlist" / "csa_channel.spice"
CELL      = "csa_channel"
NETLIST   = "cells.spice"
SHOWN     = 5
TOLERANCE = 0.01
TOTAL     = "onoise_total"
PEAK      = "peak_uv_per_e"
NUMBER    = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WORD      = re.compile(r"""[^\s'{}=]+=(?:'[^']*'|\{[^{}]*\}|[^\s'{}=]*)|'[^']*'|\{[^{}]*\}|[^\s'{}=]+""")

# noise parts that ngspice prints under a device's own total
PARTS     = re.compile(r"(\.m[^.]+\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")

# capacitors, inductors and ideal sources carry no noise
NOISELESS = set("bcefghiklv")


class LogError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nodes: tuple

    def shorted(self):
        return len(set(self.nodes)) == 1


# ---------------------------------------------------------------- log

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
        if name != PEAK and name != TOTAL and not (name.startswith(TOTAL) and name[len(TOTAL)] in "._"):
            raise LogError(f"unparsed line '{line}' in {where}")
        value = number(text.strip(), name, where)
        if name == PEAK:
            if peak is not None and peak != value:
                raise LogError(f"two values of {PEAK} in {path}")
            peak = value
        else:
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


def whole_devices(noise):
    """The lines of whole devices: those whose name does not extend another's by .PART or _PART."""
    devices = {}
    for name, value in noise.items():
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len(TOTAL)]
        if any(name[:cut] in noise for cut in cuts):
            continue
        if PARTS.search(name):
            raise LogError(f"noise part {name} has no device total beside it")
        devices[name[len(TOTAL) + 1:]] = value
    return devices


def instance(device):
    """The channel's instance of a flattened device, x10 for m.xdut.x10.msky130_fd_pr__nfet_01v8."""
    parts = device.lower().split(".")
    if len(parts) < 3 or len(parts[0]) != 1 or parts[1] != "xdut":
        raise LogError(f"device {device} is not a device of the channel (xdut)")
    return parts[2]


# ---------------------------------------------------------------- netlists

def statements(path):
    """The lines of a netlist with continuations joined, as (line number, text)."""
    lines = []
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        text = "" if raw.lstrip().startswith("*") else raw.split(";")[0].strip()
        if text.startswith("+"):
            if not lines:
                raise LogError(f"{path}:{index}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text:
            lines.append((index, text))
    return lines


def device(path, index, text):
    """One device line as a Device, or None for a device without noise."""
    if text[0].lower() in NOISELESS:
        return None
    words = WORD.findall(text)
    if "".join("".join(words).split()) != "".join(text.split()):
        raise LogError(f"{path}:{index}: unbalanced quote or brace in '{text}'")
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if equals and not (key and value):
            raise LogError(f"{path}:{index}: cannot read parameter '{word}'")
    name = words[0].lower()
    letter = name[0]
    positional = [word for word in words if "=" not in word]
    if letter == "r":
        if len(positional) < 3:
            raise LogError(f"{path}:{index}: resistor '{words[0]}' has no two nodes")
        if any(word.lower() in ("noisy=0", "noise=0") for word in words):
            return None
        return Device(name, "resistor", "r", tuple(node.lower() for node in positional[1:3]))
    if letter == "m":
        nodes, model = positional[1:5], positional[5] if len(positional) > 5 else ""
    elif letter == "x":
        nodes, model = positional[1:-1], positional[-1] if len(positional) > 2 else ""
    else:
        raise LogError(f"{path}:{index}: cannot read device line '{text}'")
    model = model.lower().removeprefix("sky130_fd_pr__")
    nodes = tuple(node.lower() for node in nodes)
    if "fet" in model and len(nodes) == 4:
        return Device(name, "mos", model, nodes)
    if model.startswith("res_") and len(nodes) == 3:
        return Device(name, "strip", model, nodes)
    if model.startswith("cap_"):
        return None
    raise LogError(f"{path}:{index}: cannot tell the noise of '{words[0]}' (model '{model}', {len(nodes)} nodes)")


# The stand-ins of the bench tests hold ideal sources and braced values, which
# husaro.netlist refuses, so the script reads its netlists itself.
def read_netlist(path):
    """The noisy devices of the channel's subcircuit by name, and its ports."""
    if not path.is_file():
        raise LogError(f"netlist {path} does not exist")
    ports = None
    devices = {}
    for index, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise LogError(f"{path}:{index}: a subcircuit inside {CELL}")
            if len(words) > 1 and words[1] == CELL:
                ports = {word.lower() for word in words[2:] if "=" not in word}
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            return devices, ports
        if keyword.startswith("."):
            continue
        found = device(path, index, text)
        if found is None:
            continue
        if found.name in devices:
            raise LogError(f"{path}:{index}: device {words[0]} appears twice")
        devices[found.name] = found
    if ports is None:
        raise LogError(f"{path}: no subcircuit named {CELL}")
    raise LogError(f"{path}: subcircuit {CELL} has no .ends")


def terminals(item):
    """A device's model and nets, drain and source as a set."""
    if item.kind == "mos":
        return (item.model, item.nodes[1], frozenset((item.nodes[0], item.nodes[2])), item.nodes[3])
    return (item.model, frozenset(item.nodes))


def chains(devices, ports):
    """Resistor strips joined in series, each chain keyed by its model, ends and bodies."""
    strips = [item for item in devices.values() if item.kind == "strip" and not item.shorted()]
    uses = {}
    for item in devices.values():
        for node in item.nodes:
            uses[node] = uses.get(node, 0) + 1
    ends = {}
    for item in strips:
        for node in item.nodes[:2]:
            ends[node] = ends.get(node, 0) + 1

    # A net that only joins two strips lies inside a chain.
    inner = {node for node, count in ends.items() if count == 2 and uses[node] == 2 and node not in ports}
    group = {item.name: item.name for item in strips}

    def root(name):
        while group[name] != name:
            name = group[name]
        return name

    by_node = {}
    for item in strips:
        for node in item.nodes[:2]:
            if node in inner:
                by_node.setdefault(node, []).append(item.name)
    for first, second in by_node.values():
        group[root(first)] = root(second)
    members = {}
    for item in strips:
        members.setdefault(root(item.name), []).append(item)
    found = {}
    for items in members.values():
        outer = frozenset(node for item in items for node in item.nodes[:2] if node not in inner)
        key = (items[0].model, outer, frozenset(item.nodes[2] for item in items))
        found.setdefault(key, []).append([item.name for item in items])
    return found


def chain_name(names):
    """A chain's name: its strip's own, or the one stem of its numbered strips."""
    if len(names) == 1:
        return names[0]
    stems = {re.sub(r"\d+$", "", name) for name in names}
    if len(stems) != 1:
        raise LogError(f"the strips {', '.join(sorted(names))} form one resistor under different names")
    return stems.pop()


def attribute(run, schematic):
    """The schematic's instance for each noisy device of the run, and the run's shorted dummies."""
    (devices, ports), (drawn, drawn_ports) = run, schematic
    known = {}
    for item in drawn.values():
        if item.kind != "strip" and not item.shorted():
            known.setdefault(terminals(item), []).append(item.name)
    drawn_chains = {}
    for key, groups in chains(drawn, drawn_ports).items():
        drawn_chains[key] = [chain_name(names) for names in groups]
    if len(set(sum(drawn_chains.values(), []))) != len(sum(drawn_chains.values(), [])):
        raise LogError("two resistors of the schematic have one name")

    names = {}
    dummies = set()
    for item in devices.values():
        if item.shorted():
            dummies.add(item.name)
        elif item.kind != "strip":
            names[item.name] = matched(item.name, item.model, known.get(terminals(item), []))
    for (model, outer, bodies), groups in chains(devices, ports).items():
        for strips in groups:
            label = f"{strips[0]} (a chain of {len(strips)} strips from {' to '.join(sorted(outer))})"
            found = matched(label, model, drawn_chains.get((model, outer, bodies), []))
            names.update({strip: found for strip in strips})
    return names, dummies


def matched(label, model, found):
    if not found:
        raise LogError(f"device {label} of model {model} matches no instance of the schematic")
    if len(found) > 1:
        raise LogError(f"device {label} of model {model} matches {len(found)} instances of the schematic "
                       f"({', '.join(sorted(found))})")
    return found[0]


# ---------------------------------------------------------------- ranking

def contributors(lines, names, dummies, netlist):
    """Noise power in V^2 by schematic instance, largest first."""
    powers = {}
    heard = set()
    for device, value in lines.items():
        if value < 0:
            raise LogError(f"device {device} has a negative noise total ({value:g})")
        name = instance(device)
        if name not in names and name not in dummies:
            raise LogError(f"device {device} is not in the run's netlist")
        heard.add(name)

        # A shorted dummy, which LVS drops, can carry no noise to the output.
        if name in dummies:
            if value != 0:
                raise LogError(f"shorted dummy {device} has a noise total of {value:g}, not zero")
            continue
        powers[names[name]] = powers.get(names[name], 0.0) + value * value
    silent = sorted((set(names) | dummies) - heard)
    if silent:
        raise LogError(f"no noise total for {len(silent)} devices of {netlist}: {', '.join(silent[:5])}")
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))


# ---------------------------------------------------------------- report

def report(path, schematic=SCHEMATIC):
    peak, total, noise = read_log(path)
    lines = whole_devices(noise)
    if not lines:
        raise LogError(f"no device lines ({TOTAL}.DEVICE) in {path}")
    netlist = path.parent / NETLIST
    if not netlist.is_file():
        raise LogError(f"no netlist: {netlist} does not exist beside the log, so no device can be "
                       f"named after the schematic")
    drawn = read_netlist(Path(schematic))
    names, dummies = attribute(read_netlist(netlist), drawn)
    strips = {chain_name(group) for groups in chains(*drawn).values() for group in groups}
    ranking = contributors(lines, names, dummies, netlist)
    counted = sum(1 for device in lines if instance(device) not in dummies)
    share = sum(power for _, power in ranking) / total ** 2
    if abs(share - 1) > TOLERANCE:
        raise LogError(f"{counted} device totals add up to {share * 100:.2f} % of {TOTAL} squared, "
                       f"outside 100 +- {TOLERANCE * 100:g} %")
    printed = []
    for name, power in ranking[:SHOWN]:
        electrons = math.sqrt(power) / peak
        percent = power / total ** 2 * 100
        printed.append(f"noise contributor: {name} {electrons:.1f} e rms, {percent:.1f} % of the noise power")

    # every resistor of strips, a filter's share among them, whether it ranks or not
    for name, power in sorted(item for item in ranking if item[0] in strips):
        electrons = math.sqrt(power) / peak
        percent = power / total ** 2 * 100
        printed.append(f"noise of strips: {name} {electrons:.1f} e rms, {percent:.2f} % of the noise power")

    # The printed lines hold no " = ", so that signoff does not take them for figures.
    printed.append(f"noise contributors: {counted} device totals add up to {share * 100:.2f} % of the noise power, "
                   f"within {TOLERANCE * 100:g} %")
    return printed


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LogError(message)


def main(arguments):
    parser = Parser(prog="contributors.py")
    parser.add_argument("log", nargs="?", type=Path)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    options = parser.parse_args(arguments)
    if options.log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogError("no log: give its path or set SIGNOFF_DIR")
        options.log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print("\n".join(report(options.log, options.schematic)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogError as error:
        print(f"contributors.py: {error}", file=sys.stderr)
        sys.exit(1)
