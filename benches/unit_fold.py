"""Folded in-band noise of the unit current sources from the readings that benches/unit_fold.sp prints."""
import math
import os
import re
import sys

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import READING, UNIT_CURRENT, WEIGHTS, BenchError, post_main, read_readings  # noqa: E402

CLOCK = 6.144e6
BAND = (47.0, 20e3)
HARMONICS = (1, 3, 5, 7, 9)
FREQUENCY_TOLERANCE = 1e-5

ACTIVE_UNITS = 72
SUBCELLS = 2
FULL_SCALE_UNITS = 64
LEVEL_DBFS = -1.0

LATCH_HIGH = 0.8
CURRENT_WINDOW = 0.2
# A unit steered to OUTA shows a gain from VBN of several times its current
# per volt, and one steered away shows almost none.
GAIN_PER_CURRENT_MIN = 1.0
REFERENCE_FREQUENCY = 1e4

OPERATING_POINT = ["%s_%s" % (cell, name) for cell in WEIGHTS for name in ("current", "latch", "gain")]
POINT = re.compile(r"^([a-z])_(band|harmonic)_(frequency|noise)_(\d+)$")


def harmonic_weight(k):
    return 2 / (math.pi * k) ** 2


# the odd harmonics past the ninth, all taken at the ninth's density
TAIL_WEIGHT = 0.25 - sum(harmonic_weight(k) for k in HARMONICS)


def read_points(text):
    """(cell, sweep) -> {index: [frequency, density]} from the indexed readings of the log."""
    raw = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if match and POINT.match(match.group(1).lower()):
            raw[match.group(1).lower()] = match.group(2)
    points = {}
    for name, text_value in raw.items():
        cell, sweep, kind, index = POINT.match(name).groups()
        try:
            value = float(text_value)
        except ValueError:
            raise BenchError("reading %s is %r, not a number" % (name, text_value))
        if not math.isfinite(value):
            raise BenchError("reading %s is not finite" % name)
        pair = points.setdefault((cell, sweep), {}).setdefault(int(index), [None, None])
        pair[0 if kind == "frequency" else 1] = value
    for (cell, sweep), table in points.items():
        for index, (frequency, noise) in table.items():
            if frequency is None or noise is None:
                raise BenchError("point %d of the %s sweep of rtz_%s has no %s" % (
                    index, sweep, cell, "frequency" if frequency is None else "noise"))
    return points


def band_points(table, cell):
    """Frequencies and power densities (A^2/Hz) of the in-band sweep, in order."""
    if not table:
        raise BenchError("the log has no in-band noise of rtz_%s" % cell)
    indices = sorted(table)
    if indices != list(range(len(indices))):
        raise BenchError("the in-band sweep of rtz_%s misses a point" % cell)
    for index in indices:
        if table[index][1] <= 0:
            raise BenchError("rtz_%s reads %g A/sqrt(Hz) at in-band point %d, not a positive noise" % (
                cell, table[index][1], index))
    frequency = [table[index][0] for index in indices]
    density = [table[index][1] ** 2 for index in indices]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("the in-band frequencies of rtz_%s do not rise" % cell)
    if frequency[0] > BAND[0] * (1 + FREQUENCY_TOLERANCE) or frequency[-1] < BAND[1] * (1 - FREQUENCY_TOLERANCE):
        raise BenchError("the in-band sweep of rtz_%s covers %.4g to %.4g Hz, not %g to %g Hz" % (
            cell, frequency[0], frequency[-1], BAND[0], BAND[1]))
    return frequency, density


def harmonic_densities(table, cell):
    """k -> power density (A^2/Hz) at the odd harmonic k of the clock."""
    table = table or {}
    if sorted(table) != list(HARMONICS):
        raise BenchError("rtz_%s has harmonics %s, not %s" % (cell, sorted(table), list(HARMONICS)))
    densities = {}
    for k, (frequency, noise) in table.items():
        if abs(frequency / (k * CLOCK) - 1) > FREQUENCY_TOLERANCE:
            raise BenchError("harmonic %d of rtz_%s is at %.6g Hz, not %.6g Hz" % (k, cell, frequency, k * CLOCK))
        if noise <= 0:
            raise BenchError("rtz_%s has a density of zero at harmonic %d" % (cell, k))
        densities[k] = noise ** 2
    return densities


