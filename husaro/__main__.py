# ----------------------------------------------------------------
# __main__.py: command line of the husaro checks
# ----------------------------------------------------------------

import sys

from husaro.checks import guard

USAGE = "usage: husaro check-guard GDS"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "check-guard":
        print(USAGE, file=sys.stderr)
        return 2
    try:
        report = guard.check(argv[1])
    except guard.Undecided as error:
        print(f"UNDECIDED  {error}")
        return 3
    for line in report.lines():
        print(line)
    print(f"GUARD {'PASS' if report.passed else 'FAIL'} {argv[1]}")
    return 0 if report.passed else 1


def main_exit():
    sys.exit(main())


if __name__ == "__main__":
    main_exit()
