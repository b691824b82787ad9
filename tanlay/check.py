"""Own layout checks that signoff does not make.

    python -m tanlay.check latchup GDS [GDS ...]

latchup: every P+ active in NWell lies within 20 um of an NWell tie inside the
same NWell (the kit's LU.a). signoff's DRC runs the kit's deck, which checks
LU.b but not LU.a, so this check stands in for it.
"""
import os
import sys

import klayout.db as kdb

from . import tech


class CheckError(Exception):
    pass


def _read_top(path):
    if not os.path.isfile(path):
        raise CheckError("no GDS %s" % path)
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("unreadable GDS %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def nwell_latchup(path, limit_nm=tech.LATCHUP_MAX):
    """Returns a line per P+ active in NWell farther than limit_nm from an NWell tie."""
    layout, top = _read_top(path)
    scale = 1.0 / (layout.dbu * 1000)
    active = _region(layout, top, "Activ")
    psd = _region(layout, top, "pSD")
    nwell = _region(layout, top, "NWell")
    p_active = (active & psd) & nwell
    ties = (active - psd) & nwell
    findings = []
    if p_active.is_empty():
        return findings

    # reach of the ties, grown inside their own well
    reach = kdb.Region()
    for well in nwell.each():
        own = kdb.Region(well)
        reach += (ties & own).sized(int(round(limit_nm * scale))) & own
    reach.merge()
    for polygon in (p_active - reach).each():
        box = polygon.bbox()
        findings.append("%s: P+ active at (%.2f, %.2f) um is more than %.1f um from an NWell tie (LU.a)" % (
            os.path.basename(path), box.left * layout.dbu, box.bottom * layout.dbu, limit_nm / 1000.0))
    return findings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] != "latchup":
        print("usage: python -m tanlay.check latchup GDS [GDS ...]", file=sys.stderr)
        return 2
    findings = []
    for path in argv[1:]:
        try:
            findings += nwell_latchup(path)
        except CheckError as error:
            print("check: %s" % error, file=sys.stderr)
            return 2
    for line in findings:
        print(line)
    print("latchup: %d finding(s) in %d layout(s)" % (len(findings), len(argv) - 1))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
