"""Corner study of the degenerated unit stack and its VCAS replica, run on benches/unit_stack.sp."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

# the shared module sits beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import BenchError, read_readings  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "unit_stack.sp"
OUTPUT = ROOT / "build" / "unit_stack"

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("res_typ", "res_bcs", "res_wcs")
SUPPLIES = (1.08, 1.32)
PARALLEL_RUNS = 3
RUN_TIMEOUT_S = 600

# aims
MARGIN_MV = 50.0
COMPLIANCE_PCT = 0.05
SIGMA_PCT = 0.25
UNITS_SNR_DB = 103.0

# folding and signal
CLOCK_HZ = 6.144e6
BAND_HZ = (47.0, 20e3)
ODD_HARMONICS = (1, 3, 5, 7, 9)
ACTIVE_UNITS = 72
SUBCELLS_PER_UNIT = 2
SIGNAL_UNITS = 64
LEVEL_DBFS = -1.0

# mismatch samples, as the deck lays them out
SAMPLE_ROWS = 20
SAMPLE_COLUMNS = 10
SAMPLES = SAMPLE_ROWS * SAMPLE_COLUMNS

# kit mismatch coefficients of the source, thin and thick oxide (sg13g2_moslv_mismatch.lib and
# sg13g2_moshv_mismatch.lib): threshold V um, current factor um, width um, length um
SOURCE_MISMATCH = {"lv": (3.9e-3, 0.5e-2, 4e-3, 2e-3), "hv": (7e-3, 0.5e-2, 3e-3, 3e-3)}
SOURCE_MODELS = {"lv": "sg13_lv_nmos", "hv": "sg13_hv_nmos"}
# the rppd card of resistors_mod_mismatch.lib
RPPD_SHEET_UM = 1.5e-2
RPPD_WIDTH_UM = 0.01
RPPD_LENGTH_UM = 0.01

# rppd subcircuit defaults that set its effective size
RPPD_KAPPA = 1.85
RPPD_SPACE_UM = 0.18
RPPD_WIDTH_GROWTH_UM = 0.006

# a run outside these has a broken bench, not a weak design
CURRENT_WINDOW = 0.02
SAMPLE_MEAN_WINDOW = 0.01
NOISE_POINT_MATCH = 1e-4

SIZE_NAMES = ("source_fingers", "source_w", "source_l", "res_w", "res_l", "res_b")
STACK_NAMES = SIZE_NAMES + (
    "vbn", "vcas", "reference_drain", "c_deg", "c_src", "c_tail", "b_tail",
    "source_vdsat", "cascode_vdsat", "source_gm", "source_gmb",
    "c_source_margin", "c_cascode_margin", "b_source_margin", "b_cascode_margin",
    "c_source_margin_low", "c_cascode_margin_low", "b_source_margin_low", "b_cascode_margin_low",
    "noise_current", "noise_band", "noise_1k", "noise_10k",
) + tuple("%s_current_%s%s" % (cell, point, suffix) for cell in "cb" for point in ("05", "06", "07")
          for suffix in ("", "_low")) + tuple(
    "%s_k%d" % (kind, order) for kind in ("noise", "frequency") for order in range(1, 10))
SAMPLE_NAMES = tuple("mc_current_%d_%d" % (row, column)
                     for row in range(SAMPLE_ROWS) for column in range(SAMPLE_COLUMNS))

FALLBACK = "Transient op started"
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|aborted|Timestep too small|singular matrix", re.MULTILINE)


def harmonic_weight(order):
    """Share of the spectrum at odd harmonic k that a half-period RTZ pulse folds into the band."""
    return 2 / (math.pi * order) ** 2


def folded_power(band_power, harmonics):
    """Noise power per subcell in the band: a quarter of its own band plus the folded odd harmonics.

    Harmonics past the ninth are counted at the ninth's density. Their weights sum to a quarter
    less those of 1 to 9, because the weights of every odd harmonic sum to exactly 1/4.
    """
    missing = [order for order in ODD_HARMONICS if order not in harmonics]
    if missing:
        raise BenchError("no noise density at harmonic %s" % ", ".join(map(str, missing)))
    weights = {order: harmonic_weight(order) for order in ODD_HARMONICS}
    rest = 0.25 - sum(weights.values())
    bandwidth = BAND_HZ[1] - BAND_HZ[0]
    folded = sum(weight * harmonics[order] for order, weight in weights.items())
    folded += rest * harmonics[ODD_HARMONICS[-1]]
    return band_power / 4 + bandwidth * folded


def units_snr_db(subcell_power, unit_current):
    signal = SIGNAL_UNITS * unit_current * 10 ** (LEVEL_DBFS / 20) / math.sqrt(2)
    noise = math.sqrt(ACTIVE_UNITS * SUBCELLS_PER_UNIT * subcell_power)
    return 20 * math.log10(signal / noise)


def compliance_pct(low, middle, high):
    return 100 * abs(high - low) / middle


def rppd_size_um(width_um, segment_um, bends):
    """Effective width and length of the rppd model for the PCell's w, l and b."""
    width = width_um + RPPD_WIDTH_GROWTH_UM
    length = (bends + 1) * segment_um + (2 / RPPD_KAPPA * width + RPPD_SPACE_UM) * bends
    return width, length


