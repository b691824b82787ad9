"""Writes the schematic netlists that the benches include into build/benches."""
import os
import pathlib
import sys

from tanlay import CascodeMirror, RtzCell

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readings import spiceinit  # noqa: E402,F401

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "benches"


def merged(cells):
    """One netlist of several cells, with every shared subcircuit written once."""
    definitions = {}
    for cell in cells:
        for name, text in cell.subckts().items():
            if name in definitions and definitions[name] != text:
                raise SystemExit("subcircuit %s differs between cells" % name)
            definitions[name] = text
    names = ", ".join(cell.cell_name for cell in cells)
    return "* %s, written by benches/write_netlists.py from tanlay\n" % names + "\n".join(definitions.values())


def unit_tile_wrapper():
    """unit_tile, so that the decks need not know the sized subcircuit's name."""
    tile = CascodeMirror()
    ports = " ".join(tile.ports_used)
    return "\n.subckt unit_tile %s\nX1 %s %s\n.ends unit_tile\n" % (ports, ports, tile.cell_name)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    files = {
        "unit_tile.spice": merged([CascodeMirror()]) + unit_tile_wrapper(),
        "rtz_cells.spice": merged([RtzCell(1, name="rtz_c"), RtzCell(4, name="rtz_b")]),
        ".spiceinit": spiceinit(),
    }
    for name, text in files.items():
        (OUTPUT / name).write_text(text)
        print("wrote", OUTPUT / name, file=sys.stderr)


if __name__ == "__main__":
    main()
