# ----------------------------------------------------------------------------
# spectrum.py   Gray decoding, unwrapping, SFDR and SQNR
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
BLACKMAN_HARRIS_LOBE = 4
MIN_SAMPLES = 16


class SpectrumError(ValueError):
    pass


# -------------------------------------------------------------- Gray code ---

def _code(value, bits: int, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise SpectrumError(f"{name} {value!r} is not an integer")
    if not 0 <= value < 1 << bits:
        raise SpectrumError(f"{name} {value} is outside 0..{(1 << bits) - 1}")
    return int(value)


def gray_encode(value: int, bits: int = 8) -> int:
    value = _code(value, bits, "value")
    return value ^ (value >> 1)


def gray_decode(code: int, bits: int = 8) -> int:
    code = _code(code, bits, "Gray code")
    value = code
    shift = code >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


# ---------------------------------------------------------------- unwrap ---

def unwrap(counts, bits: int = 8, refuse: int = 64) -> list[int]:
    modulus = 1 << bits
    half = modulus // 2
    if not 1 <= refuse <= half:
        raise SpectrumError(f"refuse limit {refuse} is outside 1..{half}")

    values = [_code(count, bits, f"sample {index}") for index, count in enumerate(counts)]
    if not values:
        raise SpectrumError("no samples to unwrap")

    unwrapped = [values[0]]
    for index in range(1, len(values)):
        step = (values[index] - values[index - 1] + half) % modulus - half
        if abs(step) >= refuse:
            raise SpectrumError(
                f"sample {index}: a step of {step:+d} counts ({values[index - 1]} to "
                f"{values[index]}) reaches the limit of {refuse}, where a missed wrap "
                f"cannot be told from a real jump")
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


# ---------------------------------------------------------- sample files ---

def read_samples(path, bits: int = 8, gray: bool = False) -> list[int]:
    # one count, or a time and a count, per line; "#" starts a comment
    path = Path(path)
    values = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            where = f"{path}, line {number}"

            fields = text.replace(",", " ").split()
            if len(fields) > 2:
                raise SpectrumError(f"{where}: {len(fields)} fields, expected a value "
                                    f"or a time and a value")
            if width is not None and len(fields) != width:
                raise SpectrumError(f"{where}: {len(fields)} fields after lines of {width}")
            width = len(fields)

            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise SpectrumError(f"{where}: {text!r} is not numeric") from None
            if not all(math.isfinite(value) for value in numbers):
                raise SpectrumError(f"{where}: {text!r} is not a finite number")

            value = numbers[-1]
            if value != round(value):
                raise SpectrumError(f"{where}: {fields[-1]} is not a whole count")
            value = int(round(value))
            if not 0 <= value < 1 << bits:
                raise SpectrumError(f"{where}: {value} is outside 0..{(1 << bits) - 1}")
            values.append(gray_decode(value, bits) if gray else value)

    if not values:
        raise SpectrumError(f"{path}: the record holds no samples")
    return values


# -------------------------------------------------------------- spectrum ---

def blackman_harris(length: int) -> np.ndarray:
    phase = 2 * np.pi * np.arange(length) / length
    return sum(coefficient * (-1) ** order * np.cos(order * phase)
               for order, coefficient in enumerate(BLACKMAN_HARRIS))


def _is_on_bin(frequency: float, resolution: float) -> bool:
    position = frequency / resolution
    return abs(position - round(position)) < 1e-6


def fit_line_and_tone(samples, fs: float, f_in: float) -> dict:
    record = np.asarray(samples, dtype=float)
    length = record.size
    if record.ndim != 1 or length < MIN_SAMPLES:
        raise SpectrumError(f"a record needs at least {MIN_SAMPLES} samples in one row")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    if not fs > 0:
        raise SpectrumError(f"sample rate {fs} is not positive")
    if not 0 < f_in < fs / 2:
        raise SpectrumError(f"tone frequency {f_in} Hz is outside 0..fs/2")

    # least squares of offset, slope and the tone's quadratures
    index = np.arange(length) - (length - 1) / 2
    phase = 2 * np.pi * f_in / fs * np.arange(length)
    basis = np.column_stack([np.ones(length), index, np.sin(phase), np.cos(phase)])
    (offset, slope, sine, cosine), *_ = np.linalg.lstsq(basis, record, rcond=None)

    return {
        "line":      offset + slope * index,
        "drift":     slope * length,
        "amplitude": math.hypot(sine, cosine),
        "phase":     math.atan2(cosine, sine),
    }


def _spur_and_noise(record, weights, lobe, fundamental, top):
    length = record.size
    last = length // 2

    # one-sided power
    power = np.abs(np.fft.rfft((record - record.mean()) * weights)) ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[last] /= 2

    free = np.ones(last + 1, dtype=bool)
    free[:lobe + 1] = False

    tone = slice(fundamental - lobe, min(fundamental + lobe, last) + 1)
    tone_power = power[tone].sum()
    if tone_power <= 0:
        raise SpectrumError("the record holds no tone")
    free[tone] = False
    if not free.any():
        raise SpectrumError("the record leaves no bin outside the tone")

    # worst spur
    candidates = np.flatnonzero(free)
    spur = int(candidates[np.argmax(power[candidates])])
    around = slice(max(spur - lobe, 0), min(spur + lobe, last) + 1)
    spur_power = power[around][free[around]].sum()

    noise_power = power[:top + 1][free[:top + 1]].sum()
    return tone_power, spur, spur_power, noise_power


def _ratio(signal, rest):
    return math.inf if rest <= 0 else 10 * math.log10(signal / rest)


def sfdr_sqnr(samples, fs: float = 250e3, f_in: float | None = None,
              band: float = 15.625e3, window: str = "auto") -> dict:
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < MIN_SAMPLES:
        raise SpectrumError(f"a record needs at least {MIN_SAMPLES} samples in one row")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    if not fs > 0:
        raise SpectrumError(f"sample rate {fs} is not positive")
    if not 0 < band <= fs / 2:
        raise SpectrumError(f"band {band} Hz is outside 0..fs/2")
    if f_in is not None and not 0 < f_in < fs / 2:
        raise SpectrumError(f"tone frequency {f_in} Hz is outside 0..fs/2")

    length = record.size
    resolution = fs / length
    last = length // 2

    # A record is taken as coherent, and left unwindowed, when f_in is not given or falls on a
    # bin. Otherwise Blackman-Harris is applied and every tone is summed over its main lobe.
    if window == "auto":
        coherent = f_in is None or _is_on_bin(f_in, resolution)
        window = "rectangular" if coherent else "blackman-harris"
    if window == "rectangular":
        weights, lobe = np.ones(length), 0
    elif window == "blackman-harris":
        weights, lobe = blackman_harris(length), BLACKMAN_HARRIS_LOBE
    else:
        raise SpectrumError(f"unknown window {window!r}")

    # The fundamental is searched for with a plain line removed, so that a steep drift is
    # not taken for a tone in the first bins.
    if f_in is None:
        index = np.arange(length)
        level = np.polyval(np.polyfit(index, record, 1), index)
        power = np.abs(np.fft.rfft((record - level) * weights)) ** 2
        fundamental = lobe + 1 + int(np.argmax(power[lobe + 1:]))
    else:
        fundamental = int(round(f_in / resolution))
    if fundamental - lobe <= lobe or fundamental > last:
        raise SpectrumError(f"the tone at bin {fundamental} is too close to DC or fs/2 "
                            f"for the {window} window")
    top = min(int(math.floor(band / resolution + 1e-9)), last)
    if fundamental > top:
        raise SpectrumError(f"the tone at {fundamental * resolution:.1f} Hz lies above "
                            f"the band of {band:.1f} Hz")

    # The drift of the count is fitted as a straight line together with the tone and removed
    # before the figures, because a ramp leaks into every bin of an unwindowed record.
    fit = fit_line_and_tone(record, fs, fundamental * resolution if f_in is None else f_in)
    tone_power, spur, spur_power, noise_power = _spur_and_noise(
        record - fit["line"], weights, lobe, fundamental, top)
    raw_tone, raw_spur, raw_spur_power, _ = _spur_and_noise(
        record, weights, lobe, fundamental, top)

    return {
        "sfdr_db":        _ratio(tone_power, spur_power),
        "sqnr_db":        _ratio(tone_power, noise_power),
        "sfdr_raw_db":    _ratio(raw_tone, raw_spur_power),
        "drift_lsb":      float(fit["drift"]),
        "fundamental_hz": fundamental * resolution,
        "spur_hz":        spur * resolution,
        "raw_spur_hz":    raw_spur * resolution,
        "window":         window,
    }
