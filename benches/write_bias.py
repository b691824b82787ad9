"""Writes the bias tile's netlist and the kit's .spiceinit into build/benches."""
import sys

from tanlay.primitives.bias import BiasTile
from write_netlists import OUTPUT, spiceinit


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    files = {"bias_tile.spice": BiasTile().netlist() + "\n", ".spiceinit": spiceinit()}
    for name, text in files.items():
        (OUTPUT / name).write_text(text)
        print("wrote", OUTPUT / name, file=sys.stderr)


if __name__ == "__main__":
    main()
