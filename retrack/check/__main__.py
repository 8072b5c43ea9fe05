# ----------------------------------------------------------------------------
# __main__.py   command line of the marker and placement checks
# ----------------------------------------------------------------------------
import argparse
import sys

from . import check_markers, check_placement

CHECKS = {
    "markers":   (check_markers,   "GDS",    "ring, dummy and shield markers of a GDS file"),
    "placement": (check_placement, "REPORT", "placement report of a cell"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m retrack.check")
    commands = parser.add_subparsers(dest="check", required=True, metavar="{markers,placement}")
    for name, (_, metavar, text) in CHECKS.items():
        command = commands.add_parser(name, help=f"check the {text}")
        command.add_argument("paths", nargs="+", metavar=metavar)
        if name == "markers":
            command.add_argument("--reports", metavar="DIR",
                                 help="folder of the placement reports (default: the reports "
                                      "folder beside the folder of each GDS file)")
    args = parser.parse_args(argv)

    check = CHECKS[args.check][0]
    options = {"reports": args.reports} if args.check == "markers" else {}
    failures = 0
    failed = 0
    for path in args.paths:
        found = check(path, **options)
        for text in found:
            print(f"{path}: {text}")
        failures += len(found)
        failed += bool(found)

    total = len(args.paths)
    if failed:
        print(f"{args.check}: FAIL, {count(failures, 'failure')} in {failed} of "
              f"{count(total, 'file')}")
        return 1
    print(f"{args.check}: PASS, {count(total, 'file')} checked")
    return 0


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


if __name__ == "__main__":
    sys.exit(main())
