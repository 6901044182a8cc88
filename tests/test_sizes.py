from pathlib import Path

import pytest

from dubsy import sizes

GOOD = (Path(__file__).parent / "cases" / "netlist_sizes.yaml").read_text()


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
