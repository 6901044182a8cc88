import importlib.util
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "study" / "gain_budget" / "gain_budget.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("gain_budget", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_point_renders_at_every_corner(study):
    points = study.load_points()
    assert "f8_chosen" in points and "p5_rfcm_track" in points
    for point in points.values():
        for corner in study.CORNERS + study.CROSSINGS:
            deck = study.render(point, corner, ["gain", "supply", "twotone", "twotone_high"], 7e-3, 6, True)
            assert deck.startswith(f"* dubsy gain budget core, point {point['name']}, corner {corner['name']}")
            assert deck.rstrip().endswith(".end")


def test_folded_deck_has_its_fold_and_no_bleed(study):
    points = study.load_points()
    corner = study.CORNERS[0]
    folded = study.render(points["f8_chosen"], corner, ["gain"], 7e-3, 6)
    stacked = study.render(points["p5_rfcm_track"], corner, ["gain"], 7e-3, 6)
    assert "XCcp fp cp cap_cmim w=48u l=48u" in folded and "XMbp " not in folded
    assert "XMbp sp nbp" in stacked and "XCcp" not in stacked
    assert "Elocm lcm 0 nlc 0 1" in folded


def test_unknown_base_point_fails(study, tmp_path, monkeypatch):
    (tmp_path / "points.toml").write_text('[[point]]\nname = "x"\nbase = "absent_point"\n')
    monkeypatch.setattr(study, "HERE", tmp_path)
    with pytest.raises(KeyError):
        study.load_points()
