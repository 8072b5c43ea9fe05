# ----------------------------------------------------------------------------
# cases.py   second review cases run on the loop model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from .loop import LoopError, LoopParameters, LoopResult, Ramp, Sine, Step, measure, simulate
from .spectrum import fit_line_and_tone

COMPARATOR_ERROR = 0.1        # output LSB, comparator residue at 3 sigma
SLOW_SLOPE       = 1e4        # input LSB/s, approach to a held input
MARGIN           = 0.05       # input LSB beside a crossing
PROBE            = 1e-12      # s, just ahead of a transfer


def comparator_orders(parameters: LoopParameters, error_lsb: float = COMPARATOR_ERROR):
    error = error_lsb * parameters.reference
    return ((+error, -error), (-error, +error))


def _positive(**values):
    for name, value in values.items():
        if not 0 < value < math.inf:
            raise LoopError(f"{name} = {value} must be positive and finite")


def _peak_error(trace, duration, resolution):
    grid = np.arange(0.0, duration, resolution)
    probes = np.concatenate([grid, trace.times - PROBE, trace.times])
    probes = probes[(probes >= 0) & (probes <= duration)]
    return float(np.max(np.abs(trace.tracking_error(probes))))


# ------------------------------------------------------------ idle window ---

@dataclass(frozen=True)
class IdleRun:
    inc_error: float            # V
    dec_error: float            # V
    side:      str              # "inc" or "dec", the trip point approached
    place:     str              # "inside" or "past" that trip point
    events:    int              # after the input has settled


@dataclass(frozen=True)
class IdleWindow:
    runs: tuple

    @property
    def worst(self) -> IdleRun:
        return max(self.runs, key=lambda run: run.events)


def _crossing(parameters, side, rate):
    # input, from the release, at which the first event of a slow ramp was triggered
    lsb = parameters.input_lsb
    duration = 2.0 / rate
    trace = simulate(parameters, [Ramp(side * rate * lsb)], duration)
    if not len(trace.times) or trace.steps[0] != side:
        raise LoopError(f"a ramp of {side * rate:g} LSB/s gave no first event in its own "
                        f"direction within {duration:g} s")
    return rate * (trace.times[0] - parameters.loop_delay)


def idle_window(parameters: LoopParameters, orders=None, margin: float = MARGIN,
                rate: float = SLOW_SLOPE, settle: float = 10e-6,
                hold: float = 2e-3) -> IdleWindow:
    _positive(margin=margin, rate=rate, settle=settle, hold=hold)
    orders = comparator_orders(parameters) if orders is None else orders
    lsb = parameters.input_lsb

    runs = []
    for inc_error, dec_error in orders:
        loop = replace(parameters, inc_error=inc_error, dec_error=dec_error)
        for side, name in ((+1, "inc"), (-1, "dec")):
            crossing = _crossing(loop, side, rate)
            for place, shift in (("inside", -margin), ("past", +margin)):
                stop = (crossing + shift) / rate
                if not stop > 0:
                    raise LoopError(f"margin {margin} LSB lies beyond the crossing at "
                                    f"{crossing:.3f} LSB")
                trace = simulate(loop, [Ramp(side * rate * lsb, 0.0, stop)],
                                 stop + settle + hold)
                events = int(np.count_nonzero(trace.times > stop + settle))
                runs.append(IdleRun(inc_error, dec_error, name, place, events))
    return IdleWindow(tuple(runs))


# ------------------------------------------------------------- step burst ---

@dataclass(frozen=True)
class StepRun:
    size:        int            # input LSB
    events:      int
    count_error: int            # LSB, count moved less the step


@dataclass(frozen=True)
class StepBurst:
    runs: tuple

    @property
    def worst(self) -> StepRun:
        return max(self.runs, key=lambda run: abs(run.count_error))


def step_burst(parameters: LoopParameters, sizes=(3, -3), at: float = 10e-6,
               after: float = 5e-6) -> StepBurst:
    _positive(at=at, after=after)
    runs = []
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, int) or size == 0:
            raise LoopError(f"step of {size!r} LSB must be a whole number other than zero")
        trace = simulate(parameters, [Step(size * parameters.input_lsb, at)], at + after)
        moved = int(trace.count(at + after) - trace.count(at))
        events = int(np.count_nonzero(trace.times > at))
        runs.append(StepRun(size, events, moved - size))
    return StepBurst(tuple(runs))


# -------------------------------------------------------------- slow tone ---

@dataclass(frozen=True)
class SlowTone:
    loss_lsb:       float       # tone amplitude less the count's fitted amplitude
    peak_error_lsb: float
    events:         int


def slow_tone(parameters: LoopParameters, frequency: float, duration: float,
              points: int = 20000) -> SlowTone:
    _positive(frequency=frequency, duration=duration)
    if points < 16 or duration * frequency * 2 >= points:
        raise LoopError(f"{points} points cannot sample {duration * frequency:g} periods")

    lsb = parameters.input_lsb
    amplitude = parameters.full_scale / 2
    trace = simulate(parameters, [Sine(amplitude, frequency)], duration)

    times = np.arange(points) * duration / points
    counts = trace.count(times) - parameters.mid_code
    fit = fit_line_and_tone(counts, points / duration, frequency)
    return SlowTone(loss_lsb=amplitude / lsb - fit["amplitude"],
                    peak_error_lsb=_peak_error(trace, duration, duration / points),
                    events=len(trace.times))


# ------------------------------------------------------------ tone records ---

def tone_figures(parameters: LoopParameters, samples: int = 4096) -> LoopResult:
    return measure(replace(parameters, amplitude_dbfs=0.0, samples=samples))


@dataclass(frozen=True)
class StartupRun:
    inc_error:      float       # V
    dec_error:      float       # V
    peak_error_lsb: float


@dataclass(frozen=True)
class StartupError:
    runs: tuple

    @property
    def worst(self) -> StartupRun:
        return max(self.runs, key=lambda run: run.peak_error_lsb)


def startup_error(parameters: LoopParameters, dbfs: float, orders=None,
                  duration: float = 2e-3, resolution: float = 0.1e-6) -> StartupError:
    _positive(duration=duration, resolution=resolution)
    if not math.isfinite(dbfs):
        raise LoopError(f"tone level {dbfs} dBFS is not finite")
    orders = comparator_orders(parameters) if orders is None else orders
    amplitude = parameters.full_scale / 2 * 10 ** (dbfs / 20)

    # release at a zero crossing of the tone
    runs = []
    for inc_error, dec_error in orders:
        loop = replace(parameters, inc_error=inc_error, dec_error=dec_error)
        trace = simulate(loop, [Sine(amplitude, parameters.frequency)], duration)
        runs.append(StartupRun(inc_error, dec_error, _peak_error(trace, duration, resolution)))
    return StartupError(tuple(runs))
