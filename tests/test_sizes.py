import re
from pathlib import Path

import pytest

from dubsy import netlist, sizes

GOOD = (Path(__file__).parent / "cases" / "netlist_sizes.yaml").read_text()
LEVELS = "levels:\n  rfcm_level_v: 0.16\n  rfcm_level_ptat: true\n  locm_level_v: 0.16\n"
# the case file ends in its levels block
BARE = GOOD.replace(LEVELS, "")


def write(tmp_path, text):
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    return path


def test_good_file_loads(tmp_path):
    assert sizes.load(write(tmp_path, GOOD))["quad"]["fingers"] == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="missing"):
        sizes.load(tmp_path / "nothing.yaml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="does not parse"):
        sizes.load(write(tmp_path, "quad: [switch_width_um: 8\n"))


def test_missing_key_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="quad.fingers"):
        sizes.load(write(tmp_path, GOOD.replace("  fingers: 4\n", "")))


@pytest.mark.parametrize("value", ["0", "-8", "wide", "true"])
def test_width_must_be_positive_number(tmp_path, value):
    with pytest.raises(sizes.SizesError, match="quad.switch_width_um"):
        sizes.load(write(tmp_path, GOOD.replace("switch_width_um: 8", f"switch_width_um: {value}")))


def test_fractional_fingers_fail(tmp_path):
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.load(write(tmp_path, GOOD.replace("fingers: 4", "fingers: 4.5")))


# tails block

def test_missing_tail_key_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="tails.current_ma"):
        sizes.load(write(tmp_path, GOOD.replace("  current_ma: 0.5\n", "")))


@pytest.mark.parametrize("value", ["0", "-60", "0.0"])
def test_tail_width_must_be_positive(tmp_path, value):
    with pytest.raises(sizes.SizesError, match="tails.width_um"):
        sizes.load(write(tmp_path, GOOD.replace("width_um: 60", f"width_um: {value}")))


def test_smallest_tail_width_loads(tmp_path):
    assert sizes.load(write(tmp_path, GOOD.replace("width_um: 60", "width_um: 0.001")))["tails"]["width_um"] == 0.001


def test_fractional_tail_fingers_fail(tmp_path):
    with pytest.raises(sizes.SizesError, match="tails.fingers must be a whole number"):
        sizes.load(write(tmp_path, GOOD.replace("fingers: 15", "fingers: 15.5")))


def test_missing_block_fails(tmp_path):
    text = GOOD.replace("coupling:\n  side_um: 20\n", "")
    with pytest.raises(sizes.SizesError, match="no block 'coupling'"):
        sizes.load(write(tmp_path, text))


def test_named_blocks_only_are_checked(tmp_path):
    text = "quad:\n  switch_width_um: 8\n  fingers: 4\n  length_um: 0.13\n"
    assert sizes.load(write(tmp_path, text), blocks=["quad"])["quad"]["fingers"] == 4
    with pytest.raises(sizes.SizesError, match="no block 'doublet'"):
        sizes.load(write(tmp_path, text))


def test_unknown_block_name_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no check for a block 'quads'"):
        sizes.load(write(tmp_path, GOOD), blocks=["quads"])


# doublet ratio

