"""The test tone, the output of the element bits and its in-band SNR."""
import math
from collections import namedtuple

import numpy as np

from .digital import B_LINES, C_LINES, X_MAX, X_MIN

FS = 6.144e6
RECORD = 1 << 18
SETTLE = 4096
FULL_SCALE = 1 << 23
TONE_BIN = 43
SIGNAL_BINS = range(TONE_BIN - 2, TONE_BIN + 3)
BAND_BINS = range(2, 854)
BAND_EDGE = 20e3

Snr = namedtuple("Snr", "snr_db signal noise")


def tone(level_dbfs=-1.0, count=SETTLE + RECORD, cycles=TONE_BIN):
    """round(a sin(2 pi cycles n / RECORD)), held inside the 24-bit range."""
    amplitude = 10 ** (level_dbfs / 20) * FULL_SCALE
    n = np.arange(count)
    # At 0 dBFS a peak rounds to 2^23, one above the largest code, so the tone saturates there.
    x = np.rint(amplitude * np.sin(2 * np.pi * cycles * n / RECORD))
    return np.clip(x, X_MIN, X_MAX).astype(np.int64)


def output(db, dc, b_weights=4, c_weights=1):
    """Differential output of the element bits; an element of weight w adds +w as a 1 and -w as a 0."""
    # whole numbers are exact in float64, and the product then runs in BLAS
    db = np.asarray(db, dtype=np.float64)
    dc = np.asarray(dc, dtype=np.float64)
    b_weights = np.broadcast_to(b_weights, (B_LINES,))
    c_weights = np.broadcast_to(c_weights, (C_LINES,))
    return (2 * db - 1) @ b_weights + (2 * dc - 1) @ c_weights


def last_record(y):
    y = np.asarray(y)
    if y.shape[0] < RECORD:
        raise ValueError("%d samples are fewer than the record of %d" % (y.shape[0], RECORD))
    return y[-RECORD:]


def power_spectrum(y):
    """One-sided power per bin of the Hann-windowed record, in output units squared.

    The scale makes a sine of amplitude a sum to a^2 / 2 over its bins.
    """
    record = last_record(y).astype(float)
    n = np.arange(RECORD)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / RECORD)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2
    return spectrum * 2 / (RECORD * np.sum(window ** 2))


def noise_bins(band=BAND_BINS):
    return np.array([k for k in band if k not in SIGNAL_BINS])


def snr(y, noise_density=0.0, band=BAND_BINS):
    """SNR of the last record of y, with the noise taken over band less the tone's bins.

    noise_density is a one-sided PSD in output units squared per hertz (a number, or
    an array over the bins 0..RECORD/2). Every noise bin gets its expected share, the
    density times the bin width fs/RECORD, so the result is repeatable.
    """
    bins = noise_bins(band)
    if not bins.size:
        raise ValueError("no noise bins in the band")
    power = power_spectrum(y)
    added = np.broadcast_to(np.asarray(noise_density, dtype=float), power.shape) * (FS / RECORD)
    if np.any(added < 0) or not np.all(np.isfinite(added)):
        raise ValueError("the added noise density must be finite and not negative")
    signal = power[list(SIGNAL_BINS)].sum()
    noise = power[bins].sum() + added[bins].sum()
    return Snr(10 * math.log10(signal / noise), signal, noise)


def closed_form_snr_db(level_dbfs=-1.0, bits=6, osr=FS / 2 / BAND_EDGE):
    """Second-order modulator with a uniform quantization error of LSB 1."""
    amplitude = 2 ** (bits - 1) * 10 ** (level_dbfs / 20)
    signal = amplitude ** 2 / 2
    noise = (1 / 12) * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(signal / noise)


def sine_fit_power(y, cycles=TONE_BIN):
    """Power a^2 / 2 of the least-squares sine at the tone frequency in the record."""
    record = last_record(y).astype(float)
    phase = 2 * np.pi * cycles * np.arange(RECORD) / RECORD
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    (a, b), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return (a ** 2 + b ** 2) / 2