def pelgrom_sigma_pct(gm_id, loop_gain, fingers, width_um, length_um, res_width_um, res_segment_um, res_bends,
                      source="lv"):
    """Hand estimate of sigma(I)/I of one unit.

    loop_gain is (gm + gmb) R. A source error is divided by 1 + loop_gain, and the resistor's
    error reaches the current scaled by loop_gain / (1 + loop_gain).
    """
    threshold_vum, beta_um, width_um_error, length_um_error = SOURCE_MISMATCH[source]
    area = width_um * length_um
    finger_width = width_um / fingers
    threshold = gm_id * threshold_vum / math.sqrt(area)
    beta = beta_um / math.sqrt(area)
    width = width_um_error / finger_width / math.sqrt(fingers)
    length = length_um_error / length_um / math.sqrt(fingers)
    source = math.sqrt(threshold ** 2 + beta ** 2 + width ** 2 + length ** 2) / (1 + loop_gain)

    res_width, res_length = rppd_size_um(res_width_um, res_segment_um, res_bends)
    sheet = RPPD_SHEET_UM / math.sqrt(res_width * res_length)
    res_w = RPPD_WIDTH_UM / math.sqrt(res_length) / res_width
    res_l = RPPD_LENGTH_UM / math.sqrt(res_width) / res_length
    resistor = math.sqrt(sheet ** 2 + res_w ** 2 + res_l ** 2) * loop_gain / (1 + loop_gain)
    return 100 * math.hypot(source, resistor)


