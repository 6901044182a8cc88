import csv
import math
from pathlib import Path

import pytest

from dubsy import spice
from dubsy.benches import __main__ as benches
from dubsy.benches import codes, post
from dubsy.trim import __main__ as trim
from dubsy.trim import pick, sweep, table
from dubsy.trim.pick import PickError
from dubsy.trim.sweep import SweepError
from dubsy.trim.table import TableError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design/trim_table.csv"
REPORT = ROOT / "reports/trim_search.csv"
SIZES = ROOT / "design/sizes.yaml"
TARGETS = ROOT / "targets/mixer.yaml"
LIMITS = ROOT / "signoff/mixer.limits.toml"
WINDOW_PCT = 5.0
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-45, 27, 85)
ROWS = [sweep.Row(process, res) for process in ("tt", "ss", "ff") for res in ("typ", "bcs", "wcs")]

# rows whose gm spread over supply and temperature is wider than the window (dubsy:miss:trim_residual)
SPREAD_ROWS = {"ss_typ", "ss_wcs"}


def committed(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def target_ms():
    return benches.plan_of(TARGETS, SIZES).gm_target_ms


def sweep_errors():
    """row name -> code -> gm errors in %, read from the committed report without the product's reader."""
    target = target_ms()
    found = {}
    for entry in committed(REPORT):
        readings = [float(value) for key, value in entry.items() if key.startswith("gm_ms_")]
        errors = [100 * (gm / target - 1) for gm in readings]
        found.setdefault(f"{entry['process']}_{entry['res']}", {})[int(entry["code"])] = errors
    return found


def minimax(errors):
    """Separate reference: smallest largest |error|, the lower code on a tie."""
    best = None
    for code in sorted(errors):
        largest = max(abs(value) for value in errors[code])
        if best is None or largest < best[1]:
            best = (code, largest)
    return best[0]


def table_rows():
    return {f"{entry['process']}_{entry['res']}": entry for entry in committed(TABLE)}


# committed table against the committed sweep

def test_report_holds_every_code_at_every_point():
    errors = sweep_errors()
    assert sorted(errors) == sorted(row.name for row in ROWS)
    for codes_of_row in errors.values():
        assert sorted(codes_of_row) == list(range(16))
        assert all(len(values) == len(SUPPLIES) * len(TEMPERATURES) for values in codes_of_row.values())


@pytest.mark.parametrize("row", [row.name for row in ROWS])
def test_table_code_is_minimax_of_sweep(row):
    assert int(table_rows()[row]["code"]) == minimax(sweep_errors()[row])


@pytest.mark.parametrize("row", [row.name for row in ROWS])
def test_picker_takes_minimax_of_sweep(row):
    errors = sweep_errors()[row]
    found, expected = pick.pick_code(errors), minimax(errors)
    assert found == expected, f"{row}: the picker takes code {found}, not the minimax code {expected}"


@pytest.mark.parametrize("row", [
    pytest.param(row.name, marks=pytest.mark.xfail(
        strict=True, reason="dubsy:miss:trim_residual, the row's spread is wider than the window"))
    if row.name in SPREAD_ROWS else row.name
    for row in ROWS])
def test_row_inside_window_with_its_code(row):
    code = int(table_rows()[row]["code"])
    worst = max(abs(value) for value in sweep_errors()[row][code])
    assert worst <= WINDOW_PCT, f"{row}: code {code} leaves {worst:.3f} %"


@pytest.mark.parametrize("row", [row.name for row in ROWS])
def test_search_matches_sweep_in_fewer_than_16(row):
    errors = sweep_errors()[row]
    code, evaluations = pick.search(lambda candidate: errors[candidate], 4)
    assert code == minimax(errors)
    assert evaluations < 16
    entry = table_rows()[row]
    assert (int(entry["search_code"]), int(entry["search_evaluations"])) == (code, evaluations)


# the picker on synthetic rows

@pytest.mark.parametrize("minimax_code, best_code", [(3, 4), (4, 3)])
def test_minimax_beats_best_corner_in_both_orders(minimax_code, best_code):
    # best_code holds one corner at 0.1 % and another at 4.9 %; minimax_code holds 2 % at both
    errors = {best_code: [-0.1, 4.9], minimax_code: [-2.0, 2.0]}
    found = pick.pick_code(errors)
    assert found == minimax_code, f"the picker takes code {found}, not the minimax code {minimax_code}"


@pytest.mark.parametrize("values", [[-4.0, 1.0], [1.0, -4.0]])
def test_worst_takes_largest_magnitude_in_both_orders(values):
    assert pick.worst(values) == 4.0


def test_tie_goes_to_lower_code():
    assert pick.pick_code({6: [2.0, -1.0], 5: [-2.0, 1.0]}) == 5


def test_picker_refuses_no_code_or_no_error():
    with pytest.raises(PickError, match="no code"):
        pick.pick_code({})
    with pytest.raises(PickError, match="no gm error"):
        pick.pick_code({0: []})


def test_search_counts_each_code_once():
    calls = []

    def evaluate(code):
        calls.append(code)
        return [code - 7.2, code - 6.8]

    assert pick.search(evaluate, 4) == (7, len(calls))
    assert len(set(calls)) == len(calls) <= 5


# synthetic sweeps through the step's own judge

def gm_of(target, row, code, vdd, temp, slope_pct=3.0, offset_pct=None):
    if offset_pct is None:
        offset_pct = {"tt": 0.0, "ss": -6.0, "ff": 6.0}[row.process] + {"typ": 0.0, "bcs": 9.0, "wcs": -9.0}[row.res]
    spread = 0.02 * (vdd - 1.2) / 0.12 - 0.02 * temp / 85
    return target * (1 + (offset_pct + slope_pct * (code - 8)) / 100 + spread)


def write_sweep(path, target, gm=gm_of, drop=(), rows=ROWS, codes_of_row=range(16)):
    fields = table.report_fields(SUPPLIES, TEMPERATURES)
    fields = [field for field in fields if field not in drop]
    with open(path, "w", newline="") as stream:
        stream.write("# test sweep\n")
        writer = csv.DictWriter(stream, fields, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            for code in codes_of_row:
                entry = {"process": row.process, "res": row.res, "code": code, "worst_error_pct": ""}
                for temp in TEMPERATURES:
                    for vdd in SUPPLIES:
                        entry[table.point_column(vdd, temp)] = f"{gm(target, row, code, vdd, temp):.6g}"
                writer.writerow(entry)


def judge(tmp_path, capsys, report):
    out = tmp_path / "table.csv"
    status = trim.main(["--targets", str(TARGETS), "--limits", str(LIMITS), "--sizes", str(SIZES),
                        "--report", str(report), "--out", str(out), "--judge"])
    return status, capsys.readouterr(), out


def test_synthetic_sweep_picks_each_row(tmp_path, capsys):
    report = tmp_path / "sweep.csv"
    write_sweep(report, target_ms())
    status, printed, out = judge(tmp_path, capsys, report)
    assert status == 0
    found = {f"{entry['process']}_{entry['res']}": int(entry["code"]) for entry in committed(out)}
    # offsets of -15 to +15 % over 3 % a code
    assert found == {"tt_typ": 8, "tt_bcs": 5, "tt_wcs": 11, "ss_typ": 10, "ss_bcs": 7, "ss_wcs": 13,
                     "ff_typ": 6, "ff_bcs": 3, "ff_wcs": 9}
    assert "MISS" not in printed.out and "OUTSIDE" not in printed.out


def test_row_past_ladder_reach_is_pinned_and_exits_zero(tmp_path, capsys):
    # gm 40 % high at every code of every row: code 0 is nearest, and outside
    report = tmp_path / "sweep.csv"
    write_sweep(report, target_ms(), gm=lambda target, row, code, vdd, temp: gm_of(target, row, code, vdd, temp,
                                                                                    offset_pct=64.0))
    status, printed, out = judge(tmp_path, capsys, report)
    assert status == 0
    assert {entry["code"] for entry in committed(out)} == {"0"}
    assert {entry["status"] for entry in committed(out)} == {"pinned"}
    assert printed.out.count("OUTSIDE") == 9


def test_search_difference_is_printed_as_miss(tmp_path, capsys):
    # a notch at code 2 that successive approximation on the mid-range never visits
    def notched(target, row, code, vdd, temp):
        if code == 2:
            return target
        return target * (1 + 0.2 + 0.01 * code)

    report = tmp_path / "sweep.csv"
    write_sweep(report, target_ms(), gm=notched)
    status, printed, out = judge(tmp_path, capsys, report)
    assert status == 0
    assert {entry["code"] for entry in committed(out)} == {"2"}
    assert printed.out.count("MISS") == 9
    assert "the search takes code 0, the exhaustive sweep 2" in printed.out


@pytest.mark.parametrize("drop, message", [
    (["gm_ms_1.32V_-45C", "gm_ms_1.32V_27C", "gm_ms_1.32V_85C"], "no reading at 1.32V, -45C"),
    (["gm_ms_1.08V_85C", "gm_ms_1.2V_85C", "gm_ms_1.32V_85C"], "no reading at 1.08V, 85C"),
], ids=["missing-supply", "missing-temperature"])
def test_sweep_missing_supply_or_temperature_fails(tmp_path, drop, message):
    report = tmp_path / "sweep.csv"
    write_sweep(report, target_ms(), drop=drop)
    with pytest.raises(TableError, match=message):
        table.read_sweep(report, ROWS, SUPPLIES, TEMPERATURES, 4, target_ms())


def edited(tmp_path, old, new):
    report = tmp_path / "sweep.csv"
    write_sweep(report, 3.823)
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new, 1))
    return report


