"""Figures of the reference model beside "A 113-dB SNR Oversampling DAC with Segmented Noise-Shaped Scrambling"."""
import argparse
import math
import sys
import time
from collections import namedtuple

import numpy as np

from . import digital, spectrum
from .digital import B_LINES, C_LINES, run
from .spectrum import closed_form_snr_db, output, snr, tone

COMMAND = "python -m model.study"
PARTS = ("ideal", "mismatch", "gain", "stuck")

PASS_DB = 100.0
SAMPLES = 40
SEEDS = range(SAMPLES)

B_WEIGHT = 4
C_WEIGHT = 1
BITS = 6

LEVEL_DBFS = -1.0
IDEAL_LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -5, -4, -3, -2, -1, -0.5, 0)

MISMATCH_SIGMAS = (0.0025, 0.005, 0.01, 0.02)
GAIN_ERRORS = (-0.05, -0.02, -0.01, 0.0025, 0.005, 0.01, 0.02, 0.03, 0.05, 0.1)
STUCK_SIGMA = 0.003

# the paper's figures, sections II and II.A
PAPER_SQNR_DB = 125.0
PAPER_MISMATCH_DB = 110.0
PAPER_MISMATCH_SIGMA = 0.01
PAPER_GAIN_ERROR = 0.01

# bins of a 24 kHz band, the whole band of OSR 128 at 48 kHz
WIDE_BAND_BINS = range(2, 1025)
WIDE_BAND_OSR = 128.0

Summary = namedtuple("Summary", "worst median best passing count")


# levels

def modulator_full_scale_dbfs():
    """Input level in dBFS whose tone swings the quantizer input by 32 LSB, half its 64 levels."""
    amplitude = 2 ** (BITS - 1) * digital.LSB / digital.INPUT_GAIN
    return 20 * math.log10(amplitude / spectrum.FULL_SCALE)


def level_for_closed_form(target_db, osr=spectrum.FS / 2 / spectrum.BAND_EDGE):
    """Level in dBFS at which the closed form reads target_db."""
    return target_db - closed_form_snr_db(0.0, BITS, osr)


# weights

def element_weights(sigma, seed, gain_error=0.0):
    """B and C element weights, each Gaussian about its nominal weight with relative sigma.

    One draw of 24 normal values per seed, B elements first, so every sigma uses the same
    pattern scaled. gain_error scales every B element against the C elements.
    """
    if sigma < 0:
        raise ValueError("sigma must not be negative, not %g" % sigma)
    spread = np.random.default_rng(seed).standard_normal(B_LINES + C_LINES)
    b = B_WEIGHT * (1 + gain_error) * (1 + sigma * spread[:B_LINES])
    c = C_WEIGHT * (1 + sigma * spread[B_LINES:])
    return b, c


def unit_weights(sigma, seed):
    """Element weights summed from unit tiles of relative sigma.

    A C element is two units (one per subcell) and a B element eight, as drawn in the
    array, and the weight is the sum of both subcells over two.
    """
    if sigma < 0:
        raise ValueError("sigma must not be negative, not %g" % sigma)
    random = np.random.default_rng(seed)
    b = (1 + sigma * random.standard_normal((B_LINES, 2 * B_WEIGHT))).sum(axis=1) / 2
    c = (1 + sigma * random.standard_normal((C_LINES, 2 * C_WEIGHT))).sum(axis=1) / 2
    return b, c


# SNR

def band_snr_db(y, bins):
    """SNR of the last record of y over the given noise bins, the tone bins left out."""
    return snr(y, band=bins).snr_db


class ElementStream:
    """Element bits of one run as +1 and -1, weighed again for every draw.

    output() gives the same sums, but it converts the whole stream on every call, which
    made the mismatch part take minutes.
    """

    def __init__(self, streams):
        self.b = 2.0 * np.asarray(streams.DB, dtype=float) - 1
        self.c = 2.0 * np.asarray(streams.DC, dtype=float) - 1
        if self.b.ndim != 2 or self.b.shape[1] != B_LINES or self.c.shape != (self.b.shape[0], C_LINES):
            raise ValueError("the stream needs %d B and %d C lines on every clock" % (B_LINES, C_LINES))

    def output(self, b_weights, c_weights):
        return self.b @ np.broadcast_to(b_weights, (B_LINES,)) + self.c @ np.broadcast_to(c_weights, (C_LINES,))

    def snrs(self, weights):
        """snr_db for every (B, C) weight pair."""
        return np.array([snr(self.output(b, c)).snr_db for b, c in weights])


