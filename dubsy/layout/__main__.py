"""python -m dubsy.layout: write the GDS of each drawn cell."""

import argparse
import sys
from pathlib import Path

import importlib

from .. import sizes as sizes_file
from ..kit import KitError

# each cell's generator module and the blocks of design/sizes.yaml that it reads
GENERATORS = {
    "dubsy_quad": ("quad", ["quad"]),
    "dubsy_doublet": ("doublet", ["doublet", "tails", "fold", "coupling", "sinks"]),
    "dubsy_loads": ("loads", ["loads"]),
    # the bias block is checked by the netlist context itself, not by dubsy.sizes
    "dubsy_bias": ("bias", []),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.layout")
    parser.add_argument("cells", nargs="+", choices=sorted(GENERATORS))
    parser.add_argument("--sizes", default="design/sizes.yaml")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    try:
        sizes = sizes_file.load(args.sizes, blocks=sorted({block for name in args.cells for block in GENERATORS[name][1]}))
    except sizes_file.SizesError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        try:
            module = importlib.import_module(f".{GENERATORS[name][0]}", __package__)
            generator = module.build(sizes, name=name)
            layout, cell = generator.write()
        except (ValueError, KitError) as error:
            print(f"layout: {name}: {error}", file=sys.stderr)
            return 2
        path = out / f"{name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"layout: {path} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
