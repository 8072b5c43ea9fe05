# ----------------------------------------------------------------------------
# test_loop.py   behavioural tracking loop against hand figures
# ----------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from retrack.model import (DesignError, LoopError, LoopParameters, Ramp, Sine, Step,
                           comparator_orders, design_parameters, idle_window, measure,
                           operating_conditions, simulate, slow_tone, startup_error,
                           step_burst, tone_figures)
from retrack.model.__main__ import main

IDEAL = dict(loop_delay=0.0, ota_gain=math.inf, offset=0.0)

# Settling of 80 ns leaves the summing node off ground while the output moves, which puts a
# little charge into each packet, so the hand figures take a near-instant loop.
HAND  = dict(IDEAL, settling_tau=1e-9)

CASES = Path(__file__).parent / "cases"
SPEC  = CASES / "model_fe.toml"
SIZES = CASES / "model_fe.sizes.toml"
FILES = ["--spec", str(SPEC), "--sizes", str(SIZES)]


@pytest.fixture(scope="module")
def design():
    return design_parameters(SPEC, SIZES)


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


@pytest.mark.xfail(strict=True, reason=(
    "With the fitted line removed, the drift that the offset causes no longer lowers the "
    "figure of a 256-sample record, where quantisation spurs set it, so 0.5 mV reads 64.0 dB "
    "against 60.6 dB at none. The raw SFDR still falls and the drift still grows."))
def test_sfdr_falls_with_offset(offset_sweep):
    figures = [offset_sweep[offset].sfdr_db for offset in (0.0, 0.5, 1.0, 2.0)]
    assert all(later < earlier for earlier, later in zip(figures, figures[1:]))


def test_raw_sfdr_falls_and_drift_grows_with_offset(offset_sweep):
    raw = [offset_sweep[offset].sfdr_raw_db for offset in (0.0, 0.5, 1.0, 2.0)]
    drift = [offset_sweep[offset].drift_lsb for offset in (0.0, 0.5, 1.0, 2.0)]
    assert all(later < earlier for earlier, later in zip(raw, raw[1:]))
    assert all(later > earlier for earlier, later in zip(drift, drift[1:]))


def test_drift_of_per_event_charge_against_hand_figures():
    # 0.5 % of a step per event over a 16.4 ms record at 0 dBFS
    result = tone_figures(LoopParameters(offset=0.5e-3))
    assert result.drift_lsb == pytest.approx(0.005 * result.events, rel=0.02)
    assert 18 < result.sfdr_raw_db < 21
    assert 58 < result.sfdr_db < 62
    assert result.sqnr_db > 50


@pytest.mark.xfail(strict=True, reason=(
    "At 1 GOhm the leak across Cf moves the sampled count by at most one code, which stays "
    "under the quantisation spurs near 61 dB, so the model gives no lower SFDR than at "
    "10 GOhm. The SFDR drops only below about 300 MOhm (45.9 dB at 80 MOhm with the line "
    "removed, 44.7 dB raw)."))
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


@pytest.mark.parametrize("garbled", [
    {"phase_rule": "both"},
    {"repeat_wait": -1e-9},
    {"coupling_tau": 0.0},
    {"bits": 6},
    {"bits": 8.0},
])
def test_garbled_phase_generator_or_counter_fails(garbled):
    with pytest.raises(LoopError):
        LoopParameters(**garbled)


@pytest.mark.parametrize("source", [0.4, Ramp(1.0, 2e-3, 1e-3), Ramp(1.0, -1e-3),
                                    Ramp(math.nan), Step(0.1, 0.0), Step(math.inf, 1e-3),
                                    Sine(0.1, 0.0)])
def test_garbled_input_fails(source):
    with pytest.raises(LoopError):
        simulate(LoopParameters(), [source], 1e-3)


def test_garbled_duration_fails():
    with pytest.raises(LoopError):
        simulate(LoopParameters(), [Ramp(1.0)], 0.0)


# ---------------------------------------------------------- input pieces ---

@pytest.mark.parametrize("direction", [+1, -1])
def test_ramp_held_after_its_stop(direction):
    parameters = LoopParameters(**IDEAL)
    slope = direction * 10 * parameters.input_lsb / 100e-6
    trace = simulate(parameters, [Ramp(slope, 20e-6, 120e-6)], 300e-6)
    assert trace.count(300e-6) == 128 + direction * 10
    assert trace.times[0] > 20e-6 and trace.times[-1] < 125e-6
    assert np.max(np.abs(trace.tracking_error(np.linspace(0, 300e-6, 3001)))) <= 0.5 + 1e-9


