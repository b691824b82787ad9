"""In-band SNR of an element-bit stream on the 48 subcell currents that a deck printed."""
import argparse
import math
import os
import re
import sys

import numpy as np

# the shared module sits beside this script, the model one level up, and the tests load the script by its path
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.dirname(HERE))
from readings import READING, BenchError, read_readings  # noqa: E402

from model import B_LINES, C_LINES, RECORD, SETTLE, output, snr, thermometer  # noqa: E402

PASS_DB = 100.0
CURRENT = re.compile(r"i_[bc]\d+_\d+$")
STREAM_LINE = re.compile(r"(?:.*\s)?([01]{%d})\s+([01]{%d})" % (B_LINES, C_LINES))


def current_names():
    return ["i_%s%d_%d" % (cell, index, subcell)
            for cell, count in (("b", B_LINES), ("c", C_LINES))
            for index in range(count) for subcell in (1, 2)]


def read_currents(text):
    """Subcell currents by name; exactly the 48 expected names, each finite and positive."""
    expected = current_names()
    found = set()
    for line in text.splitlines():
        match = READING.match(line.strip())
        if match and CURRENT.match(match.group(1).lower()):
            found.add(match.group(1).lower())
    if len(found) != len(expected):
        raise BenchError("the log has %d subcell currents, not %d" % (len(found), len(expected)))
    if found != set(expected):
        raise BenchError("the log has unexpected subcell currents %s in place of %s" % (
            ", ".join(sorted(found - set(expected))), ", ".join(sorted(set(expected) - found))))
    currents = read_readings(text, expected)
    for name, value in currents.items():
        if value <= 0:
            raise BenchError("current %s is %g A, not positive" % (name, value))
    return currents


def element_weights(currents):
    # each subcell carries the cell's bit for half a period, so a cell's weight is the mean of the two
    weights = {}
    for cell, count in (("b", B_LINES), ("c", C_LINES)):
        weights[cell] = np.array([(currents["i_%s%d_1" % (cell, index)] + currents["i_%s%d_2" % (cell, index)]) / 2
                                  for index in range(count)])
    return weights["b"], weights["c"]


def plain_rows(lines):
    """The bits of lines that hold nothing but 'DB DC', or None when any line holds more."""
    width = B_LINES + 1 + C_LINES
    if not lines or any(len(line) != width for line in lines):
        return None
    return plain_rows_of(np.frombuffer("".join(lines).encode("ascii", "replace"), dtype=np.uint8).reshape(-1, width))


def plain_rows_of(table):
    bits = np.delete(table, B_LINES, axis=1)
    if np.any(table[:, B_LINES] != ord(" ")) or np.any((bits != ord("0")) & (bits != ord("1"))):
        return None
    bits = bits - ord("0")
    return bits[:, B_LINES - 1::-1], bits[:, :B_LINES - 1:-1]


def read_stream(text):
    """DB and DC, one row per clock with line 0 in column 0; '#' lines are skipped."""
    # the stream as Icarus writes it: fixed lines of bits only
    width = B_LINES + 1 + C_LINES + 1
    if len(text) % width == 0 and len(text) // width >= SETTLE + RECORD and text.isascii():
        table = np.frombuffer(text.encode("ascii"), dtype=np.uint8).reshape(-1, width)
        if np.all(table[:, -1] == ord("\n")):
            rows = plain_rows_of(table[:, :-1])
            if rows is not None:
                return rows
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if len(lines) >= SETTLE + RECORD:
        rows = plain_rows(lines)
        if rows is not None:
            return rows
    db, dc = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = STREAM_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError("stream line %d is not %d and %d bits: %r" % (number, B_LINES, C_LINES, line[:60]))
        db.append(match.group(1))
        dc.append(match.group(2))
    if len(db) < SETTLE + RECORD:
        raise BenchError("the stream has %d clocks, fewer than %d" % (len(db), SETTLE + RECORD))
    return bit_rows(db, B_LINES), bit_rows(dc, C_LINES)


def bit_rows(strings, lines):
    # the text holds the highest line first
    rows = np.frombuffer("".join(strings).encode("ascii"), dtype=np.uint8).reshape(-1, lines) - ord("0")
    return rows[:, ::-1]


def with_noise(result, noise_power, relative_noise):
    """SNR in dB with an in-band noise power (A^2) and a noise that scales with the signal's power."""
    return 10 * math.log10(result.signal / (result.noise + noise_power + relative_noise * result.signal))


def figures(currents, db, dc, noise_density=0.0, noise_power=0.0, relative_noise=0.0):
    """Figures of one sample; the output is the mean differential current of each period, in amperes."""
    for value, what in ((noise_power, "noise power"), (relative_noise, "relative noise")):
        if not math.isfinite(value) or value < 0:
            raise BenchError("the %s %r is not a finite, non-negative number" % (what, value))
    b_weights, c_weights = element_weights(currents)
    scrambled = snr(output(db, dc, b_weights, c_weights), noise_density)

    # scramblers off: the thermometer lines of the same B and C
    tb = thermometer(db.sum(axis=1), B_LINES)
    tc = thermometer(dc.sum(axis=1), C_LINES)
    off = snr(output(tb, tc, b_weights, c_weights), noise_density)

    # the pass follows the figure as printed, to 0.01 dB
    total = round(with_noise(scrambled, noise_power, relative_noise), 2)
    return {
        "snr_db": total,
        "snr_pass": int(total >= PASS_DB),
        "snr_off_db": round(with_noise(off, noise_power, relative_noise), 2),
        "unit_current": currents["i_c0_1"],
        "snr_mismatch_db": scrambled.snr_db,
        "units_snr_db": (10 * math.log10(scrambled.signal / noise_power)) if noise_power > 0 else math.inf,
    }


def read_file(path, what):
    if not path:
        raise BenchError("no %s given" % what)
    try:
        with open(path) as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError("cannot read the %s %s: %s" % (what, path, getattr(error, "strerror", None) or error))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="snr.py", description=__doc__)
    parser.add_argument("--log", help="deck log with the subcell currents (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--stream", default=os.environ.get("SNR_STREAM"),
                        help="element-bit stream, one 'DB DC' line per clock (default $SNR_STREAM)")
    parser.add_argument("--noise-density", default=os.environ.get("SNR_NOISE_DENSITY", "0"),
                        help="added one-sided noise density in A^2/Hz (default $SNR_NOISE_DENSITY or 0)")
    options = parser.parse_args(argv)
    if options.log is None:
        options.log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        try:
            density = float(options.noise_density)
        except ValueError:
            raise BenchError("noise density %r is not a number" % options.noise_density)
        if not math.isfinite(density) or density < 0:
            raise BenchError("noise density %r is not a finite, non-negative number" % options.noise_density)
        currents = read_currents(read_file(options.log, "log"))
        db, dc = read_stream(read_file(options.stream, "stream"))
        result = figures(currents, db, dc, density)
    except BenchError as error:
        print("snr: %s" % error, file=sys.stderr)
        return 1
    print("snr_db = %.2f" % result["snr_db"])
    print("snr_pass = %d" % result["snr_pass"])
    print("snr_off_db = %.2f" % result["snr_off_db"])
    print("unit_current = %.6g" % result["unit_current"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
