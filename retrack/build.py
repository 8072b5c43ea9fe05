# ----------------------------------------------------------------------------
# build.py   writes the GDS, SPICE and placement report of a cell
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .blocks import CELLS, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m retrack.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.cells or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            print(f"error: unknown cell '{name}' (known: {', '.join(sorted(CELLS))})",
                  file=sys.stderr)
            return 2
    for folder in ("gds", "spice", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        built = build(name)
        built.write(gds=out / "gds" / f"{name}.gds", spice=out / "spice" / f"{name}.spice",
                    report=out / "reports" / f"{name}.placement.json")
        state = "rejected" if built.report["rejected"] else "accepted"
        print(f"{name}: written, placement {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
