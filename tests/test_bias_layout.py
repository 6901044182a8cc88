import collections
import copy
import math
import re

import klayout.db as db
import pytest
import yaml

from dubsy.layout import __main__ as layout_main
from dubsy.layout import bias, tech
from layout_labels import labels as read_labels

TRIMS = ("trim0", "trim1", "trim2", "trim3")


@pytest.fixture(scope="module")
def sizes():
    with open("design/sizes.yaml") as handle:
        return yaml.safe_load(handle)


@pytest.fixture(scope="module")
def drawn(sizes):
    generator = bias.build(sizes)
    layout, cell = generator.write()
    return generator, layout, cell



def _schematic_devices():
    with open("cells/dubsy_bias.spice") as handle:
        return [line.split()[0][1:] for line in handle if line.startswith("X")]


# mirror array

def test_wide_and_narrow_centroids_within_one_unit_pitch(drawn):
    generator = drawn[0]
    centroids = generator.centroids()
    across, up = generator.unit_pitch()
    wide, narrow = centroids["wide"], centroids["narrow"]
    assert math.dist(wide[:2], narrow[:2]) <= min(across, up)
    assert wide[2] == 6 and narrow[2] == 20


def test_every_even_branch_sits_on_point_symmetric_pairs(drawn):
    generator = drawn[0]
    grid = [branch for line in generator.slots for branch, _ in line]
    total = len(grid)
    for slot, branch in enumerate(grid):
        mirror = grid[total - 1 - slot]
        if branch in ("wide", "narrow", "nbias"):
            assert mirror == branch


def test_mirror_rows_end_in_dummies(drawn):
    generator = drawn[0]
    for row in generator.rows:
        if row.name.startswith(("main", "cascode")):
            assert row.devices[0].name.startswith(bias.DUMMY)
            assert row.devices[-1].name.startswith(bias.DUMMY)
            assert not any(device.name.startswith(bias.DUMMY) for device in row.devices[1:-1])


def test_mirror_units_that_do_not_fill_the_rows_are_refused(sizes):
    changed = copy.deepcopy(sizes)
    changed["bias"]["mirror"]["units"]["wide"] += 1
    with pytest.raises(ValueError, match="mirror"):
        bias.build(changed)


# ladder

def test_ladder_is_one_row_with_a_dummy_at_each_end(drawn):
    generator = drawn[0]
    units = generator.ladder_units()
    assert units[0] is None and units[-1] is None
    assert None not in units[1:-1]
    rows = {id(device.row) for device in generator.ladder}
    assert len(rows) == 1
    widths = {device.params["w"] for device in generator.ladder}
    lengths = {device.params["l"] for device in generator.ladder}
    assert len(widths) == 1 and len(lengths) == 1


def test_each_bit_holds_its_weight_in_units(drawn):
    generator = drawn[0]
    counts = collections.Counter(bit for bit in generator.ladder_units() if bit is not None)
    assert dict(counts) == {bit: 1 << bit for bit in range(generator.bits)}


def test_every_bit_has_exactly_one_strap(drawn):
    generator = drawn[0]
    straps = collections.Counter(pin[6] for pin in generator.pins if pin[6] is not None)
    assert dict(straps) == {bit: 1 for bit in range(generator.bits)}


# devices and ports

def test_every_schematic_device_is_placed(drawn):
    generator = drawn[0]
    placed = [device.name for row in generator.rows for device in row.devices
              if not device.name.startswith(bias.DUMMY)]
    assert sorted(placed) == sorted(_schematic_devices())


def test_gate_count_matches_the_fingers(drawn):
    generator, layout, cell = drawn
    fingers = sum(int(device.params["ng"]) for row in generator.rows for device in row.devices
                  if device.kind != "rppd")
    gates = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["GatPoly"]))) & \
        db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["Activ"])))
    assert gates.merged().count() == fingers


def test_every_port_is_labelled_and_trims_share_one_edge(drawn):
    _, layout, cell = drawn
    labels = read_labels(layout, cell)
    assert set(labels) == set(bias.PORTS)
    bottom = cell.bbox().bottom
    for trim in TRIMS:
        (_, _, y), = labels[trim]
        assert y - bottom < 1000


# refused inputs

def test_missing_bias_key_fails_with_a_message(sizes, tmp_path, capsys):
    changed = copy.deepcopy(sizes)
    del changed["bias"]["ladder"]
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(changed))
    assert layout_main.main(["dubsy_bias", "--sizes", str(path), "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert re.search(r"bias block .*incomplete.*ladder", error)
    assert not (tmp_path / "dubsy_bias.gds").exists()


def test_missing_bias_block_fails_with_a_message(sizes, tmp_path, capsys):
    changed = {key: value for key, value in sizes.items() if key != "bias"}
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(changed))
    assert layout_main.main(["dubsy_bias", "--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert "no block 'bias'" in capsys.readouterr().err


def test_thin_finger_off_the_10nm_grid_is_refused(sizes):
    changed = copy.deepcopy(sizes)
    changed["bias"]["startup"]["sense"]["width_um"] = 0.295
    with pytest.raises(ValueError, match="no multiple of 10 nm"):
        bias.build(changed)


def test_thin_finger_on_the_10nm_grid_is_drawn(sizes):
    changed = copy.deepcopy(sizes)
    changed["bias"]["startup"]["sense"]["width_um"] = 0.29
    generator = bias.build(changed)
    assert generator.devices["Y1"].params["w"] == "0.29u"