def stack_figures(readings):
    """Figure name -> value for one run of the stack; a run outside its working range raises."""
    expected = readings["noise_current"]
    for name in ("c_current_06", "b_current_06"):
        weight = 4 if name.startswith("b") else 1
        if abs(readings[name] / (weight * expected) - 1) > CURRENT_WINDOW:
            raise BenchError("%s is %.4g A against %d x %.4g A: the bias is broken" % (
                name, readings[name], weight, expected))
    if abs(readings["noise_current"] / readings["c_current_06"] - 1) > NOISE_POINT_MATCH:
        raise BenchError("the noise unit carries %.6g A, not the C unit's %.6g A" % (
            readings["noise_current"], readings["c_current_06"]))
    for order in range(1, 10):
        frequency = readings["frequency_k%d" % order]
        if abs(frequency / (order * CLOCK_HZ) - 1) > 1e-9:
            raise BenchError("noise point %d is at %.6g Hz, not %d x %.6g Hz" % (order, frequency, order, CLOCK_HZ))

    result = {
        "vbn_v": readings["vbn"],
        "vcas_v": readings["vcas"],
        "reference_drain_v": readings["reference_drain"],
        "deg_v": readings["c_deg"],
        "unit_ua": 1e6 * readings["c_current_06"],
        "gm_id": readings["source_gm"] / readings["c_current_05"],
        "loop_gain": (readings["source_gm"] + readings["source_gmb"]) * readings["c_deg"] / readings["c_current_05"],
        "source_vdsat_mv": 1000 * readings["source_vdsat"],
        "cascode_vdsat_mv": 1000 * readings["cascode_vdsat"],
    }
    for suffix, tag in (("", ""), ("_low", "_low")):
        for device in ("source", "cascode"):
            for cell in "cb":
                result["%s_%s_margin%s_mv" % (cell, device, tag)] = 1000 * readings[
                    "%s_%s_margin%s" % (cell, device, suffix)]
            result["%s_margin%s_mv" % (device, tag)] = min(
                result["%s_%s_margin%s_mv" % (cell, device, tag)] for cell in "cb")
        for cell in "cb":
            result["%s_compliance%s_pct" % (cell, tag)] = compliance_pct(
                *(readings["%s_current_%s%s" % (cell, point, suffix)] for point in ("05", "06", "07")))
        result["compliance%s_pct" % tag] = max(result["c_compliance%s_pct" % tag],
                                              result["b_compliance%s_pct" % tag])
        # the sum does not depend on VCAS, so it is the headroom that VCAS can share out
        result["margin_sum%s_mv" % tag] = min(
            result["%s_source_margin%s_mv" % (cell, tag)] + result["%s_cascode_margin%s_mv" % (cell, tag)]
            for cell in "cb")

    harmonics = {order: readings["noise_k%d" % order] for order in range(1, 10)}
    result["noise_1k"] = readings["noise_1k"]
    result["noise_10k"] = readings["noise_10k"]
    for order in ODD_HARMONICS:
        result["noise_k%d" % order] = harmonics[order]
    result["fold_ratio"] = folded_power(readings["noise_band"], harmonics) / (readings["noise_band"] / 2)
    result["units_snr_db"] = units_snr_db(folded_power(readings["noise_band"], harmonics),
                                          readings["noise_current"])
    result["band_snr_db"] = units_snr_db(readings["noise_band"] / 2, readings["noise_current"])
    return result


def sample_figures(currents, unit_current):
    """Mean and sigma of the samples; a mean off the corner's own unit means a false operating point."""
    if len(currents) != SAMPLES:
        raise BenchError("%d mismatch samples, not %d" % (len(currents), SAMPLES))
    mean = statistics.fmean(currents)
    if abs(mean / unit_current - 1) > SAMPLE_MEAN_WINDOW:
        raise BenchError("the samples' mean %.5g A is more than %g%% off the unit's %.5g A" % (
            mean, 100 * SAMPLE_MEAN_WINDOW, unit_current))
    return {"mean_ua": 1e6 * mean, "sigma_pct": 100 * statistics.stdev(currents) / mean}


def worst(rows, name, lowest=True):
    """(value, key) of the least (or greatest) figure over the rows, which map key -> figures."""
    if not rows:
        raise BenchError("no runs to take the worst %s from" % name)
    pick = min if lowest else max
    key = pick(rows, key=lambda key: rows[key][name])
    return rows[key][name], key


# figure, lowest is worst, limit, label
AIMS = (
    ("source_margin_mv", True, MARGIN_MV, "source margin, mV"),
    ("cascode_margin_mv", True, MARGIN_MV, "cascode margin, mV"),
    ("margin_sum_mv", True, 2 * MARGIN_MV, "source + cascode margin, mV"),
    ("compliance_pct", False, COMPLIANCE_PCT, "compliance, %"),
    ("units_snr_db", True, UNITS_SNR_DB, "units SNR, dB"),
    ("source_margin_low_mv", True, MARGIN_MV, "source margin at low VSWH, mV"),
    ("cascode_margin_low_mv", True, MARGIN_MV, "cascode margin at low VSWH, mV"),
    ("compliance_low_pct", False, COMPLIANCE_PCT, "compliance at low VSWH, %"),
)


