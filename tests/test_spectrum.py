# ----------------------------------------------------------------------------
# test_spectrum.py   Gray code, unwrap, sample files, SFDR and SQNR
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from retrack.model import (SpectrumError, fit_line_and_tone, gray_decode, gray_encode,
                           read_samples, sfdr_sqnr, unwrap)

FS     = 250e3
BAND   = 15.625e3
LENGTH = 4096
BIN    = 17


def record(harmonics=None, length=LENGTH, tone_bin=BIN, extra=None):
    phase = 2 * np.pi * tone_bin * np.arange(length) / length
    values = np.sin(phase)
    for order, dbc in (harmonics or {}).items():
        values = values + 10 ** (dbc / 20) * np.sin(order * phase + 0.3 * order)
    for spur_bin, dbc in (extra or {}).items():
        values = values + 10 ** (dbc / 20) * np.sin(2 * np.pi * spur_bin * np.arange(length)
                                                    / length + 0.7)
    return values


def tone_hz(tone_bin=BIN, length=LENGTH):
    return tone_bin * FS / length


# ----------------------------------------------------------------- SFDR ---

def test_third_harmonic_at_50_dbc():
    result = sfdr_sqnr(record({3: -50}), FS, tone_hz(), BAND)
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.1)
    assert result["spur_hz"] == pytest.approx(3 * tone_hz())
    assert result["fundamental_hz"] == pytest.approx(tone_hz())
    assert result["window"] == "rectangular"


@pytest.mark.parametrize("hd2, hd3, order", [(-45, -55, 2), (-55, -45, 3)])
def test_worst_spur_in_both_orders(hd2, hd3, order):
    result = sfdr_sqnr(record({2: hd2, 3: hd3}), FS, tone_hz(), BAND)
    assert result["sfdr_db"] == pytest.approx(45.0, abs=0.1)
    assert result["spur_hz"] == pytest.approx(order * tone_hz())


def test_fundamental_found_without_f_in():
    result = sfdr_sqnr(record({5: -60}), FS, None, BAND)
    assert result["fundamental_hz"] == pytest.approx(tone_hz())
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.1)


# -------------------------------------------------------------- limits ---

@pytest.mark.xfail(strict=True, reason=(
    "The line fitted with the tone takes up part of a spur in the first bin, because a sine "
    "of one period over the record correlates with a ramp, so the figure with the line "
    "removed reads 65.0 dB against the spur's 62 dBc. The raw figure still reads 62 dB."))
def test_dc_excluded_and_first_bin_counted():
    values = record(extra={1: -62}) + 40.0
    result = sfdr_sqnr(values, FS, tone_hz(), BAND)
    assert result["sfdr_db"] == pytest.approx(62.0, abs=0.1)
    assert result["spur_hz"] == pytest.approx(FS / LENGTH)


def test_spur_at_half_the_sample_rate_counted():
    nyquist = math.sqrt(0.5 * 10 ** (-55 / 10)) * (-1.0) ** np.arange(LENGTH)
    result = sfdr_sqnr(record({3: -70}) + nyquist, FS, tone_hz(), BAND)
    assert result["sfdr_db"] == pytest.approx(55.0, abs=0.1)
    assert result["spur_hz"] == pytest.approx(FS / 2)


def test_spur_beside_the_fundamental_counted():
    result = sfdr_sqnr(record(extra={BIN + 1: -52}), FS, tone_hz(), BAND)
    assert result["sfdr_db"] == pytest.approx(52.0, abs=0.1)
    assert result["spur_hz"] == pytest.approx(tone_hz(BIN + 1))


@pytest.mark.xfail(strict=True, reason=(
    "The fitted line takes up the small share of the out-of-band spur that correlates with a "
    "ramp, and removing it spreads that share over every bin, so the SQNR reads 101 dB "
    "rather than above 150 dB."))
