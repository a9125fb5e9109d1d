# ----------------------------------------------------------------
# gmid.py: gm/ID tables from ngspice sweeps
# ----------------------------------------------------------------

import os
import pickle
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from husaro import HusaroError
from husaro import spice
from husaro import tech

# ---------------------------------------------------------------- grid
# Lengths are in um and voltages in V; PMOS voltages are magnitudes, as in the gm/ID starter kit.

DEVICES = {
    "nfet_01v8":     (0.15, 0.5, 1.0, 2.0, 4.0),
    "nfet_01v8_lvt": (0.5, 1.0, 2.0),
    "pfet_01v8":     (0.5, 1.0, 2.0, 4.0, 8.0),
}
CORNERS      = ("tt", "ss", "ff")
TEMPERATURES = (-20, 27, 85)

PREFIX  = "sky130_fd_pr__"
WIDTH   = 5.0
FINGERS = 1

# Junctions as those of a finger inside a row, where each drain and source is
# shared by two fingers: half of 0.29 um of diffusion across the width, and a
# perimeter of the width and 0.29 um, as xschem's sky130 symbols write them for
# many fingers. Without them the model draws no junction, and the reset loop of
# the channel reads about 0.1 more damping than its schematic gives.
CONTACT  = 0.29
JUNCTION = f"ad={WIDTH * CONTACT / 2:g} as={WIDTH * CONTACT / 2:g} pd={WIDTH + CONTACT:g} ps={WIDTH + CONTACT:g}"
STEP    = 0.025
SUPPLY  = 1.8
VGS     = np.round(np.linspace(0.0, SUPPLY, round(SUPPLY / STEP) + 1), 6)
VDS     = np.round(np.linspace(0.0, SUPPLY, round(SUPPLY / STEP) + 1), 6)
VSB     = np.array([0.0, 0.3, 0.6])

FOLDER  = Path("build/sizing")

# ---------------------------------------------------------------- quantities
# ngspice reports the intrinsic capacitances only, so each table capacitance adds
# the overlap and junction terms, with the signs of the gm/ID starter kit.

PARAMETERS = ("id", "vth", "igd", "igs", "gm", "gmbs", "gds", "cgg", "cgs", "csg", "cgd", "cdg",
              "cgb", "cdd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs", "vdsat")

QUANTITIES = {
    "ID":  ((1, "id"),),
    "VT":  ((1, "vth"),),
    "IGD": ((1, "igd"),),
    "IGS": ((1, "igs"),),
    "GM":  ((1, "gm"),),
    "GMB": ((1, "gmbs"),),
    "GDS": ((1, "gds"),),
    "CGG": ((1, "cgg"), (1, "cgso"), (1, "cgdo"), (1, "cgbo")),
    "CGS": ((-1, "cgs"), (1, "cgso")),
    "CSG": ((-1, "csg"), (1, "cgso")),
    "CGD": ((-1, "cgd"), (1, "cgdo")),
    "CDG": ((-1, "cdg"), (1, "cgdo")),
    "CGB": ((-1, "cgb"), (1, "cgbo")),
    "CDD": ((1, "cdd"), (1, "cgdo"), (1, "capbd")),
    "CSS": ((1, "css"), (1, "cgso"), (1, "capbs")),
    "VDSAT": ((1, "vdsat"),),
}

AXES     = ("L", "VGS", "VDS", "VSB")
METADATA = ("INFO", "DEVICE", "CORNER", "TEMP", "NFING", "W")

# ---------------------------------------------------------------- names


def device_name(device):
    name = device.removeprefix(PREFIX)
    if name not in DEVICES:
        raise HusaroError(f"no gm/ID grid for device '{device}': the tables cover {', '.join(DEVICES)}")
    return name


def polarity(device):
    if device.startswith("nfet"):
        return 1
    if device.startswith("pfet"):
        return -1
    raise HusaroError(f"device '{device}' is neither an nfet nor a pfet")


def table_name(device, corner, temp):
    return f"{device_name(device)}_{corner}_{float(temp):g}C"


def table_path(folder, device, corner, temp):
    return Path(folder) / f"{table_name(device, corner, temp)}.pkl"


def instance(length_index, bulk_index):
    return f"xl{length_index}b{bulk_index}"


def vector(device, name, parameter):
    return f"@m.{name}.m{PREFIX}{device}[{parameter}]"


# ---------------------------------------------------------------- deck


