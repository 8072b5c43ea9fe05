# ----------------------------------------------------------------------------
# second_review.py   loop-model runs of the second review's cases
# ----------------------------------------------------------------------------
import math
import time

from retrack.model.loop import LoopParameters, Ramp, Sine, simulate

LSB = 0.8 / 256


def window_case(inc_error, dec_error):
    # a slow half-LSB swing sits the output near the INC threshold for 2 ms
    parameters = LoopParameters(inc_error=inc_error, dec_error=dec_error)
    trace = simulate(parameters, [Sine(1.9 * LSB, 100.0, -math.pi / 2)], 2e-3)
    return len(trace.times)


def leak_case(resistance, slope=5.0, duration=20e-3):
    # the peak slope of a full-scale 2 Hz tone, held for the run
    parameters = LoopParameters(pseudo_resistance=resistance)
    trace = simulate(parameters, [Ramp(slope)], duration)
    return len(trace.times), slope * duration / LSB


def main():
    print("case 1: events in 2 ms of a slow swing that stops above the INC threshold")
    for label, inc, dec in (("thresholds +/-50 mV", 0.0, 0.0),
                            ("INC at +40 mV, DEC at -40 mV", -0.010, 0.010)):
        start = time.time()
        print(f"  {label:<30} {window_case(inc, dec):6d} events  ({time.time() - start:.1f} s)")
    print("case 2: events on a 5 V/s ramp held for 20 ms")
    for label, resistance in (("no leak", math.inf), ("10 GOhm across Cf", 10e9),
                              ("316 GOhm (ff_hot, sized pair)", 316e9)):
        events, ideal = leak_case(resistance)
        print(f"  {label:<30} {events:6d} events of {ideal:.0f} without leak")


if __name__ == "__main__":
    main()
