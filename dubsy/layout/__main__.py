"""python -m dubsy.layout: write the GDS of each drawn cell."""

import argparse
import sys
from pathlib import Path

from .. import sizes as sizes_file
from ..kit import KitError
from . import quad

GENERATORS = {"dubsy_quad": quad.build}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.layout")
    parser.add_argument("cells", nargs="+", choices=sorted(GENERATORS))
    parser.add_argument("--sizes", default="design/sizes.yaml")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    try:
        sizes = sizes_file.load(args.sizes, blocks=["quad"])
    except sizes_file.SizesError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        try:
            generator = GENERATORS[name](sizes, name=name)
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
