# ----------------------------------------------------------------
# rc_table.py: figures of the wire-resistance study's runs
# ----------------------------------------------------------------

# Reads what blocks/csa_channel/rc_study.sh left in build/rc/STAGE/runs and prints
# one line a run: group, bench, point and its figures. A run that printed no figure
# line is printed as missing, never as a zero.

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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 blocks/csa_channel/rc_table.py STAGE")
    for row in table(sys.argv[1]):
        print(f"{row[0]:9s} {row[1]:7s} {row[2]:22s} {row[3]}")