def test_band_edge_of_sqnr():
    edge = int(BAND / (FS / LENGTH))
    inside = sfdr_sqnr(record(extra={edge: -50}), FS, tone_hz(), BAND)
    outside = sfdr_sqnr(record(extra={edge + 1: -50}), FS, tone_hz(), BAND)
    assert inside["sqnr_db"] == pytest.approx(50.0, abs=0.1)
    assert outside["sqnr_db"] > 150
    assert outside["sfdr_db"] == pytest.approx(50.0, abs=0.1)


def test_first_bin_counted_in_the_raw_sfdr():
    values = record(extra={1: -62}) + 40.0
    result = sfdr_sqnr(values, FS, tone_hz(), BAND)
    assert result["sfdr_raw_db"] == pytest.approx(62.0, abs=0.1)
    assert result["raw_spur_hz"] == pytest.approx(FS / LENGTH)
    assert result["spur_hz"] == pytest.approx(FS / LENGTH)
    assert result["sfdr_db"] > result["sfdr_raw_db"]


def test_band_edge_of_sqnr_with_the_line_removed():
    edge = int(BAND / (FS / LENGTH))
    inside = sfdr_sqnr(record(extra={edge: -50}), FS, tone_hz(), BAND)
    outside = sfdr_sqnr(record(extra={edge + 1: -50}), FS, tone_hz(), BAND)
    assert inside["sqnr_db"] == pytest.approx(50.0, abs=0.1)
    assert outside["sqnr_db"] > 95
    assert outside["sfdr_db"] == pytest.approx(50.0, abs=0.1)


# ----------------------------------------------------------------- drift ---

def counts(ramp, harmonics=None, length=LENGTH):
    return 128 * record(harmonics, length) + ramp * np.arange(length) / length


@pytest.mark.parametrize("ramp", [-40.0, 0.5, 4.0, 40.0])
def test_ramp_given_back_from_a_pure_tone(ramp):
    result = sfdr_sqnr(counts(ramp), FS, tone_hz(), BAND)
    assert result["drift_lsb"] == pytest.approx(ramp, rel=0.01)


@pytest.mark.parametrize("ramp", [-40.0, 4.0, 40.0])
def test_ramp_given_back_and_removed(ramp):
    # the third harmonic's share of a ramp reads as 0.01 LSB of drift
    alone = sfdr_sqnr(counts(0.0, {3: -50}), FS, tone_hz(), BAND)
    drifting = sfdr_sqnr(counts(ramp, {3: -50}), FS, tone_hz(), BAND)
    assert drifting["drift_lsb"] == pytest.approx(ramp, rel=0.01)
    assert drifting["sfdr_db"] == pytest.approx(alone["sfdr_db"], abs=0.1)
    assert drifting["sqnr_db"] == pytest.approx(alone["sqnr_db"], abs=0.1)
    assert alone["sfdr_db"] == pytest.approx(50.0, abs=0.1)
    assert alone["drift_lsb"] == pytest.approx(0.0, abs=0.02)


def test_raw_sfdr_falls_as_the_ramp_grows():
    figures = [sfdr_sqnr(counts(ramp, {3: -50}), FS, tone_hz(), BAND)["sfdr_raw_db"]
               for ramp in (0.0, 4.0, 16.0, 64.0)]
    assert figures[0] == pytest.approx(50.0, abs=0.1)
    assert all(later < earlier for earlier, later in zip(figures, figures[1:]))
    assert figures[-1] < 30


def test_ramp_in_the_first_bin_spur_of_the_raw_figure():
    # a ramp of D over the record puts D / pi into the first bin, so 128 / (40 / pi) is 20 dB
    result = sfdr_sqnr(counts(40.0), FS, tone_hz(), BAND)
    assert result["sfdr_raw_db"] == pytest.approx(20 * math.log10(128 * math.pi / 40), abs=0.2)
    assert result["raw_spur_hz"] == pytest.approx(FS / LENGTH)


