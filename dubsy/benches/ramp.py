"""python -m dubsy.benches.ramp: start-up of dubsy_bias on a supply ramp from 0 V, sized for design/sizes.yaml."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import netlist, spice, targets, wiring
from . import codes
from ..size import bias


def trim_sources(vdd, code, bits=4, rise=None):
    lines = []
    for bit in range(bits):
        level = vdd if code >> bit & 1 else 0
        value = f"pwl(0 0 {rise:g} {level:g})" if rise else f"{level:g}"
        lines.append(f"Vtrim{bit} trim{bit} 0 {value}")
    return lines


def ramp(cell_text, corner, code, folder, rise=10e-6):
    """Supply ramp from 0 V with every node discharged, in s and A.

    The kick device counts as conducting above 1 % of the settled branch current. kick_on and kick_release
    are None when it never gets there, which happens where leakage starts the loop while the supply is low.
    """
    corner = bias.read_corner(corner)
    vdd = float(corner["vdd"])
    end = 2 * rise
    deck = "\n".join([
        f"* dubsy_bias start-up: vdd ramps from 0 to {vdd:g} V in {rise * 1e6:g} us, {corner['name']}, code {code}",
        *spice.corner_libraries(corner["process"], corner["res"], corner.get("cap", corner["res"])),
        f".temp {float(corner['temp']):g}",
        cell_text,
        f"Vdd vdd 0 pwl(0 0 {rise:g} {vdd:g})",
        *trim_sources(vdd, code, rise=rise),
        "Xbias vdd 0 trim0 trim1 trim2 trim3 nbias pbias rfcm locm dubsy_bias",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save v(vdd) i(vdd) @n.xbias.xy3.nsg13_lv_nmos[ids] @n.xbias.xy1.nsg13_lv_pmos[ids] "
        "@n.xbias.xw1.nsg13_lv_nmos[ids] @n.xbias.xw2.nsg13_lv_nmos[ids]",
        f"tran 5n {end:g} 0 5n uic",
        "let kick = @n.xbias.xy3.nsg13_lv_nmos[ids]",
        "let sense = @n.xbias.xy1.nsg13_lv_pmos[ids]",
        "let branch = @n.xbias.xw1.nsg13_lv_nmos[ids] + @n.xbias.xw2.nsg13_lv_nmos[ids]",
        "let supply = -i(vdd)",
        "wrdata ramp.dat kick sense branch supply",
        ".endc",
        ".end",
        "",
    ])
    folder = Path(folder)
    spice.run(deck, folder, "ramp")
    rows = np.array(spice.read_wrdata(folder / "ramp.dat", columns=5))
    if len(rows) < 100:
        raise bias.BiasError(f"the ramp in {folder} wrote {len(rows)} rows")
    time, kick, sense, branch, supply = rows.T
    late = time >= 1.2 * rise
    threshold = 0.01 * branch[-1]
    above = np.flatnonzero(kick > threshold)
    result = {
        "branch_final": float(branch[-1]), "kick_final": float(kick[-1]), "sense_final": float(sense[-1]),
        "supply_final": float(supply[-1]), "kick_peak": float(kick.max()), "kick_late": float(kick[late].max()),
        "branch_90": float(time[np.argmax(branch > 0.9 * branch[-1])]),
        "kick_on": float(time[above[0]]) if len(above) else None,
        "kick_release": float(time[above[-1] + 1]) if len(above) and above[-1] + 1 < len(time) else None,
    }
    for name in ("on", "release"):
        moment = result[f"kick_{name}"]
        result[f"vdd_{name}"] = None if moment is None else vdd * min(moment / rise, 1)
    return result


# the devices that the ramp reads by name, which an extracted cell renumbers
PROBED = ("XY1", "XY3", "XW1", "XW2")


def _device(words):
    """(nodes, model, w, l) of a kit device line."""
    plain = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return plain[1:-1], plain[-1], params.get("w"), params.get("l")


def name_devices(extracted, schematic, names=PROBED):
    """The extracted cell with the probed devices given their schematic names again.

    A device is found by its model, width, length and nets, each extracted node read as its schematic net
    (Magic names the pieces of a net NET__...). Two schematic devices alike on every count, such as the
    two halves of the wide device, take two such extracted devices in turn. A device that is not found fails.
    """
    nets = set()
    wanted = {}
    for line in schematic.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0].startswith("X"):
            nodes, model, width, length = _device(words)
            nets.update(nodes)
            if words[0] in names:
                wanted[words[0]] = (nodes, model, width, length)
    missing = [name for name in names if name not in wanted]
    if missing:
        raise bias.BiasError(f"the schematic has no device {', '.join(missing)}")

    lines = extracted.splitlines()
    taken = set()
    for name in names:
        if any(line.split()[:1] == [name] for line in lines):
            continue
        for number, line in enumerate(lines):
            words = line.split()
            if number in taken or not words or not words[0][0] in "Xx" or words[0] in names:
                continue
            nodes, model, width, length = _device(words)
            nodes = [wiring.net_of(node, nets) for node in nodes]
            if (nodes, model, width, length) == wanted[name]:
                lines[number] = " ".join([name] + words[1:])
                taken.add(number)
                break
        else:
            raise bias.BiasError(f"no extracted device matches {name} ({' '.join(wanted[name][0])} "
                                 f"{wanted[name][1]} w={wanted[name][2]} l={wanted[name][3]})")
    return "\n".join(lines) + "\n"


def _corner(args):
    return {"name": args.name or f"{args.process}_{args.res}_{args.temp:g}C_{args.vdd:g}V", "process": args.process,
            "res": args.res, "cap": args.res, "temp": args.temp, "vdd": args.vdd}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.benches.ramp")
    parser.add_argument("--sizes", default="design/sizes.yaml", help="core sizes to size the bias for")
    parser.add_argument("--limits", default="signoff/mixer.limits.toml", help="the corners")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--passives", default="build/gmid/passives.csv")
    parser.add_argument("--process", default="tt", choices=bias.PROCESSES)
    parser.add_argument("--res", default="typ", choices=bias.RESISTOR_CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--name")
    parser.add_argument("--rise", type=float, default=10e-6, help="supply ramp time (s)")
    parser.add_argument("--out", default="build/bias_ramp", help="run folder of the ramp")
    parser.add_argument("--netlist", help="a rendered or extracted dubsy_bias to ramp, with the code of "
                        "design/trim_table.csv, in place of a bias sized afresh")
    parser.add_argument("--schematic", default="cells/dubsy_bias.spice", help="names the probed devices of --netlist")
    parser.add_argument("--corner", help="a corner of the limits file, in place of --process, --res, --temp, --vdd")
    args = parser.parse_args(argv)

    if args.netlist:
        try:
            corners = {row["name"]: row for row in targets.spec_corners(args.limits)}
            if args.corner and args.corner not in corners:
                raise bias.BiasError(f"no corner {args.corner} in {args.limits}")
            corner = bias.read_corner(corners[args.corner] if args.corner else _corner(args))
            code = codes.trim_code(corner["process"], corner["res"])
            text = name_devices(Path(args.netlist).read_text(), Path(args.schematic).read_text())
            figures = ramp(text, corner, code, Path(args.out) / corner["name"], rise=args.rise)
        except OSError as error:
            print(f"ramp: cannot read {error.filename}", file=sys.stderr)
            return 2
        except (bias.BiasError, codes.CodeError, targets.TargetError, spice.SpiceError) as error:
            print(f"ramp: {error}", file=sys.stderr)
            return 1
        report(corner, code, args.rise, figures)
        return 0

    try:
        core, corners = bias.read_inputs(args.sizes, args.limits)
    except bias.BiasError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    try:
        result = bias.size_bias(core, corners, tables=args.tables, passives=args.passives)
        corner = bias.read_corner(_corner(args))
        code = result.code(corner)
        text = netlist.render("dubsy_bias", dict(core, bias=result.sizes), args.sizes)
        figures = ramp(text, corner, code, Path(args.out) / corner["name"], rise=args.rise)
    except (bias.BiasError, spice.SpiceError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    report(corner, code, args.rise, figures)
    return 0


def report(corner, code, rise, figures):
    print(f"ramp {corner['name']}, code {code}, 0 to {corner['vdd']:g} V in {rise * 1e6:g} us:")
    if figures["kick_on"] is None:
        print(f"  kick device never above 1 % of the branch, peak {figures['kick_peak'] * 1e9:.3f} nA")
    else:
        print(f"  kick device above 1 % of the branch from {figures['kick_on'] * 1e6:.2f} us "
              f"({figures['vdd_on']:.3f} V) to {figures['kick_release'] * 1e6:.2f} us "
              f"({figures['vdd_release']:.3f} V), peak {figures['kick_peak'] * 1e6:.3f} uA")
    print(f"  branch reaches 90 % at {figures['branch_90'] * 1e6:.2f} us and settles at "
          f"{figures['branch_final'] * 1e6:.3f} uA, cell {figures['supply_final'] * 1e6:.1f} uA")
    print(f"  afterwards the kick device carries {figures['kick_final'] * 1e9:.4f} nA (largest "
          f"{figures['kick_late'] * 1e9:.4f} nA) and the sense PMOS {figures['sense_final'] * 1e9:.4f} nA")


if __name__ == "__main__":
    sys.exit(main())
