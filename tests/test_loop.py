# ----------------------------------------------------------------------------
# test_loop.py   behavioural tracking loop against hand figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from retrack.model import LoopError, LoopParameters, Ramp, Sine, measure, simulate
from retrack.model.__main__ import main

IDEAL = dict(loop_delay=0.0, ota_gain=math.inf, offset=0.0)


@pytest.fixture(scope="module")
def offset_sweep():
    return {offset: measure(LoopParameters(offset=offset * 1e-3))
            for offset in (0.0, 0.5, 1.0, 2.0)}


# -------------------------------------------------------------- tracking ---

@pytest.mark.parametrize("direction", [+1, -1])
def test_ideal_loop_tracks_a_slow_ramp(direction):
    parameters = LoopParameters(**IDEAL)
    slope = direction * 100 * parameters.input_lsb / 1e-3
    trace = simulate(parameters, [Ramp(slope)], 1e-3)

    probes = np.concatenate([np.linspace(0, 1e-3, 20001), trace.times - 1e-12, trace.times])
    error = trace.tracking_error(probes)
    assert np.max(np.abs(error)) <= 1.0
    assert trace.count(1e-3) == 128 + direction * 100
    assert set(trace.steps) == {direction}


def test_offset_adds_one_step_fraction_per_event():
    parameters = LoopParameters(**{**IDEAL, "offset": 1e-3})
    trace = simulate(parameters, [Sine(0.4, 976.5625)], 1.024e-3)
    drift = -parameters.offset / parameters.reference * len(trace.times)
    assert trace.tracking_error(1.024e-3) == pytest.approx(drift, abs=1.0)


def test_start_up_step_larger_than_the_window_is_worked_off():
    parameters = LoopParameters(offset=10e-3)
    trace = simulate(parameters, [Ramp(0.0)], 20e-6)
    output_step = 10e-3 * (32 + 1 + 1 + 3) / parameters.reference
    assert len(trace.times) == round(output_step)
    assert set(trace.steps) == {+1}
    assert trace.times[-1] < 5e-6


# ---------------------------------------------------------- tone figures ---

def test_default_record_is_coherent_and_wraps(offset_sweep):
    result = offset_sweep[0.0]
    assert result.fundamental_hz == pytest.approx(976.5625)
    assert result.window == "rectangular"
    assert result.counts.max() >= 256
    assert result.sfdr_db >= 46
    assert result.sqnr_db >= 48


def test_tone_moves_to_an_odd_bin():
    assert LoopParameters(samples=4096).tone_frequency == pytest.approx(17 * 250e3 / 4096)
    assert LoopParameters(samples=4096, coherent=False).tone_frequency == 1e3


def test_sfdr_falls_with_offset(offset_sweep):
    figures = [offset_sweep[offset].sfdr_db for offset in (0.0, 0.5, 1.0, 2.0)]
    assert all(later < earlier for earlier, later in zip(figures, figures[1:]))


@pytest.mark.xfail(strict=True, reason=(
    "At 1 GOhm the leak across Cf moves the sampled count by at most one code, which stays "
    "under the quantisation spurs near 61 dB, so the model gives no lower SFDR than at "
    "10 GOhm. The SFDR drops only below about 300 MOhm (44.7 dB at 80 MOhm)."))
def test_sfdr_lower_at_1_gohm_than_at_10_gohm():
    low = measure(LoopParameters(pseudo_resistance=1e9))
    high = measure(LoopParameters(pseudo_resistance=10e9))
    assert low.sfdr_db < high.sfdr_db


def test_sqnr_lower_at_1_gohm_than_at_10_gohm():
    low = measure(LoopParameters(pseudo_resistance=1e9))
    high = measure(LoopParameters(pseudo_resistance=10e9))
    assert low.sqnr_db < high.sqnr_db


def test_pmos_pseudo_resistance_at_ff_hot_fails_the_sfdr_row():
    low = measure(LoopParameters(pseudo_resistance=80e6))
    high = measure(LoopParameters(pseudo_resistance=10e9))
    assert low.sfdr_db < 46 < high.sfdr_db


# ----------------------------------------------------- garbled parameters ---

@pytest.mark.parametrize("garbled", [
    {"k": -32.0},
    {"ota_gain": -1000.0},
    {"ota_gain": 0.0},
    {"reference": 0.0},
    {"threshold": float("nan")},
    {"loop_delay": -1e-9},
    {"pseudo_resistance": 0.0},
    {"c2_mismatch": 1.0},
    {"inc_error": -0.06, "dec_error": 0.06},
    {"samples": 8},
    {"samples": 256.0},
    {"frequency": 200e3},
    {"offset": "1m"},
])
def test_garbled_parameter_fails(garbled):
    with pytest.raises(LoopError):
        LoopParameters(**garbled)


def test_garbled_input_fails():
    with pytest.raises(LoopError):
        simulate(LoopParameters(), [0.4], 1e-3)
    with pytest.raises(LoopError):
        simulate(LoopParameters(), [Ramp(1.0)], 0.0)


# ---------------------------------------------------------- command line ---

def test_command_line_prints_both_figures(capsys):
    assert main(["--offset-mv", "1", "--delay-ns", "180"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split()[0]: float(line.split()[1]) for line in lines}
    assert figures["sfdr"] == pytest.approx(measure(LoopParameters(offset=1e-3)).sfdr_db,
                                            abs=0.05)
    assert "sqnr" in figures


def test_command_line_rejects_a_garbled_value(capsys):
    assert main(["--reference-mv", "0"]) == 2
    assert "reference" in capsys.readouterr().err
