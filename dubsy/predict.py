"""python -m dubsy.predict: the sizer's predicted figures against the schematic benches of signoff."""

import argparse
import csv
import math
import sys

from . import csvfile, targets
from .benches import codes

# tolerances of doc/sizing.rst, fixed before the first comparison; "relative" ones are fractions
TOLERANCES = {
    "gain": {"predicted": "gain_db", "unit": "dB", "tolerance": 1.0, "relative": False},
    "current": {"predicted": "idd_ma", "unit": "mA", "tolerance": 0.05, "relative": True},
    "iip3": {"predicted": "iip3_dbm", "unit": "dBm", "tolerance": 2.0, "relative": False, "difference_unit": "dB"},
    "if_corner": {"predicted": "if_corner_mhz", "unit": "MHz", "tolerance": 0.03, "relative": True},
}
FIELDS = ["corner", "sizer_code", "bench_code", "figure", "unit", "predicted", "measured", "difference", "tolerance", "status"]


class PredictError(ValueError):
    pass


def _rows(path, columns):
    try:
        return csvfile.rows(path, columns)
    except csvfile.CsvError as error:
        raise PredictError(str(error)) from None


def _number(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PredictError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PredictError(f"{path}: {what} is not finite")
    return value


def predictions(path, corners):
    """The sizer's figure of each corner and row, from reports/sizing.csv."""
    columns = ["corner"] + [entry["predicted"] for entry in TOLERANCES.values()]
    rows = {}
    for row in _rows(path, columns):
        if row["corner"] in rows:
            raise PredictError(f"{path}: corner {row['corner']} is given twice")
        rows[row["corner"]] = row
    found = {}
    for corner in corners:
        if corner not in rows:
            raise PredictError(f"{path}: no prediction for corner {corner}")
        for figure, entry in TOLERANCES.items():
            column = entry["predicted"]
            found[corner, figure] = _number(rows[corner][column], path, f"{column} at {corner}")
    return found


def trim_codes(sizing_path, table_path, corners):
    """corner -> (the sizer's code, the code of the trim table that the benches read)."""
    sizer = {row["corner"]: row["code"] for row in _rows(sizing_path, ["corner", "code"])}
    found = {}
    for corner in corners:
        name = corner["name"]
        if name not in sizer:
            raise PredictError(f"{sizing_path}: no prediction for corner {name}")
        try:
            bench = codes.trim_code(corner["process"], corner["res"], table_path)
        except codes.CodeError as error:
            raise PredictError(str(error)) from None
        found[name] = (int(_number(sizer[name], sizing_path, f"code at {name}")), bench)
    return found


def readings(path, corners):
    """The schematic bench reading of each corner and row, from signoff's spec/values.csv."""
    found = {}
    for row in _rows(path, ["row", "where", "value", "unit", "netlist"]):
        if row["netlist"] != "schematic" or row["row"] not in TOLERANCES:
            continue
        key = (row["where"], row["row"])
        if row["unit"] != TOLERANCES[row["row"]]["unit"]:
            raise PredictError(f"{path}: {row['row']} at {row['where']} is in {row['unit']!r}, "
                               f"expected {TOLERANCES[row['row']]['unit']}")
        if key in found:
            raise PredictError(f"{path}: {row['row']} at {row['where']} is given twice")
        found[key] = _number(row["value"], path, f"{row['row']} at {row['where']}")
    missing = [f"{figure} at {corner}" for corner in corners for figure in TOLERANCES if (corner, figure) not in found]
    if missing:
        raise PredictError(f"{path}: no schematic reading of {', '.join(missing)}; run the benches first")
    return found


def compare(predicted, measured, corners, trim=None):
    """One row a corner and figure; a relative tolerance is held against the measured figure."""
    table = []
    for corner in corners:
        sizer_code, bench_code = (trim or {}).get(corner, ("", ""))
        for figure, entry in TOLERANCES.items():
            model, bench = predicted[corner, figure], measured[corner, figure]
            difference = model - bench
            if entry["relative"]:
                if bench == 0:
                    raise PredictError(f"{figure} at {corner} reads 0 {entry['unit']}, "
                                       "against which no relative difference can be taken")
                difference /= abs(bench)
            table.append({
                "corner": corner,
                "sizer_code": sizer_code,
                "bench_code": bench_code,
                "figure": figure,
                "unit": entry["unit"],
                "predicted": model,
                "measured": bench,
                "difference": difference,
                "tolerance": entry["tolerance"],
                "status": "met" if abs(difference) <= entry["tolerance"] else "miss",
                "relative": entry["relative"],
                "difference_unit": entry.get("difference_unit", entry["unit"]),
            })
    return table


def _shown(row, key):
    """Figures in their unit; a difference and a tolerance in % where the tolerance is relative."""
    value = row[key]
    if key not in ("difference", "tolerance"):
        return f"{value:.4g}"
    unit = "%" if row["relative"] else row["difference_unit"]
    scaled = 100 * value if row["relative"] else value
    return f"{scaled:+.2f} {unit}" if key == "difference" else f"{scaled:.2f} {unit}"


def write(table, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in table:
            writer.writerow({key: _shown(row, key) if key in ("predicted", "measured", "difference", "tolerance")
                             else row[key] for key in FIELDS})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.predict")
    parser.add_argument("--sizing", default="reports/sizing.csv")
    parser.add_argument("--values", default="build/signoff/mixer/spec/values.csv")
    parser.add_argument("--limits", default="signoff/mixer.limits.toml")
    parser.add_argument("--codes", default=str(codes.TABLE))
    parser.add_argument("--out", default="reports/prediction.csv")
    args = parser.parse_args(argv)

    try:
        rows = targets.spec_corners(args.limits)
        corners = [corner["name"] for corner in rows]
        trim = trim_codes(args.sizing, args.codes, rows)
        table = compare(predictions(args.sizing, corners), readings(args.values, corners), corners, trim)
        write(table, args.out, "python -m dubsy.predict " + " ".join(argv if argv is not None else sys.argv[1:]))
    except (PredictError, targets.TargetError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"predict: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 2

    misses = [row for row in table if row["status"] == "miss"]
    for row in misses:
        print(f"predict: miss: {row['figure']} at {row['corner']}: predicted {_shown(row, 'predicted')}, "
              f"measured {_shown(row, 'measured')} {row['unit']}, difference {_shown(row, 'difference')} "
              f"against {_shown(row, 'tolerance')}")
    print(f"predict: {len(table) - len(misses)} of {len(table)} figures within their tolerance, "
          f"{len(misses)} missed, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
