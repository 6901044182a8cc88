#!/usr/bin/env python3
"""Closure study: the shipped bench decks on variants of the rendered block, one folder a run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dubsy import plates, spice, targets
from dubsy.benches import codes, post
from dubsy.benches.__main__ import DECKS, compose

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = HERE / "runs"
BENCHES = ("conversion", "twotone", "ifband", "supply", "margins")
FIELDS = ("point", "corner", "code", "gain_db", "iip3_dbm", "iip3_raw_dbm", "f3db_mhz", "idd_ma",
          "switch_margin_mv", "sink_margin_mv", "doublet_margin_mv", "tail_margin_mv", "source_mean_v",
          "source_swing_mv", "if_mean_v", "locm_v", "bleed_cascode_margin_mv", "bleed_main_margin_mv")

# nodes that a point may load, as (cell, nets) of the rendered netlist
LOADED_NODES = {
    "fold": ("dubsy_doublet", ("drain_p", "drain_n")),
    "tail": ("dubsy_doublet", ("tail_a", "tail_b")),
    "source": ("dubsy_mixer", ("sp", "sn")),
    "if": ("dubsy_mixer", ("ifp", "ifn")),
}


# the first bleed unit of ifp, main device and cascode where it has one, where the cells have bleed sources
def bleed_probes(devices):
    saves, measures = [], []
    for device in devices:
        vector = f"@n.xmixer.xloads.x{device.lower()}.nsg13_lv_pmos"
        saves.append(f"save {vector}[vds] {vector}[vdss]")
        name = "bleed_cascode" if device.startswith("C") else "bleed_main"
        measures += [f"let {name} = abs({vector}[vds]) - abs({vector}[vdss])", f"meas tran {name}_margin min {name}"]
    return "\n".join(saves) + "\n", "\n".join(measures) + "\n"


class StudyError(RuntimeError):
    pass


def load_points(path=HERE / "points.toml"):
    with open(path, "rb") as stream:
        points = tomllib.load(stream)["point"]
    return {point["name"]: point for point in points}


def subcircuits(text):
    """Each subcircuit's lines by name, in the order of the file."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def variant(cells, point):
    """The rendered cells with the point's edits, as one netlist text with dubsy_mixer on top."""
    text = "\n".join(Path(cells, f"{name}.spice").read_text() for name in
                     ("dubsy_bias", "dubsy_doublet", "dubsy_quad", "dubsy_loads", "dubsy_mixer"))
    blocks = subcircuits(text)

    # loads and IF capacitors
    loads = "\n".join(blocks["dubsy_loads"])
    if "load_scale" in point:
        loads = re.sub(r"(XRload_[pn] \S+ \S+ \S+ rppd w=\S+ l=)([0-9.]+)u",
                       lambda match: f"{match.group(1)}{float(match.group(2)) * point['load_scale']:.4f}u", loads)
    if "if_cap_area_scale" in point:
        side = math.sqrt(point["if_cap_area_scale"])
        loads = re.sub(r"(XCif \S+ \S+ cap_cmim w=)([0-9.]+)u l=([0-9.]+)u",
                       lambda match: f"{match.group(1)}{float(match.group(2)) * side:.4f}u "
                                     f"l={float(match.group(3)) * side:.4f}u", loads)
    if point.get("bleed_single"):
        loads = "\n".join(line for line in loads.splitlines() if not line.startswith("XCbleed_"))
        loads = re.sub(r"^(XPbleed_([pn])\d+) mbleed_[pn] ", lambda match: f"{match.group(1)} if{match.group(2)} ", loads,
                       flags=re.M)
    if point.get("bleed_removed"):
        loads = "\n".join(line for line in loads.splitlines() if not re.match(r"X[PC]bleed_", line))
    blocks["dubsy_loads"] = loads.splitlines()

    # added capacitance to ground, and the coupling capacitors' bottom plates
    added = {name: point.get("caps_ff", {}).get(name, 0.0) * 1e-15 for name in LOADED_NODES}
    if point.get("plates"):
        side = float(re.search(r"XCcouple_p \S+ \S+ cap_cmim w=([0-9.]+)u", "\n".join(blocks["dubsy_doublet"])).group(1))
        added["source"] += plates.plate_farad(side)
    for name, farad in added.items():
        if not farad:
            continue
        cell, nets = LOADED_NODES[name]
        ground = "vss"
        lines = [f"Cadded_{name}_{net} {net} {ground} {farad:.6g}" for net in nets]
        blocks[cell] = blocks[cell][:-1] + lines + blocks[cell][-1:]

    # the top cell, with locm through the point's law and the loads on their own supply if asked; the gate
    # line of the bias reaches the loads where the rendered cells have bleed sources
    gate = "pbias" if "pbias" in blocks["dubsy_loads"][0].split() else ""
    loads_gate = "pbias_loads" if gate and point.get("bleed_buffered") else gate
    top = [
        ".subckt dubsy_mixer vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm",
        f"Xbias vdd vss trim0 trim1 trim2 trim3 nbias {gate} rfcm locm_bias dubsy_bias".replace("  ", " "),
        "Xdoublet rfp rfn sp sn nbias vdd vss dubsy_doublet",
        "Xquad ifp ifn lop lon sp sn vss dubsy_quad",
        f"Xloads ifp ifn {loads_gate} {'vload' if 'loads_vdd_v' in point else 'vdd'} vss dubsy_loads".replace("  ", " "),
    ]
    slope = point.get("locm_slope", 0.0)
    pivot = point.get("locm_pivot_v", 1.2)
    shift = point.get("locm_shift_v", 0.0)
    top.append(f"Elocm_law locm vss vol='v(locm_bias,vss) + {slope:g} * (v(vdd,vss) - {pivot:g}) + {shift:g}'")
    if loads_gate == "pbias_loads":
        top.append("Ebleed_gate pbias_loads vss pbias vss 1")
    if "loads_vdd_v" in point:
        top.append(f"Vload vload vss dc {point['loads_vdd_v']:g}")
    if point.get("bleed_ua"):
        top += [f"Ibleed_p vdd ifp dc {point['bleed_ua'] * 1e-6:g}", f"Ibleed_n vdd ifn dc {point['bleed_ua'] * 1e-6:g}"]
    top += [line for line in blocks["dubsy_mixer"] if line.startswith("Cadded_")]
    top.append(".ends dubsy_mixer")
    blocks["dubsy_mixer"] = top
    return "\n".join("\n".join(lines) for lines in blocks.values()) + "\n"


