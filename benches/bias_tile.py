"""Runs benches/bias_tile.sp at every corner and supply and checks the figures it prints."""
import argparse
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import BenchError, read_readings  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_tile.sp"
RESULTS = ROOT / "build" / "benches"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
CORNER_LINE = ".lib cornerMOSlv.lib mos_tt"
SUPPLY_LINE = ".param vdd=1.08"

# aims
UNIT_ERROR_PCT = 0.2
SETTLE_BAND = 0.01
OVERSHOOT_PCT = 15.0
DROOP_MV = 25.0
STACK_MARGIN_MV = 50.0

# A run outside these ranges has a broken bench, not a weak design.
STEP_GAIN_RANGE = (0.9, 1.1)
LOAD_RANGE_UA = (3.0, 4.5)

NAMES = ("vbn_v", "vcas_v", "vswh_dc", "iref_v", "unit_ua", "unit_error_pct", "idd_ua", "total_ua",
         "peaking_db", "settle_us", "unit_end_error", "vswh_mean", "vswh_min", "droop_mv", "ripple_mv",
         "load_ua", "shunt_ua", "idd_loaded_ua", "source_margin_mv", "cascode_margin_mv", "overshoot_pct", "step_gain")


def deck_for(text, corner, vdd):
    """The deck with its corner and supply lines replaced."""
    if corner not in CORNERS:
        raise BenchError("unknown corner %r" % corner)
    for line in (CORNER_LINE, SUPPLY_LINE):
        if text.count(line + "\n") != 1:
            raise BenchError("the deck must hold the line %r exactly once" % line)
    text = text.replace(CORNER_LINE + "\n", ".lib cornerMOSlv.lib mos_%s\n" % corner)
    return text.replace(SUPPLY_LINE + "\n", ".param vdd=%g\n" % vdd)


def run_name(corner, vdd):
    return "bias_tile_%s_%g" % (corner, vdd)


def run(corner, vdd):
    """Runs one corner and supply in build/benches and returns the log's path."""
    name = run_name(corner, vdd)
    deck = RESULTS / (name + ".sp")
    log = RESULTS / (name + ".log")
    deck.write_text(deck_for(DECK.read_text(), corner, vdd))
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", deck.name], cwd=RESULTS, stdout=stream, stderr=subprocess.STDOUT,
                       check=False)
    return log


def read_log(text):
    """The readings of one run; a missing or garbled one fails."""
    return read_readings(text, NAMES)


def stack_margin(readings):
    return min(readings["source_margin_mv"], readings["cascode_margin_mv"])


def misses(readings):
    """The aims that a run misses, as sentences; a broken run raises."""
    low, high = STEP_GAIN_RANGE
    if not low <= readings["step_gain"] <= high:
        raise BenchError("a 5%% IREF step moved the unit by %.3g of its share: the loop does not track"
                         % readings["step_gain"])
    low, high = LOAD_RANGE_UA
    if not low <= readings["load_ua"] <= high:
        raise BenchError("the drivers' load drew %.3g uA, outside %g to %g uA" % (readings["load_ua"], low, high))
    found = []
    if abs(readings["unit_error_pct"]) > UNIT_ERROR_PCT:
        found.append("unit current off by %.3f%%, more than %g%%" % (readings["unit_error_pct"], UNIT_ERROR_PCT))
    if readings["unit_end_error"] > SETTLE_BAND:
        found.append("unit current not within %g%% when IREF steps" % (100 * SETTLE_BAND))
    if readings["overshoot_pct"] > OVERSHOOT_PCT:
        found.append("IREF step overshoots by %.1f%%, more than %g%%" % (readings["overshoot_pct"], OVERSHOOT_PCT))
    if readings["droop_mv"] > DROOP_MV:
        found.append("VSWH droops %.1f mV, more than %g mV" % (readings["droop_mv"], DROOP_MV))
    if stack_margin(readings) < STACK_MARGIN_MV:
        found.append("rtz_c stack margin %.1f mV at the lowest VSWH, less than %g mV"
                     % (stack_margin(readings), STACK_MARGIN_MV))
    return found


COLUMNS = (("VBN V", "vbn_v", "%.4f"), ("VCAS V", "vcas_v", "%.4f"), ("VSWH V", "vswh_dc", "%.4f"),
           ("VSWH mean", "vswh_mean", "%.4f"), ("droop mV", "droop_mv", "%.1f"), ("ripple mV", "ripple_mv", "%.1f"),
           ("load uA", "load_ua", "%.2f"), ("shunt uA", "shunt_ua", "%.2f"),
           ("source mV", "source_margin_mv", "%.1f"), ("cascode mV", "cascode_margin_mv", "%.1f"), ("unit err %", "unit_error_pct", "%+.3f"),
           ("settle us", "settle_us", "%.2f"), ("overshoot %", "overshoot_pct", "%.1f"),
           ("peaking dB", "peaking_db", "%.2f"), ("IREF pin V", "iref_v", "%.3f"), ("IDD uA", "idd_ua", "%.2f"),
           ("IDD loaded uA", "idd_loaded_ua", "%.2f"))


def table(results):
    header = ["corner", "VDD"] + [title for title, _, _ in COLUMNS]
    rows = [header]
    for (corner, vdd), readings in results:
        rows.append([corner, "%g" % vdd] + [form % readings[name] for _, name, form in COLUMNS])
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs side by side (one thread each)")
    parser.add_argument("--parse", action="store_true", help="read the logs of an earlier run only")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")
    cases = [(corner, vdd) for vdd in SUPPLIES for corner in CORNERS]
    if args.parse:
        logs = [RESULTS / (run_name(corner, vdd) + ".log") for corner, vdd in cases]
    else:
        if not (RESULTS / "bias_tile.spice").is_file():
            print("bias_tile: no build/benches/bias_tile.spice, run benches/write_bias.py first", file=sys.stderr)
            return 2
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            logs = list(pool.map(lambda case: run(*case), cases))
    results = []
    failed = []
    for case, log in zip(cases, logs):
        label = "%s %g V" % case
        try:
            if not log.is_file():
                raise BenchError("no log %s" % log)
            readings = read_log(log.read_text(errors="replace"))
            for miss in misses(readings):
                failed.append("%s: %s" % (label, miss))
        except BenchError as error:
            failed.append("%s: %s" % (label, error))
            continue
        results.append((case, readings))
    if results:
        print(table(results))
    for line in failed:
        print("miss " + line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
