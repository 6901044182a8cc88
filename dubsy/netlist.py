"""python -m dubsy.netlist: render cells/*.spice from the jinja2 templates and design/sizes.yaml."""

import argparse
import sys
from pathlib import Path

import jinja2

from . import sizes as sizes_file
from .layout.quad import SWITCH_ORDER, SWITCHES


def _environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("dubsy", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def quad_context(sizes):
    quad = sizes["quad"]
    fingers = int(quad["fingers"])
    switches = []
    for index, letter in enumerate(SWITCH_ORDER):
        drain, gate, source = SWITCHES[letter]
        switches.append({"name": f"M{index + 1}", "drain": drain, "gate": gate, "source": source})
    return {
        "switches": switches,
        "fingers": fingers,
        "finger_width": f"{quad['switch_width_um'] / fingers:g}",
        "length": f"{quad['length_um']:g}",
    }


CONTEXTS = {"dubsy_quad": quad_context}


def render(cell, sizes, sizes_path, cdl=False):
    """SPICE view for ngspice and signoff, or a CDL view with M devices for the kit's KLayout LVS."""
    context = CONTEXTS[cell](sizes)
    context["sizes_path"] = sizes_path
    context["prefix"] = "M" if cdl else "X"
    context["view_note"] = " (CDL view)" if cdl else ""
    return _environment().get_template(f"{cell}.spice.j2").render(**context)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.netlist")
    parser.add_argument("cells", nargs="+", choices=sorted(CONTEXTS))
    parser.add_argument("--sizes", default="design/sizes.yaml")
    parser.add_argument("--out", default="cells")
    parser.add_argument("--cdl", metavar="DIR", help="also write CDL views into DIR")
    args = parser.parse_args(argv)

    try:
        sizes = sizes_file.load(args.sizes)
    except sizes_file.SizesError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        path = out / f"{cell}.spice"
        path.write_text(render(cell, sizes, args.sizes))
        print(f"netlist: {path}")
        if args.cdl:
            cdl = Path(args.cdl) / f"{cell}.cdl"
            cdl.parent.mkdir(parents=True, exist_ok=True)
            cdl.write_text(render(cell, sizes, args.sizes, cdl=True))
            print(f"netlist: {cdl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
