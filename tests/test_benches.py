import math
from pathlib import Path

import numpy as np
import pytest

from dubsy.benches import __main__ as benches
from dubsy.benches import codes, post
from dubsy.benches.__main__ import BenchError
from dubsy.benches.codes import CodeError
from dubsy.benches.post import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PLAN = post.Plan(f_lo=2.1e9, f_rf=2.09e9, f_rf2=2.08e9, lo=0.3)

# cubic of the two-tone files, intercept at 0.632456 V EMF, so A^2 / A_ip^2 = 1e-3 for the
# 20 mV tones; the tone reads a1 A (1 - 3e-3) and the product a1 A 1e-3, and
# IIP3 = -30 dBm + 10 log10((1 - 3e-3) / 1e-3) = -30 + 29.987 = -0.013 dBm
A1 = 1e-3
EMF_IP = 0.632456
A3 = -4 / 3 * A1 / EMF_IP**2
IIP3_DBM = -0.013


def write_wrdata(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=" ".join(names), comments=" ")


def linearized(start, stop, step):
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def tone(time, frequency, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_twotone(folder, g10=60.0, g20=59.0, g30=58.0, second_tone=True):
    time = linearized(30e-9, 130e-9, 5e-12)
    rf = tone(time, PLAN.f_rf, PLAN.tone, 0.3) + second_tone * tone(time, PLAN.f_rf2, PLAN.tone, -1.1)
    cubic = A1 * rf + A3 * rf**3
    write_wrdata(folder / "twotone.dat", ["time", "vif"], [time, 1e3 * cubic * tone(time, PLAN.f_lo)])
    write_wrdata(folder / "twotone_ac.dat", ["frequency", "gif"], [[10e6, 20e6, 30e6], [g10, g20, g30]])


def write_conversion(folder):
    # sqrt(10) x 20 mV at the IF is 10 dB of gain, and the 30 MHz bin sits 40 dB below it
    time = linearized(30e-9, 130e-9, 5e-12)
    vif = tone(time, 10e6, 0.0632456, 0.3) + tone(time, 30e6, 632.456e-6, 1.0) + tone(time, PLAN.f_lo, 0.05)
    write_wrdata(folder / "conversion.dat", ["time", "vif"], [time, vif])


def write_supply(folder, stop=34.5238095e-9):
    time = linearized(25e-9, stop, (stop - 25e-9) / 1000)
    idd = 2.5e-3 + tone(time, PLAN.f_lo, 0.4e-3) + tone(time, 2 * PLAN.f_lo, 0.1e-3, 1.0)
    write_wrdata(folder / "supply.dat", ["time", "idd"], [time, idd])


def write_ifband(folder, lop_pole=45e6, lon_pole=35e6):
    frequency = np.logspace(6, 9, 121)
    for polarity, pole in (("lop", lop_pole), ("lon", lon_pole)):
        gain = 20.0 - 10 * np.log10(1 + (frequency / pole) ** 2)
        write_wrdata(folder / f"ifband_{polarity}.dat", ["frequency", "gif"], [frequency, gain])


WRITERS = {"twotone": write_twotone, "conversion": write_conversion, "supply": write_supply, "ifband": write_ifband}
FILES = [
    ("twotone", "twotone.dat"),
    ("twotone", "twotone_ac.dat"),
    ("conversion", "conversion.dat"),
    ("supply", "supply.dat"),
    ("ifband", "ifband_lop.dat"),
    ("ifband", "ifband_lon.dat"),
]


# trim codes

def test_trim_code_of_each_pair():
    table = CASES / "bench_codes.csv"
    assert codes.trim_code("tt", "typ", table) == 8
    assert codes.trim_code("ss", "wcs", table) == 11
    assert codes.trim_code("ff", "bcs", table) == 2


def test_trim_codes_at_the_ends_pass():
    table = CASES / "bench_codes.csv"
    assert codes.trim_code("ss", "bcs", table) == 0
    assert codes.trim_code("ff", "wcs", table) == 15


def test_missing_trim_row_fails():
    with pytest.raises(CodeError, match="no trim row for process tt and res bcs"):
        codes.trim_code("tt", "bcs", CASES / "bench_codes.csv")


@pytest.mark.parametrize("table, message", [
    ("bench_codes_garbled.csv", "no whole number"),
    ("bench_codes_16.csv", "code 16, outside 0 to 15"),
    ("bench_codes_minus_1.csv", "code -1, outside 0 to 15"),
    ("bench_codes_two.csv", r"codes \[11, 12\], not one"),
    ("bench_codes_no_code.csv", "no column code"),
    ("bench_codes_absent.csv", "cannot read"),
])
def test_bad_trim_table_fails(table, message):
    with pytest.raises(CodeError, match=message):
        codes.trim_code("ss", "wcs", CASES / table)


def test_garbled_row_of_another_corner_fails():
    with pytest.raises(CodeError, match="no whole number"):
        codes.trim_code("tt", "typ", CASES / "bench_codes_garbled.csv")


# deck composition

def test_compose_keeps_the_title_first():
    deck = benches.DECKS / "twotone.sp"
    title, _, body = deck.read_text().partition("\n")
    lines = benches.compose(deck, ["header.spice", "cells.spice"], 11, PLAN).split("\n")
    assert lines[0] == title
    assert lines[1:3] == ['.include "header.spice"', '.include "cells.spice"']
    assert lines[3] == "* trim code 11"
    assert lines[4] == ".param bit0=1 bit1=1 bit2=0 bit3=1"
    assert lines[5] == ".param tone=0.02 lo=0.3 f_lo=2.1e+09 f_rf=2.09e+09 f_rf2=2.08e+09"
    assert "\n".join(lines[6:]) == body


@pytest.mark.parametrize("code, bits", [(0, "bit0=0 bit1=0 bit2=0 bit3=0"), (15, "bit0=1 bit1=1 bit2=1 bit3=1")])
def test_compose_codes_at_the_ends(code, bits):
    assert f".param {bits}\n" in benches.compose(benches.DECKS / "supply.sp", [], code, PLAN)


@pytest.mark.parametrize("code", [16, -1])
def test_compose_code_outside_the_range_fails(code):
    with pytest.raises(BenchError, match=f"trim code {code} is outside 0 to 15"):
        benches.compose(benches.DECKS / "twotone.sp", [], code, PLAN)


def test_compose_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the deck"):
        benches.compose(tmp_path / "absent.sp", [], 8, PLAN)


# two-tone intercept

def test_twotone_against_hand_calculation(tmp_path):
    write_twotone(tmp_path, g10=60.0, g30=60.0)
    figures = post.twotone(tmp_path, PLAN)
    assert figures["iip3_raw_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)


@pytest.mark.parametrize("g10, g30", [(60.0, 57.0), (57.0, 60.0)])
def test_twotone_refers_each_tone_with_its_own_response(tmp_path, g10, g30):
    write_twotone(tmp_path, g10=g10, g20=58.5, g30=g30)
    figures = post.twotone(tmp_path, PLAN)
    assert figures["iip3_raw_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM + (g30 - g10) / 2, abs=0.01)
    assert (figures["g10_db"], figures["g20_db"], figures["g30_db"]) == pytest.approx((g10, 58.5, g30))


@pytest.mark.parametrize("drop_db, fails", [(2.9, False), (3.1, True), (-2.9, False), (-3.1, True)])
def test_twotone_tones_must_arrive_at_one_level(tmp_path, drop_db, fails):
    write_twotone(tmp_path, second_tone=10 ** (-drop_db / 20))
    if fails:
        with pytest.raises(PostError, match="more than 3 dB"):
            post.twotone(tmp_path, PLAN)
    else:
        assert math.isfinite(post.twotone(tmp_path, PLAN)["iip3_dbm"])


def test_twotone_without_a_product_fails(tmp_path):
    write_twotone(tmp_path, second_tone=False)
    with pytest.raises(PostError):
        post.twotone(tmp_path, PLAN)


# conversion, supply and IF band

def test_conversion_against_hand_calculation(tmp_path):
    write_conversion(tmp_path)
    figures = post.conversion(tmp_path, PLAN)
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-4)
    assert figures["bin30_dbc"] == pytest.approx(-40.0, abs=1e-4)



@pytest.mark.parametrize("bench, name", [("twotone", "twotone_ac.dat"), ("ifband", "ifband_lop.dat"), ("ifband", "ifband_lon.dat")])
def test_response_file_of_another_vector_fails(tmp_path, bench, name):
    WRITERS[bench](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(" frequency vif\n" + "".join(lines[1:]))
    with pytest.raises(PostError, match="not frequency gif"):
        post.READERS[bench](tmp_path, PLAN)

class Amplitudes:
    """A record stand-in whose tones have the given amplitudes, for readings exactly at zero."""

    def __init__(self, amplitudes):
        self.amplitudes = amplitudes

    def amplitude(self, name, frequency):
        return self.amplitudes[frequency]


def test_conversion_without_a_tone_at_the_if_fails(tmp_path):
    time = linearized(30e-9, 130e-9, 5e-12)
    write_wrdata(tmp_path / "conversion.dat", ["time", "vif"], [time, np.zeros_like(time)])
    with pytest.raises(PostError, match="no tone at the IF"):
        post.conversion(tmp_path, PLAN)


def test_conversion_with_an_empty_product_bin_reads_no_level(tmp_path, monkeypatch):
    record = Amplitudes({PLAN.f_if: 0.0632456, PLAN.f_product: 0.0})
    monkeypatch.setattr(post, "_record", lambda *args: record)
    figures = post.conversion(tmp_path, PLAN)
    assert figures["bin30_dbc"] == -math.inf
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-4)


def test_twotone_with_the_second_tone_at_zero_fails(tmp_path, monkeypatch):
    record = Amplitudes({PLAN.f_if: 0.02, PLAN.f_if2: 0.0, PLAN.f_product: 2e-5})
    monkeypatch.setattr(post, "_record", lambda *args: record)
    monkeypatch.setattr(post, "if_response", lambda *args: [60.0, 60.0, 60.0])
    with pytest.raises(PostError, match="stands"):
        post.twotone(tmp_path, PLAN)


def test_supply_mean(tmp_path):
    write_supply(tmp_path)
    assert post.supply(tmp_path, PLAN)["idd_ma"] == pytest.approx(2.5, rel=1e-6)


def test_supply_window_of_no_whole_period_fails(tmp_path):
    write_supply(tmp_path, stop=34e-9)
    with pytest.raises(PostError, match="not a whole number"):
        post.supply(tmp_path, PLAN)


# hand calculation: a 45 MHz pole has lost 0.0021 dB at 1 MHz, so the corner is where
# 1 + (f/45 MHz)^2 = 10^0.30021, at 44.92 MHz; a 35 MHz pole loses 0.0035 dB there, so 34.95 MHz
@pytest.mark.parametrize("lop_pole, lon_pole, lop_mhz, lon_mhz", [
    (45e6, 35e6, 44.92, 34.95),
    (35e6, 45e6, 34.95, 44.92),
])
def test_ifband_corner_of_each_polarity(tmp_path, lop_pole, lon_pole, lop_mhz, lon_mhz):
    write_ifband(tmp_path, lop_pole, lon_pole)
    figures = post.ifband(tmp_path, PLAN)
    assert figures["f3db_lop_mhz"] == pytest.approx(lop_mhz, rel=1e-3)
    assert figures["f3db_lon_mhz"] == pytest.approx(lon_mhz, rel=1e-3)
    assert figures["f3db_mhz"] == [figures["f3db_lop_mhz"], figures["f3db_lon_mhz"]]


# data files and the command line

@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_main_prints_the_figures(tmp_path, capsys, monkeypatch, bench):
    monkeypatch.chdir(ROOT)
    WRITERS[bench](tmp_path)
    assert benches.main([bench, "--post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == benches.lines(post.READERS[bench](tmp_path, PLAN))


def garble(path):
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench, name", FILES)
@pytest.mark.parametrize("damage", [Path.unlink, garble], ids=["missing", "garbled"])
def test_bad_data_file_fails(tmp_path, capsys, monkeypatch, bench, name, damage):
    monkeypatch.chdir(ROOT)
    WRITERS[bench](tmp_path)
    damage(tmp_path / name)
    with pytest.raises(PostError):
        post.READERS[bench](tmp_path, PLAN)
    assert benches.main([bench, "--post", str(tmp_path)]) != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"{bench}: ")


@pytest.mark.parametrize("kept", [(), benches.ENVIRONMENT[:-1]])
def test_run_without_signoff_environment_fails(tmp_path, capsys, monkeypatch, kept):
    monkeypatch.chdir(ROOT)
    for key in benches.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    for key in kept:
        monkeypatch.setenv(key, str(tmp_path))
    assert benches.main(["twotone"]) != 0
    assert "SIGNOFF_RES" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# printed lines

def test_lines_print_each_item_of_a_list():
    figures = {"f3db_mhz": [44.92, 34.95], "f3db_lop_mhz": 44.92, "trim_code": 8}
    assert benches.lines(figures) == [
        "f3db_mhz = 44.92",
        "f3db_mhz = 34.95",
        "f3db_lop_mhz = 44.92",
        "trim_code = 8",
    ]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, [44.92, math.nan]])
def test_lines_of_a_value_not_finite_fail(value):
    with pytest.raises(BenchError, match="iip3_dbm is"):
        benches.lines({"gain_db": 10.0, "iip3_dbm": value})
