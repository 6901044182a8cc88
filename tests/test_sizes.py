import pytest

from dubsy import sizes

GOOD = "quad:\n  switch_width_um: 8\n  fingers: 4\n  length_um: 0.13\n"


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
