import functools
import pathlib

import numpy as np
import pytest

import model
from model import digital, vectors
from model.digital import ERROR_LIMIT, HALF_LSB, LSB, X_MAX, X_MIN

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ("sine", "silence", "full_scale", "overload", "random")


@functools.lru_cache(maxsize=None)
def read_vectors(name):
    """Columns of a committed vector file; DB and DC as rows with line 0 in column 0."""
    text = (CASES / ("vectors_%s.txt" % name)).read_text()
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert rows and all(len(row) == 6 for row in rows)
    x, a, b, c = (np.array([int(row[column]) for row in rows]) for column in range(4))
    db = np.array([[int(bit) for bit in row[4][::-1]] for row in rows])
    dc = np.array([[int(bit) for bit in row[5][::-1]] for row in rows])
    return x, a, b, c, db, dc


# quantizer

def test_half_lsb_tie_rounds_up():
    assert model.round_half_up(5 * LSB + HALF_LSB) == 6
    assert model.round_half_up(5 * LSB + HALF_LSB - 1) == 5
    assert model.quantize(5 * LSB + HALF_LSB) == (6, HALF_LSB)
    assert model.quantize(5 * LSB + HALF_LSB - 1) == (5, -HALF_LSB + 1)


def test_negative_v_rounds_by_floor():
    # a tie at -1.5 LSB goes up to -1, and one count below it goes to -2
    assert model.round_half_up(-LSB - HALF_LSB) == -1
    assert model.round_half_up(-LSB - HALF_LSB - 1) == -2
    assert model.round_half_up(-HALF_LSB) == 0
    assert model.round_half_up(-HALF_LSB - 1) == -1
    # below zero the level clamps at 0, so the rounding only shows in e
    assert model.quantize(-HALF_LSB - 1) == (0, HALF_LSB + 1)


def test_silence_by_hand():
    # u = 31.5 LSB: v = 31.5, 30.5, 31, 32 LSB on the first four clocks
    assert model.modulate([0, 0, 0, 0]).tolist() == [32, 31, 31, 32]


def test_clamp_saturates_level_then_error():
    # u = 64 LSB: v = 64, 66, 69, 69, 68 LSB, so e = -1, -3 and then -6, -6, -5 held at -4 LSB
    x = (64 * LSB - digital.MID_SCALE) // digital.INPUT_GAIN
    assert digital.INPUT_GAIN * x + digital.MID_SCALE == 64 * LSB
    modulator = model.Modulator()
    levels, errors = [], []
    for _ in range(5):
        levels.append(modulator.clock(x))
        errors.append(modulator.e1)
    assert levels == [63] * 5
    assert errors == [-LSB, -3 * LSB, -ERROR_LIMIT, -ERROR_LIMIT, -ERROR_LIMIT]


def test_clamp_at_negative_full_scale():
    # -2^23 sits half an LSB below the lowest level, so the error grows until the clamp holds it
    modulator = model.Modulator()
    errors = []
    for _ in range(8):
        assert modulator.clock(X_MIN) == 0
        errors.append(modulator.e1)
    assert errors[:3] == [LSB // 2, 3 * LSB // 2, 3 * LSB]
    assert errors[3:] == [ERROR_LIMIT - 1] * 5


@pytest.mark.parametrize("x", [[X_MAX + 1], [X_MIN - 1], [0, 0.5], [np.nan]])
def test_input_outside_24_bits_fails(x):
    with pytest.raises(ValueError):
        model.run(x)


def test_input_at_both_ends_is_taken():
    assert model.modulate([X_MIN] * 8).tolist() == [0] * 8
    assert model.modulate([X_MAX] * 8).tolist()[-4:] == [63] * 4


# splitter and thermometers

def test_splitter_on_the_random_vector():
    _, a, b, c, _, _ = read_vectors("random")
    assert a.min() >= 0 and a.max() <= 63
    assert b.min() >= 0 and b.max() <= 16
    assert c.min() >= -3 and c.max() <= 3
    assert np.array_equal(4 * b + c, a)


def test_splitter_c_is_the_change_of_s():
    splitter = model.Splitter()
    for level in [63, 63, 0, 1, 2, 3, 62, 61, 0, 0]:
        before = splitter.s
        b, c = splitter.clock(level)
        assert 0 <= splitter.s <= 3
        assert c == splitter.s - before
        assert 4 * b + c == level


def test_thermometer_counts():
    lines = model.thermometer([0, 1, 5, 16], 16)
    assert lines.sum(axis=1).tolist() == [0, 1, 5, 16]
    assert lines[2].tolist() == [1] * 5 + [0] * 11
    assert model.thermometer([1, 7], 8).tolist() == [[1, 0, 0, 0, 0, 0, 0, 0], [1] * 7 + [0]]


# scramblers

@pytest.mark.parametrize("lo, hi, q, expected", [
    (0, 0, 0, (0, 0, 0)),
    (1, 1, 0, (1, 1, 0)),
    (1, 0, 0, (1, 0, 1)),
    (0, 1, 0, (1, 0, 1)),
    (0, 0, 1, (0, 0, 1)),
    (1, 1, 1, (1, 1, 1)),
    (1, 0, 1, (0, 1, 0)),
    (0, 1, 1, (0, 1, 0)),
])
def test_swapper(lo, hi, q, expected):
    assert model.swap(lo, hi, q) == expected


def test_butterfly_pairing():
    assert model.pairs(16, 0) == [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 13), (14, 15)]
    assert model.pairs(16, 1) == [(0, 2), (1, 3), (4, 6), (5, 7), (8, 10), (9, 11), (12, 14), (13, 15)]
    assert model.pairs(16, 2) == [(0, 4), (1, 5), (2, 6), (3, 7), (8, 12), (9, 13), (10, 14), (11, 15)]
    assert model.pairs(16, 3) == [(0, 8), (1, 9), (2, 10), (3, 11), (4, 12), (5, 13), (6, 14), (7, 15)]
    assert model.pairs(8, 0) == [(0, 1), (2, 3), (4, 5), (6, 7)]
    assert model.pairs(8, 1) == [(0, 2), (1, 3), (4, 6), (5, 7)]
    assert model.pairs(8, 2) == [(0, 4), (1, 5), (2, 6), (3, 7)]


