# ----------------------------------------------------------------------------
# __init__.py   behavioural loop model and spectrum arithmetic
# ----------------------------------------------------------------------------
from .cases import (IdleRun, IdleWindow, SlowTone, StartupError, StartupRun, StepBurst, StepRun,
                    comparator_orders, idle_window, slow_tone, startup_error, step_burst,
                    tone_figures)
from .design import (CORNERS, SIZES, SPEC, Conditions, DesignError, design_parameters,
                     operating_conditions)
from .loop import (LoopError, LoopParameters, LoopResult, Ramp, Sine, Step, Trace, measure,
                   simulate)
from .spectrum import (SpectrumError, blackman_harris, fit_line_and_tone, gray_decode,
                       gray_encode, read_samples, sfdr_sqnr, unwrap)

__all__ = ["CORNERS", "Conditions", "DesignError", "IdleRun", "IdleWindow", "LoopError",
           "LoopParameters", "LoopResult", "Ramp", "SIZES", "SPEC", "Sine", "SlowTone",
           "SpectrumError", "StartupError", "StartupRun", "Step", "StepBurst", "StepRun",
           "Trace", "blackman_harris", "comparator_orders", "design_parameters",
           "fit_line_and_tone", "gray_decode", "gray_encode", "idle_window", "measure",
           "operating_conditions", "read_samples", "sfdr_sqnr", "simulate", "slow_tone",
           "startup_error", "step_burst", "tone_figures", "unwrap"]
