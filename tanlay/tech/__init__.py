"""IHP SG13G2 rule values, layers and device templates for tanlay."""
import os
import shutil
import subprocess
import tempfile

import yaml

KIT = "ihp-sg13g2"
TECH_DIR = os.path.dirname(os.path.abspath(__file__))

# layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "Metal5.text": (67, 25),
    "TopMetal1.text": (126, 25),
}

# rule values in nm
CONT = 160
CONT_POLY_ENCLOSURE = 70
M1_WIDTH = 160
M1_SPACE = 180
M1_AREA = 90000
VIA = 190
VIA_ENDCAP = 50
METAL_WIDTH = 200
METAL_SPACE = 210
METAL_AREA = 144000
TRACK_PITCH = 420
GATE_POLY_EXT = 180
TOP_VIA = 420
TOP_VIA_ENCLOSURE = 100
TOP_METAL_WIDTH = 1640
TOP_METAL_VIA_ENCLOSURE = 420
NWELL_TIE_ENCLOSURE = 240
NWELL_ACTIVE_ENCLOSURE = 310
LATCHUP_MAX = 20000

# placement and routing grids, and the pins that each kind of template must have
GRID_STEP = 5
ROUTING_GRIDS = {
    "m1m2": {"vertical": "Metal2", "horizontal": "Metal1", "via": "tl_via1"},
    "m2m3": {"vertical": "Metal2", "horizontal": "Metal3", "via": "tl_via2"},
    "m3m4": {"vertical": "Metal4", "horizontal": "Metal3", "via": "tl_via3"},
}
PINS = {"nmos": ("S", "D", "G"), "nmoshv": ("S", "D", "G"), "pmos": ("S", "D", "G"), "pmoshv": ("S", "D", "G"),
        "rppd": ("PLUS", "MINUS"), "ptap1": ("B",), "ntap1": ("B",)}
MOS_KINDS = ("nmos", "nmoshv", "pmos", "pmoshv")
THICK_KINDS = ("nmoshv", "pmoshv")
# NWell enclosure of P+ active in ThickGateOx (NW.c1)
NWELL_THICK_ACTIVE_ENCLOSURE = 620

# device limits of the kit's models and PCells
MIN_LENGTH = 130
MIN_FINGER_WIDTH = 300
MAX_SIZE = 10000
SIZE_GRID = 10
MAX_FINGERS = 64

# Thick-oxide MOS (sg13_hv_nmos and sg13_hv_pmos, PCells nmosHV and pmosHV): longer gates (Gat.a3), same
# widths and finger counts. pmosHV takes 0.40 um, and the stricter 0.45 um of nmosHV stands for both.
HV_MIN_LENGTH = 450
HV_MIN_FINGER_WIDTH = 300
HV_MAX_SIZE = 10000

# rppd limits of the kit's PCell; bends must be odd here, so both contacts land on the bottom
RPPD_MIN_SIZE = 500
RPPD_MAX_SIZE = 1000000
RPPD_MAX_BENDS = 100


class TechError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    kit = os.path.join(root, KIT)
    if not os.path.isdir(kit):
        raise TechError("no %s under PDK_ROOT (%s)" % (KIT, root))
    return root


def klayout_path():
    return os.path.join(pdk_root(), KIT, "libs.tech", "klayout")


def variant_name(kind, width, length, count=None):
    """Template name; count is a MOS's finger count (1 is left out) or a resistor's bends."""
    name = "%s_w%d_l%d" % (kind, width, length)
    if kind == "rppd":
        return name + "_b%d" % count
    if count not in (None, 1):
        name += "_ng%d" % count
    return name


def size_limits(kind):
    """(least finger width, least length, largest size) of a MOS kind, nm."""
    if kind in THICK_KINDS:
        return HV_MIN_FINGER_WIDTH, HV_MIN_LENGTH, HV_MAX_SIZE
    if kind in MOS_KINDS:
        return MIN_FINGER_WIDTH, MIN_LENGTH, MAX_SIZE
    raise TechError("%r is not a MOS kind" % (kind,))


def check_size(width, length, kind="nmos"):
    """Refuse a MOS size outside the kit's models and PCells."""
    min_width, min_length, max_size = size_limits(kind)
    for label, value, low in (("W", width, min_width), ("L", length, min_length)):
        if value < low or value > max_size:
            raise TechError("%s %s = %g um is outside %g to %g um" % (
                kind, label, value / 1000, low / 1000, max_size / 1000))
        if value % SIZE_GRID:
            raise TechError("%s = %g um is not on the 10 nm grid" % (label, value / 1000))


