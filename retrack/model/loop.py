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

BITS     = 8
CODES    = 1 << BITS
MID_CODE = CODES // 2

GRID     = 5e-9       # s, crossing search step
RESOLVE  = 1e-15      # s, crossing time resolution
REARM    = 10         # settling time constants


class LoopError(ValueError):
    pass


# ------------------------------------------------------------ parameters ---

@dataclass(frozen=True)
class LoopParameters:
    full_scale:          float = 0.8          # V peak to peak, differential
    k:                   float = 32.0         # C1 / Cf
    reference:           float = 0.1          # V, vrefp - vrefn
    threshold:           float = 0.05         # V at the OTA output
    loop_delay:          float = 180e-9       # s, crossing to charge transfer
    ota_gain:            float = 1000.0       # V/V, math.inf for ideal
    settling_tau:        float = 80e-9        # s, closed loop
    inc_error:           float = 0.0          # V added to the INC trip point
    dec_error:           float = 0.0          # V added to the DEC trip point
    c2_mismatch:         float = 0.0          # (C2a - C2b) / C2
    offset:              float = 0.0          # V at the OTA input
    pseudo_resistance:   float = math.inf     # Ohm across Cf
    unit_cap:            float = 50e-15       # F, Cf = C2 = one unit
    parasitic:           float = 150e-15      # F on the summing node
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
            if item.name == "coherent":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopError(f"{item.name} = {value!r} is not a number")
            if math.isnan(value):
                raise LoopError(f"{item.name} is not a number")

        positive = ("full_scale", "k", "reference", "threshold", "ota_gain", "settling_tau",
                    "pseudo_resistance", "unit_cap", "frequency", "sample_rate", "band")
        for name in positive:
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("loop_delay", "parasitic", "settle"):
            if not 0 <= getattr(self, name) < math.inf:
                raise LoopError(f"{name} = {getattr(self, name)} must be finite and not negative")
        for name in ("full_scale", "k", "reference", "threshold", "settling_tau", "unit_cap",
                     "frequency", "sample_rate", "band", "inc_error", "dec_error", "offset",
                     "amplitude_dbfs"):
            if not math.isfinite(getattr(self, name)):
                raise LoopError(f"{name} must be finite")

        if not abs(self.c2_mismatch) < 1:
            raise LoopError(f"c2_mismatch = {self.c2_mismatch} leaves a C2 of no size")
        if not self.threshold + self.inc_error > -self.threshold + self.dec_error:
            raise LoopError("the INC trip point must lie above the DEC trip point")
        if not isinstance(self.samples, int) or self.samples < 16:
            raise LoopError(f"samples = {self.samples!r} must be a whole number of 16 or more")
        if not self.frequency < self.sample_rate / 2 or not self.band <= self.sample_rate / 2:
            raise LoopError("the tone and the band must lie below half the sample rate")

    @property
    def input_lsb(self) -> float:
        return self.reference / self.k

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
    slope: float                    # V/s from the release


def _input(inputs, times):
    times = np.asarray(times, dtype=float)
    value = np.zeros_like(times)
    for source in inputs:
        if isinstance(source, Sine):
            value = value + source.amplitude * np.sin(2 * np.pi * source.frequency * times
                                                      + source.phase)
        else:
            value = value + source.slope * times
    return value


# ----------------------------------------------------------------- trace ---

