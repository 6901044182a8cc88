import csv
import math
import tomllib
from pathlib import Path

import pytest
import yaml

from dubsy import targets as target_sheet
from dubsy.size import cli, solve
from dubsy.size.core import Corner, Core, Design, evaluate, servo_state
from dubsy.size.devices import NMOS, Device, Passives, SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUDY = ROOT / "study" / "gain_budget" / "results.csv"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"

# point f8_chosen of the gain budget study, as doc/gain_budget.rst lists it
F8 = Design(ratio=5, doublet_length_um=0.13, unit_width_um=18, unit_fingers=9, tail_width_um=388, tail_fingers=97,
            tail_length_um=0.3, fold_width_um=128, fold_fingers=16, fold_length_um=0.2, sense_width_um=0.5,
            sense_length_um=40, couple_side_um=48, sink_width_um=97, sink_fingers=24, sink_length_um=0.3,
            switch_width_um=16, switch_fingers=8, switch_length_um=0.13, load_width_um=2, load_length_um=11.55,
            if_cap_side_um=26.8, cm_cap_side_um=8, lo_amplitude=0.3, rfcm_level=0.16, locm_level=0.16,
            tail_current=0.88e-3, sink_current=0.22e-3)


def study_row(corner):
    with open(STUDY) as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        for row in rows:
            if row["point"] == "f8_chosen" and row["corner"] == corner and row["pin_dbm"] == "-30":
                return row
    raise AssertionError(f"no f8_chosen row at {corner} in {STUDY}")


def spec_corner(name):
    rows = tomllib.loads(LIMITS.read_text())["corner"]
    return Corner.of(next(row for row in rows if row["name"] == name))


@pytest.fixture(scope="module")
def passives():
    return Passives()


def test_rppd_against_hand_calculation(passives):
    # 258.45 ohm/sq x 11.55 / 2.006 + 35 ohm of heads = 1523 ohm at typ, 27 C
    assert passives.rppd_ohm(2, 11.55, "typ", 27) == pytest.approx(1523.1, abs=0.5)
    assert passives.rppd_length_um(1523.1, 2, "typ", 27) == pytest.approx(11.55, abs=0.01)


def test_cmim_side_round_trip(passives):
    farad = passives.cmim_farad(26.8, 26.8, "typ")
    assert farad == pytest.approx(1.082e-12, rel=2e-3)
    assert passives.cmim_side_um(farad, "typ") == pytest.approx(26.8, abs=1e-6)


def test_missing_and_garbled_passives_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        Passives(tmp_path / "absent.csv")
    garbled = tmp_path / "passives.csv"
    garbled.write_text("device,corner,temp_c,quantity,value\nrppd,typ,warm,rsh,258\n")
    with pytest.raises(SizingError, match="does not parse"):
        Passives(garbled)


def test_device_lookup_round_trip_and_grid_edge():
    device = Device(NMOS, 18, 0.13, "tt", 27)
    vgs = device.vgs_for(0.146e-3, 0.4, 0.17)
    assert device.current(vgs, 0.4, 0.17) == pytest.approx(0.146e-3, rel=1e-3)
    with pytest.raises(SizingError, match="vsb"):
        device.current(0.6, 0.4, 0.81)
    with pytest.raises(SizingError, match="outside the table"):
        Device(NMOS, 18, 0.12, "tt", 27)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="make tables"):
        Device(NMOS, 18, 0.13, "tt", 27, folder=tmp_path)


@pytest.fixture(scope="module")
def f8_at_tt(passives):
    corner = spec_corner("tt")
    state = servo_state(F8, corner, passives, float(study_row("tt")["gm_ms"]) * 1e-3)
    result, op, core = evaluate(F8, corner, state, passives, wiring_source=0.0, wiring_if=0.0)
    return result, op, core


def test_model_against_the_study_at_tt(f8_at_tt):
    # second simulation: ngspice on the study's deck with the same sizes and the same servo target
    result, op, core = f8_at_tt
    study = study_row("tt")
    assert result["gain_db"] == pytest.approx(float(study["gain_db"]), abs=1.0)
    assert result["if_corner_mhz"] == pytest.approx(float(study["if_mhz"]), rel=0.02)
    assert result["iip3_dbm"] == pytest.approx(float(study["iip3_if_dbm"]), abs=2.0)
    assert result["tail_ma"] == pytest.approx(float(study["tail_op_ma"]), rel=0.05)
    assert result["quad_ma"] == pytest.approx(float(study["quad_ma"]), rel=0.15)
    _, _, coupled = core.if_current(op, 0.0, 2.09e9)
    assert abs(coupled) * 1e3 == pytest.approx(float(study["gm_fold_ms"]), rel=0.05)


