"""Readings printed by an ngspice deck as 'name = value', shared by the bench scripts."""
import math
import re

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
