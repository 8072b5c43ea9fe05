# ----------------------------------------------------------------------------
# second_review.py   second review's cases on the plan before the change
# ----------------------------------------------------------------------------
import math
import time

from retrack.model.loop import LoopParameters, Ramp, Sine, simulate

LSB = 0.8 / 256

# The runs keep the model's defaults (+/-50 mV, 60 dB, 180 ns, 500 ns wait) and not the design
# inputs, which now hold +/-65 mV, so that the cases stay as the plan stood when they were found.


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
    for label, inc, dec in (("old plan, thresholds +/-50 mV", 0.0, 0.0),
                            ("old plan, INC +40 mV, DEC -40 mV", -0.010, 0.010)):
        start = time.time()
        print(f"  {label:<34} {window_case(inc, dec):6d} events  ({time.time() - start:.1f} s)")
    print("case 2: events on a 5 V/s ramp held for 20 ms")
    for label, resistance in (("no leak", math.inf), ("old plan, 10 GOhm across Cf", 10e9),
                              ("316 GOhm (ff_hot, first sizing)", 316e9)):
        events, ideal = leak_case(resistance)
        print(f"  {label:<34} {events:6d} events of {ideal:.0f} without leak")


if __name__ == "__main__":
    main()