def verdicts(stack, samples):
    """(label, worst value, run key, limit, meets) for every aim; stack and samples map run keys to figures."""
    found = []
    for name, lowest, limit, label in AIMS:
        value, key = worst(stack, name, lowest)
        found.append((label, value, key, limit, value >= limit if lowest else value <= limit))
    value, key = worst(samples, "sigma_pct", lowest=False)
    found.append(("sigma of one unit, %", value, key + (SUPPLIES[0],), SIGMA_PCT, value <= SIGMA_PCT))
    return found


def deck_text(template, process, resistor, vdd, samples=0, holds=(0.0, 0.0), settings=None, source="lv"):
    """The deck for one run: corner sections, the run's .param line, size overrides and source fingers."""
    if source not in SOURCE_MODELS:
        raise BenchError("no source oxide %r; it is one of %s" % (source, ", ".join(SOURCE_MODELS)))
    mismatch = "_mismatch" if samples else ""
    text, found = re.subn(r"(?m)^\.lib cornerMOSlv\.lib \S+$", ".lib cornerMOSlv.lib mos_%s%s" % (process, mismatch),
                          template)
    text, found_hv = re.subn(r"(?m)^\.lib cornerMOShv\.lib \S+$",
                             ".lib cornerMOShv.lib mos_%s%s" % (process, mismatch), text)
    text, found_res = re.subn(r"(?m)^\.lib cornerRES\.lib \S+$", ".lib cornerRES.lib %s%s" % (resistor, mismatch),
                              text)
    run_line = ".param vdd=%g samples=%d vbn_hold=%.10g vcas_hold=%.10g" % ((vdd, samples) + tuple(holds))
    text, found_run = re.subn(r"(?m)^\.param vdd=.*$", run_line, text)
    if (found, found_hv, found_res, found_run) != (1, 1, 1, 1):
        raise BenchError("the deck needs exactly one .lib line for each MOS oxide, one resistor .lib line and "
                         "one .param vdd line")

    for name, value in (settings or {}).items():
        if name in ("vdd", "samples", "vbn_hold", "vcas_hold"):
            raise BenchError("%s is set by the run, not by --set" % name)
        text, count = re.subn(r"(?m)^(\.param\b.*\s)%s=\S+" % re.escape(name), r"\g<1>%s=%s" % (name, value), text)
        if count != 1:
            raise BenchError("the deck has no .param %s to set" % name)

    match = re.search(r"(?m)^\.param\b.*\ssource_fingers=(\d+)\b", text)
    if not match or int(match.group(1)) < 1:
        raise BenchError("the deck gives no whole source_fingers")
    fingers = int(match.group(1))
    lines = text.split("\n")
    finger = re.compile(r"^XS\d+ (src vbn deg vss sg13_lv_nmos .*)$")
    places = [index for index, line in enumerate(lines) if finger.match(line)]
    if not places or places != list(range(places[0], places[0] + len(places))):
        raise BenchError("the source fingers are not one block of XS lines")
    tail = finger.match(lines[places[0]]).group(1).replace("sg13_lv_nmos", SOURCE_MODELS[source])
    lines[places[0]:places[-1] + 1] = ["XS%d %s" % (index, tail) for index in range(fingers)]
    text = "\n".join(lines)
    if source != "lv":
        text, count = re.subn(r"\.xs0\.nsg13_lv_nmos\[", ".xs0.n%s[" % SOURCE_MODELS[source], text)
        if not count:
            raise BenchError("the deck reads no operating point of the source finger xs0")
    return text