def test_ramp_removed_from_a_record_off_the_bins():
    phase = 2 * np.pi * (BIN + 0.37) * np.arange(LENGTH) / LENGTH
    tone = 128 * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 1.0))
    drifting = sfdr_sqnr(tone + 20.0 * np.arange(LENGTH) / LENGTH, FS, tone_hz(BIN + 0.37),
                         BAND)
    assert drifting["window"] == "blackman-harris"
    assert drifting["drift_lsb"] == pytest.approx(20.0, rel=0.01)
    assert drifting["sfdr_db"] == pytest.approx(50.0, abs=0.3)


def test_fundamental_found_beside_a_steep_ramp():
    result = sfdr_sqnr(counts(2000.0, {3: -50}), FS, None, BAND)
    assert result["fundamental_hz"] == pytest.approx(tone_hz())
    assert result["drift_lsb"] == pytest.approx(2000.0, rel=0.01)
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.1)


def test_fit_gives_the_tone_back():
    values = 3.0 + 50.0 * np.sin(2 * np.pi * BIN * np.arange(LENGTH) / LENGTH + 0.4)
    fit = fit_line_and_tone(values, FS, tone_hz())
    assert fit["amplitude"] == pytest.approx(50.0, rel=1e-9)
    assert fit["phase"] == pytest.approx(0.4, abs=1e-9)
    assert fit["drift"] == pytest.approx(0.0, abs=1e-9)
    assert fit["line"] == pytest.approx(np.full(LENGTH, 3.0))


@pytest.mark.parametrize("values, fs, f_in", [
    (np.ones(8), FS, 1e3),
    (np.full(LENGTH, np.inf), FS, 1e3),
    (np.ones(LENGTH), 0.0, 1e3),
    (np.ones(LENGTH), FS, 0.0),
    (np.ones(LENGTH), FS, FS / 2),
])
def test_garbled_fit_input_fails(values, fs, f_in):
    with pytest.raises(SpectrumError):
        fit_line_and_tone(values, fs, f_in)


# ------------------------------------------------------------------ SQNR ---

def test_sqnr_of_ideal_quantiser_against_hand_value():
    bits = 12
    phase = 2 * np.pi * BIN * np.arange(LENGTH) / LENGTH
    codes = np.round((2 ** (bits - 1) - 0.5) * np.sin(phase))
    hand = 6.02 * bits + 1.76 + 10 * math.log10(FS / 2 / BAND)
    result = sfdr_sqnr(codes, FS, tone_hz(), BAND)
    assert result["sqnr_db"] == pytest.approx(hand, abs=1.0)


def test_noise_alone_sets_sqnr():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, LENGTH)
    result = sfdr_sqnr(record() + noise, FS, tone_hz(), BAND)
    hand = 10 * math.log10(0.5 / 1e-6 * (FS / 2) / BAND)
    assert result["sqnr_db"] == pytest.approx(hand, abs=0.5)


# ---------------------------------------------------------------- window ---

def test_blackman_harris_for_a_record_off_the_bins():
    phase = 2 * np.pi * (BIN + 0.37) * np.arange(LENGTH) / LENGTH
    values = np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 1.0)
    result = sfdr_sqnr(values, FS, tone_hz(BIN + 0.37), BAND)
    assert result["window"] == "blackman-harris"
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.3)
    assert result["spur_hz"] == pytest.approx(3 * tone_hz(BIN + 0.37), abs=FS / LENGTH)


def test_rectangular_window_shows_leakage_off_the_bins():
    phase = 2 * np.pi * (BIN + 0.37) * np.arange(LENGTH) / LENGTH
    result = sfdr_sqnr(np.sin(phase), FS, None, BAND)
    assert result["window"] == "rectangular"
    assert result["sfdr_db"] < 20


# ------------------------------------------------------- garbled spectra ---