def test_coupling_that_forgets_moves_the_window_toward_a_held_output():
    # The output is held at +45 mV for 200 us and then brought down by 60 mV. A coupling that
    # forgets with 20 us has moved the DEC trip point up to -5 mV by then.
    parameters = LoopParameters(**IDEAL, threshold=0.05)
    lsb = parameters.input_lsb
    inputs = [Ramp(0.45 * lsb / 10e-6, 0.0, 10e-6), Ramp(-0.6 * lsb / 1e-6, 200e-6, 201e-6)]
    kept = simulate(parameters, inputs, 300e-6)
    forgot = simulate(replace(parameters, coupling_tau=20e-6), inputs, 300e-6)
    assert len(kept.times) == 0
    assert list(forgot.steps) == [-1]
    assert 200e-6 < forgot.times[0] < 201e-6


# ------------------------------------------------------------ idle window ---

def test_comparator_orders_are_a_tenth_of_a_step():
    orders = comparator_orders(LoopParameters())
    assert np.array(orders) == pytest.approx(np.array([[0.01, -0.01], [-0.01, 0.01]]))


@pytest.mark.parametrize("swap", [False, True])
def test_idle_input_toggles_with_trip_points_at_40_mv(design, swap):
    # The offset residue adds charge to every event and walks a held input out of the
    # toggling band, so the window is run without it.
    orders = comparator_orders(design)[::-1] if swap else comparator_orders(design)
    loop = replace(design, threshold=0.05, offset=0.0)
    result = idle_window(loop, orders, hold=0.2e-3)
    worst = result.worst
    assert worst.events > 100
    assert (worst.inc_error, worst.dec_error) == pytest.approx((-0.01, 0.01))
    assert worst.place == "past"
    assert sum(run.events > 1 for run in result.runs) == 2


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("offset", [0.0, None])
def test_idle_input_still_with_thresholds_at_65_mv(design, swap, offset):
    orders = comparator_orders(design)[::-1] if swap else comparator_orders(design)
    loop = design if offset is None else replace(design, offset=offset)
    result = idle_window(loop, orders, hold=0.5e-3)
    assert len(result.runs) == 8
    assert result.worst.events <= 1


def test_idle_window_limit_against_hand_value(design):
    # Held 0.05 LSB past a trip point, the input toggles while the trip point lies under
    # half of one output step less that margin. With k = 32 and 60 dB the step is 96.4 mV.
    gain = 1 / (1 + 37 / design.ota_gain)
    step = design.reference * gain
    limit = (step - 0.05 * step) / 2 + 0.01
    loop = replace(design, offset=0.0)
    below = idle_window(replace(loop, threshold=limit - 1e-3), hold=0.1e-3)
    above = idle_window(replace(loop, threshold=limit + 1e-3), hold=0.1e-3)
    assert below.worst.events > 50
    assert above.worst.events == 0


def test_garbled_idle_window_fails(design):
    with pytest.raises(LoopError):
        idle_window(design, hold=0.0)
    with pytest.raises(LoopError):
        idle_window(design, margin=1.0)
    with pytest.raises(LoopError):
        idle_window(design, rate=1e12)


# ------------------------------------------------------------- step burst ---

def test_level_rule_works_off_a_3_lsb_step(design):
    result = step_burst(design)
    assert [(run.size, run.events, run.count_error) for run in result.runs] == \
        [(3, 3, 0), (-3, 3, 0)]
    assert result.worst.count_error == 0


def test_edge_rule_stalls_on_a_3_lsb_step(design):
    result = step_burst(replace(design, phase_rule="edge"))
    assert [(run.size, run.events, run.count_error) for run in result.runs] == \
        [(3, 1, -2), (-3, 1, 2)]


@pytest.mark.parametrize("sizes", [(3, -2), (-2, 3)])
def test_step_burst_picks_the_larger_count_error(design, sizes):
    worst = step_burst(replace(design, phase_rule="edge"), sizes).worst
    assert (worst.size, worst.count_error) == (3, -2)


def test_repeat_wait_sets_the_burst_rate(design):
    slow = simulate(replace(design, repeat_wait=1e-6), [Step(3 * design.input_lsb, 10e-6)],
                    20e-6)
    assert np.diff(slow.times) == pytest.approx([1e-6, 1e-6], abs=1e-12)


@pytest.mark.parametrize("arguments", [{"sizes": (0,)}, {"sizes": (2.5,)}, {"after": 0.0},
                                       {"at": -1e-6}])
