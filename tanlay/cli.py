"""The tanlay command line."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

from . import check, gds, tech
from .layout import LayoutError
from .netlist import NetlistError
from .array import DacArray
from .placement import PlacementError
from .primitives import CascodeMirror, PrimitiveError, RtzCell
from .primitives.analog import SOURCE_KINDS, UNIT_L, UNIT_OXIDE, UNIT_RESISTOR, UNIT_W
from .primitives.bias import BiasTile

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CELL_KINDS = ("rtz", "bias")


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def microns_to_nm(text, option):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise UsageError("%s needs a number in um, not %r" % (option, text))
    if value != value or value in (float("inf"), float("-inf")):
        raise UsageError("%s needs a finite number in um, not %r" % (option, text))
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise UsageError("%s = %s um is not on the 1 nm grid" % (option, text))
    return nm


def whole(text, option):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise UsageError("%s needs a whole number, not %r" % (option, text))


def um_text(nm):
    return "%g" % (nm / 1000)


def resistor_option(text):
    """--resistor W,L,BENDS in um, um and a count, or none."""
    if text is None or text == "none":
        return None
    fields = text.split(",")
    if len(fields) != 3:
        raise UsageError("--resistor needs W,L,BENDS (um, um, odd count), not %r" % text)
    return (microns_to_nm(fields[0], "--resistor W"), microns_to_nm(fields[1], "--resistor L"),
            whole(fields[2], "--resistor BENDS"))


def signoff_config(name, out_dir):
    """A configuration for signoff run --only drc,lvs,pex on one built folder."""
    lines = ["# Written by tanlay cell for the folder %s; run from the project's root." % out_dir,
             'kind = "analog"', 'kit = "%s"' % tech.KIT, 'name = "%s"' % name]
    for corner in CORNERS:
        lines += ["", "[[corner]]", 'name = "%s"' % corner, 'process = "%s"' % corner, "vdd = 1.08", "temp = 27"]
    lines += ["", "[[cell]]", 'name = "%s"' % name,
              'layout = "%s"' % os.path.join(out_dir, name + ".gds"),
              'schematic = "%s"' % os.path.join(out_dir, name + ".spice"),
              'parasitics = "rc"']
    return "\n".join(lines) + "\n"


def build_cell(cell, out_dir):
    """Draws cell into out_dir: GDS, netlist, device templates and a signoff configuration."""
    parent = os.path.dirname(os.path.abspath(out_dir))
    os.makedirs(parent, exist_ok=True)
    staging = tempfile.mkdtemp(prefix=".tanlay-", dir=parent)
    try:
        tech_dir = os.path.join(staging, "tech")
        templates = tech.generate_templates(cell.variants(), tech_dir)
        drawn = cell.layout(templates)
        gds.write(drawn.design, os.path.join(staging, cell.cell_name + ".gds"), os.path.join(tech_dir, "devices.gds"))
        with open(os.path.join(staging, cell.cell_name + ".spice"), "w") as stream:
            stream.write(cell.netlist())
        with open(os.path.join(staging, cell.cell_name + ".toml"), "w") as stream:
            stream.write(signoff_config(cell.cell_name, os.path.relpath(out_dir) if not os.path.isabs(out_dir) else out_dir))
        os.makedirs(out_dir, exist_ok=True)
        for entry in os.listdir(staging):
            target = os.path.join(out_dir, entry)
            if os.path.isdir(target):
                shutil.rmtree(target)
            os.replace(os.path.join(staging, entry), target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return drawn


def check_output(args):
    """Kit, PDK, output folder and cell name, which every drawing command needs."""
    if args.kit != tech.KIT:
        raise UsageError("unknown kit %r (known: %s)" % (args.kit, tech.KIT))
    tech.pdk_root()
    if not args.out:
        raise UsageError("--out is needed")
    if os.path.exists(args.out) and not os.path.isdir(args.out):
        raise UsageError("--out %s is a file, not a folder" % args.out)
    if args.name is not None and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.name):
        raise UsageError("--name %r must be letters, digits and underscores, not starting with a digit" % args.name)


def command_cell(args):
    if args.kind not in CELL_KINDS:
        raise UsageError("unknown cell kind %r (known: %s)" % (args.kind, ", ".join(CELL_KINDS)))
    check_output(args)
    segments = None if args.segments is None else whole(args.segments, "--segments")
    if segments is not None and segments < 1:
        raise UsageError("--segments must be 1 or more, not %d" % segments)
    fingers = None if args.fingers is None else whole(args.fingers, "--fingers")
    unit = dict(unit_w=microns_to_nm(args.unit_w, "--unit-w"), unit_l=microns_to_nm(args.unit_l, "--unit-l"),
                segments=segments, cascode=args.cascode, fingers=fingers, resistor=resistor_option(args.resistor),
                oxide=args.oxide)
    if args.kind == "bias":
        # the bias tile's reference tiles copy the unit tile of the cells it feeds
        if args.weight is not None:
            raise UsageError("--weight is for rtz cells, the bias tile has none")
        cell = BiasTile(tile=CascodeMirror(**unit), name=args.name or "bias_tile")
    else:
        weight = whole("1" if args.weight is None else args.weight, "--weight")
        if weight < 1:
            raise UsageError("--weight must be 1 or more, not %d" % weight)
        cell = RtzCell(weight=weight, name=args.name or ("rtz_w%d" % weight), **unit)
    cell.devices()
    drawn = build_cell(cell, args.out)
    print("%s: %d devices, %.2f x %.2f um, in %s" % (
        cell.cell_name, drawn.devices, drawn.width / 1000.0, drawn.height / 1000.0, args.out))
    return 0


def command_array(args):
    if args.kind != "dac":
        raise UsageError("unknown array kind %r (known: dac)" % args.kind)
    check_output(args)
    if args.place != "centroid":
        raise UsageError("unknown placement %r (known: centroid)" % args.place)
    if args.ring != "ptap":
        raise UsageError("unknown ring %r (known: ptap)" % args.ring)
    if not args.segment:
        raise UsageError("at least one --segment NAME:COUNTxWEIGHT is needed")
    dummies = whole(args.dummies, "--dummies")
    if dummies < 0:
        raise UsageError("--dummies must be 0 or more, not %d" % dummies)
    array = DacArray(args.segment, dummies=dummies, name=args.name)
    drawn = build_cell(array, args.out)
    for line in array.placement.report():
        print(line)
    print("%s: %d devices, %.2f x %.2f um, in %s" % (
        array.cell_name, drawn.devices, (drawn.ring.outer[2] - drawn.ring.outer[0]) / 1000.0,
        (drawn.ring.outer[3] - drawn.ring.outer[1]) / 1000.0, args.out))
    return 0


def command_check(args):
    folder = args.folder
    if not os.path.isdir(folder):
        raise UsageError("no folder %s" % folder)
    configs = sorted(name for name in os.listdir(folder) if name.endswith(".toml"))
    if len(configs) != 1:
        raise UsageError("%s holds %d signoff configurations, not one" % (folder, len(configs)))
    name = configs[0][:-len(".toml")]
    gds_path = os.path.join(folder, name + ".gds")
    try:
        findings = check.layout_rules(gds_path)
    except check.CheckError as error:
        raise UsageError(str(error))
    for line in findings:
        print(line)
    print("rules: %d finding(s) in %s" % (len(findings), gds_path))
    if findings:
        return 1
    command = ["signoff", "run", os.path.join(folder, configs[0]), "--only", "drc,lvs"]
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        raise UsageError("signoff is not on the PATH")


def parser():
    top = Parser(prog="tanlay", description="IHP SG13G2 layout primitives and DAC cells")
    commands = top.add_subparsers(dest="command")
    cell = commands.add_parser("cell", help="one DAC cell: GDS, netlist and a signoff configuration")
    cell.add_argument("kind", help="cell kind (rtz or bias)")
    cell.add_argument("--weight", default=None, help="unit tiles per subcell, rtz only (default 1)")
    cell.add_argument("--unit-w", default=um_text(UNIT_W), help="unit source width, um, all fingers")
    cell.add_argument("--unit-l", default=um_text(UNIT_L),
                      help="unit source length, um, split into segments of 10 um or less")
    cell.add_argument("--segments", default=None, help="segments of the unit source (default: fewest of 10 um or less)")
    cell.add_argument("--fingers", default=None,
                      help="fingers of each source segment (default: fewest of 10 um or less for --unit-w)")
    cell.add_argument("--oxide", default=UNIT_OXIDE, choices=sorted(SOURCE_KINDS),
                      help="gate oxide of the unit source (default %s)" % UNIT_OXIDE)
    cell.add_argument("--resistor", default=",".join(um_text(value) for value in UNIT_RESISTOR[:2]) + ",%d"
                      % UNIT_RESISTOR[2],
                      help="rppd under the source as W,L,BENDS (L of one of BENDS + 1 segments, um); none for none")
    cell.add_argument("--cascode", dest="cascode", action="store_true", default=True, help="cascode each unit (default)")
    cell.add_argument("--no-cascode", dest="cascode", action="store_false", help="no cascode")
    cell.add_argument("--name", default=None, help="cell name (default rtz_wN or bias_tile)")
    cell.add_argument("--kit", default=tech.KIT, help="process kit (only %s)" % tech.KIT)
    cell.add_argument("--out", default=None, help="output folder")
    cell.set_defaults(run=command_cell)

    array = commands.add_parser("array", help="the current-cell array: GDS, netlist and a signoff configuration")
    array.add_argument("kind", help="array kind (dac)")
    array.add_argument("--segment", action="append", default=[], help="NAME:COUNTxWEIGHT, for example B:16x4")
    array.add_argument("--place", default="centroid", help="placement (centroid)")
    array.add_argument("--dummies", default="1", help="rows and columns of dummy tiles around the tiles")
    array.add_argument("--ring", default="ptap", help="guard ring (ptap)")
    array.add_argument("--name", default="dacarray", help="cell name")
    array.add_argument("--kit", default=tech.KIT, help="process kit (only %s)" % tech.KIT)
    array.add_argument("--out", default=None, help="output folder")
    array.set_defaults(run=command_array)

    rules = commands.add_parser("check", help="the layout rule check of a built folder, then signoff's DRC and LVS")
    rules.add_argument("folder", help="a folder written by tanlay array")
    rules.set_defaults(run=command_check)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        if not getattr(args, "run", None):
            raise UsageError("a command is needed: cell, array or check")
        return args.run(args)
    except (UsageError, tech.TechError, PrimitiveError, PlacementError, LayoutError, NetlistError,
            gds.GdsError) as error:
        print("tanlay: error: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
