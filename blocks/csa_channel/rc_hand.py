# ----------------------------------------------------------------
# rc_hand.py: IR drop of M1's source current against its shift
# ----------------------------------------------------------------

# Usage: python3 blocks/csa_channel/rc_hand.py NETLIST RUN_DECK FOLDER
#
# NETLIST holds AVSS's network (a netlist of blocks/csa_channel/rc_study.sh) and
# RUN_DECK is a reset deck that signoff wrote. The deck runs again on a copy of
# the netlist with a 0 V source in each of M1's source legs.

import re
import subprocess
import sys
from pathlib import Path

NET = "AVSS"
GATE = "IN"
DRAIN = "D1"
BASELINE = 451e-9
WINDOW = (584e-9, 614e-9)


class HandError(Exception):
    """An input the hand check cannot read"""


def joined(text):
    return text.replace("\n+", " ").splitlines()


def sources(lines):
    """Line index and source terminal of each finger of M1: gate IN, one side D1, the other on AVSS."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].startswith("X") or "fet" not in line:
            continue
        model = [position for position, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not model or model[0] != 5:
            raise HandError(f"cannot read the transistor line '{line[:60]}'")
        drain, gate, source = words[1:4]
        if gate != GATE or DRAIN not in (drain, source):
            continue
        other = source if drain == DRAIN else drain
        if other.split(".")[0] != NET:
            raise HandError(f"a finger of M1 has its source on {other}, not on {NET}")
        found.append((index, other))
    if not found:
        raise HandError(f"no transistor with gate {GATE} and a side on {DRAIN}")
    return found


def resistors(lines):
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("R"):
            if len(words) < 4:
                raise HandError(f"cannot read the resistor line '{line}'")
            if words[1].split(".")[0] == NET or words[2].split(".")[0] == NET:
                found.append((words[1], words[2], float(words[3])))
    if not found:
        raise HandError(f"the netlist holds no resistor of {NET}")
    return found


def node(name):
    return name.replace("#", "_h")


def resistance(lines, folder):
    """DC resistance from M1's source terminals, taken together, to the port."""
    terminals = sorted({terminal for _, terminal in sources(lines)})
    deck = ["* rc_hand.py: resistance of AVSS from M1's sources to the port"]
    deck += [f"R{index} {node(a)} {node(b)} {value}" for index, (a, b, value) in enumerate(resistors(lines))]
    deck += [f"vport {NET} 0 0"]
    deck += [f"i{index} 0 {node(terminal)} 1m" for index, terminal in enumerate(terminals)]
    mean = " + ".join(f"v({node(terminal)})" for terminal in terminals)
    deck += [".control", "op", f"let mean = ({mean}) / {len(terminals)}", 'echo "mean_v = $&mean"', ".endc", ".end"]
    path = folder / "resistance.sp"
    path.write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path.resolve())], capture_output=True, text=True, cwd=folder).stdout
    match = re.search(r"^mean_v = (\S+)", output, re.M)
    if not match:
        raise HandError(f"the resistance deck printed no mean voltage, see {path}")
    return float(match.group(1)) / (len(terminals) * 1e-3), len(terminals)


def probed(lines):
    """The netlist with a 0 V source in each of M1's source legs, and the sources' names."""
    out = list(lines)
    names = []
    for number, (index, terminal) in enumerate(sources(lines)):
        words = out[index].split()
        leg = f"{terminal}_leg{number}"
        position = 3 if words[3] == terminal else 1
        words[position] = leg
        out[index] = " ".join(words)
        names.append((f"vleg{number}", leg, terminal))
    ends = [index for index, line in enumerate(out) if line.startswith(".ends")]
    if not ends:
        raise HandError("the netlist has no .ends line")
    out[ends[0]:ends[0]] = [f"{name} {leg} {terminal} 0" for name, leg, terminal in names]
    return out, names


def transient(lines, deck, folder):
    """Change of M1's source current and of its terminals' mean voltage from the baseline to
    the greatest change of that current in the window."""
    cells, names = probed(lines)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    text = Path(deck).read_text()
    if ".control" not in text or "csa_channel" not in text:
        raise HandError(f"{deck} is not a channel bench with a control block")
    head = text[:text.index(".control")]
    current = " + ".join(f"i(v.xdut.{name})" for name, _, _ in names)
    voltage = " + ".join(f"v(xdut.{terminal})" for _, _, terminal in names)
    control = [".control", "option klu", f"tran 0.1n {WINDOW[1] * 1e9:.0f}n",
               f"let isum = {current}", f"let vmean = ({voltage}) / {len(names)}",
               "wrdata hand.txt isum vmean", ".endc", ".end"]
    path = folder / "run.sp"
    path.write_text(head + "\n".join(control) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path.resolve())], capture_output=True, text=True, cwd=folder).stdout
    (folder / "run.log").write_text(output)
    data = folder / "hand.txt"
    if not data.exists():
        raise HandError(f"the transient wrote no data, see {folder / 'run.log'}")
    return pick(read_data(data))


def read_data(path):
    """(time, current, voltage) rows of wrdata's two columns pairs."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            raise HandError(f"{path}: cannot read the line '{line}'")
        rows.append((float(words[0]), float(words[1]), float(words[3])))
    if not rows:
        raise HandError(f"{path} holds no rows")
    return rows


def pick(rows):
    """Current and voltage at the baseline, and at the greatest change of current in the window."""
    before = [row for row in rows if row[0] <= BASELINE]
    inside = [row for row in rows if WINDOW[0] <= row[0] <= WINDOW[1]]
    if not before or not inside:
        raise HandError("the transient does not reach the baseline and the window")
    base = before[-1]
    worst = max(inside, key=lambda row: abs(row[1] - base[1]))
    return [base[1], base[2], worst[1], worst[2], worst[0]]


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 blocks/csa_channel/rc_hand.py NETLIST RUN_DECK FOLDER")
    netlist, deck, folder = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        lines = joined(netlist.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        ohms, fingers = resistance(lines, folder)
        i0, v0, i1, v1, at = transient(lines, deck, folder)
    except (OSError, HandError, ValueError) as error:
        raise SystemExit(f"rc_hand: {error}") from None
    drop = (i1 - i0) * ohms
    shift = v1 - v0
    print(f"resistance from M1's {fingers} source terminals to the {NET} port: {ohms:.3f} ohm")
    print(f"M1's source current: {i0 * 1e6:.2f} uA at the baseline, {i1 * 1e6:.2f} uA at {at * 1e9:.2f} ns")
    print(f"change of current times resistance: {drop * 1e3:.4f} mV")
    print(f"change of the sources' mean voltage: {shift * 1e3:.4f} mV")
    print(f"ratio: {shift / drop:.3f}" if drop else "ratio: no change of current")
    # the static drop too: the whole current times the resistance against the sources' level
    print(f"static: {i0 * ohms * 1e3:.4f} mV from current times resistance, {v0 * 1e3:.4f} mV on the sources")


if __name__ == "__main__":
    main(sys.argv[1:])
