# ----------------------------------------------------------------------------
# __main__.py   SFDR and SQNR of the loop model
# ----------------------------------------------------------------------------

import argparse
import sys

from .loop import LoopError, LoopParameters, measure
from .spectrum import SpectrumError

DEFAULTS = LoopParameters()

# option, field, scale to SI, unit
OPTIONS = [
    ("--full-scale-vpp",   "full_scale",        1.0,   "V peak to peak"),
    ("--k",                "k",                 1.0,   "C1/Cf"),
    ("--reference-mv",     "reference",         1e-3,  "mV"),
    ("--threshold-mv",     "threshold",         1e-3,  "mV at the OTA output"),
    ("--delay-ns",         "loop_delay",        1e-9,  "ns, crossing to charge transfer"),
    ("--ota-gain",         "ota_gain",          1.0,   "V/V, inf for ideal"),
    ("--tau-ns",           "settling_tau",      1e-9,  "ns, closed-loop settling"),
    ("--inc-error-mv",     "inc_error",         1e-3,  "mV added to the INC trip point"),
    ("--dec-error-mv",     "dec_error",         1e-3,  "mV added to the DEC trip point"),
    ("--c2-mismatch-pct",  "c2_mismatch",       1e-2,  "percent, (C2a - C2b) / C2"),
    ("--offset-mv",        "offset",            1e-3,  "mV at the OTA input"),
    ("--pseudo-gohm",      "pseudo_resistance", 1e9,   "GOhm across Cf, inf for none"),
    ("--unit-cap-ff",      "unit_cap",          1e-15, "fF, Cf = C2"),
    ("--parasitic-ff",     "parasitic",         1e-15, "fF on the summing node"),
    ("--amplitude-dbfs",   "amplitude_dbfs",    1.0,   "dBFS"),
    ("--frequency-hz",     "frequency",         1.0,   "Hz, moved to a coherent bin"),
    ("--sample-rate-hz",   "sample_rate",       1.0,   "Hz"),
    ("--settle-us",        "settle",            1e-6,  "us, release to first sample"),
    ("--band-hz",          "band",              1.0,   "Hz, SQNR band"),
]


def parser() -> argparse.ArgumentParser:
    result = argparse.ArgumentParser(
        prog="python -m retrack.model",
        description="SFDR and SQNR of the behavioural tracking loop for one tone")
    for option, name, scale, unit in OPTIONS:
        default = getattr(DEFAULTS, name) / scale
        result.add_argument(option, type=float, default=default, metavar="X",
                            help=f"{unit} (default {default:g})")
    result.add_argument("--samples", type=int, default=DEFAULTS.samples,
                        help=f"record length (default {DEFAULTS.samples})")
    result.add_argument("--no-coherent", dest="coherent", action="store_false",
                        help="keep the tone frequency as given and use a Blackman-Harris window")
    return result


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    values = {name: getattr(arguments, option[2:].replace("-", "_")) * scale
              for option, name, scale, _ in OPTIONS}
    try:
        parameters = LoopParameters(samples=arguments.samples, coherent=arguments.coherent,
                                    **values)
        result = measure(parameters)
    except (LoopError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"tone      {result.fundamental_hz:10.1f} Hz   at {parameters.amplitude_dbfs:g} dBFS, "
          f"{parameters.samples} samples, {result.window} window")
    print(f"events    {result.events:10d}")
    print(f"sfdr      {result.sfdr_db:10.1f} dB   spur at {result.spur_hz:.1f} Hz")
    print(f"sqnr      {result.sqnr_db:10.1f} dB   to {parameters.band:.1f} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