def summarize(values, limit=PASS_DB):
    """Worst, median and best of the values, and how many pass the limit.

    A value passes as printed to 0.01 dB, as benches/snr.py counts snr_pass.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no SNR values to summarize")
    if not np.all(np.isfinite(values)):
        raise ValueError("the SNR values hold a NaN or an infinity")
    passing = int(np.sum(np.round(values, 2) >= limit))
    return Summary(float(values.min()), float(np.median(values)), float(values.max()), passing, values.size)


def last_stage(name):
    return digital.stages(digital.SCRAMBLERS[name]) - 1


# parts

def ideal_part():
    rows = []
    for level in IDEAL_LEVELS_DBFS:
        streams = run(tone(level))
        y = output(streams.DB, streams.DC)
        rows.append((level, snr(y).snr_db, closed_form_snr_db(level, BITS),
                     band_snr_db(y, WIDE_BAND_BINS), closed_form_snr_db(level, BITS, WIDE_BAND_OSR),
                     int(streams.A.min()), int(streams.A.max())))

    print("Ideal SQNR (%s ideal), no random draw" % COMMAND)
    print("the quantizer input swings 32 LSB at %.2f dBFS" % modulator_full_scale_dbfs())
    print("%8s %9s %9s %9s %9s %7s" % ("dBFS", "20k", "20k cf", "24k", "24k cf", "A"))
    for level, narrow, narrow_cf, wide, wide_cf, low, high in rows:
        print("%8.1f %9.2f %9.2f %9.2f %9.2f %3d-%-3d" % (level, narrow, narrow_cf, wide, wide_cf, low, high))
    print("paper: %.0f dB" % PAPER_SQNR_DB)
    for name, osr in (("20 kHz", spectrum.FS / 2 / spectrum.BAND_EDGE), ("24 kHz", WIDE_BAND_OSR)):
        print("closed form reads the paper's %.0f dB in the %s band at %.2f dBFS" % (
            PAPER_SQNR_DB, name, level_for_closed_form(PAPER_SQNR_DB, osr)))
    return rows


def mismatch_part(streams_on=None):
    x = tone(LEVEL_DBFS)
    stream_on = ElementStream(streams_on or run(x))
    stream_off = ElementStream(run(x, scrambled=False))
    rows = []
    for sigma in MISMATCH_SIGMAS:
        weights = [element_weights(sigma, seed) for seed in SEEDS]
        rows.append((sigma, summarize(stream_on.snrs(weights)), summarize(stream_off.snrs(weights))))

    print("Element mismatch at %.1f dBFS (%s mismatch), seeds %d-%d" % (
        LEVEL_DBFS, COMMAND, SEEDS[0], SEEDS[-1]))
    print("%7s %-5s %8s %8s %8s %8s" % ("sigma", "scr", "worst", "median", "best", ">=100"))
    for sigma, on, off in rows:
        for name, summary in (("on", on), ("off", off)):
            print("%6.2f%% %-5s %8.2f %8.2f %8.2f %5d/%d" % (100 * sigma, name, summary.worst, summary.median,
                                                             summary.best, summary.passing, summary.count))
    print("paper: %.0f dB at %.0f%%" % (PAPER_MISMATCH_DB, 100 * PAPER_MISMATCH_SIGMA))
    return rows


def gain_part(streams_on=None):
    stream = ElementStream(streams_on or run(tone(LEVEL_DBFS)))
    errors = sorted((0.0,) + GAIN_ERRORS)
    values = stream.snrs([element_weights(0.0, 0, gain_error=error) for error in errors])
    rows = list(zip(errors, values))

    print("Segment gain error at %.1f dBFS (%s gain), no random draw" % (LEVEL_DBFS, COMMAND))
    print("%8s %9s" % ("g", "snr_db"))
    for error, value in rows:
        print("%7.2f%% %9.2f" % (100 * error, value))
    print("paper: %.0f dB up to %.0f%%" % (PAPER_MISMATCH_DB, 100 * PAPER_GAIN_ERROR))
    return rows


def stuck_part(streams_on=None):
    x = tone(LEVEL_DBFS)
    cases = [("none", None), ("B", ("B", last_stage("B"), 0)), ("C", ("C", last_stage("C"), 0))]
    streams = {"none": ElementStream(streams_on or run(x))}
    for name, stuck in cases[1:]:
        streams[name] = ElementStream(run(x, stuck=stuck))

    rows = []
    for draw, weigh in (("unit tiles", unit_weights), ("elements", element_weights)):
        weights = [weigh(STUCK_SIGMA, seed) for seed in SEEDS]
        for name, stuck in cases:
            rows.append((draw, name, stuck, summarize(streams[name].snrs(weights))))

    print("Stuck swapper 0 of the last stage at %.1f%% mismatch, %.1f dBFS (%s stuck), seeds %d-%d" % (
        100 * STUCK_SIGMA, LEVEL_DBFS, COMMAND, SEEDS[0], SEEDS[-1]))
    print("%-11s %-10s %8s %8s %8s %8s" % ("draw", "stuck", "worst", "median", "best", ">=100"))
    for draw, name, stuck, summary in rows:
        where = "none" if stuck is None else "%s st%d sw%d" % stuck
        print("%-11s %-10s %8.2f %8.2f %8.2f %5d/%d" % (draw, where, summary.worst, summary.median, summary.best,
                                                        summary.passing, summary.count))
    return rows


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("parts", nargs="*", metavar="part",
                        help="any of %s (default all)" % ", ".join(PARTS))
    options = parser.parse_args(argv)
    for part in options.parts:
        if part not in PARTS:
            parser.error("no part %r, only %s" % (part, ", ".join(PARTS)))
    return options.parts or list(PARTS)


def main(argv=None):
    parts = arguments(sys.argv[1:] if argv is None else argv)
    start = time.process_time()
    wall = time.perf_counter()

    # one scrambled stream serves the mismatch, gain and stuck parts
    streams_on = None
    if {"mismatch", "gain", "stuck"} & set(parts):
        streams_on = run(tone(LEVEL_DBFS))

    for part in parts:
        part_start = time.process_time()
        if part == "ideal":
            ideal_part()
        elif part == "mismatch":
            mismatch_part(streams_on)
        elif part == "gain":
            gain_part(streams_on)
        else:
            stuck_part(streams_on)
        print("%s: %.1f s CPU" % (part, time.process_time() - part_start))
        print()

    print("total: %.1f s CPU, %.1f s wall" % (time.process_time() - start, time.perf_counter() - wall))
    return 0


if __name__ == "__main__":
    sys.exit(main())
