# ----------------------------------------------------------------------------
# digital.py   Icarus builds of the digital models for d_cosim
# ----------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "digital"
SPEC    = ROOT / "specs" / "fe_1v2.toml"
SIZES   = ROOT / "specs" / "fe_1v2.sizes.toml"

# parameter, file, table, key
TIMING = [
    ("DELAY", "spec",  "timing", "phase_s"),
    ("GAP",   "spec",  "timing", "nonoverlap_s"),
    ("WAIT",  "sizes", "loop",   "repeat_wait_s"),
]

# model, sources, timing parameters
MODELS = {
    "gray_counter":   (["gray_counter"], []),
    "phase_gen":      (["phase_gen"], ["DELAY", "GAP", "WAIT"]),
    "sequencer":      (["sequencer"], []),
    "frontend_logic": (["sequencer", "phase_gen", "gray_counter", "frontend_logic"],
                       ["DELAY", "GAP", "WAIT"]),
}


class DigitalError(RuntimeError):
    pass


# ------------------------------------------------------------------ timing ---

def _table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DigitalError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DigitalError(f"{path}: {error}") from None


def timing(spec=SPEC, sizes=SIZES):
    """Decision delay, gap and repeat wait in ns, by model parameter."""
    files = {"spec": Path(spec), "sizes": Path(sizes)}
    tables = {kind: _table(path) for kind, path in files.items()}
    result = {}
    for name, kind, table, key in TIMING:
        value = tables[kind].get(table, {}).get(key)
        where = f"{files[kind]}: [{table}] {key}"
        if value is None:
            raise DigitalError(f"{where} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DigitalError(f"{where} is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise DigitalError(f"{where} must be a positive time in s, not {value}")
        result[name] = round(value * 1e9, 6)
    return result


# ----------------------------------------------------------------- compile ---

def compile_verilog(sources, top, target, parameters=None):
    """Compile sources into a vvp file with top as root, parameters in ns."""
    tool = shutil.which("iverilog")
    if tool is None:
        raise DigitalError("iverilog is not installed (apt package iverilog)")
    for source in sources:
        if not Path(source).is_file():
            raise DigitalError(f"{source} does not exist")

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)

    # iverilog takes a garbled -P value with an error message but exit code 0,
    # and NaN without a word, so values are checked here and any error line
    # fails the build.
    command = [tool, "-g2005", "-s", top, "-o", str(target)]
    for name, value in (parameters or {}).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise DigitalError(f"{top}: {name} = {value!r} is not a finite number")
        command.append(f"-P{top}.{name}={value:.3f}")
    command += [str(source) for source in sources]

    done = subprocess.run(command, capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or re.search(r"\berror\b", said, re.I) or not target.is_file():
        target.unlink(missing_ok=True)
        raise DigitalError(f"iverilog failed on {top}:\n{said}")
    return target


def build(name, out, values):
    sources, used = MODELS[name]
    return compile_verilog([SOURCES / f"{source}.v" for source in sources], name,
                           Path(out) / f"{name}.vvp", {key: values[key] for key in used})


# ------------------------------------------------------------ command line ---

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m retrack.digital",
                                     description="compile the digital models for d_cosim")
    parser.add_argument("--spec", default=str(SPEC), help="design inputs (default %(default)s)")
    parser.add_argument("--sizes", default=str(SIZES), help="derived sizes (default %(default)s)")
    parser.add_argument("--out", default="build/digital", help="folder of the vvp files")
    args = parser.parse_args(argv)

    try:
        values = timing(args.spec, args.sizes)
        for name in MODELS:
            target = build(name, args.out, values)
            used = ", ".join(f"{key} {values[key]:g} ns" for key in MODELS[name][1])
            print(f"{name}: {target}" + (f" ({used})" if used else ""))
    except DigitalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
