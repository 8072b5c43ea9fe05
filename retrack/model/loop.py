# ----------------------------------------------------------------------------
# loop.py   behavioural model of the event-driven tracking loop
# ----------------------------------------------------------------------------

import cmath
import math
from collections import deque
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np

from .spectrum import gray_decode, gray_encode, sfdr_sqnr, unwrap

GRID         = 5e-9       # s, crossing search step
RESOLVE      = 1e-15      # s, crossing time resolution
PHASE_RULES  = ("level", "edge")
REFUSE       = 64         # counts, readout limit between two samples


class LoopError(ValueError):
    pass


# ------------------------------------------------------------ parameters ---

@dataclass(frozen=True)
class LoopParameters:
    full_scale:          float = 0.8          # V peak to peak, differential
    k:                   float = 32.0         # C1 / Cf
    reference:           float = 0.1          # V, vrefp - vrefn
    threshold:           float = 0.05         # V at the OTA output, +/-
    loop_delay:          float = 180e-9       # s, crossing to charge transfer
    repeat_wait:         float = 500e-9       # s, transfer to the next level check
    phase_rule:          str   = "level"      # "level" or "edge"
    ota_gain:            float = 1000.0       # V/V, math.inf for ideal
    settling_tau:        float = 80e-9        # s, closed loop
    inc_error:           float = 0.0          # V added to the INC trip point
    dec_error:           float = 0.0          # V added to the DEC trip point
    c2_mismatch:         float = 0.0          # (C2a - C2b) / C2
    offset:              float = 0.0          # V at the OTA input
    pseudo_resistance:   float = math.inf     # Ohm across Cf
    coupling_tau:        float = math.inf     # s, comparator coupling nodes
    unit_cap:            float = 50e-15       # F, Cf = C2 = one unit
    parasitic:           float = 150e-15      # F on the summing node
    bits:                int   = 8            # counter
    amplitude_dbfs:      float = 0.0
    frequency:           float = 1e3          # Hz, moved to a coherent bin
    sample_rate:         float = 250e3        # Hz
    samples:             int   = 256
    settle:              float = 4e-6         # s, release to first sample
    band:                float = 15.625e3     # Hz, SQNR band
    coherent:            bool  = True

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("coherent", "phase_rule"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopError(f"{item.name} = {value!r} is not a number")
            if math.isnan(value):
                raise LoopError(f"{item.name} is not a number")

        positive = ("full_scale", "k", "reference", "threshold", "ota_gain", "settling_tau",
                    "pseudo_resistance", "coupling_tau", "unit_cap", "frequency",
                    "sample_rate", "band")
        for name in positive:
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("loop_delay", "repeat_wait", "parasitic", "settle"):
            if not 0 <= getattr(self, name) < math.inf:
                raise LoopError(f"{name} = {getattr(self, name)} must be finite and not negative")
        for name in ("full_scale", "k", "reference", "threshold", "settling_tau", "unit_cap",
                     "frequency", "sample_rate", "band", "inc_error", "dec_error", "offset",
                     "amplitude_dbfs"):
            if not math.isfinite(getattr(self, name)):
                raise LoopError(f"{name} must be finite")

        if self.phase_rule not in PHASE_RULES:
            raise LoopError(f"phase_rule = {self.phase_rule!r} is not one of {PHASE_RULES}")
        if not abs(self.c2_mismatch) < 1:
            raise LoopError(f"c2_mismatch = {self.c2_mismatch} leaves a C2 of no size")
        if not self.threshold + self.inc_error > -self.threshold + self.dec_error:
            raise LoopError("the INC trip point must lie above the DEC trip point")
        if not isinstance(self.bits, int) or not 7 <= self.bits <= 24:
            raise LoopError(f"bits = {self.bits!r} must be a whole number from 7 to 24, "
                            f"as the readout refuses steps of {REFUSE} counts")
        if not isinstance(self.samples, int) or self.samples < 16:
            raise LoopError(f"samples = {self.samples!r} must be a whole number of 16 or more")
        if not self.frequency < self.sample_rate / 2 or not self.band <= self.sample_rate / 2:
            raise LoopError("the tone and the band must lie below half the sample rate")

    @property
    def input_lsb(self) -> float:
        return self.reference / self.k

    @property
    def mid_code(self) -> int:
        return 1 << (self.bits - 1)

    @property
    def amplitude(self) -> float:
        return self.full_scale / 2 * 10 ** (self.amplitude_dbfs / 20)

    @property
    def tone_frequency(self) -> float:
        if not self.coherent:
            return self.frequency
        resolution = self.sample_rate / self.samples
        target = self.frequency / resolution
        candidates = [index for index in range(1, self.samples // 2)
                      if math.gcd(index, self.samples) == 1]
        if not candidates:
            raise LoopError(f"no coherent bin fits a record of {self.samples} samples")
        return min(candidates, key=lambda index: (abs(index - target), index)) * resolution


# ---------------------------------------------------------------- inputs ---

class Sine(NamedTuple):
    amplitude: float                # V peak, differential
    frequency: float                # Hz
    phase:     float = 0.0          # rad at the release


class Ramp(NamedTuple):
    slope: float                    # V/s
    start: float = 0.0              # s after the release
    stop:  float = math.inf         # s, held from here on


class Step(NamedTuple):
    size: float                     # V, differential
    at:   float                     # s after the release


def _check_inputs(inputs) -> tuple:
    inputs = tuple(inputs)
    for source in inputs:
        if not isinstance(source, (Sine, Ramp, Step)):
            raise LoopError(f"unknown input {source!r}")
        if isinstance(source, Ramp):
            finite = math.isfinite(source.slope) and math.isfinite(source.start)
            if not finite or not 0 <= source.start < source.stop:
                raise LoopError(f"input {source!r} needs a finite slope and "
                                f"0 <= start < stop")
            continue
        if not all(math.isfinite(value) for value in source):
            raise LoopError(f"input {source!r} is not finite")
        if isinstance(source, Sine) and not source.frequency > 0:
            raise LoopError(f"input {source!r} needs a positive frequency")
        if isinstance(source, Step) and not source.at > 0:
            raise LoopError(f"input {source!r} must come after the release")
    return inputs


def _input(inputs, times):
    times = np.asarray(times, dtype=float)
    value = np.zeros_like(times)
    for source in inputs:
        if isinstance(source, Sine):
            value = value + source.amplitude * np.sin(2 * np.pi * source.frequency * times
                                                      + source.phase)
        elif isinstance(source, Ramp):
            value = value + source.slope * (np.clip(times, source.start, source.stop)
                                            - source.start)
        else:
            value = value + np.where(times >= source.at, source.size, 0.0)
    return value


# ----------------------------------------------------------------- trace ---

@dataclass
class Trace:
    times:     np.ndarray           # s, start of each charge transfer
    steps:     np.ndarray           # +1 for INC, -1 for DEC
    inputs:    tuple
    input_lsb: float
    mid_code:  int = 128

    def count(self, times) -> np.ndarray:
        running = np.concatenate(([0], np.cumsum(self.steps)))
        return self.mid_code + running[np.searchsorted(self.times, times, side="right")]

    def tracking_error(self, times) -> np.ndarray:
        moved = _input(self.inputs, times) - _input(self.inputs, 0.0)
        return moved / self.input_lsb - (self.count(times) - self.mid_code)


# ---------------------------------------------------------- loop dynamics ---

class _Setting(NamedTuple):
    total:         float
    beta:          float
    share:         float
    lift:          float
    inverse:       np.ndarray
    rates:         np.ndarray
    modes:         np.ndarray
    inverse_modes: np.ndarray
    phasors:       list
    drift:         np.ndarray


class _Segment:
    # Between two breaks the state is a constant plus a ramp, one phasor per tone and one
    # decaying term per mode. The comparators see the output less the coupling memory.

    def __init__(self, loop, setting, start, charge, level, weights):
        self.loop = loop
        self.setting = setting
        self.start = start
        self.charge = charge
        self.level = level
        self.weights = weights

        seen = loop.seen
        self.base = float(seen @ level)
        self.slope = float(seen @ setting.drift)
        self.sines = [(float(seen @ phasor.real), float(seen @ phasor.imag), omega)
                      for phasor, omega in setting.phasors]
        self.decays = [(float(seen @ setting.modes[:, mode]) * float(weights[mode]),
                        float(setting.rates[mode]))
                       for mode in range(len(weights))]

    def output(self, times: np.ndarray) -> np.ndarray:
        value = self.base + self.slope * times
        for real, imaginary, omega in self.sines:
            value = value + real * np.sin(omega * times) + imaginary * np.cos(omega * times)
        for weight, rate in self.decays:
            value = value + weight * np.exp(rate * (times - self.start))
        return value

    def output_at(self, time: float) -> float:
        value = self.base + self.slope * time
        for real, imaginary, omega in self.sines:
            value += real * math.sin(omega * time) + imaginary * math.cos(omega * time)
        for weight, rate in self.decays:
            value += weight * math.exp(rate * (time - self.start))
        return value

    def state(self, time: float) -> tuple[float, float, float, float]:
        loop = self.loop
        setting = self.setting
        vector = self.level + setting.drift * time
        for phasor, omega in setting.phasors:
            vector = vector + phasor.real * math.sin(omega * time) \
                            + phasor.imag * math.cos(omega * time)
        vector = vector + setting.modes @ (self.weights * np.exp(setting.rates * (time - self.start)))

        output = float(vector[0])
        charge = float(vector[1]) if loop.leak else self.charge
        memory = float(vector[-1]) if loop.forget else 0.0
        node = (setting.beta * output + charge / setting.total
                + setting.share * loop.drive(time) + setting.lift)
        return output, charge, memory, node


class _Loop:
    # Charges are in units of Cf times volts. The input drives C1 with inverted sign, so the
    # INC comparator sits on the positive threshold and the count follows the input. The state
    # holds the output, the charge on the summing node when a leak crosses Cf, and the level
    # that the comparator coupling has taken up when it forgets.

    def __init__(self, parameters: LoopParameters, inputs):
        self.parameters = parameters
        self.c1 = parameters.k
        self.c2 = (1 + parameters.c2_mismatch / 2, 1 - parameters.c2_mismatch / 2)
        self.parasitic = parameters.parasitic / parameters.unit_cap

        nominal = 1 / (self.c1 + 2 + self.parasitic)
        self.unity = 1 / (parameters.settling_tau * (1 / parameters.ota_gain + nominal))
        self.droop = self.unity / parameters.ota_gain
        self.leak = 0.0 if math.isinf(parameters.pseudo_resistance) else \
            1 / (parameters.pseudo_resistance * parameters.unit_cap)
        self.forget = 0.0 if math.isinf(parameters.coupling_tau) else 1 / parameters.coupling_tau

        self.states = 1 + bool(self.leak) + bool(self.forget)
        self.seen = np.zeros(self.states)
        self.seen[0] = 1.0
        if self.forget:
            self.seen[-1] = -1.0

        self.tones = [(-source.amplitude * cmath.exp(1j * source.phase),
                       2 * math.pi * source.frequency)
                      for source in inputs if isinstance(source, Sine)]
        self.ramps = [source for source in inputs if isinstance(source, Ramp)]
        self.steps = [source for source in inputs if isinstance(source, Step)]
        self.settings = {}

    def breaks(self, duration: float) -> list[float]:
        marks = {mark for ramp in self.ramps for mark in (ramp.start, ramp.stop)}
        marks |= {step.at for step in self.steps}
        return sorted(mark for mark in marks if 0 < mark < duration)

    def piece(self, time: float) -> tuple[float, float]:
        # slope and constant of the input without its tones, on the piece that starts at time
        slope = constant = 0.0
        for ramp in self.ramps:
            if ramp.start <= time < ramp.stop:
                slope += ramp.slope
                constant -= ramp.slope * ramp.start
            elif time >= ramp.stop:
                constant += ramp.slope * (ramp.stop - ramp.start)
        constant += sum(step.size for step in self.steps if time >= step.at)
        return slope, constant

    def drive(self, time: float) -> float:
        value = -float(_input(self.ramps + self.steps, time))
        for phasor, omega in self.tones:
            value += (phasor * cmath.exp(1j * omega * time)).imag
        return value

    def setting(self, cap: float, bottom: float, slope: float) -> _Setting:
        key = (cap, bottom, slope)
        if key in self.settings:
            return self.settings[key]

        total = self.c1 + 1 + self.parasitic + cap
        beta = 1 / total
        share = self.c1 / total
        matrix = np.zeros((self.states, self.states))
        coupling = np.zeros(self.states)
        matrix[0, 0] = -(self.unity * beta + self.droop)
        coupling[0] = -self.unity * share
        if self.leak:
            matrix[0, 1] = -self.unity / total
            matrix[1, 0] = self.leak * (1 - beta)
            matrix[1, 1] = -self.leak / total
            coupling[1] = -self.leak * share
        if self.forget:
            matrix[-1, 0] = self.forget
            matrix[-1, -1] = -self.forget

        rates, modes = np.linalg.eig(matrix)
        if np.iscomplexobj(rates) and np.any(np.abs(rates.imag) > 0):
            raise LoopError("the loop rings, which this model does not cover")
        rates, modes = rates.real, modes.real
        if np.linalg.cond(modes) > 1e9:
            raise LoopError("two time constants of the loop coincide, which this model "
                            "does not cover")
        identity = np.eye(self.states)
        phasors = [(np.linalg.solve(1j * omega * identity - matrix, coupling * phasor), omega)
                   for phasor, omega in self.tones]
        inverse = np.linalg.inv(matrix)

        setting = _Setting(total, beta, share, cap * bottom / total, inverse, rates, modes,
                           np.linalg.inv(modes), phasors, inverse @ coupling * slope)
        self.settings[key] = setting
        return setting

    def segment(self, start, output, charge, memory, cap, bottom) -> _Segment:
        slope, constant = self.piece(start)
        setting = self.setting(cap, bottom, slope)
        offset = self.parameters.offset
        lift = setting.lift - setting.share * constant

        steady = np.zeros(self.states)
        initial = [output]
        if self.leak:
            steady[0] = -self.unity * (lift - offset)
            steady[1] = -self.leak * lift
            initial.append(charge)
        else:
            steady[0] = -self.unity * (charge / setting.total + lift - offset)
        if self.forget:
            initial.append(memory)

        level = setting.inverse @ (setting.drift - steady)
        particular = level + setting.drift * start
        for phasor, omega in setting.phasors:
            particular = particular + phasor.real * math.sin(omega * start) \
                                    + phasor.imag * math.cos(omega * start)
        weights = setting.inverse_modes @ (np.array(initial) - particular)
        return _Segment(self, setting, start, charge, level, weights)


# --------------------------------------------------------------- crossing ---

def _next_edge(segment, start, stop, asserted, trips):
    high, low = trips
    inc, dec = asserted["inc"], asserted["dec"]

    span = 256
    before = start
    while before < stop:
        count = max(1, min(span, math.ceil((stop - before) / GRID)))
        grid = before + GRID * np.arange(1, count + 1)
        grid[-1] = min(grid[-1], stop)
        values = segment.output(grid)
        hits = np.flatnonzero(((values > high) != inc) | ((values < low) != dec))
        if hits.size:
            after = float(grid[hits[0]])
            if hits[0]:
                before = float(grid[hits[0] - 1])
            if (values[hits[0]] > high) != inc:
                hit = (lambda value: value <= 0) if inc else (lambda value: value > 0)
                return _resolve(segment, before, after, hit, high), "inc"
            hit = (lambda value: value >= 0) if dec else (lambda value: value < 0)
            return _resolve(segment, before, after, hit, low), "dec"
        before = float(grid[-1])
        span = min(span * 4, 4096)
    return None


def _resolve(segment, before, after, hit, level):
    # Illinois regula falsi with a bisection fallback; "after" stays on the toggled side
    lower = segment.output_at(before) - level
    upper = segment.output_at(after) - level
    moved = 0
    for _ in range(100):
        if after - before <= RESOLVE:
            break
        guess = 0.5 * (before + after)
        if upper != lower:
            secant = before - lower * (after - before) / (upper - lower)
            if before < secant < after:
                guess = secant
        value = segment.output_at(guess) - level
        if hit(value):
            after, upper = guess, value
            if moved > 0:
                lower *= 0.5
            moved = 1
        else:
            before, lower = guess, value
            if moved < 0:
                upper *= 0.5
            moved = -1
    return after


# ------------------------------------------------------------- simulation ---

def simulate(parameters: LoopParameters, inputs, duration: float) -> Trace:
    if not 0 < duration < math.inf:
        raise LoopError(f"duration {duration} must be positive and finite")
    inputs = _check_inputs(inputs)

    loop = _Loop(parameters, inputs)
    trips = (parameters.threshold + parameters.inc_error,
             -parameters.threshold + parameters.dec_error)
    direction = {"inc": +1, "dec": -1}
    level_rule = parameters.phase_rule == "level"

    # release: summing node at vcm, output at zero, C2a and C2b in reset
    time = 0.0
    cap, bottom, turn = 0.0, 0.0, 0
    segment = loop.segment(time, 0.0, -loop.c1 * loop.drive(0.0), 0.0, cap, bottom)
    breaks = deque(loop.breaks(duration))

    asserted = {"inc": False, "dec": False}
    pending = deque()
    ready = 0.0
    check = False
    times, steps = [], []

    while True:
        marks = [duration]
        if breaks:
            marks.append(breaks[0])
        if pending:
            marks.append(max(pending[0][0], ready))
        if check:
            marks.append(ready)
        horizon = min(marks)

        # comparator edges
        edge = _next_edge(segment, time, horizon, asserted, trips)
        if edge:
            time, name = edge
            asserted[name] = not asserted[name]
            if asserted[name]:
                pending.append((time + parameters.loop_delay, direction[name]))
            continue
        time = horizon

        # input breaks
        if breaks and breaks[0] <= time:
            breaks.popleft()
            output, charge, memory, _ = segment.state(time)
            segment = loop.segment(time, output, charge, memory, cap, bottom)
            continue

        # Charge transfer: the active C2 leaves with its charge and the other joins empty. An
        # edge that comes during the wait is held and served when the wait ends.
        if pending and max(pending[0][0], ready) <= time:
            _, step = pending.popleft()
            output, charge, memory, node = segment.state(time)
            if cap:
                charge -= cap * (node - bottom)
            cap, bottom, turn = loop.c2[turn], step * parameters.reference, 1 - turn
            segment = loop.segment(time, output, charge, memory, cap, bottom)
            times.append(time)
            steps.append(step)
            ready = time + parameters.repeat_wait
            check = level_rule
            continue

        # The level rule fires again at the end of the wait while INC or DEC is asserted. The
        # wait covers the comparator delay, so the repeat transfer starts as the wait ends.
        if check and ready <= time:
            check = False
            if not pending:
                for name, value in asserted.items():
                    if value:
                        pending.append((time, direction[name]))
            continue

        if time >= duration:
            break

    return Trace(np.array(times), np.array(steps, dtype=int), inputs, parameters.input_lsb,
                 parameters.mid_code)


# ------------------------------------------------------------ tone record ---

@dataclass
class LoopResult:
    sfdr_db:        float
    sqnr_db:        float
    sfdr_raw_db:    float
    drift_lsb:      float
    fundamental_hz: float
    spur_hz:        float
    window:         str
    events:         int
    counts:         np.ndarray


def measure(parameters: LoopParameters) -> LoopResult:
    tone = Sine(parameters.amplitude, parameters.tone_frequency)
    sampling = parameters.settle + np.arange(parameters.samples) / parameters.sample_rate
    trace = simulate(parameters, [tone], float(sampling[-1]))

    # counter readout as the bench sees it
    bits = parameters.bits
    wrapped = [gray_encode(int(count) % (1 << bits), bits) for count in trace.count(sampling)]
    counts = unwrap([gray_decode(code, bits) for code in wrapped], bits, REFUSE)

    figures = sfdr_sqnr(counts, parameters.sample_rate, tone.frequency, parameters.band)
    return LoopResult(sfdr_db=figures["sfdr_db"],
                      sqnr_db=figures["sqnr_db"],
                      sfdr_raw_db=figures["sfdr_raw_db"],
                      drift_lsb=figures["drift_lsb"],
                      fundamental_hz=figures["fundamental_hz"],
                      spur_hz=figures["spur_hz"],
                      window=figures["window"],
                      events=len(trace.times),
                      counts=np.array(counts))
