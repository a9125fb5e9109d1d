# ----------------------------------------------------------------
# rc_table.py: figures of the wire-resistance study's runs
# ----------------------------------------------------------------

# Usage: python3 blocks/csa_channel/rc_table.py STAGE [--groups | --shares]
#
# A run that printed no figure line is listed as missing, never as a zero, and a
# figure that --groups or --shares needs and that is missing stops the table.

import re
import sys
from pathlib import Path

FIGURES = {"pulse": ("gain_mv_fc", "rise_ns"), "reset": ("recovery_mv", "signed_mv"), "noise": ("enc_e",),
           "supply": ("current_ua",), "linearity": ("inl_pct",)}
LINE = re.compile(r"^(\w+) (\w+) (.*?): (.*)$")


def read(path):
    """Each figure line of one run's output as {(bench, settings): {name: value}}."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        values = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                # a figure printed twice in one run reads "low..high", and the greater stands
                values[name] = max(float(part) for part in value.split(".."))
            except ValueError:
                raise SystemExit(f"rc_table: {path}: cannot read '{item}'") from None
        # the recovery with its sign: the farther of the highest and the lowest reading
        if {"baseline", "highest", "lowest"} <= set(values):
            ends = [values["highest"] - values["baseline"], values["lowest"] - values["baseline"]]
            values["signed_mv"] = max(ends, key=abs) * 1e3
        found[(match.group(1), match.group(3))] = values
    return found


def table(stage):
    runs = Path("build/rc") / stage / "runs"
    if not runs.is_dir():
        raise SystemExit(f"rc_table: no runs in {runs}")
    rows = []
    for path in sorted(runs.glob("*/*.txt")):
        group = path.parent.name
        bench = path.stem.split("_")[0]
        point = " ".join(path.stem.split("_")[1:])
        found = read(path)
        if not found:
            rows.append((group, bench, point, "missing: no figure line"))
            continue
        for (_, settings), values in sorted(found.items()):
            charge = re.search(r"qin=(\S+)", settings)
            shown = [f"{name} {values[name]:.4g}" if name in values else f"{name} missing"
                     for name in FIGURES[bench]]
            label = f"{point} {charge.group(1)}" if charge else point
            rows.append((group, bench, label, ", ".join(shown)))
    return rows


# ---------------------------------------------------------------- comparisons

POINTS = [(corner, temp, "1.8") for corner in ("tt", "ss", "ff") for temp in ("-20", "27", "85")] + [("ss", "85", "1.62")]
GROUPS = ("avdd", "avss", "bias", "signal", "nosupply", "full")


def figures(stage):
    """{(group, corner, temp, vdd): {figure or figure@charge: value}} of every run that printed."""
    runs = Path("build/rc") / stage / "runs"
    if not runs.is_dir():
        raise SystemExit(f"rc_table: no runs in {runs}")
    found = {}
    for path in sorted(runs.glob("*/*.txt")):
        bench, corner, temp, vdd = path.stem.split("_")
        values = found.setdefault((path.parent.name, corner, temp, vdd), {})
        for (_, settings), printed in read(path).items():
            charge = re.search(r"qin=(\S+)", settings)
            for name in FIGURES[bench]:
                if name in printed:
                    values[f"{name}@{charge.group(1)}" if charge else name] = printed[name]
    return found


def need(values, key, where):
    if key not in values:
        raise SystemExit(f"rc_table: no {key} at {where}")
    return values[key]


def shares(stage):
    """Rows of the supplies' share at each point: the full network against the one without
    the supplies' networks (rise time and ENC in per cent, the recovery in mV), with the
    full network's own figures."""
    found = figures(stage)
    rows = []
    for point in POINTS:
        full, rest = found.get(("full",) + point, {}), found.get(("nosupply",) + point, {})
        where = " ".join(point)
        rise = max((need(full, f"rise_ns@{q}", where) / need(rest, f"rise_ns@{q}", where) - 1) * 100
                   for q in ("20f", "120f"))
        enc = (need(full, "enc_e", where) / need(rest, "enc_e", where) - 1) * 100
        recovery = abs(need(full, "signed_mv@120f", where) - need(rest, "signed_mv@120f", where))
        rows.append((where, need(full, "gain_mv_fc@20f", where),
                     max(need(full, f"rise_ns@{q}", where) for q in ("20f", "120f")), rise,
                     need(full, "enc_e", where), enc, need(full, "recovery_mv@120f", where), recovery,
                     full.get("current_ua")))
    return rows


def attribution(stage, points=(("ff", "85", "1.8"), ("ss", "85", "1.62"))):
    """Each figure on "c" and its change with each group's network, at the given points."""
    found = figures(stage)
    rows = []
    for point in points:
        where = " ".join(point)
        base = found.get(("c",) + point, {})
        for key in ("gain_mv_fc@20f", "rise_ns@20f", "rise_ns@120f", "enc_e", "signed_mv@120f"):
            if key not in base:
                continue
            changes = []
            for group in GROUPS:
                value = found.get((group,) + point, {}).get(key)
                changes.append(None if value is None else value - base[key])
            rows.append((where, key, base[key], changes))
    return rows


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[2] == "--shares":
        print(f"{'point':12s} {'gain':>7s} {'rise':>7s} {'share%':>7s} {'enc':>7s} {'share%':>7s} "
              f"{'recov':>7s} {'share':>7s} {'current':>8s}")
        for row in shares(sys.argv[1]):
            current = "" if row[8] is None else f"{row[8]:8.2f}"
            print(f"{row[0]:12s} {row[1]:7.4f} {row[2]:7.3f} {row[3]:+7.2f} {row[4]:7.1f} {row[5]:+7.2f} "
                  f"{row[6]:7.3f} {row[7]:7.3f} {current}")
    elif len(sys.argv) == 3 and sys.argv[2] == "--groups":
        print(f"{'point':12s} {'figure':16s} {'c':>8s} " + " ".join(f"{group:>8s}" for group in GROUPS))
        for where, key, base, changes in attribution(sys.argv[1]):
            shown = " ".join("       -" if change is None else f"{change:+8.3f}" for change in changes)
            print(f"{where:12s} {key:16s} {base:8.3f} {shown}")
    elif len(sys.argv) == 2:
        for row in table(sys.argv[1]):
            print(f"{row[0]:9s} {row[1]:7s} {row[2]:22s} {row[3]}")
    else:
        raise SystemExit("usage: python3 blocks/csa_channel/rc_table.py STAGE [--shares | --groups]")