@pytest.mark.parametrize("values, options", [
    ([], {}),
    (np.ones(8), {}),
    (np.full(LENGTH, np.nan), {}),
    (np.ones(LENGTH), {}),
    (record(), {"band": FS}),
    (record(), {"f_in": FS}),
    (record(), {"window": "hann"}),
    (record(tone_bin=400), {"f_in": tone_hz(400)}),
])
def test_garbled_spectrum_input_fails(values, options):
    arguments = {"fs": FS, "band": BAND, **options}
    with pytest.raises(SpectrumError):
        sfdr_sqnr(values, **arguments)


# ------------------------------------------------------------- Gray code ---

def test_gray_round_trip_every_code():
    codes = [gray_encode(value) for value in range(256)]
    assert sorted(codes) == list(range(256))
    assert [gray_decode(code) for code in codes] == list(range(256))


def test_gray_neighbours_differ_in_one_bit():
    for value in range(256):
        change = gray_encode(value) ^ gray_encode((value + 1) % 256)
        assert bin(change).count("1") == 1


def test_gray_known_codes():
    assert [gray_encode(value) for value in (0, 1, 2, 3, 127, 128, 255)] == \
        [0, 1, 3, 2, 64, 192, 128]


@pytest.mark.parametrize("code", [256, -1, 1.0, "3", True])
def test_gray_rejects_bad_codes(code):
    with pytest.raises(SpectrumError):
        gray_decode(code)


# ---------------------------------------------------------------- unwrap ---

def test_unwrap_up_through_the_top():
    assert unwrap([253, 254, 255, 0, 1, 2]) == [253, 254, 255, 256, 257, 258]


def test_unwrap_down_through_the_bottom():
    assert unwrap([2, 1, 0, 255, 254]) == [2, 1, 0, -1, -2]


def test_unwrap_release_at_the_peak():
    phase = 2 * np.pi * np.arange(256) / 256
    true = [128 + int(round(128 * (math.cos(angle) - 1))) for angle in phase]
    counts = unwrap([value % 256 for value in true])
    assert counts == true
    first_move = next(count for count in counts if count != 128)
    assert counts[0] == 128 and first_move < 128
    assert min(counts) == -128


def test_unwrap_refuses_64_and_passes_63():
    assert unwrap([10, 12, 14, 77]) == [10, 12, 14, 77]
    assert unwrap([77, 14]) == [77, 14]
    with pytest.raises(SpectrumError, match="sample 3"):
        unwrap([10, 12, 14, 78])
    with pytest.raises(SpectrumError, match="sample 1"):
        unwrap([78, 14])


def test_unwrap_refuses_64_across_the_wrap():
    assert unwrap([250, 57]) == [250, 313]
    with pytest.raises(SpectrumError, match="sample 1"):
        unwrap([250, 58])


@pytest.mark.parametrize("counts", [[], [1, 256], [1, -1], [1, 2.0]])
def test_unwrap_rejects_bad_records(counts):
    with pytest.raises(SpectrumError):
        unwrap(counts)


# ---------------------------------------------------------- sample files ---

def write(tmp_path, text):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    return path


def test_read_plain_values(tmp_path):
    assert read_samples(write(tmp_path, "128\n129\n\n131\n")) == [128, 129, 131]


def test_read_time_value_pairs(tmp_path):
    text = "# time count\n0.0 1.28000000e+02\n4e-06 1.29e+02\n8e-06 255\n"
    assert read_samples(write(tmp_path, text)) == [128, 129, 255]


def test_read_gray_codes(tmp_path):
    text = "".join(f"{gray_encode(value)}\n" for value in (127, 128, 129))
    assert read_samples(write(tmp_path, text), gray=True) == [127, 128, 129]


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("# header only\n\n", "no samples"),
    ("128\n129\nx12\n", "line 3"),
    ("128\n256\n", "line 2"),
    ("-1\n", "line 1"),
    ("12.5\n", "line 1"),
    ("128\n0.0 129\n", "line 2"),
    ("0 1 2\n", "line 1"),
    ("nan\n", "line 1"),
])
def test_read_rejects_garbled_records(tmp_path, text, message):
    with pytest.raises(SpectrumError, match=message):
        read_samples(write(tmp_path, text))