def test_ratio_must_be_whole(tmp_path):
    path = write(tmp_path, GOOD.replace("ratio: 3", "ratio: 3.5"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: doublet.ratio must be a whole number"):
        sizes.load(path)


@pytest.mark.parametrize("value", ["0", "-3", "three"])
def test_ratio_must_be_positive(tmp_path, value):
    path = write(tmp_path, GOOD.replace("ratio: 3", f"ratio: {value}"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: doublet.ratio must be a positive number"):
        sizes.load(path)


def test_ratio_is_needed(tmp_path):
    with pytest.raises(sizes.SizesError, match="doublet.ratio must be a positive number, got None"):
        sizes.load(write(tmp_path, GOOD.replace("  ratio: 3\n", "")))


@pytest.mark.parametrize("width", ["18.00003", "17.99997", "18.001", "17.999", "6"])
def test_large_width_must_be_ratio_unit_widths(tmp_path, width):
    path = write(tmp_path, GOOD.replace("large_width_um: 18", f"large_width_um: {width}"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: doublet.large_width_um must be "
                                               r"doublet.ratio times doublet.unit_width_um \(18\)"):
        sizes.load(path)


@pytest.mark.parametrize("fingers", ["10", "8", "3"])
def test_large_fingers_must_be_ratio_unit_fingers(tmp_path, fingers):
    path = write(tmp_path, GOOD.replace("large_fingers: 9", f"large_fingers: {fingers}"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: doublet.large_fingers must be "
                                               r"doublet.ratio times doublet.unit_fingers \(9\)"):
        sizes.load(path)


def test_doublet_cell_gets_the_ratio_check(tmp_path, capsys):
    path = write(tmp_path, GOOD.replace("large_fingers: 9", "large_fingers: 10"))
    assert netlist.main(["dubsy_doublet", "--sizes", str(path), "--out", str(tmp_path / "cells")]) == 2
    assert "doublet.large_fingers" in capsys.readouterr().err
    assert not (tmp_path / "cells" / "dubsy_doublet.spice").exists()


# bleed block

BLEED = "bleed:\n  current_ma: 0.06\n  drop_v: 0.1\n"


def bleed_block(**figures):
    figures = {"current_ma": "0.06", "drop_v": "0.1", **figures}
    return "bleed:\n" + "".join(f"  {key}: {value}\n" for key, value in figures.items())


def test_missing_bleed_block_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no block 'bleed'"):
        sizes.load(write(tmp_path, GOOD.replace(BLEED, "")))


@pytest.mark.parametrize("key, value", [("current_ma", "0"), ("current_ma", "-0.06"), ("current_ma", "half"),
                                        ("drop_v", "0"), ("drop_v", "-0.1")])
def test_bleed_figure_must_be_positive(tmp_path, key, value):
    with pytest.raises(sizes.SizesError, match=f"bleed.{key} must be a positive number"):
        sizes.load(write(tmp_path, GOOD.replace(BLEED, bleed_block(**{key: value}))))


def test_smallest_bleed_loads(tmp_path):
    text = GOOD.replace(BLEED, bleed_block(current_ma="0.001", drop_v="0.001"))
    assert sizes.load(write(tmp_path, text))["bleed"] == {"current_ma": 0.001, "drop_v": 0.001}


# levels block


@pytest.mark.parametrize("blocks", [None, ["levels"]], ids=["every", "named"])
def test_missing_levels_block_fails(tmp_path, blocks):
    path = write(tmp_path, BARE)
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))} has no block 'levels'"):
        sizes.load(path, blocks=blocks)


def test_levels_are_not_asked_by_the_cells(tmp_path):
    assert sizes.load(write(tmp_path, BARE), blocks=["doublet", "quad"])["quad"]


@pytest.mark.parametrize("blocks", [None, ["levels"]], ids=["every", "named"])
@pytest.mark.parametrize("key", ["rfcm_level_v", "locm_level_v"])
@pytest.mark.parametrize("value", ["0", "-0.16", "high", "true", ".nan", ""])
def test_level_must_be_positive_number(tmp_path, blocks, key, value):
    path = write(tmp_path, BARE + LEVELS.replace(f"{key}: 0.16", f"{key}: {value}"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: levels.{key} must be a positive number"):
        sizes.load(path, blocks=blocks)


@pytest.mark.parametrize("blocks", [None, ["levels"]], ids=["every", "named"])
@pytest.mark.parametrize("value", ["1", "'true'", "0.16", ""])
def test_ptat_must_be_true_or_false(tmp_path, blocks, value):
    path = write(tmp_path, BARE + LEVELS.replace("rfcm_level_ptat: true", f"rfcm_level_ptat: {value}"))
    with pytest.raises(sizes.SizesError, match=rf"{re.escape(str(path))}: levels.rfcm_level_ptat must be true or false"):
        sizes.load(path, blocks=blocks)


def test_levels_block_that_is_not_a_mapping_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no block 'levels'"):
        sizes.load(write(tmp_path, BARE + "levels: 0.16\n"))


def test_just_inside_doublet_and_levels_load(tmp_path):
    text = BARE.replace("large_width_um: 18", "large_width_um: 18.00001") + LEVELS.replace(
        "rfcm_level_v: 0.16", "rfcm_level_v: 0.001").replace("rfcm_level_ptat: true", "rfcm_level_ptat: false")
    loaded = sizes.load(write(tmp_path, text), blocks=["doublet", "levels"])
    assert loaded["doublet"]["large_width_um"] == 18.00001
    assert loaded["levels"] == {"rfcm_level_v": 0.001, "rfcm_level_ptat": False, "locm_level_v": 0.16}


def test_design_sizes_pass_every_check():
    loaded = sizes.load(Path(__file__).parent.parent / "design" / "sizes.yaml", blocks=[*sizes.REQUIRED, "levels"])
    assert loaded["doublet"]["large_fingers"] == loaded["doublet"]["ratio"] * loaded["doublet"]["unit_fingers"]