def deck(device, corner, temp, kit=None):
    """The sweep deck and the names of the vectors it writes, in file order."""
    library = tech.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    sign = polarity(device)
    lengths = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {PREFIX}{device}, {corner}, {float(temp):g} C",
        f".lib {library} {corner}",
        f".temp {float(temp):g}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    names = ["v(g)", "v(d)"]
    # one instance per length and VSB
    for bulk_index, vsb in enumerate(VSB):
        bulk = -sign * vsb or 0.0
        lines.append(f"vb{bulk_index} b{bulk_index} 0 {bulk:g}")
        for length_index, length in enumerate(lengths):
            name = instance(length_index, bulk_index)
            lines.append(f"{name} d g 0 b{bulk_index} {PREFIX}{device} l={length:g} w={WIDTH:g} nf={FINGERS} {JUNCTION}")
            names += [vector(device, name, parameter) for parameter in PARAMETERS]
    stop = sign * SUPPLY
    step = sign * STEP
    lines += [
        ".control",
        "save " + " ".join(names),
        f"dc vg 0 {stop:g} {step:g} vd 0 {stop:g} {step:g}",
        "set filetype=binary",
        "write sweep.raw " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


# ---------------------------------------------------------------- raw files

DECORATED  = re.compile(r"^[vi]\((.*)\)$")


def parse_raw(data, names, points):
    """The columns of an ngspice binary raw file, checked against the expected vectors and point count."""
    marker = b"Binary:\n"
    start = data.find(marker)
    if start < 0:
        raise HusaroError("raw file has no binary section")
    try:
        header = data[:start].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise HusaroError(f"raw file header is not text: {error}") from None
    # header
    fields = {}
    rows = []
    for line in header:
        if line.startswith("\t"):
            rows.append(line.split("\t")[1:])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise HusaroError(f"raw file flags are '{fields.get('Flags')}', expected real data")
    count = len(names) + 1
    if fields.get("No. Variables") != str(count) or len(rows) != count:
        raise HusaroError(f"raw file holds {fields.get('No. Variables')} vectors, expected {count}")
    if fields.get("No. Points") != str(points):
        raise HusaroError(f"raw file holds {fields.get('No. Points')} points, expected {points}")
    # vectors
    for index, (row, name) in enumerate(zip(rows[1:], names), 1):
        if len(row) < 2 or row[0] != str(index):
            raise HusaroError(f"raw file variable line {index} is garbled: {row}")
        match = DECORATED.match(row[1])
        if row[1] != name and not (match and match.group(1) == name):
            raise HusaroError(f"raw file vector {index} is '{row[1]}', expected '{name}'")
    # values, point by point
    payload = data[start + len(marker):]
    if len(payload) != count * points * 8:
        raise HusaroError(f"raw file holds {len(payload)} bytes of data, expected {count * points * 8}")
    values = np.frombuffer(payload, dtype=np.float64).reshape(points, count)
    if not np.isfinite(values).all():
        raise HusaroError("raw file holds NaN or infinite values")
    return {name: values[:, index] for index, name in enumerate(names, 1)}


# ---------------------------------------------------------------- sweeps


def sweep(device, corner, temp, out=FOLDER, kit=None):
    """Runs one sweep in out/runs/NAME and writes the table out/NAME.pkl; returns its path."""
    device = device_name(device)
    name = table_name(device, corner, temp)
    folder = Path(out) / "runs" / name
    path = table_path(out, device, corner, temp)
    path.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        text, names = deck(device, corner, temp, kit)
        spice.run(folder, text, kit=kit)
        raw = folder / "sweep.raw"
        if not raw.is_file():
            raise HusaroError("ngspice wrote no sweep.raw")
        columns = parse_raw(raw.read_bytes(), names, len(VGS) * len(VDS))
        table = assemble(device, corner, temp, columns, kit)
    except HusaroError as error:
        cause = f"sweep of {PREFIX}{device} at {corner}, {float(temp):g} C failed in {folder}"
        raise HusaroError(f"{cause}: {error}") from None
    write_table(table, path)
    raw.unlink()
    return path


def build(out=FOLDER, devices=None, corners=CORNERS, temps=TEMPERATURES, jobs=None, kit=None):
    """All tables of devices x corners x temps, one ngspice run per table side by side; returns their paths."""
    devices = [device_name(device) for device in (devices or DEVICES)]
    tasks = [(device, corner, temp) for device in devices for corner in corners for temp in temps]
    if not tasks:
        raise HusaroError("no table to build: the device, corner or temperature list is empty")
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise HusaroError(f"jobs must be at least 1, got {jobs}")
    Path(out).mkdir(parents=True, exist_ok=True)
    paths = []
    failures = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = [pool.submit(sweep, *task, out, kit) for task in tasks]
        for future in futures:
            try:
                paths.append(future.result())
            except HusaroError as error:
                failures.append(str(error))
    if failures:
        raise HusaroError(f"{len(failures)} of {len(tasks)} sweeps failed:\n" + "\n".join(failures))
    return paths


# ---------------------------------------------------------------- tables


def assemble(device, corner, temp, columns, kit=None):
    """The table dictionary of pygmid's Lookup, each quantity indexed [L, VGS, VDS, VSB]."""
    sign = polarity(device)
    lengths = DEVICES[device]
    shape = (len(VDS), len(VGS))
    # swept grid
    for probe, expected in (("v(g)", VGS), ("v(d)", VDS)):
        grid = sign * columns[probe].reshape(shape)
        target = expected[None, :] if probe == "v(g)" else expected[:, None]
        if np.abs(grid - target).max() > 1e-6:
            raise HusaroError(f"swept {probe} does not follow the table grid")
    table = {
        "INFO":   f"{PREFIX}{device}, {tech.kit_name() if kit is None else kit} combined models, ngspice DC sweep",
        "DEVICE": f"{PREFIX}{device}",
        "CORNER": corner,
        "TEMP":   float(temp) + 273.15,
        "NFING":  FINGERS,
        "W":      WIDTH * FINGERS,
        "L":      np.array(lengths, dtype=float),
        "VGS":    VGS.copy(),
        "VDS":    VDS.copy(),
        "VSB":    VSB.copy(),
    }
    for key, terms in QUANTITIES.items():
        values = np.zeros((len(lengths), len(VGS), len(VDS), len(VSB)))
        for length_index in range(len(lengths)):
            for bulk_index in range(len(VSB)):
                name = instance(length_index, bulk_index)
                total = sum(factor * columns[vector(device, name, parameter)] for factor, parameter in terms)
                values[length_index, :, :, bulk_index] = total.reshape(shape).T
        table[key] = values
    return table


def write_table(table, path):
    # written aside and renamed, so a table file is always whole
    scratch = path.with_name(path.name + ".part")
    with open(scratch, "wb") as stream:
        pickle.dump(table, stream, protocol=4)
    os.replace(scratch, path)


class TableUnpickler(pickle.Unpickler):
    """Loads plain containers and numpy arrays only, so a table file cannot run code."""

    ALLOWED = {
        ("numpy", "ndarray"),
        ("numpy", "dtype"),
        ("numpy._core.multiarray", "_reconstruct"),
        ("numpy.core.multiarray", "_reconstruct"),
        ("numpy._core.numeric", "_frombuffer"),
        ("numpy.core.numeric", "_frombuffer"),
    }

    def find_class(self, module, name):
        if (module, name) not in self.ALLOWED:
            raise pickle.UnpicklingError(f"refers to {module}.{name}")
        return super().find_class(module, name)


def read_table(path):
    """The checked table dictionary in path."""
    path = Path(path)
    if not path.is_file():
        raise HusaroError(f"no gm/ID table at {path}")
    try:
        with open(path, "rb") as stream:
            table = TableUnpickler(stream).load()
    except Exception as error:
        raise HusaroError(f"gm/ID table {path} is garbled: {type(error).__name__}: {error}") from None
    if not isinstance(table, dict):
        raise HusaroError(f"gm/ID table {path} holds a {type(table).__name__}, not a dictionary")
    missing = [key for key in (*METADATA, *AXES, *QUANTITIES) if key not in table]
    if missing:
        raise HusaroError(f"gm/ID table {path} lacks {', '.join(missing)}")
    shape = []
    for key in AXES:
        axis = table[key]
        if not (isinstance(axis, np.ndarray) and axis.ndim == 1 and axis.size >= 2 and axis.dtype.kind == "f"
                and np.isfinite(axis).all() and (np.diff(axis) > 0).all()):
            raise HusaroError(f"gm/ID table {path}: axis {key} is not an increasing list of numbers")
        shape.append(axis.size)
    for key in QUANTITIES:
        values = table[key]
        if not (isinstance(values, np.ndarray) and values.shape == tuple(shape) and values.dtype.kind == "f"):
            raise HusaroError(f"gm/ID table {path}: {key} is not an array of shape {tuple(shape)}")
        if not np.isfinite(values).all():
            raise HusaroError(f"gm/ID table {path}: {key} holds NaN or infinite values")
    if not (isinstance(table["W"], (int, float)) and table["W"] > 0):
        raise HusaroError(f"gm/ID table {path}: width W is {table['W']!r}")
    if not (isinstance(table["TEMP"], float) and table["TEMP"] > 0):
        raise HusaroError(f"gm/ID table {path}: temperature TEMP is {table['TEMP']!r}")
    return table


def lookup(device, corner, temp, folder=FOLDER):
    """pygmid's Lookup on the table of device at corner and temp (C) in folder."""
    try:
        from pygmid import Lookup
    except ImportError:
        raise HusaroError("pygmid is not installed: pip install pygmid") from None

    path = table_path(folder, device, corner, temp)
    table = read_table(path)
    expected = (f"{PREFIX}{device_name(device)}", corner, float(temp) + 273.15)
    if (table["DEVICE"], table["CORNER"]) != expected[:2] or abs(table["TEMP"] - expected[2]) > 1e-6:
        raise HusaroError(f"gm/ID table {path} holds {table['DEVICE']} at {table['CORNER']}, "
                          f"{table['TEMP'] - 273.15:g} C, not the one its name says")
    return Lookup(str(path))
