# ----------------------------------------------------------------------------
# __main__.py   SFDR and SQNR of the loop model
# ----------------------------------------------------------------------------

import argparse
import sys

from .design import CORNERS, SIZES, SPEC, DesignError, design_parameters
from .loop import PHASE_RULES, LoopError, LoopParameters, measure
from .spectrum import SpectrumError

DEFAULTS = LoopParameters()

# option, field, scale to SI, unit
FROM_FILES = [
    ("--full-scale-vpp",   "full_scale",        1.0,   "V peak to peak"),
    ("--k",                "k",                 1.0,   "C1/Cf"),
    ("--reference-mv",     "reference",         1e-3,  "mV"),
    ("--threshold-mv",     "threshold",         1e-3,  "mV at the OTA output, +/-"),
    ("--bits",             "bits",              1,     "counter"),
    ("--frequency-hz",     "frequency",         1.0,   "Hz, moved to a coherent bin"),
    ("--sample-rate-hz",   "sample_rate",       1.0,   "Hz"),
    ("--band-hz",          "band",              1.0,   "Hz, SQNR band"),
    ("--delay-ns",         "loop_delay",        1e-9,  "ns, crossing to charge transfer"),
    ("--repeat-wait-ns",   "repeat_wait",       1e-9,  "ns, transfer to the next level check"),
    ("--ota-gain",         "ota_gain",          1.0,   "V/V, inf for ideal"),
    ("--tau-ns",           "settling_tau",      1e-9,  "ns, closed-loop settling"),
    ("--offset-mv",        "offset",            1e-3,  "mV at the OTA input"),
    ("--pseudo-gohm",      "pseudo_resistance", 1e9,   "GOhm across Cf, inf for none"),
    ("--coupling-ms",      "coupling_tau",      1e-3,  "ms, comparator coupling, inf for none"),
    ("--unit-cap-ff",      "unit_cap",          1e-15, "fF, Cf = C2"),
    ("--parasitic-ff",     "parasitic",         1e-15, "fF on the summing node"),
]
MODEL = [
    ("--inc-error-mv",     "inc_error",         1e-3,  "mV added to the INC trip point"),
    ("--dec-error-mv",     "dec_error",         1e-3,  "mV added to the DEC trip point"),
    ("--c2-mismatch-pct",  "c2_mismatch",       1e-2,  "percent, (C2a - C2b) / C2"),
    ("--amplitude-dbfs",   "amplitude_dbfs",    1.0,   "dBFS"),
    ("--settle-us",        "settle",            1e-6,  "us, release to first sample"),
]


def _dest(option: str) -> str:
    return option[2:].replace("-", "_")


def parser() -> argparse.ArgumentParser:
    result = argparse.ArgumentParser(
        prog="python -m retrack.model",
        description="SFDR and SQNR of the behavioural tracking loop for one tone")
    result.add_argument("--spec", default=str(SPEC), metavar="FILE",
                        help="design inputs (default %(default)s)")
    result.add_argument("--sizes", default=str(SIZES), metavar="FILE",
                        help="sizes written by make sizing (default %(default)s)")
    result.add_argument("--corner", default="tt", choices=CORNERS,
                        help="corner of the pseudo-resistance (default %(default)s)")
    for option, name, _, unit in FROM_FILES:
        kind = int if name == "bits" else float
        result.add_argument(option, type=kind, default=None, metavar="X",
                            help=f"{unit} (default from the design files)")
    for option, name, scale, unit in MODEL:
        default = getattr(DEFAULTS, name) / scale
        result.add_argument(option, type=float, default=default, metavar="X",
                            help=f"{unit} (default {default:g})")
    result.add_argument("--phase-rule", choices=PHASE_RULES, default=DEFAULTS.phase_rule,
                        help="phase generator (default %(default)s)")
    result.add_argument("--samples", type=int, default=DEFAULTS.samples,
                        help=f"record length (default {DEFAULTS.samples})")
    result.add_argument("--no-coherent", dest="coherent", action="store_false",
                        help="keep the tone frequency as given and use a Blackman-Harris window")
    return result


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    options = {name: option for option, name, _, _ in FROM_FILES}
    values = {name: getattr(arguments, _dest(option)) * scale
              for option, name, scale, _ in FROM_FILES + MODEL
              if getattr(arguments, _dest(option)) is not None}

    try:
        parameters = design_parameters(arguments.spec, arguments.sizes, arguments.corner,
                                       samples=arguments.samples, coherent=arguments.coherent,
                                       phase_rule=arguments.phase_rule, **values)
        result = measure(parameters)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        if error.missing:
            needed = " ".join(options[name] for name in error.missing)
            print(f"error: give {needed} to run without it", file=sys.stderr)
        return 2
    except (LoopError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"tone      {result.fundamental_hz:10.1f} Hz   at {parameters.amplitude_dbfs:g} dBFS, "
          f"{parameters.samples} samples, {result.window} window")
    print(f"events    {result.events:10d}")
    print(f"sfdr      {result.sfdr_db:10.1f} dB   spur at {result.spur_hz:.1f} Hz, line removed")
    print(f"sqnr      {result.sqnr_db:10.1f} dB   to {parameters.band:.1f} Hz, line removed")
    print(f"sfdr_raw  {result.sfdr_raw_db:10.1f} dB   line left in")
    print(f"drift     {result.drift_lsb:10.2f} LSB  over the record")
    return 0


if __name__ == "__main__":
    sys.exit(main())
