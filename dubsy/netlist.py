"""python -m dubsy.netlist: render cells/*.spice from the jinja2 templates and design/sizes.yaml."""

import argparse
import sys
from pathlib import Path

import jinja2

from . import sizes as sizes_file
from .layout.quad import SWITCH_ORDER, SWITCHES
from .size.bias import NMOS, PMOS, BiasError


# the bias cell's PMOS gate line, a port of the bias and of the loads, whose bleed sources are its units
GATE_LINE = "pbias"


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
    try:
        mirror = sizes["bias"]["mirror"]
        unit, count = mirror["unit"], int(mirror["units"]["bleed"])
        if count < 1:
            raise ValueError(f"{count} bleed units")
        bleed = {"count": count, "unit": _mos(unit["width_um"], unit["fingers"], unit["length_um"])}
    except (KeyError, TypeError, ValueError) as error:
        raise BiasError(f"the bias block of the sizes gives no bleed units ({type(error).__name__}: {error})") \
            from None
    return {
        "load": {"w": _number(loads["width_um"]), "l": _number(loads["length_um"])},
        "if_cap": _number(loads["if_cap_side_um"]),
        "cm_cap": _number(loads["cm_cap_side_um"]),
        "bleed": bleed,
        "gate_line": GATE_LINE,
    }


def _um(value):
    return f"{value:g}u"


def _bias_mos(name, drain, gate, source, bulk, model, width_um, length_um, fingers):
    return {"name": name, "kind": "mos", "nodes": f"{drain} {gate} {source} {bulk}", "model": model,
            "params": f"w={_um(round(width_um, 4))} l={_um(round(length_um, 4))} ng={int(fingers)}"}


def _bias_rppd(name, plus, minus, width_um, length_um):
    return {"name": name, "kind": "res", "nodes": f"{plus} {minus} vss", "model": "rppd",
            "params": f"w={_um(round(width_um, 4))} l={_um(round(length_um, 4))} b=0"}


