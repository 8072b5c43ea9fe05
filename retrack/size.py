# ----------------------------------------------------------------------------
# size.py   sizing report, sizes and branch currents of the front end
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .blocks import fe_bias, fe_caps, fe_comparator, fe_ota
from .sizing import currents
from .sizing.frontend import Report
from .sizing.gmid import ROOT, GmidError
from .sizing.inputs import REPORT, SIZES, SPEC, SizingError, load_spec, read_sizes


def comparator_netlist(sizes):
    return fe_comparator(sizes, route=False).spice


def schematics(sizes):
    return {"fe_ota":        fe_ota(sizes, route=False).spice,
            "fe_comparator": fe_comparator(sizes, route=False).spice,
            "fe_bias":       fe_bias(route=False).spice,
            "fe_caps":       fe_caps().spice}


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def branch_currents(spec_path, sizes_path):
    spec = load_spec(spec_path)
    try:
        netlists = schematics(read_sizes(sizes_path))
    except ValueError as error:
        raise SizingError(f"the cells do not build from {sizes_path}: {error}") from None
    figures = currents.measure(netlists)
    source = ", ".join(map(shown, (spec_path, sizes_path, currents.BENCH)))
    text = currents.table(figures, spec, source)
    currents.OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    currents.OUTPUT.write_text(text)
    print(text, end="")
    print(f"sizing: branch currents in {currents.OUTPUT.relative_to(ROOT)}")

    # the table is written first, so that a miss can be read against it
    currents.check(figures, spec)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m retrack.size")
    parser.add_argument("command", nargs="?", choices=["report", "currents"], default="report",
                        help="the sizing report, or the branch currents of the cells")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--no-montecarlo", dest="montecarlo", action="store_false",
                        help="take the offset from the kit's VT mismatch and skip the OTA runs")
    args = parser.parse_args(argv)
    if args.command == "currents":
        try:
            branch_currents(args.spec, args.sizes)
        except (SizingError, GmidError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0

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