def spiceinit():
    """The kit's .spiceinit with the kit named outright and one solver thread."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text.replace("$PDK/", "ihp-sg13g2/") + "\nset num_threads=1\n"


def simulate(folder, text, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "unit_stack.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "unit_stack.sp"], cwd=folder, env=environment, text=True,
                              errors="replace", stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("%s: ngspice ran past %d s" % (folder.name, RUN_TIMEOUT_S))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH")
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError("%s: ngspice exited with %d" % (folder.name, done.returncode))
    error = ERROR_LINE.search(done.stdout)
    if error:
        line = done.stdout[error.start():].split("\n", 1)[0]
        raise BenchError("%s: %s" % (folder.name, line.strip()))
    if FALLBACK in done.stdout:
        raise BenchError("%s: the operating point fell back to a transient, which leaves slow nodes unsettled"
                         % folder.name)
    return done.stdout


def run_name(process, resistor, vdd=None):
    return "%s_%s_%s" % (process, resistor, "mismatch" if vdd is None else ("%.2fV" % vdd).replace(".", "v"))


def table(title, header, rows):
    print("\n" + title)
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for line in [header] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)))


def report(stack, samples):
    keys = [(process, resistor) for process in PROCESS_CORNERS for resistor in RESISTOR_CORNERS]
    nominal = {key: stack[key + (SUPPLIES[0],)] for key in keys}
    every = {key + (vdd,): stack[key + (vdd,)] for vdd in SUPPLIES for key in keys}

    rows = []
    for key in keys:
        figures = nominal[key]
        rows.append(["%s %s" % key, "%.4f" % figures["vbn_v"], "%.4f" % figures["vcas_v"],
                     "%.3f" % figures["reference_drain_v"], "%.4f" % figures["deg_v"], "%.4f" % figures["unit_ua"],
                     "%.1f" % figures["gm_id"], "%.2f" % figures["loop_gain"],
                     "%.1f" % figures["c_source_margin_mv"], "%.1f" % figures["b_source_margin_mv"],
                     "%.1f" % figures["c_cascode_margin_mv"], "%.1f" % figures["b_cascode_margin_mv"],
                     "%.1f" % figures["margin_sum_mv"],
                     "%.4f" % figures["c_compliance_pct"], "%.4f" % figures["b_compliance_pct"]])
    table("Bias, headroom at OUTA = 0.5 V and compliance, VSWH nominal, %.2f V" % SUPPLIES[0],
          ["corner", "VBN", "VCAS", "ref_d", "DEG", "I_uA", "gm/Id", "(gm+gmb)R", "src_C", "src_B",
           "cas_C", "cas_B", "sum", "cmp_C_%", "cmp_B_%"], rows)

    rows = [["%s %s" % key] + ["%.1f" % nominal[key]["%s_%s_margin_low_mv" % (cell, device)]
                               for device in ("source", "cascode") for cell in "cb"]
            + ["%.1f" % nominal[key]["margin_sum_low_mv"]]
            + ["%.4f" % nominal[key]["%s_compliance_low_pct" % cell] for cell in "cb"] for key in keys]
    table("The same at the low VSWH",
          ["corner", "src_C", "src_B", "cas_C", "cas_B", "sum", "cmp_C_%", "cmp_B_%"], rows)

    rows = []
    for key in keys:
        figures = nominal[key]
        rows.append(["%s %s" % key, "%.3e" % figures["noise_1k"], "%.3e" % figures["noise_10k"]]
                    + ["%.3e" % figures["noise_k%d" % order] for order in ODD_HARMONICS]
                    + ["%.2f" % figures["fold_ratio"], "%.2f" % figures["band_snr_db"],
                       "%.2f" % figures["units_snr_db"]])
    table("Unit output noise (A^2/Hz) and the folded SNR of 72 units",
          ["corner", "1k", "10k"] + ["%d fclk" % order for order in ODD_HARMONICS]
          + ["fold", "band_dB", "units_snr_dB"], rows)

    rows = []
    for key in keys:
        figures = samples[key]
        rows.append(["%s %s" % key, "%d" % SAMPLES, "%.4f" % figures["mean_ua"], "%.3f" % figures["sigma_pct"],
                     "%.3f" % figures["pelgrom_pct"]])
    table("Mismatch of one unit at the corner's VBN and VCAS, fixed seed",
          ["corner", "samples", "mean_uA", "sigma_%", "pelgrom_%"], rows)

    changes = {}
    for key in keys:
        low, high = stack[key + (SUPPLIES[0],)], stack[key + (SUPPLIES[1],)]
        for name in ("source_margin_mv", "cascode_margin_mv", "margin_sum_mv", "compliance_pct", "units_snr_db"):
            changes[name] = max(changes.get(name, 0.0), abs(high[name] - low[name]))
    print("\nLargest change from %.2f to %.2f V: %s" % (SUPPLIES[0], SUPPLIES[1], ", ".join(
        "%s %.3g" % item for item in changes.items())))

    print("\nWorst figures")
    for label, value, key, limit, meets in verdicts(every, samples):
        print("  %-32s %9.4g at %-22s aim %-6g %s" % (label, value, "%s %s %.2f V" % key, limit,
                                                     "meets" if meets else "misses"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a size .param of the deck, for example res_l=40u")
    parser.add_argument("--out", default=str(OUTPUT), help="run folder, build/unit_stack by default")
    parser.add_argument("--source", default="lv", choices=sorted(SOURCE_MODELS),
                        help="oxide of the source transistor, thin (lv, the default) or thick (hv)")
    args = parser.parse_args(argv)
    try:
        settings = dict(item.split("=", 1) for item in args.set)
    except ValueError:
        print("unit_stack: --set takes NAME=VALUE", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("unit_stack: PDK_ROOT is not set", file=sys.stderr)
        return 2

    output = pathlib.Path(args.out)
    template = DECK.read_text()
    try:
        deck_text(template, PROCESS_CORNERS[0], RESISTOR_CORNERS[0], SUPPLIES[0], settings=settings,
                  source=args.source)
    except BenchError as error:
        print("unit_stack: %s" % error, file=sys.stderr)
        return 2
    try:
        init = spiceinit()
    except OSError as error:
        print("unit_stack: no kit .spiceinit (%s)" % error, file=sys.stderr)
        return 2
    failures = []
    stack = {}
    samples = {}

    def stack_run(process, resistor, vdd):
        text = deck_text(template, process, resistor, vdd, settings=settings, source=args.source)
        log = simulate(output / run_name(process, resistor, vdd), text, init)
        readings = read_readings(log, STACK_NAMES)
        return readings, stack_figures(readings)

    def sample_run(process, resistor, readings):
        holds = (readings["vbn"], readings["vcas"])
        text = deck_text(template, process, resistor, SUPPLIES[0], SAMPLES, holds, settings, args.source)
        log = simulate(output / run_name(process, resistor), text, init)
        currents = read_readings(log, SAMPLE_NAMES)
        return sample_figures([currents[name] for name in SAMPLE_NAMES], readings["c_current_06"])

    stack_readings = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = {pool.submit(stack_run, process, resistor, vdd): (process, resistor, vdd)
                for process in PROCESS_CORNERS for resistor in RESISTOR_CORNERS for vdd in SUPPLIES}
        for job in concurrent.futures.as_completed(jobs):
            key = jobs[job]
            try:
                stack_readings[key], stack[key] = job.result()
            except BenchError as error:
                failures.append("%s: %s" % (run_name(*key), error))

        jobs = {}
        for process in PROCESS_CORNERS:
            for resistor in RESISTOR_CORNERS:
                key = (process, resistor, SUPPLIES[0])
                if key in stack_readings:
                    jobs[pool.submit(sample_run, process, resistor, stack_readings[key])] = key[:2]
        for job in concurrent.futures.as_completed(jobs):
            key = jobs[job]
            try:
                samples[key] = job.result()
            except BenchError as error:
                failures.append("%s: %s" % (run_name(*key), error))

    for key, figures in samples.items():
        readings = stack_readings[key + (SUPPLIES[0],)]
        figures["pelgrom_pct"] = pelgrom_sigma_pct(
            stack[key + (SUPPLIES[0],)]["gm_id"], stack[key + (SUPPLIES[0],)]["loop_gain"],
            round(readings["source_fingers"]), 1e6 * readings["source_w"], 1e6 * readings["source_l"],
            1e6 * readings["res_w"], 1e6 * readings["res_l"], round(readings["res_b"]), args.source)

    if failures:
        for failure in sorted(failures):
            print("unit_stack: %s" % failure, file=sys.stderr)
        return 1
    report(stack, samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
