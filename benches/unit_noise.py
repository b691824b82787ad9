"""In-band SNR limits set by current-source noise, from the spectra of benches/unit_noise.sp."""
import math
import pathlib
import sys

import numpy as np

RESULTS = pathlib.Path(__file__).resolve().parent.parent / "build" / "benches"
ACTIVE_UNITS = 72
REFERENCE_UNITS = 4
FULL_SCALE_UNITS = 63
LEVEL_DBFS = -1.0
REVIEW_DB = {"units": 103.0, "reference": 96.0, "sum": 95.0}


def spectrum(name):
    table = np.loadtxt(RESULTS / name, skiprows=1)
    return table[:, 0], table[:, 1]


def at(frequency, density, target):
    """Log-log interpolation of a density at one frequency."""
    return math.exp(np.interp(math.log(target), np.log(frequency), np.log(density)))


def rms(frequency, density):
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def db(ratio):
    return 20 * math.log10(ratio)


def main():
    values = {}
    for line in (RESULTS / "unit_noise_op.txt").read_text().split("\n"):
        if line.strip():
            name, value = line.split()
            values[name] = float(value)
    unit_current = values["unit_current"]
    frequency, unit = spectrum("unit_noise_unit.dat")
    reference_frequency, gate = spectrum("unit_noise_reference.dat")
    if not np.array_equal(frequency, reference_frequency):
        sys.exit("the two spectra are on different frequency grids")

    unit_rms = rms(frequency, unit)
    if abs(unit_rms / values["unit_total_ngspice"] - 1) > 0.01:
        sys.exit("integration differs from ngspice's own total by more than 1%")
    signal_rms = FULL_SCALE_UNITS * unit_current * 10 ** (LEVEL_DBFS / 20) / math.sqrt(2)

    # (a) active units, each on an output with its own noise
    units_rms = math.sqrt(ACTIVE_UNITS) * unit_rms
    snr_units = db(signal_rms / units_rms)

    # (b) four independent tiles at four times the current, common to every cell
    relative_rms = math.sqrt(REFERENCE_UNITS) * unit_rms / (REFERENCE_UNITS * unit_current)
    snr_reference = -db(relative_rms)

    # (b) again, from the diode-connected reference's gate noise through one unit's gm
    relative_diode = values["gm_stack"] * gate / unit_current
    snr_diode = -db(rms(frequency, relative_diode))

    snr_sum = -10 * math.log10(10 ** (-snr_units / 10) + 10 ** (-snr_reference / 10))

    rows = [
        ("unit_current_ua", unit_current * 1e6),
        ("vbn_v", values["vbn_unit"]),
        ("gm_id_bottom", values["gm_id_bottom"]),
        ("gm_id_stack", values["gm_id_stack"]),
        ("unit_noise_1k_pa_rthz", at(frequency, unit, 1e3) * 1e12),
        ("unit_noise_10k_pa_rthz", at(frequency, unit, 1e4) * 1e12),
        ("unit_noise_20k_pa_rthz", unit[-1] * 1e12),
        ("unit_rms_pa", unit_rms * 1e12),
        ("signal_rms_ua", signal_rms * 1e6),
        ("units_rms_na", units_rms * 1e9),
        ("snr_units_db", snr_units),
        ("reference_relative_rms", relative_rms),
        ("snr_reference_db", snr_reference),
        ("snr_reference_diode_db", snr_diode),
        ("snr_sum_db", snr_sum),
    ]
    for name, value in rows:
        print("%-24s %.4g" % (name, value))
    for name, snr in (("units", snr_units), ("reference", snr_reference), ("sum", snr_sum)):
        print("%-24s %+.1f dB against the estimate of %.0f dB" % ("shortfall_" + name, snr - REVIEW_DB[name], REVIEW_DB[name]))


if __name__ == "__main__":
    main()
