"""Figures of the quasi-static cell bench from the readings that benches/cell_dc.sp prints."""
import os
import sys

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import UNIT_CURRENT, WEIGHTS, BenchError, post_main, read_readings  # noqa: E402

LATCH_HIGH = 0.8
CURRENT_WINDOW = 0.2
GM_STEP = 1e-3
SETTLED = 2e-5
SETTLED_GM = 2e-4
DEVICES = ("source", "cascode", "switch")


def needed_names():
    names = []
    for cell in WEIGHTS:
        for subcell, tags in ((1, ("05", "06", "07")), (2, ("05", "06", "07", "gm"))):
            for tag in tags:
                names += ["%s_i%d_%s" % (cell, subcell, tag), "%s_i%d_%s_early" % (cell, subcell, tag),
                          "%s_q%d_%s" % (cell, subcell, tag)]
            names += ["%s_%s%d_05" % (cell, device, subcell) for device in DEVICES]
    return names


def read_log(text):
    """The readings of one run; a missing or garbled one fails."""
    return read_readings(text, needed_names())


def figures(readings, vdd):
    """Figure name -> value; a latch or current out of place voids the run."""
    for name, value in readings.items():
        if "_q" in name and value < LATCH_HIGH * vdd:
            raise BenchError("%s reads %.3f V, below %.0f%% of %.2f V: the latch lost its 1" % (
                name, value, 100 * LATCH_HIGH, vdd))
    for name, value in readings.items():
        if name.endswith("_early"):
            final = readings[name[:-len("_early")]]
            # the gm/Id step is 1.3% of the current, so 0.02% of it is settled enough
            limit = SETTLED_GM if name.endswith("_gm_early") else SETTLED
            if abs(value - final) > limit * abs(final):
                raise BenchError("%s moved by %.2g of itself in its last 100 ns: not settled" % (
                    name[:-len("_early")], abs(value - final) / abs(final)))
    result = {}
    for cell, weight in WEIGHTS.items():
        expected = weight * UNIT_CURRENT
        compliance = []
        for subcell in (1, 2):
            low, middle, high = (readings["%s_i%d_%s" % (cell, subcell, tag)] for tag in ("05", "06", "07"))
            if abs(middle / expected - 1) > CURRENT_WINDOW:
                raise BenchError("rtz_%s subcell %d carries %.4g A, not within %.0f%% of %.4g A" % (
                    cell, subcell, middle, 100 * CURRENT_WINDOW, expected))
            result["%s_i%d_ua" % (cell, subcell)] = 1e6 * middle
            change = 100 * abs(high - low) / middle
            result["%s_compliance%d_pct" % (cell, subcell)] = change
            compliance.append(change)
        result["%s_compliance_pct" % cell] = max(compliance)
        for device in DEVICES:
            result["%s_%s_margin_mv" % (cell, device)] = 1000 * min(
                readings["%s_%s%d_05" % (cell, device, subcell)] for subcell in (1, 2))
        result["%s_stack_margin_mv" % cell] = min(result["%s_source_margin_mv" % cell],
                                                  result["%s_cascode_margin_mv" % cell])
        result["%s_gm_id" % cell] = (readings["%s_i2_gm" % cell] / readings["%s_i2_06" % cell] - 1) / GM_STEP
    return result


def main(folder=None, vdd=None):
    return post_main("cell_dc", folder, vdd, lambda text, supply: figures(read_log(text), supply))


if __name__ == "__main__":
    sys.exit(main())
