# ----------------------------------------------------------------------------
# __init__.py   behavioural loop model and spectrum arithmetic
# ----------------------------------------------------------------------------
from .loop import LoopError, LoopParameters, LoopResult, Ramp, Sine, Trace, measure, simulate
from .spectrum import (SpectrumError, blackman_harris, gray_decode, gray_encode, read_samples,
                       sfdr_sqnr, unwrap)

__all__ = ["LoopError", "LoopParameters", "LoopResult", "Ramp", "Sine", "SpectrumError", "Trace",
           "blackman_harris", "gray_decode", "gray_encode", "measure", "read_samples",
           "sfdr_sqnr", "simulate", "unwrap"]
