# ----------------------------------------------------------------
# tables.py: command line that builds the gm/ID tables
# ----------------------------------------------------------------

import argparse
import os
import sys
import time

from husaro import HusaroError
from husaro.sizing import gmid


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python -m husaro.sizing.tables",
                                     description="Builds gm/ID tables for pygmid from ngspice sweeps.")
    parser.add_argument("--out", default=str(gmid.FOLDER), help="folder of the tables (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(),
                        help="sweeps run side by side (default %(default)s)")
    parser.add_argument("--devices", nargs="+", default=list(gmid.DEVICES), metavar="DEVICE")
    parser.add_argument("--corners", nargs="+", default=list(gmid.CORNERS), metavar="CORNER")
    parser.add_argument("--temps", nargs="+", type=float, default=list(gmid.TEMPERATURES), metavar="CELSIUS")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    start = time.monotonic()
    try:
        paths = gmid.build(options.out, options.devices, options.corners, options.temps, options.jobs)
    except HusaroError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    times = os.times()
    for path in paths:
        print(path)
    print(f"{len(paths)} tables in {time.monotonic() - start:.1f} s wall, "
          f"{times.children_user + times.children_system:.1f} s in sweeps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