def header(corner):
    models = spice.kit_models() / "models"
    return "\n".join([
        f"* {corner['name']}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        "",
    ])


def margins(folder, bleed=()):
    """Least vds - vdss of the on switch, the sink, a doublet device and a tail over the window, with the
    switch-source and IF levels, and of the bleed unit's devices where there are bleed sources."""
    found = spice.values((Path(folder) / "margins.out").read_text())
    names = ("switch_margin", "sink_margin", "doublet_margin", "tail_margin", "source_mean", "source_high",
             "source_low", "if_mean", "locm")
    names += tuple("bleed_cascode_margin" if device.startswith("C") else "bleed_main_margin" for device in bleed)
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{folder}: margins.out has no {', '.join(missing)}")
    return {
        "switch_margin_mv": 1e3 * found["switch_margin"], "sink_margin_mv": 1e3 * found["sink_margin"],
        "doublet_margin_mv": 1e3 * found["doublet_margin"], "tail_margin_mv": 1e3 * found["tail_margin"],
        "source_mean_v": found["source_mean"], "source_swing_mv": 1e3 * (found["source_high"] - found["source_low"]),
        "if_mean_v": found["if_mean"], "locm_v": found["locm"],
        **{f"{name}_mv": 1e3 * found[name] for name in names[9:]},
    }


def run_one(job):
    point, corner, bench, cells, sizing, sheet, limits = job
    folder = RUNS / point["name"] / corner["name"] / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(variant(cells, point))
    code = codes.trim_code(corner["process"], corner["res"], sizing)
    plan = post.Plan.from_targets(targets.load(sheet, limits=limits))
    deck_path = HERE / "margins.sp" if bench == "margins" else DECKS / f"{bench}.sp"
    deck = compose(deck_path, [folder / "header.spice", folder / "cells.spice"], code, plan)
    devices = re.findall(r"^X([PC]bleed_p1) ", (folder / "cells.spice").read_text(), flags=re.M)
    if bench == "margins" and devices:
        saves, measures = bleed_probes(devices)
        deck = deck.replace("* bleed\n", saves).replace("* bleed margins\n", measures)
    try:
        spice.run(deck, folder, bench)
        figures = margins(folder, devices) if bench == "margins" else post.READERS[bench](folder, plan)
    except (spice.SpiceError, post.PostError, StudyError) as error:
        return point["name"], corner["name"], bench, code, {"error": str(error)}
    return point["name"], corner["name"], bench, code, figures


def merge(rows, path):
    kept = []
    if path.exists():
        with open(path) as stream:
            kept = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    fresh = {(row["point"], row["corner"]) for row in rows}
    kept = [row for row in kept if (row["point"], row["corner"]) not in fresh] + rows
    with open(path, "w", newline="") as stream:
        stream.write("# generated by study/closure/closure.py\n")
        writer = csv.DictWriter(stream, FIELDS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in kept:
            writer.writerow(row)


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="+")
    parser.add_argument("--corners", default="")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--codes", default=str(ROOT / codes.TABLE))
    parser.add_argument("--targets", default=str(ROOT / "targets/mixer.yaml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/mixer.limits.toml"))
    parser.add_argument("--results", default=str(HERE / "results.csv"))
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)

    points = load_points()
    unknown = [name for name in args.points if name not in points]
    if unknown:
        print(f"closure: no point {', '.join(unknown)} in points.toml", file=sys.stderr)
        return 2
    corners = targets.spec_corners(args.limits)
    if args.corners:
        corners = [corner for corner in corners if corner["name"] in args.corners.split(",")]
    benches = args.benches.split(",")
    jobs = [(points[name], corner, bench, args.cells, args.codes, args.targets, args.limits)
            for name in args.points for corner in corners for bench in benches]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(run_one, jobs))

    rows = {}
    failed = False
    for point, corner, bench, code, figures in done:
        row = rows.setdefault((point, corner), {"point": point, "corner": corner, "code": code})
        if "error" in figures:
            print(f"closure: {point} {corner} {bench}: {figures['error']}", file=sys.stderr)
            failed = True
            continue
        if bench == "ifband":
            figures = {"f3db_mhz": min(figures["f3db_mhz"])}
        row.update({key: value for key, value in figures.items() if key in FIELDS})
    ordered = [{key: cell(value) for key, value in row.items()} for row in rows.values()]
    for row in ordered:
        print("  ".join(f"{key} {row.get(key, '')}" for key in FIELDS))
    merge(ordered, Path(args.results))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