@pytest.mark.parametrize("lines", [16, 8])
def test_lone_one_walks_the_butterfly(lines):
    # With every q at 0 a lone 1 takes the lower line of each pair and ends on line 0. Its stage 0
    # swapper has toggled, so on the next clock it leaves stage 0 on an odd line and ends on line 1.
    for line in range(lines):
        scrambler = model.Scrambler(lines)
        bits = [0] * lines
        bits[line] = 1
        first = scrambler.clock(bits)
        assert first == [1] + [0] * (lines - 1)
        assert scrambler.clock(bits) == [0, 1] + [0] * (lines - 2)


def test_scrambler_over_time_equals_per_clock():
    random = np.random.default_rng(11)
    for lines in (16, 8):
        bits = model.thermometer(random.integers(0, lines + 1, 3000), lines)
        for stuck in (None, (0, 1), (model.digital.stages(lines) - 1, lines // 2 - 1)):
            scrambler = model.Scrambler(lines, stuck)
            expected = np.array([scrambler.clock(row) for row in bits])
            assert np.array_equal(model.scramble(bits, stuck), expected)


def test_scramblers_off_give_thermometer_lines():
    x = read_vectors("random")[0]
    streams = model.run(x, scrambled=False)
    assert np.array_equal(streams.DB, model.thermometer(streams.B, 16))
    assert np.array_equal(streams.DC, model.thermometer(streams.C + 4, 8))


def test_every_stuck_swapper_changes_its_stream():
    x = read_vectors("random")[0]
    base = model.run(x)
    for name, lines in (("B", 16), ("C", 8)):
        for stage in range(model.digital.stages(lines)):
            for index in range(lines // 2):
                streams = model.run(x, stuck=(name, stage, index))
                changed, kept = (streams.DB, streams.DC) if name == "B" else (streams.DC, streams.DB)
                before, same = (base.DB, base.DC) if name == "B" else (base.DC, base.DB)
                assert not np.array_equal(changed, before), (name, stage, index)
                assert np.array_equal(kept, same)
                assert np.array_equal(changed.sum(axis=1), before.sum(axis=1))


@pytest.mark.parametrize("stuck", [("A", 0, 0), ("B", 4, 0), ("C", 0, 4), ("C", -1, 0)])
def test_stuck_swapper_must_exist(stuck):
    with pytest.raises(ValueError):
        model.run([0, 0], stuck=stuck)


# outputs and vector files

@pytest.mark.parametrize("name", NAMES)
def test_ideal_output_is_2a_minus_64(name):
    x, a, b, c, db, dc = read_vectors(name)
    assert np.array_equal(db.sum(axis=1), b)
    assert np.array_equal(dc.sum(axis=1), c + 4)
    assert np.array_equal(model.units(db, dc), 2 * a - 64)
    assert np.array_equal(model.output(db, dc), 2 * a - 64)
    assert np.allclose(model.output(db, dc, 12e-6, 3e-6), 3e-6 * (2 * a - 64), rtol=0, atol=1e-15)


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vectors")
    vectors.main([str(folder)])
    return folder


@pytest.mark.parametrize("name", NAMES)
def test_committed_vectors_are_current(name, regenerated):
    committed = (CASES / ("vectors_%s.txt" % name)).read_text()
    assert committed == (regenerated / ("vectors_%s.txt" % name)).read_text()
    assert committed.splitlines()[0].startswith("# generated by `python -m model.vectors`")


def test_vector_inputs():
    lengths = {"sine": 8192, "silence": 4096, "full_scale": 4096, "overload": 4096, "random": 4096}
    for name in NAMES:
        x = read_vectors(name)[0]
        assert len(x) == lengths[name]
        assert x.min() >= X_MIN and x.max() <= X_MAX
    assert not read_vectors("silence")[0].any()
    assert read_vectors("full_scale")[0].tolist() == [X_MAX] * 2048 + [X_MIN] * 2048
    assert np.array_equal(read_vectors("sine")[0], model.tone(-1.0, 8192))
    assert read_vectors("overload")[0].max() == X_MAX
    random = np.random.default_rng(5).integers(X_MIN, X_MAX + 1, size=4096)
    assert np.array_equal(read_vectors("random")[0], random)
