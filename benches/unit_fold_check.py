"""One-time cross-check of the folded-noise weights of benches/unit_fold.py on a clocked rtz_c subcell."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

# the bench scripts sit beside this one
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import unit_fold  # noqa: E402
from readings import BenchError, spiceinit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "unit_fold_check.sp")
CLOCK = unit_fold.CLOCK
WIDTH = unit_fold.BAND[1] - unit_fold.BAND[0]
HIGHEST = 15
AMPLITUDE = 2e-9
AGREEMENT_DB = 1.0
PARALLEL = 3

# injection points (nodes of the written rtz_c) and the device whose noise each stands for;
# the tail stands for every device outside the unit
LOCATIONS = {
    "tail": ("xc.tail1", "0", None),
    "resistor": ("xc.xt10.deg", "0", "xc.xt10.xrr"),
    "source": ("xc.xt10.src", "xc.xt10.deg", "xc.xt10.xms0"),
    "cascode": ("xc.tail1", "xc.xt10.src", "xc.xt10.xmc"),
}

# Even harmonics past the fourth are left out. The ideal cell gives them no
# weight, and the second and fourth read about 1e-7 at tt, against 1e-2 at the third.
MEASURED = (1, 2, 3, 4, 5, 7, 9, 11, 13, 15)

# (k, sideband, bin): tone at k fs + sideband x bin / window, read at bin / window
TONES = [(0, 1, 1)] + [(k, side, 2 + 2 * index + (0 if side > 0 else 1))
                       for index, k in enumerate(MEASURED) for side in (1, -1)]
# bins that no tone maps to, read for the numerical and intermodulation floor
FLOOR_BINS = range(len(TONES) + 2, len(TONES) + 10)
# A floor above this share of the weakest odd-harmonic response voids the run.
FLOOR_SHARE = 0.01


def deck_parameters(text):
    values = {}
    for name in ("period", "settle", "window"):
        match = re.search(r"\b%s=([0-9.eE+-]+)(n?)\b" % name, text)
        if not match:
            raise BenchError("the deck has no .param %s" % name)
        values[name] = float(match.group(1)) * (1e-9 if match.group(2) else 1.0)
    if abs(values["period"] * CLOCK - 1) > 1e-9:
        raise BenchError("the deck's period is not 1 / %g Hz" % CLOCK)
    return values


def tone_lines(location, window_time):
    plus, minus, _ = LOCATIONS[location]
    terms = ["%g*sin(2*pi*%.15g*time)" % (AMPLITUDE, k * CLOCK + side * m / window_time) for k, side, m in TONES]
    return "BTONES %s %s I = %s\n" % (plus, minus, terms[0]) + "".join("+ + %s\n" % term for term in terms[1:])


def write_run(folder, location, text, window_time):
    os.makedirs(folder, exist_ok=True)
    deck = text.replace("$ROOT", ROOT).replace("* test tones\n", "* test tones\n" + tone_lines(location, window_time))
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit())


def run_all(folders):
    """ngspice in each folder, at most PARALLEL at once; a non-zero exit or an error line fails."""
    pending = list(folders)
    running = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            folder = pending.pop(0)
            log = open(os.path.join(folder, "ngspice.log"), "w")
            running.append((folder, log, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                                          stdout=log, stderr=subprocess.STDOUT)))
        folder, log, process = running.pop(0)
        code = process.wait()
        log.close()
        with open(os.path.join(folder, "ngspice.log")) as stream:
            errors = [line for line in stream if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if code or errors:
            raise BenchError("ngspice failed in %s: %s" % (folder, errors[0].strip() if errors else "exit %d" % code))


def read_table(path):
    if not os.path.isfile(path):
        raise BenchError("no %s" % path)
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BenchError("%s is empty or garbled" % path)
    return table


def read_raw(path):
    """Vector name -> array from an ascii raw file of one real plot."""
    if not os.path.isfile(path):
        raise BenchError("no %s" % path)
    with open(path) as stream:
        lines = stream.read().split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            names = [lines[number + 1 + index].split()[1] for index in range(count)]
            tokens = " ".join(lines[number + count + 2:]).split()
            points = int(header["No. Points"])
            if len(tokens) != points * (count + 1):
                raise BenchError("%s holds %d values, not %d" % (path, len(tokens), points * (count + 1)))
            values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
            return {name: values[:, index] for index, name in enumerate(names)}
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    raise BenchError("%s has no variables" % path)


def contributions(raw):
    """Device or group -> output power density (A^2/Hz) at each frequency of a static noise run."""
    total = raw["onoise_spectrum"] ** 2
    result = {}
    for location, (_, _, device) in LOCATIONS.items():
        if device:
            names = [name for name in raw if name.startswith("onoise_n.%s." % device)]
            # the model instances inside the device; the rest are their noise sources
            instances = [name for name in names if not any(name.startswith(other + "_") for other in names)]
            if not instances:
                raise BenchError("the noise run has no contribution of %s" % device)
            result[location] = sum(raw[name] ** 2 for name in instances)
    result["tail"] = total - sum(result.values())
    if np.any(result["tail"] < -1e-6 * total):
        raise BenchError("the unit's devices add up to more than the total noise")
    return raw["frequency"], result


def static_gain(path, frequency):
    table = read_table(path)
    magnitude = np.hypot(table[:, 1], table[:, 2])
    return float(np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(magnitude))))


def tone_response(time, current, frequency, start, stop):
    """Amplitude of the component of current at frequency over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    phase = np.exp(-2j * math.pi * frequency * (points - start))
    return abs(2 * np.trapezoid(values * phase, points) / (stop - start))


