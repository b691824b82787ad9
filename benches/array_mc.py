"""One Monte Carlo sample of the trimmed extracted array: subcell currents, device noise and SNR.

Run by signoff as a command bench on dacarray, or from the shell:
    SIGNOFF_VDD=1.08 .venv/bin/python benches/array_mc.py NETLIST HEADER FOLDER
"""
import math
import os
import pathlib
import re
import sys
import time

# the shared modules sit beside this script, and the tests load the script by its path
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from extracted import NetlistError, read  # noqa: E402
from readings import BenchError, simulate, spiceinit  # noqa: E402
import snr  # noqa: E402
import trimmer  # noqa: E402
from unit_fold import BAND, CLOCK, HARMONICS, TAIL_WEIGHT, band_power, density_at, harmonic_weight  # noqa: E402

CELL = "dacarray"
STREAM = "build/stream/element_bits.txt"
SUBCELL_PHASES = 2
PROBE = re.compile(r"^i\((\w+)\)\s*=\s*(\S+)", re.IGNORECASE)
# The difference runs from the band to past the ninth harmonic at five points a decade, and the densities
# at the harmonics are read between points, which saves the operating point of a sweep of its own.
DIFF_SWEEP = "dec 5 %g %g" % (BAND[0], 2 * HARMONICS[-1] * CLOCK)
BAND_SWEEP = "dec 2 %g %g" % (BAND[0], 1000 * BAND[0])
SWEEPS = (("diff", DIFF_SWEEP), ("sum", BAND_SWEEP))


def deck(trimmed, header, vdd, nodeset):
    lines = ["Trimmed dacarray at mid-scale: subcell currents and noise of one sample", ".include %s" % header]
    lines += trimmed["lines"] + trimmed["capacitors"] + trimmer.supplies(vdd, iref_ac=True)

    # .noise takes a voltage, so the output currents are copied into noiseless 1 ohm resistors
    lines += ["FDIFFA 0 ndiff VOUTA 1", "FDIFFB ndiff 0 VOUTB 1", "RDIFF ndiff 0 1 noisy=0",
              "FSUMA 0 nsum VOUTA 1", "FSUMB 0 nsum VOUTB 1", "RSUM nsum 0 1 noisy=0"]
    lines += [".nodeset v(%s)=%.6g" % item for item in sorted(nodeset.items())]

    # KLU takes the operating point in a third of the time, and .noise needs the default solver back
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option klu", "op", "option sparse"]
    lines += ["print i(v%s)" % probe for probe in trimmed["probes"]]
    for index, (output, sweep) in enumerate(SWEEPS):
        lines += ["noise v(n%s) IIREF %s" % (output, sweep), "setplot noise%d" % (2 * index + 1),
                  "wrdata noise_%s.dat onoise_spectrum" % output]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_currents(log):
    found = {}
    for line in log.splitlines():
        match = PROBE.match(line.strip())
        if match:
            name = match.group(1).lower()
            if not name.startswith("vsw_"):
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError("garbled current of %s: %r" % (name, match.group(2)))
            if not math.isfinite(value):
                raise BenchError("the current of %s is not finite" % name)
            found[name[1:]] = value
    return found


def noise_table(path):
    """(frequency, density) rows of one wrdata file."""
    if not path.exists():
        raise BenchError("ngspice wrote no %s" % path.name)
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError("garbled line %d in %s: %s" % (index, path.name, line))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError("garbled line %d in %s: %s" % (index, path.name, line))
        if not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise BenchError("line %d of %s holds no positive, finite noise: %s" % (index, path.name, line))
        rows.append(values)
    if not rows:
        raise BenchError("%s holds no noise points" % path.name)
    return rows


