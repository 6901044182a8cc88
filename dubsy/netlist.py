"""python -m dubsy.netlist: render cells/*.spice from the jinja2 templates and design/sizes.yaml."""

import argparse
import sys
from pathlib import Path

import jinja2

from . import sizes as sizes_file
from .layout.quad import SWITCH_ORDER, SWITCHES
from .size.bias import netlist_context as bias_netlist_context


def _environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("dubsy", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _number(value):
    return f"{value:g}"


def _mos(width, fingers, length):
    """Kit parameters of one multi-finger instance, w being the total width."""
    return {"w": _number(width), "ng": int(fingers), "l": _number(length)}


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


def doublet_context(sizes):
    doublet, tails, fold, sinks = (sizes[block] for block in ("doublet", "tails", "fold", "sinks"))
    return {
        "unit": _mos(doublet["unit_width_um"], doublet["unit_fingers"], doublet["length_um"]),
        "large": _mos(doublet["large_width_um"], doublet["large_fingers"], doublet["length_um"]),
        "tail": _mos(tails["width_um"], tails["fingers"], tails["length_um"]),
        "fold": _mos(fold["width_um"], fold["fingers"], fold["length_um"]),
        "sense": {"w": _number(fold["sense_width_um"]), "l": _number(fold["sense_length_um"])},
        "coupling": _number(sizes["coupling"]["side_um"]),
        "sink": _mos(sinks["width_um"], sinks["fingers"], sinks["length_um"]),
    }


def loads_context(sizes):
    loads = sizes["loads"]
    return {
        "load": {"w": _number(loads["width_um"]), "l": _number(loads["length_um"])},
        "if_cap": _number(loads["if_cap_side_um"]),
        "cm_cap": _number(loads["cm_cap_side_um"]),
    }


def mixer_context(sizes):
    return {}


CONTEXTS = {
    "dubsy_bias": bias_netlist_context,
    "dubsy_doublet": doublet_context,
    "dubsy_quad": quad_context,
    "dubsy_loads": loads_context,
    "dubsy_mixer": mixer_context,
}

# blocks of design/sizes.yaml that each cell's context reads and dubsy.sizes checks
BLOCKS = {
    "dubsy_bias": (),
    "dubsy_doublet": ("doublet", "tails", "fold", "coupling", "sinks"),
    "dubsy_quad": ("quad",),
    "dubsy_loads": ("loads",),
    "dubsy_mixer": (),
}


def render(cell, sizes, sizes_path, cdl=False):
    """SPICE view for ngspice and signoff, or a CDL view with M devices for the kit's KLayout LVS."""
    context = CONTEXTS[cell](sizes)
    context["sizes_path"] = sizes_path
    context["prefix"] = "M" if cdl else "X"
    context["resistor_prefix"] = "R" if cdl else "X"
    context["capacitor_prefix"] = "C" if cdl else "X"
    context["view_note"] = " (CDL view)" if cdl else ""
    return _environment().get_template(f"{cell}.spice.j2").render(**context)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.netlist")
    parser.add_argument("cells", nargs="+", choices=sorted(CONTEXTS))
    parser.add_argument("--sizes", default="design/sizes.yaml")
    parser.add_argument("--out", default="cells")
    parser.add_argument("--cdl", metavar="DIR", help="also write CDL views into DIR")
    args = parser.parse_args(argv)

    blocks = sorted({block for cell in args.cells for block in BLOCKS[cell]})
    try:
        sizes = sizes_file.load(args.sizes, blocks=blocks)
    except sizes_file.SizesError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        try:
            spice_view = render(cell, sizes, args.sizes)
            cdl_view = render(cell, sizes, args.sizes, cdl=True) if args.cdl else None
        except ValueError as error:
            print(f"netlist: {cell}: {error}", file=sys.stderr)
            return 2
        path = out / f"{cell}.spice"
        path.write_text(spice_view)
        print(f"netlist: {path}")
        if cdl_view is not None:
            cdl = Path(args.cdl) / f"{cell}.cdl"
            cdl.parent.mkdir(parents=True, exist_ok=True)
            cdl.write_text(cdl_view)
            print(f"netlist: {cdl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
