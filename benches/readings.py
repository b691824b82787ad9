"""Readings printed by an ngspice deck as 'name = value', shared by the bench scripts."""
import math
import os
import pathlib
import re
import subprocess
import sys

READING = re.compile(r"^(\w+)\s*=\s*(\S+)")

# the cells' unit current and the weight of each cell
UNIT_CURRENT = 1.5e-6
WEIGHTS = {"c": 1, "b": 4}


class BenchError(Exception):
    pass


def read_readings(text, names):
    """The last reading of each name; one that is missing, garbled or not finite fails."""
    values = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if match:
            values[match.group(1).lower()] = match.group(2)
    readings = {}
    for name in names:
        if name not in values:
            raise BenchError("the log has no reading %s" % name)
        try:
            value = float(values[name])
        except ValueError:
            raise BenchError("reading %s is %r, not a number" % (name, values[name]))
        if not math.isfinite(value):
            raise BenchError("reading %s is not finite" % name)
        readings[name] = value
    return readings


def supply(value=None):
    """VDD as given, or from SIGNOFF_VDD; None when it is missing, garbled or not finite."""
    try:
        vdd = float(value if value is not None else os.environ["SIGNOFF_VDD"])
    except (KeyError, TypeError, ValueError):
        return None
    return vdd if math.isfinite(vdd) else None


def post_main(tool, folder, vdd, figures):
    """A post script's run: figures(log text, VDD) from the run folder's run.log, printed as 'name = value'."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    vdd = supply(vdd)
    if vdd is None:
        print("%s: SIGNOFF_VDD is not set to a number" % tool, file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    try:
        if not os.path.isfile(path):
            raise BenchError("no simulator log %s" % path)
        with open(path) as stream:
            result = figures(stream.read(), vdd)
    except BenchError as error:
        print("%s: %s" % (tool, error), file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


def simulate(folder, name, text):
    """Writes NAME.sp into folder, runs ngspice on it there and returns its log; a failed run fails."""
    (folder / (name + ".sp")).write_text(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError("ngspice exited with %d, see %s.log" % (result.returncode, name))
    return log


def spiceinit():
    """The kit's .spiceinit with the kit named outright and one solver thread."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # PDK may name another kit in this shell, so it is not left to the environment
    text = text.replace("$PDK/", "ihp-sg13g2/")
    return text + "\nset num_threads=1\n"
