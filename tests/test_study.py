import math

import numpy as np
import pytest

import model
from model import digital, spectrum, study
from model.digital import B_LINES, C_LINES, Streams


def stream(clocks, seed=3):
    random = np.random.default_rng(seed)
    db = random.integers(0, 2, size=(clocks, B_LINES))
    dc = random.integers(0, 2, size=(clocks, C_LINES))
    return Streams(None, None, None, None, db, dc)


# weights

def test_mismatch_draw_repeats_by_seed():
    first = study.element_weights(0.01, 7)
    again = study.element_weights(0.01, 7)
    other = study.element_weights(0.01, 8)
    for drawn, repeated, different in zip(first, again, other):
        assert np.array_equal(drawn, repeated)
        assert not np.array_equal(drawn, different)


def test_mismatch_draw_sizes_and_spread():
    b, c = study.element_weights(0.01, 0)
    assert b.shape == (B_LINES,) and c.shape == (C_LINES,)
    # one pattern per seed, scaled by sigma
    b_half, c_half = study.element_weights(0.005, 0)
    assert np.allclose(b_half - 4, (b - 4) / 2) and np.allclose(c_half - 1, (c - 1) / 2)


def test_no_mismatch_gives_nominal_weights():
    b, c = study.element_weights(0.0, 11)
    assert np.array_equal(b, np.full(B_LINES, 4.0)) and np.array_equal(c, np.ones(C_LINES))


def test_gain_error_scales_b_only():
    b, c = study.element_weights(0.0, 0, gain_error=0.02)
    assert np.allclose(b, 4.08) and np.array_equal(c, np.ones(C_LINES))
    b, c = study.element_weights(0.0, 0, gain_error=-0.01)
    assert np.allclose(b, 3.96) and np.array_equal(c, np.ones(C_LINES))


def test_unit_draw_repeats_and_is_nominal_without_mismatch():
    assert all(np.array_equal(a, b) for a, b in zip(study.unit_weights(0.003, 4), study.unit_weights(0.003, 4)))
    b, c = study.unit_weights(0.0, 4)
    assert np.allclose(b, 4.0) and np.allclose(c, 1.0)


@pytest.mark.parametrize("draw", [study.element_weights, study.unit_weights])
def test_negative_sigma_fails(draw):
    with pytest.raises(ValueError):
        draw(-0.001, 0)


# summary

def test_pass_at_and_below_limit():
    summary = study.summarize([100.0, 99.99, 99.994, 100.01])
    assert summary.passing == 2 and summary.count == 4


@pytest.mark.parametrize("values", [[90.0, 110.0, 100.0], [110.0, 100.0, 90.0]])
def test_worst_median_best_in_either_order(values):
    summary = study.summarize(values)
    assert (summary.worst, summary.median, summary.best) == (90.0, 100.0, 110.0)


@pytest.mark.parametrize("values", [[101.0, 99.0], [99.0, 101.0]])
def test_median_of_even_count(values):
    assert study.summarize(values).median == 100.0


@pytest.mark.parametrize("values", [[], [101.0, float("nan")], [np.inf]])
def test_missing_or_bad_values_fail(values):
    with pytest.raises(ValueError):
        study.summarize(values)


# levels and band

def test_modulator_full_scale_swings_32_lsb():
    amplitude = 10 ** (study.modulator_full_scale_dbfs() / 20) * spectrum.FULL_SCALE
    assert math.isclose(digital.INPUT_GAIN * amplitude, 32 * digital.LSB)


def test_study_level_sits_one_db_under_quantizer_full_scale():
    # the closed form takes the tone's level against 32 LSB at the quantizer
    x = model.tone(study.LEVEL_DBFS)
    peak = digital.INPUT_GAIN * np.abs(x).max() / digital.LSB
    assert peak == pytest.approx(32 * 10 ** (-1 / 20), abs=1e-3)


def test_level_for_closed_form_inverts_it():
    level = study.level_for_closed_form(125.0)
    assert model.closed_form_snr_db(level) == pytest.approx(125.0)
    level = study.level_for_closed_form(125.0, 128.0)
    assert model.closed_form_snr_db(level, osr=128.0) == pytest.approx(125.0)


def test_band_snr_on_the_model_band_equals_snr():
    y = np.random.default_rng(1).standard_normal(spectrum.RECORD) + 30 * np.sin(
        2 * np.pi * spectrum.TONE_BIN * np.arange(spectrum.RECORD) / spectrum.RECORD)
    assert study.band_snr_db(y, spectrum.BAND_BINS) == pytest.approx(model.snr(y).snr_db)
    assert study.band_snr_db(y, study.WIDE_BAND_BINS) < model.snr(y).snr_db


def test_band_snr_without_noise_bins_fails():
    with pytest.raises(ValueError):
        study.band_snr_db(np.ones(spectrum.RECORD), spectrum.SIGNAL_BINS)


def test_band_snr_of_short_record_fails():
    with pytest.raises(ValueError):
        study.band_snr_db(np.ones(100), spectrum.BAND_BINS)


# element stream

def test_element_stream_matches_model_output():
    streams = stream(500)
    b, c = study.element_weights(0.02, 5)
    assert np.allclose(study.ElementStream(streams).output(b, c), model.output(streams.DB, streams.DC, b, c),
                       rtol=0, atol=1e-9)
    assert np.array_equal(study.ElementStream(streams).output(4, 1), model.output(streams.DB, streams.DC))


def test_element_stream_with_wrong_lines_fails():
    streams = stream(10)
    with pytest.raises(ValueError):
        study.ElementStream(streams._replace(DC=streams.DC[:, :7]))


def test_stuck_swapper_sits_in_the_last_stage():
    assert study.last_stage("B") == 3 and study.last_stage("C") == 2
    # the model takes both, and one stage further fails
    digital.check_stuck(("B", study.last_stage("B"), 0))
    digital.check_stuck(("C", study.last_stage("C"), 0))
    with pytest.raises(ValueError):
        digital.check_stuck(("C", study.last_stage("C") + 1, 0))


def test_unknown_part_fails():
    with pytest.raises(SystemExit):
        study.arguments(["ideal", "yield"])
    assert study.arguments([]) == list(study.PARTS)