def bias_context(sizes):
    """jinja2 context of dubsy_bias.spice.j2 from the bias block of design/sizes.yaml."""
    if not isinstance(sizes, dict) or not isinstance(sizes.get("bias"), dict):
        raise BiasError("the sizes have no block 'bias'")
    bias = sizes["bias"]
    try:
        mirror, ladder, startup = bias["mirror"], bias["ladder"], bias["startup"]
        unit, cascode = mirror["unit"], mirror["cascode"]
        bits = int(ladder["bits"])
        groups = []

        # PMOS gate line: every unit a main device and its cascode, one middle node a branch
        outputs = {"wide": GATE_LINE, "narrow": "g", "rfcm": "rfcm", "locm": "locm", "nbias": "nbias"}
        devices = []
        for branch, out in outputs.items():
            for index in range(int(mirror["units"][branch])):
                devices.append(_bias_mos(f"P{branch}{index + 1}", f"m{branch}", GATE_LINE, "vdd", "vdd", PMOS,
                                         unit["width_um"], unit["length_um"], unit["fingers"]))
                devices.append(_bias_mos(f"C{branch}{index + 1}", out, GATE_LINE, f"m{branch}", "vdd", PMOS,
                                         cascode["width_um"], cascode["length_um"], cascode["fingers"]))
        groups.append({"label": "PMOS gate line, main devices and cascodes", "devices": devices})

        def fingers(name, block, drain, gate, source):
            finger = block["width_um"] / block["fingers"]
            return [_bias_mos(f"{name}{index + 1}", drain, gate, source, "vss", NMOS, finger,
                              block["length_um"], 1)
                    for index in range(int(block["fingers"]))]

        groups.append({"label": "beta-multiplier: wide device under its cascode, narrow diode", "devices": [
            *fingers("W", bias["wide"], "wd", "g", "src"),
            _bias_mos("K1", GATE_LINE, "rfcm", "wd", "vss", NMOS, bias["cascode"]["width_um"],
                      bias["cascode"]["length_um"], bias["cascode"]["fingers"]),
            *fingers("N", bias["narrow"], "g", "g", "vss"),
        ]})

        # ladder from vss: switched segments LSB first, then the fixed segments up to the wide source
        devices = []
        below = "vss"
        for bit in range(bits):
            top = f"t{bit + 1}"
            count = 1 << bit
            for index in range(count):
                upper = top if index == count - 1 else f"u{bit}_{index + 1}"
                lower = below if index == 0 else f"u{bit}_{index}"
                devices.append(_bias_rppd(f"U{bit}_{index + 1}", upper, lower, ladder["unit"]["width_um"],
                                          ladder["unit"]["length_um"]))
            switch = ladder["switch"]
            devices.append(_bias_mos(f"S{bit}", top, f"trim{bit}", below, "vss", NMOS, switch["width_um"],
                                     switch["length_um"], switch["fingers"]))
            below = top
        fixed = ladder["fixed"]
        for index in range(int(fixed["segments"])):
            upper = "src" if index == int(fixed["segments"]) - 1 else f"f{index + 1}"
            devices.append(_bias_rppd(f"F{index + 1}", upper, below, fixed["width_um"], fixed["length_um"]))
            below = upper
        groups.append({"label": "reference ladder, a high trim bit shorts its segment", "devices": devices})

        def level(name, block, top):
            parts = []
            below = "vss"
            for index in range(int(block["segments"])):
                upper = top if index == int(block["segments"]) - 1 else f"{top}{index + 1}"
                parts.append(_bias_rppd(f"{name}{index + 1}", upper, below, block["width_um"], block["length_um"]))
                below = upper
            return parts

        groups.append({"label": "rfcm: doublet replica on its level", "devices": [
            *fingers("R", bias["rfcm_replica"], "rfcm", "rfcm", "rl"), *level("LR", bias["rfcm_level"], "rl")]})
        groups.append({"label": "locm: switch replica on its level", "devices": [
            *fingers("L", bias["locm_replica"], "locm", "locm", "ll"), *level("LL", bias["locm_level"], "ll")]})
        groups.append({"label": "nbias: tail replica under a doublet replica on rfcm", "devices": [
            *fingers("B", bias["nbias_cascode"], "nbias", "rfcm", "nt"),
            *fingers("T", bias["nbias"], "nt", "nbias", "vss")]})

        sense, release, kick = startup["sense"], startup["release"], startup["kick"]
        groups.append({"label": "start-up: kicks the gate line while the narrow diode is off", "devices": [
            _bias_mos("Y1", "x", "g", GATE_LINE, "vdd", PMOS, sense["width_um"], sense["length_um"], sense["fingers"]),
            _bias_mos("Y2", "x", "g", "vss", "vss", NMOS, release["width_um"], release["length_um"],
                      release["fingers"]),
            _bias_mos("Y3", GATE_LINE, "x", "vss", "vss", NMOS, kick["width_um"], kick["length_um"], kick["fingers"]),
        ]})
    except (KeyError, TypeError, ValueError) as error:
        raise BiasError(f"the bias block of the sizes is incomplete or garbled ({type(error).__name__}: {error})") \
            from None
    return {"trim_ports": " ".join(f"trim{bit}" for bit in range(bits)), "gate_line": GATE_LINE, "groups": groups}


def mixer_context(sizes):
    return {"gate_line": GATE_LINE}


CONTEXTS = {
    "dubsy_bias": bias_context,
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
        print(f"netlist: {path}{write_changed(path, spice_view)}")
        if cdl_view is not None:
            cdl = Path(args.cdl) / f"{cell}.cdl"
            cdl.parent.mkdir(parents=True, exist_ok=True)
            print(f"netlist: {cdl}{write_changed(cdl, cdl_view)}")
    return 0


def write_changed(path, text):
    """Write only a changed view, so that make does not rerun the trim sweep on an unchanged netlist."""
    if path.is_file() and path.read_text() == text:
        return " (unchanged)"
    path.write_text(text)
    return ""


if __name__ == "__main__":
    sys.exit(main())