def test_garbled_step_burst_fails(design, arguments):
    with pytest.raises(LoopError):
        step_burst(design, **arguments)


# -------------------------------------------------------------- slow tone ---

def test_slow_tone_loss_grows_with_each_forgetting_path():
    # a 100 Hz tone with R Cf of 3 ms stands in for 10 Hz with 30 ms
    base = LoopParameters(threshold=0.065, offset=0.0)
    none = slow_tone(base, 100.0, 10e-3)
    leak = slow_tone(replace(base, pseudo_resistance=3e-3 / base.unit_cap), 100.0, 10e-3)
    both = slow_tone(replace(base, pseudo_resistance=3e-3 / base.unit_cap, coupling_tau=3e-3),
                     100.0, 10e-3)
    assert none.events == 512
    assert abs(none.loss_lsb) < 0.1
    assert none.loss_lsb < leak.loss_lsb < both.loss_lsb
    assert none.peak_error_lsb < leak.peak_error_lsb < both.peak_error_lsb


def test_slow_tone_loss_of_an_ideal_loop_is_nil():
    result = slow_tone(LoopParameters(**HAND, threshold=0.065), 100.0, 10e-3)
    assert result.loss_lsb == pytest.approx(0.0, abs=0.02)
    assert result.peak_error_lsb == pytest.approx(0.65, abs=0.005)


@pytest.mark.parametrize("arguments", [(0.0, 0.1), (10.0, -0.1), (10.0, 0.1, 8),
                                       (10.0, 10.0, 100)])
def test_garbled_slow_tone_fails(arguments):
    with pytest.raises(LoopError):
        slow_tone(LoopParameters(), *arguments)


# ------------------------------------------------------- startup tracking ---

@pytest.mark.parametrize("swap", [False, True])
def test_startup_error_of_an_ideal_loop_against_hand_value(swap):
    # the widened window holds the error at its trip point, 75 mV of a 100 mV step
    parameters = LoopParameters(**HAND, threshold=0.065)
    orders = comparator_orders(parameters)[::-1] if swap else comparator_orders(parameters)
    result = startup_error(parameters, -6.0, orders, duration=0.25e-3)
    assert result.worst.peak_error_lsb == pytest.approx(0.75, abs=0.01)
    assert result.worst.inc_error == pytest.approx(0.01)
    assert min(run.peak_error_lsb for run in result.runs) == pytest.approx(0.55, abs=0.01)


def test_startup_error_of_the_design_case(design):
    assert startup_error(design, -6.0, duration=0.25e-3).worst.peak_error_lsb < 1.0


def test_garbled_startup_error_fails(design):
    with pytest.raises(LoopError):
        startup_error(design, math.nan)
    with pytest.raises(LoopError):
        startup_error(design, -6.0, duration=0.0)


# ---------------------------------------------------------- design inputs ---

def test_design_inputs_read(design):
    assert design.threshold == 0.065
    assert design.repeat_wait == 500e-9
    assert design.offset == 0.2e-3
    assert design.coupling_tau == 0.3
    assert design.bits == 8 and isinstance(design.bits, int)
    assert design.pseudo_resistance == 5e12
    assert design_parameters(SPEC, SIZES, "ff_hot").pseudo_resistance == 1.5e12
    assert design_parameters(SPEC, SIZES, "ss_cold").pseudo_resistance == 20e12


def test_override_takes_the_place_of_a_file_value():
    parameters = design_parameters(SPEC, SIZES, threshold=0.04, repeat_wait=1e-6)
    assert (parameters.threshold, parameters.repeat_wait) == (0.04, 1e-6)


