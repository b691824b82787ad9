"""Bit-exact model of the modulator, the splitter, the thermometer decoders and the butterfly scramblers."""
from collections import namedtuple

import numpy as np

# fixed point: one quantizer LSB is 2^18
FRACTION = 18
LSB = 1 << FRACTION
HALF_LSB = LSB >> 1

# modulator
INPUT_GAIN = 1
MID_SCALE = 8257536
LEVELS = 64
ERROR_LIMIT = 1 << 20
X_MIN = -(1 << 23)
X_MAX = (1 << 23) - 1

# element lines
B_LINES = 16
C_LINES = 8
SCRAMBLERS = {"B": B_LINES, "C": C_LINES}

Streams = namedtuple("Streams", "x A B C DB DC")


def check_input(x):
    """x as int64; a value off the integers or outside the signed 24-bit range raises ValueError."""
    x = np.asarray(x)
    if x.ndim != 1:
        raise ValueError("the input must be one-dimensional, not of shape %s" % (x.shape,))
    if x.dtype.kind == "f":
        if not np.all(np.isfinite(x)) or np.any(x != np.round(x)):
            raise ValueError("the input holds values that are not integers")
    elif x.dtype.kind not in "iu":
        raise ValueError("the input has type %s, not integers" % x.dtype)
    if x.size and (x.min() < X_MIN or x.max() > X_MAX):
        raise ValueError("the input leaves the signed 24-bit range %d..%d" % (X_MIN, X_MAX))
    return x.astype(np.int64)


def round_half_up(v):
    # an arithmetic shift is a floor division, also for negative v
    return (v + HALF_LSB) >> FRACTION


def quantize(v):
    """Quantizer level A and error e of one clock, both clamped."""
    level = min(max(round_half_up(v), 0), LEVELS - 1)
    error = min(max(level * LSB - v, -ERROR_LIMIT), ERROR_LIMIT - 1)
    return level, error


class Modulator:
    """Second-order error-feedback modulator, NTF (1 - z^-1)^2."""

    def __init__(self):
        self.e1 = 0
        self.e2 = 0

    def clock(self, x):
        u = INPUT_GAIN * x + MID_SCALE
        v = u - 2 * self.e1 + self.e2
        level, error = quantize(v)
        self.e2 = self.e1
        self.e1 = error
        return level


def modulate(x):
    x = check_input(x)
    modulator = Modulator()
    return np.array([modulator.clock(value) for value in x.tolist()], dtype=np.int64)


class Splitter:
    """First-order splitter of A into B (weight 4) and C (weight 1)."""

    def __init__(self):
        self.s = 0

    def clock(self, level):
        total = level + self.s
        b = total >> 2
        self.s = total & 3
        return b, level - 4 * b


def split(levels):
    splitter = Splitter()
    pairs = [splitter.clock(level) for level in np.asarray(levels).tolist()]
    b, c = zip(*pairs) if pairs else ((), ())
    return np.array(b, dtype=np.int64), np.array(c, dtype=np.int64)


def thermometer(count, lines):
    """Line i is 1 for i < count; one row per clock."""
    return (np.arange(lines) < np.asarray(count)[..., None]).astype(np.uint8)


def swap(lo, hi, q):
    """One swapper: (out_lo, out_hi, next q)."""
    if lo == hi:
        return lo, hi, q
    if q == 0:
        return 1, 0, 1
    return 0, 1, 0


def pairs(lines, stage):
    """(lo, hi) line pairs of one stage in swapper order."""
    step = 1 << stage
    return [(i, i + step) for i in range(lines) if not i & step]


def stages(lines):
    count = lines.bit_length() - 1
    if lines != 1 << count or count < 1:
        raise ValueError("a butterfly needs a power of two lines, not %d" % lines)
    return count


class Scrambler:
    """Per-clock butterfly scrambler; stuck = (stage, swapper) holds that swapper's q at 0."""

    def __init__(self, lines, stuck=None):
        self.lines = lines
        self.stuck = stuck
        self.q = [[0] * (lines // 2) for _ in range(stages(lines))]

    def clock(self, bits):
        bits = [int(bit) for bit in bits]
        for stage, states in enumerate(self.q):
            out = list(bits)
            for index, (lo, hi) in enumerate(pairs(self.lines, stage)):
                out[lo], out[hi], q = swap(bits[lo], bits[hi], states[index])
                if self.stuck != (stage, index):
                    states[index] = q
            bits = out
        return bits


def scramble(bits, stuck=None):
    """The Scrambler over every clock at once, one row of bits per clock.

    A swapper's q before clock n is the parity of the clocks before n on which its
    inputs differed, so each stage is a cumulative sum over time.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    lines = bits.shape[1]
    for stage in range(stages(lines)):
        lo, hi = (np.array(side) for side in zip(*pairs(lines, stage)))
        differ = bits[:, lo] != bits[:, hi]
        toggles = np.cumsum(differ, axis=0, dtype=np.int64) - differ
        q = (toggles & 1).astype(np.uint8)
        if stuck is not None and stuck[0] == stage:
            q[:, stuck[1]] = 0
        out = bits.copy()
        out[:, lo] = np.where(differ, 1 - q, bits[:, lo])
        out[:, hi] = np.where(differ, q, bits[:, hi])
        bits = out
    return bits


def check_stuck(stuck):
    if stuck is None:
        return None
    name, stage, index = stuck
    if name not in SCRAMBLERS:
        raise ValueError("no scrambler %r, only B and C" % (name,))
    lines = SCRAMBLERS[name]
    if not 0 <= stage < stages(lines) or not 0 <= index < lines // 2:
        raise ValueError("scrambler %s has no swapper %d in stage %d" % (name, index, stage))
    return name, (stage, index)


def run(x, scrambled=True, stuck=None):
    """Every clock from x to the element bits; stuck = (scrambler, stage, swapper) or None."""
    x = check_input(x)
    stuck = check_stuck(stuck)
    levels = modulate(x)
    b, c = split(levels)
    db = thermometer(b, B_LINES)
    dc = thermometer(c + 4, C_LINES)
    if scrambled:
        db = scramble(db, stuck[1] if stuck and stuck[0] == "B" else None)
        dc = scramble(dc, stuck[1] if stuck and stuck[0] == "C" else None)
    return Streams(x, levels, b, c, db, dc)


def units(db, dc):
    """Differential output in units of the C element, 2A - 64 on ideal elements."""
    db = np.asarray(db, dtype=np.int64)
    dc = np.asarray(dc, dtype=np.int64)
    return 4 * (2 * db.sum(axis=-1) - B_LINES) + (2 * dc.sum(axis=-1) - C_LINES)