@pytest.mark.parametrize("old, new, message", [
    ("\ntt,typ,15,", "\ntt,typ,16,", "has code 16, outside 0 to 15"),
    ("\ntt,typ,3,", "\ntt,typ,three,", "not a number"),
    ("\ntt,typ,3,", "\ntt,typ,4,", "tt_typ has code 4 twice"),
    ("\nff,wcs,", "\nfs,wcs,", "fs_wcs, which is not a row of the target sheet"),
], ids=["code-past-15", "garbled-code", "code-twice", "unknown-row"])
def test_garbled_sweep_fails(tmp_path, old, new, message):
    report = edited(tmp_path, old, new)
    with pytest.raises(TableError, match=message):
        table.read_sweep(report, ROWS, SUPPLIES, TEMPERATURES, 4, 3.823)


def test_infinite_reading_fails(tmp_path):
    def blown(target, row, code, vdd, temp):
        return math.inf if (row.name, code, vdd, temp) == ("tt_typ", 3, 1.2, 27) else target

    report = tmp_path / "sweep.csv"
    write_sweep(report, 3.823, gm=blown)
    with pytest.raises(TableError, match=r"data row 4 \(tt_typ\) has a reading that is not finite"):
        table.read_sweep(report, ROWS, SUPPLIES, TEMPERATURES, 4, 3.823)