def segment_integral(f1, s1, f2, s2, low, high):
    """Integral over [low, high] of the power law through (f1, s1) and (f2, s2)."""
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * math.log(high / low)
    return s1 * f1 / (exponent + 1) * ((high / f1) ** (exponent + 1) - (low / f1) ** (exponent + 1))


def band_power(frequency, density):
    """In-band power (A^2) of a density given at rising frequencies, each segment a power law."""
    total = 0.0
    for f1, s1, f2, s2 in zip(frequency, density, frequency[1:], density[1:]):
        low, high = max(f1, BAND[0]), min(f2, BAND[1])
        if high > low:
            total += segment_integral(f1, s1, f2, s2, low, high)
    return total


def density_at(frequency, density, target):
    for f1, s1, f2, s2 in zip(frequency, density, frequency[1:], density[1:]):
        if f1 <= target <= f2:
            return s1 * (s2 / s1) ** (math.log(target / f1) / math.log(f2 / f1))
    raise BenchError("no density at %g Hz" % target)


def folded_power(in_band, harmonics):
    """In-band power of a subcell that is on an output for half of every period."""
    width = BAND[1] - BAND[0]
    folded = sum(harmonic_weight(k) * harmonics[k] for k in HARMONICS) + TAIL_WEIGHT * harmonics[HARMONICS[-1]]
    return in_band / 4 + width * folded


def units_snr_db(power_per_unit):
    signal = FULL_SCALE_UNITS * UNIT_CURRENT * 10 ** (LEVEL_DBFS / 20) / math.sqrt(2)
    noise = math.sqrt(ACTIVE_UNITS * SUBCELLS * power_per_unit)
    return 20 * math.log10(signal / noise)


def check_operating_point(readings, vdd):
    for cell, weight in WEIGHTS.items():
        latch = readings["%s_latch" % cell]
        if latch < LATCH_HIGH * vdd:
            raise BenchError("the latch of rtz_%s subcell 1 reads %.3f V, below %.0f%% of %.2f V" % (
                cell, latch, 100 * LATCH_HIGH, vdd))
        current = readings["%s_current" % cell]
        expected = weight * UNIT_CURRENT
        if abs(current / expected - 1) > CURRENT_WINDOW:
            raise BenchError("rtz_%s sends %.4g A to OUTA, not within %.0f%% of %.4g A" % (
                cell, current, 100 * CURRENT_WINDOW, expected))
        gain = readings["%s_gain" % cell]
        if gain < GAIN_PER_CURRENT_MIN * current:
            raise BenchError("rtz_%s: the noise run's gain from VBN to OUTA is %.3g A/V, so subcell 1 "
                             "was not on OUTA" % (cell, gain))


def figures(text, vdd):
    """Figure name -> value from the log of one run; a missing, garbled or misplaced reading fails."""
    readings = read_readings(text, OPERATING_POINT)
    check_operating_point(readings, vdd)
    points = read_points(text)
    result = {}
    for cell, weight in WEIGHTS.items():
        frequency, density = band_points(points.get((cell, "band")), cell)
        harmonics = harmonic_densities(points.get((cell, "harmonic")), cell)
        in_band = band_power(frequency, density)
        folded = folded_power(in_band, harmonics)
        per_unit = folded / weight
        result["%s_iu_ua" % cell] = 1e6 * readings["%s_current" % cell] / weight
        result["%s_band_pa" % cell] = 1e12 * math.sqrt(in_band / weight)
        result["%s_fold_pa" % cell] = 1e12 * math.sqrt(per_unit)
        result["%s_fold_ratio" % cell] = SUBCELLS * folded / in_band
        reference = density_at(frequency, density, REFERENCE_FREQUENCY)
        for k in HARMONICS:
            result["%s_harmonic%d_ratio" % (cell, k)] = harmonics[k] / reference
        result["%s_units_snr_db" % cell] = units_snr_db(per_unit)
    result["units_snr_db"] = min(result["%s_units_snr_db" % cell] for cell in WEIGHTS)
    return result


def main(folder=None, vdd=None):
    return post_main("unit_fold", folder, vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
