"""SPICE netlist writer shared by every primitive."""
from . import tech

MODELS = {"nmos": "sg13_lv_nmos", "nmoshv": "sg13_hv_nmos", "pmos": "sg13_lv_pmos", "pmoshv": "sg13_hv_pmos"}


class NetlistError(Exception):
    pass


def um(value_nm):
    text = ("%.3f" % (value_nm / 1000.0)).rstrip("0").rstrip(".")
    return text + "u"


def device_line(device):
    """One instance line; refuses sizes the kit's models and PCells do not cover.

    An rppd gets the PCell's l, the length of one of its b + 1 segments, which
    is what the kit's model and Magic's extraction both take.
    """
    if device.kind == "rppd":
        tech.check_resistor(device.w, device.l, device.count)
        return "XR%s %s %s %s rppd w=%s l=%s b=%d m=1" % (
            device.name, device.d, device.s, device.b, um(device.w), um(device.l), device.count)
    if device.kind not in MODELS:
        raise NetlistError("%s: unknown device kind %r" % (device.name, device.kind))
    tech.check_fingers(device.w, device.l, device.count, device.kind)
    return "XM%s %s %s %s %s %s w=%s l=%s ng=%d m=1" % (
        device.name, device.d, device.g, device.s, device.b, MODELS[device.kind], um(device.w), um(device.l),
        device.count)


def subckt(name, ports, body_lines):
    if len(set(ports)) != len(ports):
        raise NetlistError("%s: repeated port in %s" % (name, " ".join(ports)))
    return "\n".join([".subckt %s %s" % (name, " ".join(ports))] + list(body_lines) + [".ends %s" % name]) + "\n"
