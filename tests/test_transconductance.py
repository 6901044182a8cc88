import math
from dataclasses import replace
from itertools import product
from pathlib import Path

import pytest

from dubsy import csvfile
from dubsy.benches import __main__ as benches
from dubsy.benches import codes, post
from dubsy.benches.codes import CodeError
from dubsy.benches.post import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DECK = benches.DECKS / "transconductance.sp"
PAIR = CASES / "known_pair.spice"
SIZES = CASES / "transconductance_sizes.yaml"
F_RF = 2.09e9

# hand calculation of known_pair.spice: 2 x 25 ohm into 1 pF is a pole at 1 / (2 pi 50 ohm 1 pF)
# = 3.183 GHz, so at 2.09 GHz the port voltage is 1 / sqrt(1 + 0.6566^2) = 0.8359 of the EMF,
# 33.3 degrees behind it. gm taken against the EMF would read 3.196 mS, 16.4 % low.
# The 10 nF hold is 7.6 mohm at 2.09 GHz, so the 10 kohm loads take none of the current.
GM_MS = 3.823
TARGET_MS = 4.0  # as in transconductance_sizes.yaml
GM_ERROR_PCT = 100 * (GM_MS / TARGET_MS - 1)


@pytest.fixture
def environment(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(CASES / "transconductance_header.spice"),
            "SIGNOFF_NETLIST": str(PAIR), "SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ"}


def write_points(path, *rows):
    path.write_text(" frequency gm_re gm_im\n" + "".join(f" {row}\n" for row in rows))
    return path


# known pair through the bench

def test_known_pair_has_the_ports_of_the_instance():
    instance = next(line for line in DECK.read_text().splitlines() if line.startswith("Xmixer")).split()
    subcircuit = next(line for line in PAIR.read_text().splitlines() if line.startswith(".subckt")).split()
    assert instance[-1] == subcircuit[1]
    assert instance[1:-1] == ["0" if port == "vss" else port for port in subcircuit[2:]]


def test_known_pair_against_hand_calculation(environment):
    figures = benches.run("transconductance", environment, sizes_path=SIZES)
    assert figures["gm_ms"] > 0
    assert figures["gm_ms"] == pytest.approx(GM_MS, rel=0.005)
    assert figures["gm_error_pct"] == pytest.approx(GM_ERROR_PCT, abs=0.05)
    assert figures["gm_phase_deg"] == pytest.approx(0.0, abs=0.1)


def test_known_pair_with_lo_swapped_reads_negative(environment, monkeypatch):
    plan = benches.plan_of("targets/mixer.yaml", SIZES)
    monkeypatch.setattr(benches, "plan_of", lambda *args: replace(plan, lo=-plan.lo))
    figures = benches.run("transconductance", environment, sizes_path=SIZES)
    assert figures["gm_ms"] == pytest.approx(-GM_MS, rel=0.005)


# figures from one reading

@pytest.mark.parametrize("real, imaginary, gm_ms", [
    (3.823e-3, 0.0, 3.823),
    (-3.823e-3, 0.0, -3.823),
    (4e-3, -3e-3, 5.0),
    (-4e-3, 3e-3, -5.0),
])
def test_gm_sign_follows_the_phase(real, imaginary, gm_ms):
    figures = post.gm_figures(real, imaginary, TARGET_MS)
    assert figures["gm_ms"] == pytest.approx(gm_ms)
    assert figures["gm_error_pct"] == pytest.approx(100 * (gm_ms / TARGET_MS - 1))


def test_twice_the_current_reads_twice_gm():
    single = post.gm_figures(4e-3, -3e-3, TARGET_MS)["gm_ms"]
    assert post.gm_figures(8e-3, -6e-3, TARGET_MS)["gm_ms"] == pytest.approx(2 * single)


@pytest.mark.parametrize("target_ms", [None, 0.0, -3.823])
def test_gm_without_a_positive_target_fails(target_ms):
    with pytest.raises(PostError, match="no positive gm target"):
        post.gm_figures(3.823e-3, 0.0, target_ms)


@pytest.mark.parametrize("phase_deg, sign", [(59.0, 1), (-59.0, 1), (121.0, -1), (-121.0, -1)])
def test_gm_just_inside_phase_limit_reads(phase_deg, sign):
    real, imaginary = 3.823e-3 * math.cos(math.radians(phase_deg)), 3.823e-3 * math.sin(math.radians(phase_deg))
    assert post.gm_figures(real, imaginary, TARGET_MS)["gm_ms"] == pytest.approx(sign * 3.823)


@pytest.mark.parametrize("phase_deg", [61.0, -61.0, 119.0, -119.0, 90.0])
def test_gm_past_phase_limit_fails(phase_deg):
    real, imaginary = 3.823e-3 * math.cos(math.radians(phase_deg)), 3.823e-3 * math.sin(math.radians(phase_deg))
    with pytest.raises(PostError, match="neither a gain nor an inversion"):
        post.gm_figures(real, imaginary, TARGET_MS)


@pytest.mark.parametrize("real, imaginary", [(math.nan, math.nan), (math.inf, 0.0)])
def test_gm_not_a_number_fails(real, imaginary):
    with pytest.raises(PostError, match="not a number"):
        post.gm_figures(real, imaginary, TARGET_MS)


def test_gm_without_current_fails():
    with pytest.raises(PostError, match="no current into the IF ports"):
        post.gm_figures(0.0, 0.0, TARGET_MS)


# data file

def test_read_gm_of_one_point(tmp_path):
    path = write_points(tmp_path / "transconductance.dat", "2.090000000e+09 3.823e-03 -1.0e-05")
    assert post.read_gm(path, F_RF) == pytest.approx((3.823e-3, -1e-5))


@pytest.mark.parametrize("rows, message", [
    (["2.09e+09 3.823e-03 0", "2.10e+09 3.823e-03 0"], "2 frequency points, expected one"),
    (["2.10e+09 3.823e-03 0"], r"read at 2.1e\+09 Hz, not at 2.09e\+09 Hz"),
    (["2.09e+09 3.823x-03 0"], "not a number"),
])
def test_read_gm_of_a_bad_file_fails(tmp_path, rows, message):
    with pytest.raises(PostError, match=message):
        post.read_gm(write_points(tmp_path / "transconductance.dat", *rows), F_RF)


def test_read_gm_of_a_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="cannot read"):
        post.read_gm(tmp_path / "transconductance.dat", F_RF)


# trim codes

def test_run_of_a_corner_without_a_trim_row_fails(environment, tmp_path):
    table = tmp_path / "trim_table.csv"
    lines = (ROOT / codes.TABLE).read_text().splitlines(keepends=True)
    table.write_text("".join(line for line in lines if not line.startswith("ss,wcs,")))
    environment.update(SIGNOFF_PROCESS="ss", SIGNOFF_RES="wcs")
    with pytest.raises(CodeError, match="no trim row for process ss and res wcs"):
        benches.run("transconductance", environment, table=table, sizes_path=SIZES)
    assert not Path(environment["SIGNOFF_DIR"]).exists()


def test_committed_trim_table_has_one_code_a_corner():
    table = csvfile.rows(ROOT / codes.TABLE, ["process", "res", "code"])
    assert sorted((row["process"], row["res"]) for row in table) == sorted(product(("tt", "ss", "ff"),
                                                                                   ("typ", "bcs", "wcs")))
    assert all(int(row["code"]) in codes.CODES for row in table)