def check_fingers(width, length, fingers, kind="nmos"):
    """Refuse a MOS whose fingers fall outside the kit's sizes."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
        raise TechError("finger count must be a whole number from 1 to %d, not %r" % (MAX_FINGERS, fingers))
    if width % (fingers * SIZE_GRID):
        raise TechError("W = %g um does not split into %d fingers on the 10 nm grid" % (width / 1000, fingers))
    check_size(width // fingers, length, kind)


def check_resistor(width, length, bends):
    """Refuse an rppd that the kit's PCell does not draw, or whose contacts are not both at the bottom."""
    for label, value in (("W", width), ("L", length)):
        if value < RPPD_MIN_SIZE or value > RPPD_MAX_SIZE:
            raise TechError("rppd %s = %g um is outside %g to %g um" % (
                label, value / 1000, RPPD_MIN_SIZE / 1000, RPPD_MAX_SIZE / 1000))
        if value % SIZE_GRID:
            raise TechError("rppd %s = %g um is not on the 10 nm grid" % (label, value / 1000))
    if isinstance(bends, bool) or not isinstance(bends, int) or not 1 <= bends <= RPPD_MAX_BENDS or bends % 2 == 0:
        raise TechError("rppd bends must be odd, from 1 to %d, not %r" % (RPPD_MAX_BENDS, bends))


def limits():
    """The size limits as the template generator takes them."""
    return ",".join(str(value) for value in (
        MIN_FINGER_WIDTH, MIN_LENGTH, MAX_SIZE, SIZE_GRID, MAX_FINGERS, RPPD_MIN_SIZE, RPPD_MAX_SIZE, RPPD_MAX_BENDS,
        HV_MIN_FINGER_WIDTH, HV_MIN_LENGTH, HV_MAX_SIZE))


def generate_templates(variants, out_dir):
    """Draws each (kind, w, l) variant in klayout -zz and returns the templates read back."""
    os.makedirs(out_dir, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False, dir=out_dir) as stream:
        for variant in sorted(set(variants)):
            stream.write(" ".join(str(field) for field in variant) + "\n")
        listing = stream.name
    # The kit's PCell library writes preprocessed modules under a fixed name in
    # the temp folder, so runs side by side clash unless each has its own.
    private_tmp = tempfile.mkdtemp(prefix=".klayout-tmp-", dir=out_dir)
    env = dict(os.environ, KLAYOUT_PATH=klayout_path(), TMPDIR=private_tmp)
    command = ["klayout", "-zz", "-r", os.path.join(TECH_DIR, "gen_templates.py"),
               "-rd", "variants=%s" % listing, "-rd", "out=%s" % out_dir, "-rd", "limits=%s" % limits()]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise TechError("klayout is not on PATH")
    finally:
        os.unlink(listing)
        shutil.rmtree(private_tmp, ignore_errors=True)
    if result.returncode != 0:
        raise TechError("template generator failed: %s" % (result.stderr.strip() or result.stdout.strip()))
    write_grids(os.path.join(out_dir, "grids.yaml"))
    return load_templates(os.path.join(out_dir, "templates.yaml"))


def grids():
    """Placement and routing grids: a 5 nm step, 0.2 um wires and 0.145 um ends over a via."""
    extension = VIA // 2 + VIA_ENDCAP
    table = {"placement": {"step": GRID_STEP}, "routing": {}}
    for name, entry in ROUTING_GRIDS.items():
        table["routing"][name] = dict(entry, step=GRID_STEP, width=METAL_WIDTH, extension=extension,
                                      track_pitch=TRACK_PITCH)
    return table


def write_grids(path):
    lines = ["# Generated by tanlay/tech/__init__.py (write_grids) from the rule values; do not edit."]
    lines.append(yaml.safe_dump(grids(), sort_keys=True).rstrip())
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def load_templates(path):
    if not os.path.isfile(path):
        raise TechError("no template file %s" % path)
    with open(path) as stream:
        try:
            data = yaml.safe_load(stream)
        except yaml.YAMLError as error:
            raise TechError("garbled template file %s: %s" % (path, error))
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise TechError("template file %s has no devices table" % path)
    for name, entry in data["devices"].items():
        if not isinstance(entry, dict):
            raise TechError("template %s in %s is not a table" % (name, path))
        for key in ("kind", "w", "l", "bbox", "active", "pins"):
            if key not in entry:
                raise TechError("template %s in %s has no %s" % (name, path, key))
        needed = PINS.get(entry["kind"])
        if needed is None:
            raise TechError("template %s in %s has an unknown kind %r" % (name, path, entry["kind"]))
        pins = entry["pins"]
        if not isinstance(pins, dict) or any(pin not in pins for pin in needed):
            raise TechError("template %s in %s needs the pins %s" % (name, path, " ".join(needed)))
        for pin, boxes in pins.items():
            if not isinstance(boxes, list) or not boxes or not all(_is_box(item) for item in boxes):
                raise TechError("pin %s of template %s in %s is not a list of boxes" % (pin, name, path))
    return data["devices"]



def _is_box(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(corner, list) and len(corner) == 2 for corner in value))
