# ----------------------------------------------------------------
# linefit.py: read levels of the pattern bench against their line
# ----------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

CELLS = 5
LINE = re.compile(r"^(level|read)(\d+)_mv\s*=\s*(\S+)\s*$")


def pairs(text):
    """Written level and read level (mV) of each cell, from the bench's output."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, cell, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{kind} of cell {cell} reads '{value}', which is not a number") from None
        if number != number or abs(number) == float("inf"):
            raise ValueError(f"{kind} of cell {cell} reads {value}")
        if (kind, cell) in found:
            raise ValueError(f"{kind} of cell {cell} is printed twice")
        found[(kind, cell)] = number
    missing = [f"{kind} of cell {cell}" for cell in range(1, CELLS + 1) for kind in ("level", "read")
               if (kind, cell) not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    extra = sorted({cell for _, cell in found} - set(range(1, CELLS + 1)))
    if extra:
        raise ValueError(f"the bench printed cells {extra}, beyond its {CELLS}")
    return [(found[("level", cell)], found[("read", cell)]) for cell in range(1, CELLS + 1)]


def fit(points):
    """Least-squares line through the points, and the largest distance of a point from it."""
    if len(points) < 3:
        raise ValueError(f"a line fit needs at least 3 points, got {len(points)}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("every written level is the same, so no line fits")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - slope * mean_x
    error = max(abs(y - (offset + slope * x)) for x, y in points)
    return slope, offset, error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(argv[0]) if argv else folder / "run.log"
    try:
        slope, offset, error = fit(pairs(log.read_text()))
    except (OSError, ValueError) as problem:
        print(f"linefit: {problem}", file=sys.stderr)
        return 1
    print(f"read_gain = {slope:.6f}")
    print(f"read_offset_mv = {offset:.4f}")
    print(f"error_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