def spectrum(rows, what, highest):
    """Frequencies and power densities of a sweep that must cover 47 Hz to highest."""
    frequency = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("the frequencies of the %s do not rise" % what)
    if frequency[0] > BAND[0] * 1.00001 or frequency[-1] < highest * 0.99999:
        raise BenchError("the %s covers %.4g to %.4g Hz, not %.4g to %.4g Hz" % (
            what, frequency[0], frequency[-1], BAND[0], highest))
    return frequency, [row[1] ** 2 for row in rows]


def noise_parts(tables, current_sum):
    """In-band power of the units (A^2, both subcells folded) and the gate line's relative power.

    At mid-scale the gate line moves OUTA and OUTB alike, so the difference
    carries the units alone and the sum adds the line at the full current.
    A subcell is on an output for half of every period: a quarter of its
    band noise, and 2/(pi k)^2 of its density at each odd harmonic k, read
    between the sweep's points on a power law.
    """
    frequency, density = spectrum(tables["diff"], "sweep of the difference", HARMONICS[-1] * CLOCK)
    diff_band = band_power(frequency, density)
    harmonics = {k: density_at(frequency, density, k * CLOCK) for k in HARMONICS}
    sum_band = band_power(*spectrum(tables["sum"], "sweep of the sum", BAND[1]))
    width = BAND[1] - BAND[0]
    folded = sum(harmonic_weight(k) * harmonics[k] for k in HARMONICS) + TAIL_WEIGHT * harmonics[HARMONICS[-1]]
    units = SUBCELL_PHASES * (diff_band / 4 + width * folded)
    # two sweeps of different points integrate an equal density to within rounding
    if sum_band <= diff_band * (1 + 1e-9):
        raise BenchError("the sum of the outputs is no noisier than their difference (%.4g <= %.4g A^2)" % (
            sum_band, diff_band))
    gate = (sum_band - diff_band) / current_sum ** 2
    return units, gate


def main(argv=None):
    inputs = trimmer.command_inputs("array_mc", sys.argv[1:] if argv is None else argv)
    if inputs is None:
        return 2
    netlist_path, header, folder, vdd = inputs
    start = time.perf_counter()
    try:
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        trimmed = trimmer.trim(read(pathlib.Path(netlist_path).read_text(), CELL, wiring=False), trimmer.mid_scale)
        (folder / ".spiceinit").write_text(spiceinit())

        text, nets = trimmer.nodeset_deck(trimmed, header, vdd)
        nodeset = trimmer.read_nodeset(simulate(folder, "array_mc_bias", text), nets)
        nodeset.update(trimmer.unit_nodeset(trimmed, nodeset))
        log = simulate(folder, "array_mc", deck(trimmed, header, vdd, nodeset))
        currents = trimmer.subcell_currents(probe_currents(log), trimmed)
        tables = {output: noise_table(folder / ("noise_%s.dat" % output)) for output, _ in SWEEPS}
        on_outputs = sum(current for tail, current in currents.items() if trimmed["steering"][tail] != "dump")
        units, gate = noise_parts(tables, on_outputs)

        named = {trimmer.current_name(tail): current for tail, current in currents.items()}
        db, dc = snr.read_stream(snr.read_file(os.path.join(os.getcwd(), STREAM), "stream"))
        result = snr.figures(named, db, dc, noise_power=units, relative_noise=gate)
    except (OSError, NetlistError, BenchError) as error:
        print("array_mc: %s" % error, file=sys.stderr)
        return 1

    for name, value in sorted(named.items()):
        print("%s = %.7e" % (name, value))
    print("snr_db = %.2f" % result["snr_db"])
    print("snr_pass = %d" % result["snr_pass"])
    print("snr_off_db = %.2f" % result["snr_off_db"])
    print("unit_current = %.7e" % result["unit_current"])
    print("snr_mismatch_db = %.2f" % result["snr_mismatch_db"])
    print("units_snr_db = %.2f" % result["units_snr_db"])
    print("gate_snr_db = %.2f" % (-10 * math.log10(gate)))
    print("sample_s = %.2f" % (time.perf_counter() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
