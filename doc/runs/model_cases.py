# ----------------------------------------------------------------------------
# model_cases.py   second review cases on the sized loop model
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import replace

from retrack.model import (CORNERS, SIZES, SPEC, DesignError, design_parameters, idle_window,
                           operating_conditions, slow_tone, startup_error, step_burst,
                           tone_figures)


def trips(parameters, inc_error, dec_error):
    return (f"INC {(parameters.threshold + inc_error) * 1e3:+5.0f} mV, "
            f"DEC {(-parameters.threshold + dec_error) * 1e3:+5.0f} mV")


# ------------------------------------------------------------------- cases ---

def idle(parameters):
    print("idle window: events after settling, input held 0.05 LSB beside a trip point")
    result = idle_window(parameters)
    for run in result.runs:
        print(f"  {trips(parameters, run.inc_error, run.dec_error)}   {run.place:<6} "
              f"{run.side.upper():<3} {run.events:6d}")
    worst = result.worst
    print(f"  worst {worst.events} events (aim at most 1)")

    # the old window, with the residue left out, shows that the case can toggle
    narrow = replace(parameters, threshold=0.05, offset=0.0)
    old = idle_window(narrow).worst
    print(f"  old thresholds of +/-50 mV without the offset residue: {old.events} events at "
          f"{trips(narrow, old.inc_error, old.dec_error)}")


def burst(parameters):
    print("step burst: count error 5 us after the step (aim 0)")
    for rule in ("level", "edge"):
        result = step_burst(replace(parameters, phase_rule=rule))
        text = ", ".join(f"{run.size:+d} LSB {run.events} events error {run.count_error:+d}"
                         for run in result.runs)
        print(f"  {rule:<5} rule   {text}")


def slow(spec, sizes, conditions):
    frequency, duration = conditions.lowest_frequency, conditions.tracking_time
    print(f"slow tone: full scale at {frequency:g} Hz for {duration * 1e3:g} ms "
          f"(study bound 0.5 LSB of loss)")
    print(f"  {'corner':<8} {'R':>10} {'R Cf':>8} {'coupling':>9} {'loss':>9} {'peak error':>11}")
    for corner in CORNERS:
        parameters = design_parameters(spec, sizes, corner)
        result = slow_tone(parameters, frequency, duration)
        print(f"  {corner:<8} {parameters.pseudo_resistance / 1e12:7.2f} TOhm "
              f"{parameters.pseudo_resistance * parameters.unit_cap * 1e3:5.0f} ms "
              f"{parameters.coupling_tau * 1e3:6.0f} ms {result.loss_lsb:5.2f} LSB "
              f"{result.peak_error_lsb:7.2f} LSB")

    parameters = replace(design_parameters(spec, sizes), pseudo_resistance=math.inf,
                         coupling_tau=math.inf)
    result = slow_tone(parameters, frequency, duration)
    print(f"  {'none':<8} {'no leak':>10} {'':>8} {'none':>9} {result.loss_lsb:5.2f} LSB "
          f"{result.peak_error_lsb:7.2f} LSB")


def tone(parameters):
    result = tone_figures(parameters)
    print(f"tone: 0 dBFS at {result.fundamental_hz:.1f} Hz, {len(result.counts)} samples, "
          f"{result.events} events")
    print(f"  sfdr       {result.sfdr_db:6.1f} dB   line removed, DC excluded")
    print(f"  sqnr       {result.sqnr_db:6.1f} dB   line removed, DC excluded")
    print(f"  sfdr raw   {result.sfdr_raw_db:6.1f} dB   line left in")
    print(f"  drift      {result.drift_lsb:6.2f} LSB  over the record")


def startup(parameters, conditions):
    dbfs = conditions.startup_dbfs
    print(f"startup: peak tracking error of the {dbfs:g} dBFS tone after release at a "
          f"zero crossing")
    for duration in (0.25 / parameters.frequency, 2 / parameters.frequency):
        result = startup_error(parameters, dbfs, duration=duration)
        for run in result.runs:
            print(f"  {duration * 1e3:5.2f} ms  {trips(parameters, run.inc_error, run.dec_error)}"
                  f"   {run.peak_error_lsb:5.2f} LSB")


# -------------------------------------------------------------------- main ---

def main(argv=None) -> int:
    arguments = argparse.ArgumentParser(description="second review cases on the loop model")
    arguments.add_argument("--spec", default=str(SPEC))
    arguments.add_argument("--sizes", default=str(SIZES))
    arguments = arguments.parse_args(argv)

    try:
        parameters = design_parameters(arguments.spec, arguments.sizes)
        conditions = operating_conditions(arguments.spec)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"design inputs {arguments.spec}")
    print(f"sizes         {arguments.sizes}")
    print(f"tt: threshold +/-{parameters.threshold * 1e3:g} mV, loop delay "
          f"{parameters.loop_delay * 1e9:g} ns, repeat wait {parameters.repeat_wait * 1e9:g} ns, "
          f"OTA gain {parameters.ota_gain:g}, offset residue {parameters.offset * 1e3:g} mV")
    print()
    idle(parameters)
    print()
    burst(parameters)
    print()
    slow(arguments.spec, arguments.sizes, conditions)
    print()
    tone(parameters)
    print()
    startup(parameters, conditions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
