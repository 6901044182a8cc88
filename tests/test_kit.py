import pytest

from dubsy import kit, spice
from dubsy.checks import klayout_lvs


def test_kit_missing_under_root(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="the kit's LVS deck is missing"):
        klayout_lvs.deck()
    with pytest.raises(spice.SpiceError, match="ngspice set-up is missing"):
        spice.kit_models()


def test_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.tech_path("ngspice", what="the models")


def test_lvs_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    gds, cdl = tmp_path / "a.gds", tmp_path / "a.cdl"
    gds.write_bytes(b"")
    cdl.write_text("")
    result = klayout_lvs.run(gds, cdl, "dubsy_quad", tmp_path / "run")
    assert not result.passed and "missing" in result.lines[-1]