def measured_ratios(folder, location, parameters):
    """(k, sideband) -> clocked over static power gain of the tones, and the floor of the run."""
    period, window_time = parameters["period"], parameters["window"] * parameters["period"]
    start = parameters["settle"] * period
    table = read_table(os.path.join(folder, "clocked.txt"))
    time, current = table[:, 0], table[:, 1]
    if time[-1] < start + window_time * (1 - 1e-9):
        raise BenchError("the clocked run in %s stops at %.4g s, before its window ends" % (folder, time[-1]))
    ratios, responses = {}, {}
    for k, side, m in TONES:
        response = tone_response(time, current, m / window_time, start, start + window_time) / AMPLITUDE
        gain = static_gain(os.path.join(folder, "static_ac_%s.txt" % location), k * CLOCK + side * m / window_time)
        ratios[(k, side)] = (response / gain) ** 2
        responses[(k, side)] = response
    floor = max(tone_response(time, current, m / window_time, start, start + window_time) for m in FLOOR_BINS)
    weakest = min(value for (k, _), value in responses.items() if k % 2)
    if floor / AMPLITUDE > FLOOR_SHARE * weakest:
        raise BenchError("the floor in %s is %.3g of a tone, against the weakest response %.3g" % (
            folder, floor / AMPLITUDE, weakest))
    return ratios, floor / AMPLITUDE


def remainder_factor():
    """Sum of (15 / k)^2 over the odd k past 15, so that harmonic 15's ratio stands for them at 1/k^2."""
    return HIGHEST ** 2 * (math.pi ** 2 / 8 - sum(1 / k ** 2 for k in range(1, HIGHEST + 1, 2)))


# We put small test tones at k x 6.144 MHz +/- f into the unit of subcell 1 of the
# written rtz_c, clock the cell at tt and read how much of each tone reaches OUTA
# at f. Each tone's power gain over that of the static cell at the same frequency
# takes the place of the 1/4 and 2/(pi k)^2 weights, and the static .noise
# densities of the same cell, device by device, are folded with those gains.
def cross_check(folder):
    with open(DECK) as stream:
        text = stream.read()
    parameters = deck_parameters(text)
    window_time = parameters["window"] * parameters["period"]
    folders = {location: os.path.join(folder, location) for location in LOCATIONS}
    for location, run_folder in folders.items():
        write_run(run_folder, location, text, window_time)
    run_all(list(folders.values()))

    # static figures of the cell, from the tail run
    band_frequency, band = contributions(read_raw(os.path.join(folders["tail"], "static_band.raw")))
    harmonic_frequency, harmonic = contributions(read_raw(os.path.join(folders["tail"], "static_harmonics.raw")))
    if not np.allclose(harmonic_frequency, CLOCK * np.arange(1, HIGHEST + 1), rtol=1e-9):
        raise BenchError("the static harmonics are not at k x %g Hz" % CLOCK)
    total_band = unit_fold.band_power(list(band_frequency), list(sum(band.values())))
    total_harmonic = sum(harmonic.values())
    weighted = unit_fold.folded_power(total_band, {k: total_harmonic[k - 1] for k in unit_fold.HARMONICS})

    # the same densities folded with the measured ratios
    ratios, floors = {}, {}
    for location, run_folder in folders.items():
        ratios[location], floors[location] = measured_ratios(run_folder, location, parameters)
    independent = 0.0
    parts = {}
    for location in LOCATIONS:
        ratio = ratios[location]
        part = ratio[(0, 1)] * unit_fold.band_power(list(band_frequency), list(band[location]))
        for k in MEASURED:
            part += WIDTH * (ratio[(k, 1)] + ratio[(k, -1)]) * harmonic[location][k - 1]
        last = ratio[(HIGHEST, 1)] + ratio[(HIGHEST, -1)]
        parts[location] = (part, WIDTH * last * harmonic[location][HIGHEST - 1] * remainder_factor())
        independent += sum(parts[location])

    result = {
        "weighted_fold_pa": 1e12 * math.sqrt(weighted),
        "independent_fold_pa": 1e12 * math.sqrt(independent),
        "independent_to_15_pa": 1e12 * math.sqrt(sum(part for part, _ in parts.values())),
        "difference_db": 10 * math.log10(independent / weighted),
        "floor_max": max(floors.values()),
    }
    for location, (_, _, device) in LOCATIONS.items():
        result["share_%s" % (location if device else "others")] = sum(parts[location]) / independent
    for k in (0,) + MEASURED:
        ideal = 0.25 if k == 0 else (1 / (math.pi * k) ** 2 if k % 2 else 0.0)
        for location in LOCATIONS:
            sides = (1,) if k == 0 else (1, -1)
            result["ratio_%s_k%d" % (location, k)] = sum(ratios[location][(k, side)] for side in sides) / len(sides)
        result["ratio_ideal_k%d" % k] = ideal
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "unit_fold_check"))
    arguments = parser.parse_args(argv)
    try:
        result = cross_check(arguments.out)
    except BenchError as error:
        print("unit_fold_check: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    if abs(result["difference_db"]) > AGREEMENT_DB:
        print("unit_fold_check: the two figures differ by %.2f dB, more than %.1f dB" % (
            result["difference_db"], AGREEMENT_DB), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