@dataclass
class Trace:
    times:     np.ndarray           # s, start of each charge transfer
    steps:     np.ndarray           # +1 for INC, -1 for DEC
    inputs:    tuple
    input_lsb: float

    def count(self, times) -> np.ndarray:
        running = np.concatenate(([0], np.cumsum(self.steps)))
        return MID_CODE + running[np.searchsorted(self.times, times, side="right")]

    def tracking_error(self, times) -> np.ndarray:
        moved = _input(self.inputs, times) - _input(self.inputs, 0.0)
        return moved / self.input_lsb - (self.count(times) - MID_CODE)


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
    def __init__(self, loop, setting, start, charge, level, weights):
        self.loop = loop
        self.setting = setting
        self.start = start
        self.charge = charge
        self.level = level
        self.weights = weights
        self.base = float(level[0])
        self.slope = float(setting.drift[0])
        self.sines = [(float(phasor[0].real), float(phasor[0].imag), omega)
                      for phasor, omega in setting.phasors]
        self.decays = [(float(setting.modes[0, mode] * weights[mode]), float(setting.rates[mode]))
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

    def state(self, time: float) -> tuple[float, float, float]:
        setting = self.setting
        vector = self.level + setting.drift * time
        for phasor, omega in setting.phasors:
            vector = vector + phasor.real * math.sin(omega * time) \
                            + phasor.imag * math.cos(omega * time)
        vector = vector + setting.modes @ (self.weights * np.exp(setting.rates * (time - self.start)))

        output = float(vector[0])
        charge = float(vector[1]) if self.loop.leak else self.charge
        node = (setting.beta * output + charge / setting.total
                + setting.share * self.loop.drive(time) + setting.lift)
        return output, charge, node


class _Loop:
    # Charges are in units of Cf times volts. The input drives C1 with inverted sign, so the
    # INC comparator sits on the positive threshold and the count follows the input.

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

        self.tones = [(-source.amplitude * cmath.exp(1j * source.phase),
                       2 * math.pi * source.frequency)
                      for source in inputs if isinstance(source, Sine)]
        self.slope = -sum(source.slope for source in inputs if isinstance(source, Ramp))
        self.settings = {}

    def drive(self, time: float) -> float:
        value = self.slope * time
        for phasor, omega in self.tones:
            value += (phasor * cmath.exp(1j * omega * time)).imag
        return value

    def setting(self, cap: float, bottom: float) -> _Setting:
        key = (cap, bottom)
        if key in self.settings:
            return self.settings[key]

        total = self.c1 + 1 + self.parasitic + cap
        beta = 1 / total
        share = self.c1 / total
        fast = self.unity * beta + self.droop
        if self.leak:
            matrix = np.array([[-fast, -self.unity / total],
                               [self.leak * (1 - beta), -self.leak / total]])
            coupling = np.array([-self.unity * share, -self.leak * share])
        else:
            matrix = np.array([[-fast]])
            coupling = np.array([-self.unity * share])

        rates, modes = np.linalg.eig(matrix)
        if np.iscomplexobj(rates) and np.any(np.abs(rates.imag) > 0):
            raise LoopError("the loop rings, which this model does not cover")
        rates, modes = rates.real, modes.real
        identity = np.eye(len(matrix))
        phasors = [(np.linalg.solve(1j * omega * identity - matrix, coupling * phasor), omega)
                   for phasor, omega in self.tones]
        inverse = np.linalg.inv(matrix)

        setting = _Setting(total, beta, share, cap * bottom / total, inverse, rates, modes,
                           np.linalg.inv(modes), phasors, -inverse @ coupling * self.slope)
        self.settings[key] = setting
        return setting

    def segment(self, start, output, charge, cap, bottom) -> _Segment:
        setting = self.setting(cap, bottom)
        offset = self.parameters.offset
        if self.leak:
            constant = np.array([-self.unity * (setting.lift - offset), -self.leak * setting.lift])
            initial = np.array([output, charge])
        else:
            constant = np.array([-self.unity * (charge / setting.total + setting.lift - offset)])
            initial = np.array([output])

        level = setting.inverse @ (setting.drift - constant)
        particular = level + setting.drift * start
        for phasor, omega in setting.phasors:
            particular = particular + phasor.real * math.sin(omega * start) \
                                    + phasor.imag * math.cos(omega * start)
        weights = setting.inverse_modes @ (initial - particular)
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
    inputs = tuple(inputs)
    for source in inputs:
        if not isinstance(source, (Sine, Ramp)):
            raise LoopError(f"unknown input {source!r}")
        if not all(math.isfinite(value) for value in source):
            raise LoopError(f"input {source!r} is not finite")
        if isinstance(source, Sine) and not source.frequency > 0:
            raise LoopError(f"input {source!r} needs a positive frequency")

    loop = _Loop(parameters, inputs)
    trips = (parameters.threshold + parameters.inc_error,
             -parameters.threshold + parameters.dec_error)
    direction = {"inc": +1, "dec": -1}

    # release: summing node at vcm, output at zero, C2a and C2b in reset
    time = 0.0
    cap, bottom, turn = 0.0, 0.0, 0
    segment = loop.segment(time, 0.0, -loop.c1 * loop.drive(0.0), cap, bottom)

    asserted = {"inc": False, "dec": False}
    rearm = {"inc": None, "dec": None}
    pending = deque()
    times, steps = [], []

    while True:
        marks = [duration] + [mark for mark in rearm.values() if mark is not None]
        if pending:
            marks.append(pending[0][0])
        horizon = min(marks)

        # comparator edges
        edge = _next_edge(segment, time, horizon, asserted, trips)
        if edge:
            time, name = edge
            asserted[name] = not asserted[name]
            if asserted[name]:
                pending.append((time + parameters.loop_delay, direction[name]))
            else:
                rearm[name] = None
            continue
        time = horizon

        # charge transfer: the active C2 leaves with its charge, the other joins empty
        if pending and pending[0][0] <= time:
            _, step = pending.popleft()
            output, charge, node = segment.state(time)
            if cap:
                charge -= cap * (node - bottom)
            cap, bottom, turn = loop.c2[turn], step * parameters.reference, 1 - turn
            segment = loop.segment(time, output, charge, cap, bottom)
            times.append(time)
            steps.append(step)
            rearm["inc" if step > 0 else "dec"] = time + REARM * parameters.settling_tau
            continue

        # A comparator still asserted after its transfer has settled fires again, to avoid a
        # stalled loop when one step does not bring the output back inside the window.
        fired = False
        for name, mark in rearm.items():
            if mark is not None and mark <= time:
                rearm[name] = None
                if asserted[name]:
                    pending.append((time + parameters.loop_delay, direction[name]))
                fired = True
        if fired:
            continue

        if time >= duration:
            break

    return Trace(np.array(times), np.array(steps, dtype=int), inputs, parameters.input_lsb)


# ------------------------------------------------------------ tone record ---

@dataclass
class LoopResult:
    sfdr_db:        float
    sqnr_db:        float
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
    wrapped = [gray_encode(int(count) % CODES, BITS) for count in trace.count(sampling)]
    counts = unwrap([gray_decode(code, BITS) for code in wrapped], BITS)

    figures = sfdr_sqnr(counts, parameters.sample_rate, tone.frequency, parameters.band)
    return LoopResult(sfdr_db=figures["sfdr_db"],
                      sqnr_db=figures["sqnr_db"],
                      fundamental_hz=figures["fundamental_hz"],
                      spur_hz=figures["spur_hz"],
                      window=figures["window"],
                      events=len(trace.times),
                      counts=np.array(counts))
