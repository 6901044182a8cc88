from pathlib import Path

import pytest

from dubsy import spice, targets
from dubsy.benches import __main__ as benches
from dubsy.benches import post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/twotone_cubic.sp"

# hand calculation of the deck: tones of A = 20 mV EMF (-30 dBm), intercept at 0.632456 V EMF,
# so A^2 / A_ip^2 = 1e-3 and a3 = -(4/3) a1 / A_ip^2
#   intercept: 0.632456^2 / (8 x 50 ohm) = 1.000 mW, 0.00 dBm
#   fundamental: a1 A (1 - 3e-3) x 1 kohm / sqrt(1 + (10/35)^2) = 19.17 mV, -34.346 dBV
#   IF response: 1 kohm / sqrt(1 + (f/35 MHz)^2) is 59.659 dB at 10 MHz and 57.608 dB at 30 MHz
#   uncorrected miss: (G10 - G30) / 2 = (2.3922 - 0.3408) / 2 = 1.026 dB above the intercept
INTERCEPT_DBM = 0.0
FUNDAMENTAL_DBV = -34.346
G10_DB = 59.659
G30_DB = 57.608
POLE_MISS_DB = 1.026

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone_cubic")
    plan = post.Plan.from_targets(targets.load(ROOT / "targets/mixer.yaml", ROOT / "signoff/mixer.limits.toml"))
    spice.run(benches.compose(DECK, [], 0, plan), folder, "twotone")
    return folder


@pytest.fixture
def figures(run_folder, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = benches.main(["twotone", "--post", str(run_folder)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    found = {}
    for line in printed.out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_deck_runs_the_bench_analyses():
    bench = (ROOT / "benches/twotone.sp").read_text()
    deck = DECK.read_text()
    assert deck[deck.index(".control"):] == bench[bench.index(".control"):]


def test_levels_against_hand_calculation(figures):
    assert figures["p1_dbv"] == pytest.approx(FUNDAMENTAL_DBV, abs=0.1), "fundamental level misses the hand figure"
    assert figures["g10_db"] == pytest.approx(G10_DB, abs=0.01)
    assert figures["g30_db"] == pytest.approx(G30_DB, abs=0.01)


def test_corrected_reading_holds_the_intercept(figures):
    reading = figures["iip3_dbm"]
    assert abs(reading - INTERCEPT_DBM) <= 0.1, (
        f"IIP3 misses the cubic's intercept: read {reading:.3f} dBm against {INTERCEPT_DBM:.2f} dBm")


def test_uncorrected_reading_misses_by_the_pole(figures):
    miss = figures["iip3_raw_dbm"] - INTERCEPT_DBM
    assert miss == pytest.approx(POLE_MISS_DB, abs=0.1)