def test_conditions_read():
    conditions = operating_conditions(SPEC)
    assert (conditions.startup_dbfs, conditions.lowest_frequency,
            conditions.tracking_time) == (-6.0, 10.0, 0.1)


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("threshold_v      = 0.065", "", r"\[converter\] threshold_v is missing"),
    ("threshold_v      = 0.065", 'threshold_v = "65m"', r"threshold_v = '65m' is not a number"),
    ("threshold_v      = 0.065", "threshold_v = true", r"threshold_v = True is not a number"),
    ("threshold_v      = 0.065", "threshold_v = -0.065", r"threshold_v = -0.065 must be positive"),
    ("bits             = 8", "bits = 8.5", r"bits = 8.5 is not a whole number"),
    ("c2_units         = 1", "c2_units = 2", r"c2_units = 2.* differs"),
    ("gain_k           = 32", "gain_k = 30", r"differs from \[converter\] gain_k = 30"),
    ("[converter]", "[converter", r"model_fe.toml: "),
])
def test_garbled_design_inputs_fail(tmp_path, old, new, message):
    spec = edited(tmp_path, SPEC, old, new)
    with pytest.raises(DesignError, match=message) as caught:
        design_parameters(spec, SIZES)
    assert str(spec) in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("repeat_wait_s    = 500e-9", "", r"\[loop\] repeat_wait_s is missing"),
    ("coupling_tau_s   = 0.300", "coupling_tau_s = 0.3s", r"model_fe.sizes.toml: "),
    ("ota_gain_vv      = 1000.0", 'ota_gain_vv = "60 dB"', r"ota_gain_vv = '60 dB' is not"),
    ("ota_gain_vv      = 1000.0", "ota_gain_vv = nan", r"ota_gain_vv = nan is not finite"),
    ("offset_residue_v = 0.2e-3", "offset_residue_v = -0.2e-3", r"must not be negative"),
    ("tt               = 5.0e12", "", r"\[loop.pseudo_resistance_ohm\] tt is missing"),
    ("[loop.pseudo_resistance_ohm]", "", r"no table \[loop.pseudo_resistance_ohm\]"),
])
def test_garbled_sizes_fail(tmp_path, old, new, message):
    sizes = edited(tmp_path, SIZES, old, new)
    with pytest.raises(DesignError, match=message) as caught:
        design_parameters(SPEC, sizes)
    assert str(sizes) in str(caught.value)


def test_missing_sizes_file_fails(tmp_path):
    missing = tmp_path / "fe_1v2.sizes.toml"
    with pytest.raises(DesignError, match="does not exist") as caught:
        design_parameters(SPEC, missing)
    assert str(missing) in str(caught.value)
    assert "[loop] repeat_wait_s" in str(caught.value)
    assert "repeat_wait" in caught.value.missing


def test_missing_sizes_file_passes_when_every_value_is_given(tmp_path):
    values = {name: getattr(LoopParameters(), name) for name in (
        "loop_delay", "repeat_wait", "settling_tau", "ota_gain", "offset", "unit_cap",
        "parasitic", "coupling_tau", "pseudo_resistance")}
    parameters = design_parameters(SPEC, tmp_path / "none.toml", **values)
    assert parameters.threshold == 0.065


def test_missing_spec_file_and_unknown_corner_fail(tmp_path):
    with pytest.raises(DesignError, match="none.toml does not exist"):
        design_parameters(tmp_path / "none.toml", SIZES)
    with pytest.raises(DesignError, match=r"\] ss_hot is missing"):
        design_parameters(SPEC, SIZES, "ss_hot")
    with pytest.raises(DesignError, match="threshold_volts"):
        design_parameters(SPEC, SIZES, threshold_volts=0.05)


# ---------------------------------------------------------- command line ---

def test_command_line_prints_both_figures(capsys):
    assert main(FILES + ["--offset-mv", "1", "--delay-ns", "180"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split()[0]: float(line.split()[1]) for line in lines}
    result = measure(design_parameters(SPEC, SIZES, offset=1e-3, loop_delay=180e-9))
    assert figures["sfdr"] == pytest.approx(result.sfdr_db, abs=0.05)
    assert figures["sfdr_raw"] == pytest.approx(result.sfdr_raw_db, abs=0.05)
    assert figures["drift"] == pytest.approx(result.drift_lsb, abs=0.005)
    assert "sqnr" in figures


def test_command_line_rejects_a_garbled_value(capsys):
    assert main(FILES + ["--reference-mv", "0"]) == 2
    assert "reference" in capsys.readouterr().err


def test_command_line_needs_the_sizes_or_every_value(tmp_path, capsys):
    missing = ["--spec", str(SPEC), "--sizes", str(tmp_path / "none.toml")]
    assert main(missing + ["--offset-mv", "0"]) == 2
    error = capsys.readouterr().err
    assert "none.toml does not exist" in error
    assert "--repeat-wait-ns" in error and "--offset-mv" not in error.splitlines()[-1]

    values = ["--delay-ns", "180", "--repeat-wait-ns", "500", "--tau-ns", "80",
              "--ota-gain", "1000", "--offset-mv", "0", "--unit-cap-ff", "50",
              "--parasitic-ff", "150", "--coupling-ms", "inf", "--pseudo-gohm", "inf"]
    assert main(missing + values) == 0
    assert "sfdr" in capsys.readouterr().out
