"""Figures of the bias tile bench from the readings that benches/bias_tile.sp prints, and the aims they miss."""
import os
import sys

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import BenchError, read_readings  # noqa: E402

# aims
UNIT_ERROR_PCT = 0.2
SETTLE_BAND = 0.001
DROOP_MV = 25.0
STACK_MARGIN_MV = 50.0
GATE_SNR_DB = 110.0

# A run outside these ranges has a broken bench, not a weak design.
LOAD_RANGE_UA = (3.0, 4.5)
SLOPE_RANGE_PER_V = (3.0, 20.0)

NAMES = ("vbn_v", "vcas_v", "vswh_dc", "iref_v", "line_shift_uv", "unit_ua", "unit_error_pct", "idd_ua", "total_ua",
         "slope_per_v", "line_noise_uv", "gate_snr_db", "settle_us", "bypass_us", "unit_end_error", "vswh_mean",
         "vswh_min", "droop_mv", "ripple_mv", "load_ua", "shunt_ua", "idd_loaded_ua", "source_margin_mv",
         "cascode_margin_mv")


def read_log(text):
    """The readings of one run; a missing or garbled one fails."""
    return read_readings(text, NAMES)


def stack_margin(readings):
    return min(readings["source_margin_mv"], readings["cascode_margin_mv"])


def check_bench(readings):
    low, high = LOAD_RANGE_UA
    if not low <= readings["load_ua"] <= high:
        raise BenchError("the drivers' load drew %.3g uA, outside %g to %g uA" % (readings["load_ua"], low, high))
    low, high = SLOPE_RANGE_PER_V
    if not low <= readings["slope_per_v"] <= high:
        raise BenchError("a unit's current moves %.3g per volt of gate, outside %g to %g: the unit is not biased"
                         % (readings["slope_per_v"], low, high))


def misses(readings):
    """The aims that a run misses, as sentences; a broken run raises."""
    check_bench(readings)
    found = []
    if abs(readings["unit_error_pct"]) > UNIT_ERROR_PCT:
        found.append("unit current off by %.3f%%, more than %g%%" % (readings["unit_error_pct"], UNIT_ERROR_PCT))
    if readings["unit_end_error"] > SETTLE_BAND:
        found.append("unit current not within %g%% when the drivers start" % (100 * SETTLE_BAND))
    if readings["settle_us"] > readings["bypass_us"]:
        found.append("the bypass opened at %.1f us, before the unit current settled at %.1f us"
                     % (readings["bypass_us"], readings["settle_us"]))
    if readings["droop_mv"] > DROOP_MV:
        found.append("VSWH droops %.1f mV, more than %g mV" % (readings["droop_mv"], DROOP_MV))
    if stack_margin(readings) < STACK_MARGIN_MV:
        found.append("rtz_c stack margin %.1f mV at the lowest VSWH, less than %g mV"
                     % (stack_margin(readings), STACK_MARGIN_MV))
    if readings["gate_snr_db"] < GATE_SNR_DB:
        found.append("gate-line noise at %.1f dB under the signal, less than %g dB"
                     % (readings["gate_snr_db"], GATE_SNR_DB))
    return found


def figures(readings):
    result = dict(readings)
    result["stack_margin_mv"] = stack_margin(readings)
    return result


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        if not os.path.isfile(path):
            raise BenchError("no simulator log %s" % path)
        with open(path, errors="replace") as stream:
            readings = read_log(stream.read())
        missed = misses(readings)
    except BenchError as error:
        print("bias_tile: %s" % error, file=sys.stderr)
        return 1

    # A missed aim is a figure that its row judges, so it is reported, not a failed run.
    for name, value in figures(readings).items():
        print("%s = %.6g" % (name, value))
    for line in missed:
        print("miss: " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
