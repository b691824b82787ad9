"""Regenerates the device templates and grids of the default cells into a folder.

    python -m tanlay.tech.regenerate build/tech

The committed tanlay/tech/templates.yaml and grids.yaml are copies of this output.
"""
import sys

from .. import tech
from ..primitives import RtzCell

DEFAULT_CELLS = (RtzCell(1, name="rtz_c"), RtzCell(4, name="rtz_b"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m tanlay.tech.regenerate OUT_DIR", file=sys.stderr)
        return 2
    variants = set()
    for cell in DEFAULT_CELLS:
        variants |= cell.variants()
    try:
        templates = tech.generate_templates(variants, argv[0])
    except tech.TechError as error:
        print("regenerate: %s" % error, file=sys.stderr)
        return 1
    print("%d device templates in %s" % (len(templates), argv[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
