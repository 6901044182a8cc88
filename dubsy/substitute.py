"""python -m dubsy.substitute: the block's benches with extracted cells in place of their schematics."""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import sizes, spice, targets
from .benches import __main__ as benches
from .benches import codes, post

CELLS = ("dubsy_bias", "dubsy_doublet", "dubsy_quad", "dubsy_loads", "dubsy_mixer")
FIGURES = {"conversion": ("gain_db",), "twotone": ("iip3_dbm",), "ifband": ("f3db_lop_mhz", "f3db_lon_mhz"),
           "supply": ("idd_ma",), "transconductance": ("gm_error_pct",)}
FIELDS = ("corner", "trim_code", "figure", "schematic", "substituted", "difference")


class SubstituteError(RuntimeError):
    pass


def subcircuit(text, path):
    """The lines of the one subcircuit in a netlist, with its name and ports."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise SubstituteError(f"{path} holds {len(heads)} subcircuits, not one")
    words = lines[heads[0]].split()
    if len(words) < 3 or not lines[-1].lower().startswith(".ends"):
        raise SubstituteError(f"{path}: the subcircuit has no name, no ports or no .ends")
    return words[1], words[2:], lines[heads[0]:]


def read_cell(path, kind):
    try:
        return subcircuit(path.read_text(), path)
    except OSError:
        raise SubstituteError(f"{kind} {path} is missing") from None


def compose(cells_folder, extracted_folder, substituted):
    """The block's cells, with each named cell taken from its extracted netlist."""
    blocks = []
    for cell in CELLS:
        schematic = Path(cells_folder) / f"{cell}.spice"
        name, ports, lines = read_cell(schematic, "schematic")
        if name != cell:
            raise SubstituteError(f"{schematic} holds {name}, not {cell}")
        if cell in substituted:
            extracted = Path(extracted_folder) / f"{cell}.spice"
            name, extracted_ports, lines = read_cell(extracted, "extracted netlist")
            if name != cell or extracted_ports != ports:
                raise SubstituteError(f"{extracted} holds {name} {' '.join(extracted_ports)}, "
                                      f"not {cell} {' '.join(ports)}")
        blocks.append("\n".join(lines))
    unknown = sorted(set(substituted) - set(CELLS))
    if unknown:
        raise SubstituteError(f"no cell {', '.join(unknown)} in the block")
    return f"* dubsy_mixer with {', '.join(substituted) or 'no'} extracted cells\n" + "\n\n".join(blocks) + "\n"


def header(corner, klu=False):
    # KLU solves the matrix of an extracted cell's thousands of wiring nodes about four times faster
    return spice.corner_header(corner["name"], corner["process"], corner["res"], corner["cap"], corner["temp"],
                               corner["vdd"], [".options klu"] if klu else [])


def run_one(job):
    """One bench at one corner on one netlist; its figures, or the error."""
    variant, bench, corner, netlist, folder, sheet, table, sizes_path, klu = job
    # ngspice runs inside the folder, so the included files are named from the root
    folder = (Path(folder) / variant / bench / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, klu))
    (folder / "cells.spice").write_text(netlist)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_PROCESS": corner["process"],
                   "SIGNOFF_RES": corner["res"]}
    try:
        return {"figures": benches.run(bench, environment, sheet, table, sizes_path)}
    except (benches.BenchError, codes.CodeError, post.PostError, sizes.SizesError, spice.SpiceError,
            targets.TargetError) as error:
        return {"error": f"{variant} {bench} {corner['name']}: {error}"}


def table_rows(jobs, results):
    """One row a figure and corner, the schematic beside the substituted block."""
    found = {}
    for job, result in zip(jobs, results):
        variant, bench, corner = job[0], job[1], job[2]["name"]
        for figure in FIGURES[bench]:
            value = result["figures"].get(figure)
            if value is None:
                raise SubstituteError(f"{variant} {bench} {corner} printed no {figure}")
            entry = found.setdefault((corner, figure), {"trim_code": result["figures"]["trim_code"]})
            entry[variant] = value
    rows = []
    for (corner, figure), entry in found.items():
        if "schematic" not in entry or "substituted" not in entry:
            raise SubstituteError(f"{figure} at {corner} was not read on both netlists")
        rows.append({"corner": corner, "trim_code": entry["trim_code"], "figure": figure,
                     "schematic": entry["schematic"], "substituted": entry["substituted"],
                     "difference": entry["substituted"] - entry["schematic"]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.substitute", description=__doc__)
    parser.add_argument("--cells", default="dubsy_doublet,dubsy_loads", help="cells taken from their extraction")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--benches", default="conversion,twotone,ifband")
    parser.add_argument("--corners", default="tt,slow_hot,fast_hot_high_res")
    parser.add_argument("--targets", default="targets/mixer.yaml")
    parser.add_argument("--limits", default="signoff/mixer.limits.toml")
    parser.add_argument("--table", default=codes.TABLE)
    parser.add_argument("--sizes", default=str(benches.SIZES))
    parser.add_argument("--runs", default="build/substitute")
    parser.add_argument("--out", default="reports/extracted_benches.csv")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--klu", action="store_true", help="solve with KLU, on both netlists")
    args = parser.parse_args(argv)

    cells = [cell for cell in args.cells.split(",") if cell]
    names = [name for name in args.benches.split(",") if name]
    wanted = [name for name in args.corners.split(",") if name]
    try:
        unknown = sorted(set(names) - set(FIGURES))
        if unknown:
            raise SubstituteError(f"no bench {', '.join(unknown)}; the benches read here are {', '.join(FIGURES)}")
        corners = {corner["name"]: corner for corner in targets.spec_corners(args.limits)}
        missing = [name for name in wanted if name not in corners]
        if missing:
            raise SubstituteError(f"no corner {', '.join(missing)} in {args.limits}")
        netlists = {"schematic": compose(args.schematics, args.extracted, []),
                    "substituted": compose(args.schematics, args.extracted, cells)}
    except (SubstituteError, targets.TargetError) as error:
        print(f"substitute: {error}", file=sys.stderr)
        return 2

    jobs = [(variant, bench, corners[name], netlist, args.runs, args.targets, args.table, args.sizes, args.klu)
            for variant, netlist in netlists.items() for bench in names for name in wanted]
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run_one, jobs))
    failed = [result["error"] for result in results if "error" in result]
    if failed:
        for error in failed:
            print(f"substitute: {error}", file=sys.stderr)
        return 1
    try:
        rows = table_rows(jobs, results)
    except SubstituteError as error:
        print(f"substitute: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.write(f"# generated by python -m dubsy.substitute --cells {','.join(cells)} --benches {','.join(names)} "
                     f"--corners {','.join(wanted)}{' --klu' if args.klu else ''}\n")
        writer = csv.DictWriter(stream, FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    for row in rows:
        print(f"substitute: {row['corner']:<18} {row['figure']:<13} schematic {row['schematic']:9.4g}  "
              f"with {'+'.join(cell.removeprefix('dubsy_') for cell in cells)} extracted {row['substituted']:9.4g}  "
              f"difference {row['difference']:+.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
