"""Tests for the layer table reader."""

import pytest

from dubsy.layout import tech


def table_text(entries):
    rows = "".join(f"<properties><name>{name}</name><source>{source}</source></properties>"
                   for name, source in entries)
    return f"<layer-properties>{rows}</layer-properties>"


def complete(offset=0):
    return [(f"{name}.drawing", f"{index + offset}/0") for index, name in enumerate(tech.LAYER_NAMES)]


def test_kit_table_names_every_layer_once():
    numbers = [tech.layer_of(name) for name in tech.LAYER_NAMES]
    assert len(set(numbers)) == len(numbers)
    assert tech.layer_of("Metal1", "text")[0] == tech.layer_of("Metal1")[0]
    assert tech.layer_of("Metal1", "pin") != tech.layer_of("Metal1", "text")


def test_table_from_a_file(tmp_path):
    path = tmp_path / "table.lyp"
    path.write_text(table_text(complete(100)))
    table = tech.read_layer_table(path)
    assert tech.layer_of("Activ", table=table) == (100, 0)


@pytest.mark.parametrize("case, message", [
    ("missing_layer", "has no drawing layer for TopMetal2"),
    ("twice", "is given twice"),
    ("bad_source", "cannot read entry"),
    ("not_xml", "cannot read layer table"),
])
def test_bad_tables_fail(tmp_path, case, message):
    entries = complete()
    if case == "missing_layer":
        entries = [entry for entry in entries if not entry[0].startswith("TopMetal2.")]
    elif case == "twice":
        entries.append(("Metal1.drawing", "99/0"))
    elif case == "bad_source":
        entries.append(("Metal9.drawing", "nine"))
    path = tmp_path / "table.lyp"
    path.write_text("<layer-properties><properties>" if case == "not_xml" else table_text(entries))
    with pytest.raises(tech.LayerTableError, match=message):
        tech.read_layer_table(path)


def test_missing_table_and_unknown_purpose_fail(tmp_path):
    with pytest.raises(tech.LayerTableError, match="layer table not found"):
        tech.read_layer_table(tmp_path / "absent.lyp")
    with pytest.raises(tech.LayerTableError, match="has no Activ.text"):
        tech.layer_of("Activ", "text")


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_layer_table()