def test_doublet_intercept_against_the_study_replica(f8_at_tt):
    # the study's static sweep of the trim replica, drains held at 0.6 V in both
    result, _, _ = f8_at_tt
    assert result["iip3_doublet_dbm"] == pytest.approx(float(study_row("tt")["static_replica_dbm"]), abs=1.0)


def candidate(gains, iip3s):
    results = [{"corner": name, "gain_db": gain, "iip3_dbm": iip3, "idd_ma": 2.5, "stack_margin_v": 0.05,
                "if_corner_mhz": 45.0} for name, gain, iip3 in zip(("first", "second"), gains, iip3s)]
    return solve.Candidate(F8, 5e-3, results)


@pytest.fixture(scope="module")
def solver():
    return solve.Solver(target_sheet.load(ROOT / "targets" / "mixer.yaml", limits=LIMITS),
                        target_sheet.spec_corners(LIMITS))


@pytest.mark.parametrize("gains, corner", [((11.0, 10.2), "second"), ((10.2, 11.0), "first")])
def test_worst_gain_is_the_lower_in_either_order(solver, gains, corner):
    margins = solver.margins(candidate(gains, (0.0, 0.0)))
    assert margins["gain"] == pytest.approx(10.2 + solve.GM_LOW_DB - 10.0)
    message = solver.binding([(candidate(gains, (0.0, 0.0)), margins)])
    assert f"at {corner} " in message and "gain binds" in message


@pytest.mark.parametrize("iip3s, corner", [((-4.0, -6.0), "second"), ((-6.0, -4.0), "first")])
def test_worst_iip3_names_its_corner_in_either_order(solver, iip3s, corner):
    margins = solver.margins(candidate((12.0, 12.0), iip3s))
    assert margins["iip3"] == pytest.approx(-1.0)
    message = solver.binding([(candidate((12.0, 12.0), iip3s), margins)])
    assert "iip3 binds, -6 dBm at " + corner in message


def test_gain_just_below_the_row_binds(solver):
    # 10.44 dB less 0.45 dB for gm 5 % low lands just under 10 dB
    margins = solver.margins(candidate((10.44, 12.0), (0.0, 0.0)))
    assert margins["gain"] < 0 < solver.margins(candidate((10.46, 12.0), (0.0, 0.0)))["gain"]


def test_an_unmeetable_current_budget_stops_the_tool(capsys):
    code = cli.main(["--targets", str(CASES / "targets_inside_budget_1ma.yaml"), "--limits", str(LIMITS),
                     "--sizes", "/nonexistent/sizes.yaml"])
    assert code == 1
    assert "current binds" in capsys.readouterr().err


@pytest.mark.parametrize("case, key", [("targets_missing_key.yaml", "supply.nominal"),
                                       ("targets_garbled_unit.yaml", "current.budget")])
def test_a_bad_sheet_stops_the_tool_naming_its_key(capsys, case, key):
    assert cli.main(["--targets", str(CASES / case), "--limits", str(LIMITS)]) == 2
    assert key in capsys.readouterr().err


def test_generated_files_name_their_command_and_cover_every_corner():
    sizes = (ROOT / "design" / "sizes.yaml").read_text()
    assert sizes.startswith("# generated by python -m dubsy size --targets targets/mixer.yaml\n")
    assert yaml.safe_load(sizes)["gm_target_ms"] > 0
    lines = (ROOT / "reports" / "sizing.csv").read_text().splitlines()
    assert lines[0] == "# generated by python -m dubsy size --targets targets/mixer.yaml"
    rows = list(csv.DictReader(lines[1:]))
    names = [row["name"] for row in tomllib.loads(LIMITS.read_text())["corner"]]
    assert [row["corner"] for row in rows] == names
    for row in rows:
        for column in ("gain_db", "idd_ma", "iip3_dbm", "nf_db", "if_corner_mhz", "bench_gm_ms", "stack_margin_v"):
            assert math.isfinite(float(row[column])), (row["corner"], column)
