# ----------------------------------------------------------------------------
# size.py   writes the sizing report and sizes of the front end
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .blocks.comparator import fe_comparator
from .sizing.frontend import Report
from .sizing.gmid import ROOT, GmidError
from .sizing.inputs import REPORT, SIZES, SPEC, SizingError, load_spec


def comparator_netlist(sizes):
    return fe_comparator(sizes, route=False).spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m retrack.size")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--no-montecarlo", dest="montecarlo", action="store_false",
                        help="take the offset from the kit's VT mismatch and skip the OTA runs")
    args = parser.parse_args(argv)
    try:
        design = Report(load_spec(args.spec), comparator_netlist).run(args.montecarlo)
    except (SizingError, GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(design.text())
    Path(args.sizes).write_text(design.sizes_text())
    print(design.text(), end="")
    print(f"sizing: report in {REPORT.relative_to(ROOT)}, sizes in {args.sizes}, "
          f"{len(design.misses)} bounds missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
