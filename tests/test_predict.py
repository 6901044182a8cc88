import csv
import subprocess
import sys
from pathlib import Path

import pytest

from dubsy import predict

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
CASES = ROOT / "tests" / "cases"
SIZING = CASES / "predict_sizing.csv"
VALUES = CASES / "predict_values.csv"

CORNERS = ["tt", "slow_hot", "slow_hot_high", "fast_cold", "slow_cold_low_res", "fast_hot_high_res"]
COLUMNS = {"gain": "gain_db", "iip3": "iip3_dbm", "current": "idd_ma", "if_corner": "if_corner_mhz"}
UNITS = {"gain": "dB", "iip3": "dBm", "current": "mA", "if_corner": "MHz"}
TOLERANCES = {"gain": 1.0, "iip3": 2.0, "current": 0.05, "if_corner": 0.03}
RELATIVE = {"current", "if_corner"}


def sizing_line(corner):
    return next(line for line in SIZING.read_text().splitlines() if line.startswith(corner + ","))


def predicted(corner, figure):
    lines = [line for line in SIZING.read_text().splitlines() if not line.startswith("#")]
    row = next(row for row in csv.DictReader(lines) if row["corner"] == corner)
    return float(row[COLUMNS[figure]])


def run(tmp_path, capsys, sizing=SIZING, values=VALUES, limits=LIMITS):
    out = tmp_path / "prediction.csv"
    code = predict.main(["--sizing", str(sizing), "--values", str(values),
                         "--limits", str(limits), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


def table(out):
    lines = out.read_text().splitlines()[1:]
    return {(row["corner"], row["figure"]): row for row in csv.DictReader(lines)}


def misses(printed):
    return [line for line in printed.splitlines() if line.startswith("predict: miss: ")]


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def bench_values(tmp_path, changes=None):
    """Readings equal to the predictions, apart from the (corner, figure) entries of changes."""
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for figure in COLUMNS:
            value = (changes or {}).get((corner, figure), predicted(corner, figure))
            lines.append(f"{figure},{corner},{value!r},{UNITS[figure]},schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# hand calculation

def test_hand_calculation_at_tt(tmp_path, capsys):
    # gain 11.71 - 10.48 = +1.23 dB, a miss
    # current (2.546 - 2.614) / 2.614 = -2.60 %, met
    code, printed, _, out = run(tmp_path, capsys)
    assert code == 0

    rows = table(out)
    gain = rows["tt", "gain"]
    assert (gain["predicted"], gain["measured"], gain["difference"], gain["tolerance"], gain["status"]) == \
        ("11.71", "10.48", "+1.23 dB", "1.00 dB", "miss")
    current = rows["tt", "current"]
    assert (current["predicted"], current["measured"], current["difference"], current["tolerance"],
            current["status"]) == ("2.546", "2.614", "-2.60 %", "5.00 %", "met")

    assert misses(printed) == [
        "predict: miss: gain at tt: predicted 11.71, measured 10.48 dB, difference +1.23 dB against 1.00 dB"]
    assert f"predict: 23 of 24 figures within their tolerance, 1 missed, written to {out}" in printed


def test_every_corner_and_figure_once(tmp_path, capsys):
    _, _, _, out = run(tmp_path, capsys)
    rows = table(out)
    assert len(rows) == 24
    assert set(rows) == {(corner, figure) for corner in CORNERS for figure in COLUMNS}
    assert all(row["unit"] == UNITS[figure] for (_, figure), row in rows.items())


# tolerance edges

@pytest.mark.parametrize("figure, difference, status", [
    ("gain", 0.99, "met"), ("gain", -0.99, "met"), ("gain", 1.01, "miss"), ("gain", -1.01, "miss"),
    ("iip3", 1.99, "met"), ("iip3", -1.99, "met"), ("iip3", 2.01, "miss"), ("iip3", -2.01, "miss"),
    ("current", 0.049, "met"), ("current", -0.049, "met"), ("current", 0.051, "miss"), ("current", -0.051, "miss"),
    ("if_corner", 0.029, "met"), ("if_corner", -0.029, "met"),
    ("if_corner", 0.031, "miss"), ("if_corner", -0.031, "miss"),
])
def test_tolerance_edges(tmp_path, capsys, figure, difference, status):
    # a positive difference has the prediction above the reading
    model = predicted("tt", figure)
    bench = model / (1 + difference) if figure in RELATIVE else model - difference
    values = bench_values(tmp_path, {("tt", figure): bench})

    code, printed, _, out = run(tmp_path, capsys, values=values)
    assert code == 0

    row = table(out)["tt", figure]
    shown = f"{100 * difference:+.2f}" if figure in RELATIVE else f"{difference:+.2f}"
    assert row["difference"].split()[0] == shown
    assert row["status"] == status
    expected = 1 if status == "miss" else 0
    assert len(misses(printed)) == expected
    assert all(line.startswith(f"predict: miss: {figure} at tt: ") for line in misses(printed))


@pytest.mark.parametrize("figure, fraction, status", [
    ("current", 0.052, "miss"), ("current", -0.049, "met"),
    ("if_corner", 0.0305, "miss"), ("if_corner", -0.0295, "met"),
])
def test_relative_difference_against_measured(tmp_path, capsys, figure, fraction, status):
    model = predicted("tt", figure)
    bench = model / (1 + fraction)

    # the case only counts if the predicted figure as divisor gives the other answer
    against_model = (model - bench) / model
    assert (abs(against_model) <= TOLERANCES[figure]) == (status == "miss")

    code, _, _, out = run(tmp_path, capsys, values=bench_values(tmp_path, {("tt", figure): bench}))
    assert code == 0
    row = table(out)["tt", figure]
    assert row["difference"] == f"{100 * fraction:+.2f} %"
    assert row["status"] == status


# other netlists

EXTRACTED = """\
gain,tt,9.0,dB,extracted
iip3,tt,-8.5,dBm,extracted
current,tt,3.4,mA,extracted
if_corner,tt,30.2,MHz,extracted
current,tt,2900,uA,extracted
gain,slow_hot,oops,dB,extracted
"""


def test_other_netlists_are_ignored(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.mkdir()
    _, printed, _, out = run(plain, capsys)

    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + EXTRACTED)
    code, printed_with, _, out_with = run(tmp_path, capsys, values=values)

    assert code == 0
    assert table(out_with) == table(out)
    assert misses(printed_with) == misses(printed)


def test_extracted_reading_does_not_stand_in(tmp_path, capsys):
    values = edited(tmp_path, VALUES, "gain,tt,10.48,dB,schematic\n", "gain,tt,10.48,dB,extracted\n")
    code, _, error, out = run(tmp_path, capsys, values=values)
    assert code == 2
    assert "no schematic reading of gain at tt" in error
    assert not out.exists()


# missing or garbled inputs

@pytest.mark.parametrize("source, old, new, message", [
    pytest.param(SIZING, sizing_line("fast_cold") + "\n", "", "no prediction for corner fast_cold",
                 id="corner-absent-from-sizing"),
    pytest.param(VALUES, "iip3,slow_hot,-3.6,dBm,schematic\n", "", "no schematic reading of iip3 at slow_hot",
                 id="figure-absent-from-values"),
    pytest.param(VALUES, "current,tt,2.614,", "current,tt,2.6l4,", "current at tt is not a number",
                 id="garbled-reading"),
    pytest.param(SIZING, ",11.71,", ",11.7l,", "gain_db at tt is not a number", id="garbled-prediction"),
    pytest.param(VALUES, "gain,fast_cold,10.71,", "gain,fast_cold,,", "gain at fast_cold is not a number",
                 id="empty-reading"),
    pytest.param(VALUES, "current,tt,2.614,", "current,tt,nan,", "current at tt is not finite",
                 id="nan-reading"),
    pytest.param(SIZING, ",43.89,", ",inf,", "if_corner_mhz at tt is not finite", id="infinite-prediction"),
    pytest.param(VALUES, "row,where,value,unit,netlist", "row,where,value,units,netlist", "no column unit",
                 id="values-column-missing"),
    pytest.param(SIZING, ",if_corner_mhz,", ",if_corner,", "no column if_corner_mhz",
                 id="sizing-column-missing"),
    pytest.param(VALUES, "current,tt,2.614,mA,", "current,tt,2614,uA,", "current at tt is in 'uA', expected mA",
                 id="wrong-unit"),
    pytest.param(VALUES, "offset,all,12.4,mV,schematic\n",
                 "offset,all,12.4,mV,schematic\ngain,tt,10.9,dB,schematic\n", "gain at tt is given twice",
                 id="reading-given-twice"),
    pytest.param(SIZING, sizing_line("tt") + "\n",
                 sizing_line("tt") + "\n" + sizing_line("tt").replace(",11.71,", ",5.0,") + "\n", "tt",
                 id="prediction-given-twice"),
    pytest.param(SIZING, ",11.71,", ",11,71,", "tt",
                 id="prediction-line-too-long"),
])
def test_garbled_input_fails(tmp_path, capsys, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    inputs = {"sizing": path} if source == SIZING else {"values": path}
    code, _, error, out = run(tmp_path, capsys, **inputs)
    assert code == 2
    assert error.startswith("predict: ")
    assert message in error
    assert not out.exists()


@pytest.mark.parametrize("missing", ["sizing", "values", "limits"])
def test_missing_file_fails(tmp_path, capsys, missing):
    absent = tmp_path / f"absent_{missing}"
    code, _, error, out = run(tmp_path, capsys, **{missing: absent})
    assert code == 2
    assert error.startswith("predict: ")
    assert str(absent) in error
    assert not out.exists()


def test_undecodable_values_fail(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_bytes(VALUES.read_bytes().replace(b"gain,fast_cold,10.71,", b"gain,fast_cold,\xff\xfe,"))
    code, _, error, _ = run(tmp_path, capsys, values=values)
    assert code == 2
    assert error.startswith("predict: ")


def test_zero_reading_fails(tmp_path, capsys):
    values = edited(tmp_path, VALUES, "current,tt,2.614,", "current,tt,0,")
    code, _, error, _ = run(tmp_path, capsys, values=values)
    assert code == 2
    assert "current at tt" in error


# units of the table

def test_iip3_difference_in_db(tmp_path, capsys):
    _, _, _, out = run(tmp_path, capsys)
    row = table(out)["tt", "iip3"]
    assert row["difference"] == "+0.65 dB"
    assert row["tolerance"] == "2.00 dB"


# generator line

def test_first_line_names_generator(tmp_path, capsys):
    code, _, _, out = run(tmp_path, capsys)
    assert code == 0
    assert out.read_text().splitlines()[0] == (
        f"# generated by python -m dubsy.predict --sizing {SIZING} --values {VALUES} "
        f"--limits {LIMITS} --out {out}")


def test_module_entry_point(tmp_path):
    out = tmp_path / "prediction.csv"
    arguments = ["--sizing", "tests/cases/predict_sizing.csv", "--values", "tests/cases/predict_values.csv",
                 "--out", str(out)]
    done = subprocess.run([sys.executable, "-m", "dubsy.predict", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert out.read_text().splitlines()[0] == "# generated by python -m dubsy.predict " + " ".join(arguments)
    assert misses(done.stdout) == [
        "predict: miss: gain at tt: predicted 11.71, measured 10.48 dB, difference +1.23 dB against 1.00 dB"]


def test_codes_of_sizer_and_benches_stand_beside_each_figure(tmp_path, capsys):
    out = tmp_path / "prediction.csv"
    code = predict.main(["--sizing", str(SIZING), "--values", str(VALUES), "--limits", str(LIMITS),
                         "--codes", str(CASES / "predict_trim_table.csv"), "--out", str(out)])
    assert code == 0
    rows = table(out)
    assert (rows["tt", "gain"]["sizer_code"], rows["tt", "gain"]["bench_code"]) == ("8", "8")
    assert (rows["slow_hot", "iip3"]["sizer_code"], rows["slow_hot", "iip3"]["bench_code"]) == ("11", "12")
    assert (rows["fast_cold", "current"]["sizer_code"], rows["fast_cold", "current"]["bench_code"]) == ("2", "3")


def test_corner_without_trim_row_fails(tmp_path, capsys):
    codes = edited(tmp_path, CASES / "predict_trim_table.csv", "ss,wcs,wcs,12,5.841,-3.463,5.841,spread,12,4\n", "")
    code = predict.main(["--sizing", str(SIZING), "--values", str(VALUES), "--limits", str(LIMITS),
                         "--codes", str(codes), "--out", str(tmp_path / "prediction.csv")])
    assert code == 2
    assert "no trim row for process ss and res wcs" in capsys.readouterr().err