def test_sweep_missing_row_fails(tmp_path):
    report = tmp_path / "sweep.csv"
    write_sweep(report, 3.823, rows=ROWS[:-1])
    with pytest.raises(TableError, match="ff_wcs has no reading for code 0, 1"):
        table.read_sweep(report, ROWS, SUPPLIES, TEMPERATURES, 4, 3.823)


def test_missing_sweep_fails(tmp_path, capsys):
    status, printed, _ = judge(tmp_path, capsys, tmp_path / "absent.csv")
    assert status == 1
    assert "trim:" in printed.err and "absent.csv" in printed.err


# the sweep deck

def test_sweep_refuses_a_swept_value_it_cannot_alter():
    with pytest.raises(SweepError, match="not a plain source"):
        sweep.swept_sources("Vdd vdd 0 {vdd}\nRtop vdd a {1k * vdd}\n")
    with pytest.raises(SweepError, match="no source"):
        sweep.swept_sources("Vdd vdd 0 1.2\n")


def test_source_values_follow_the_point():
    point = sweep.Point(1.08, 27, 0b1010)
    assert sweep.source_value("vdd", point) == 1.08
    assert sweep.source_value("bit1 * vdd", point) == 1.08
    assert sweep.source_value("bit2 * vdd", point) == 0.0


def test_composed_sweep_alters_every_point():
    points = sweep.points_of((1.08, 1.32), (-45, 85), 4)
    text = sweep.compose(ROWS[0], points, benches.plan_of(TARGETS, SIZES), ["header.spice", "cells.spice"])
    assert text.count("option temp=") == len(points) == 64
    assert text.count("alter vtrim3 dc=1.32") == 2 * 8
    assert "point63.dat" in text and "transconductance.dat" not in text.split(".control")[1]


def test_sweep_points_equal_fresh_bench_runs(tmp_path):
    """Two points of one sweep deck against the shipped deck run alone at each point (a second simulation)."""
    plan = benches.plan_of(TARGETS, SIZES)
    row = sweep.Row("ss", "wcs")
    points = [sweep.Point(1.2, 27, 8), sweep.Point(1.32, -45, 12)]
    cells = sweep.cells_text(ROOT / "cells")
    swept = sweep.run_row(row, points, plan, cells, tmp_path / "sweep")

    for index, point in enumerate(points):
        folder = tmp_path / f"alone{index}"
        folder.mkdir()
        (folder / "header.spice").write_text(sweep.header(row, point))
        (folder / "cells.spice").write_text(cells)
        deck = benches.compose(benches.DECKS / "transconductance.sp", ["header.spice", "cells.spice"], point.code,
                               plan)
        spice.run(deck, folder, "alone")
        alone = post.transconductance(folder, plan)["gm_ms"]
        assert math.isclose(swept[index], alone, rel_tol=1e-6), (point, swept[index], alone)

    # the committed sweep holds the same reading at the second point
    entry = next(entry for entry in committed(REPORT)
                 if (entry["process"], entry["res"], entry["code"]) == ("ss", "wcs", "12"))
    assert math.isclose(float(entry[table.point_column(1.32, -45)]), swept[1], rel_tol=1e-5)


def test_codes_read_from_trim_table():
    for name, entry in table_rows().items():
        assert codes.trim_code(entry["process"], entry["res"], TABLE) == int(entry["code"])
