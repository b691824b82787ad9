"""Figures of the transient cell bench from the waveforms that benches/cell_tran.sp writes."""
import math
import os
import sys

import numpy as np

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import UNIT_CURRENT, WEIGHTS, BenchError  # noqa: E402

WAVEFORMS = "cell_tran.txt"
VSWH = 1.0

# one bit per period: the lead-in, then 1, 0, 1, 1 and the tail
BITS = (0, 1, 0, 1, 1, 0)

# The 1 after 0 is taken from period 3, not period 1. A window edge still
# splits the handover between the two subcells, and periods 3 and 4 each have
# exactly one neighbouring 1, so in a cell with symmetric edges the split
# charges cancel. The feedthrough of the next period's first gate edge still
# differs between them (a 1 follows period 3, a 0 follows period 4), so the
# figure overstates the ISI of a real cell rather than understating it.
AFTER_ZERO = 3
AFTER_ONE = 4

# The DUMP gate must fall within this time of its CLK edge. The deck runs on
# for 4 ns after the last edge so that a late fall is still seen.
EDGE_DELAY_MAX = 3e-9

# A bit-1 period outside this range means a cell or bias that does not work.
# The range is wide, because a cell that never returns to DUMP can carry up to
# twice its current in a period and must still be measured.
CURRENT_RANGE = (0.5, 2.0)

COLUMNS = ["clk"] + ["%s_%s" % (cell, name) for cell in WEIGHTS
                     for name in ("sd1", "sd2", "q1", "q2", "tail1", "tail2", "outa", "outb")]


def read_waveforms(path):
    """Column name -> array from a wrdata file with one time column and a header."""
    if not os.path.isfile(path):
        raise BenchError("no waveform file %s" % path)
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError("%s can't be read: %s" % (path, error))
    if not lines:
        raise BenchError("%s is empty" % path)
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise BenchError("%s does not start with a time column" % path)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchError("%s has no column %s" % (path, missing[0]))
    rows = lines[1:]
    if len(rows) < 2:
        raise BenchError("%s holds fewer than two time points" % path)
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise BenchError("line %d of %s has %d values, not %d" % (number, path, len(row), len(header)))
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError("%s holds a value that is not a number" % path)
    if not np.all(np.isfinite(table)):
        raise BenchError("%s holds a value that is not finite" % path)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError("time runs backwards in %s" % path)
    return {name: table[:, index] for index, name in enumerate(header)}


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def switching_edges(time, clk, dump_gate):
    """The fall of subcell 1's DUMP gate after every rising CLK edge, one per period boundary."""
    expected = len(BITS) + 1
    clock_level = 0.5 * (clk.min() + clk.max())
    rises = crossings(time, clk, clock_level, rising=True)
    if len(rises) != expected:
        raise BenchError("%d rising CLK edges, expected %d" % (len(rises), expected))
    falls = crossings(time, dump_gate, 0.5 * VSWH, rising=False)
    if len(falls) != expected:
        raise BenchError("%d falls of the DUMP gate, expected %d" % (len(falls), expected))
    for number, (rise, fall) in enumerate(zip(rises, falls)):
        if not rise <= fall <= rise + EDGE_DELAY_MAX:
            raise BenchError("no DUMP gate fall within %.1f ns of CLK edge %d at %.3f ns" % (
                1e9 * EDGE_DELAY_MAX, number, 1e9 * rise))
    return falls


def latch_margin(time, clk, dump_gates, latches, since):
    """Least time from a subcell's DUMP gate rising to its latch output moving.

    Latch 1 opens after the falling CLK edge and latch 2 after the rising
    one. A change is tied to the last such edge before it and to the first
    rise of its own DUMP gate after that edge, so a latch that moves first
    gives a negative margin. Changes before since, the first window, are left
    out: there a latch still leaves the state of the operating point.
    """
    clock_level = 0.5 * (clk.min() + clk.max())
    margins = []
    for opens_on_rise, gate, latch in zip((False, True), dump_gates, latches):
        edges = crossings(time, clk, clock_level, rising=opens_on_rise)
        gate_rises = crossings(time, gate, 0.5 * VSWH, rising=True)
        level = 0.5 * (latch.min() + latch.max())
        changes = np.sort(np.concatenate((crossings(time, latch, level, True),
                                          crossings(time, latch, level, False))))
        for change in changes[changes >= since]:
            before = edges[edges <= change]
            if not len(before):
                continue
            after = gate_rises[gate_rises >= before[-1]]
            if not len(after):
                raise BenchError("a latch moved at %.3f ns but its DUMP gate never rose" % (1e9 * change))
            margins.append(change - after[0])
    if not margins:
        raise BenchError("no latch output moved")
    return min(margins)


def charge(time, current, start, stop):
    """Integral of the linearly interpolated current from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def cell_figures(waves, cell):
    """Figures of one cell, keyed without the cell's prefix."""
    time = waves["time"]
    edges = switching_edges(time, waves["clk"], waves[cell + "_sd1"])
    outa = [charge(time, waves[cell + "_outa"], edges[k], edges[k + 1]) for k in range(len(BITS))]
    outb = [charge(time, waves[cell + "_outb"], edges[k], edges[k + 1]) for k in range(len(BITS))]

    after_one = outa[AFTER_ONE]
    mean = after_one / float(edges[AFTER_ONE + 1] - edges[AFTER_ONE])
    expected = WEIGHTS[cell] * UNIT_CURRENT
    low, high = CURRENT_RANGE
    if not low * expected <= mean <= high * expected:
        raise BenchError("rtz_%s carries %.4g A into OUTA in a bit-1 period, outside %.1f to %.1f x %.4g A" % (
            cell, mean, low, high, expected))

    # Wrong-output charge is read in isolated bits (0 1 0 and 1 0 1). There
    # the unselected output sees the fall of the previous period's gate and
    # the rise of the next period's, whose feedthrough cancels, and what stays
    # is the charge that the cell steered there.
    wrong = []
    for k in range(1, len(BITS) - 1):
        if BITS[k - 1] == BITS[k + 1] != BITS[k]:
            unselected = outb[k] if BITS[k] else outa[k]
            wrong.append(abs(unselected))

    inside = (time >= edges[0]) & (time <= edges[-1])
    tail = min(waves[cell + "_tail1"][inside].min(), waves[cell + "_tail2"][inside].min())
    margin = latch_margin(time, waves["clk"], (waves[cell + "_sd1"], waves[cell + "_sd2"]),
                          (waves[cell + "_q1"], waves[cell + "_q2"]), edges[0])

    return {
        "after1_fc": 1e15 * after_one,
        "after0_fc": 1e15 * outa[AFTER_ZERO],
        "isi_pct": 100 * abs(after_one - outa[AFTER_ZERO]) / after_one,
        "wrong_pct": 100 * max(wrong) / after_one,
        "tail_min_v": float(tail),
        "latch_margin_ns": 1e9 * margin,
        "mean_ua": 1e6 * mean,
    }


def figures(waves):
    result = {}
    for cell in WEIGHTS:
        for name, value in cell_figures(waves, cell).items():
            if not math.isfinite(value):
                raise BenchError("%s_%s is not finite" % (cell, name))
            result["%s_%s" % (cell, name)] = value
    return result


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_waveforms(os.path.join(folder, WAVEFORMS)))
    except BenchError as error:
        print("cell_tran: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
