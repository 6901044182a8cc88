from pathlib import Path

import pytest

from dubsy import netlist
from dubsy.checks import klayout_lvs
from dubsy.layout import quad

SIZES = {"quad": {"switch_width_um": 8, "fingers": 4, "length_um": 0.13}}


@pytest.fixture(scope="module")
def quad_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs")
    layout, _ = quad.build(SIZES).write()
    path = folder / "dubsy_quad.gds"
    layout.write(str(path))
    return path


def cdl(tmp_path, text):
    path = tmp_path / "dubsy_quad.cdl"
    path.write_text(text)
    return path


def test_quad_matches(tmp_path, quad_gds):
    schematic = cdl(tmp_path, netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True))
    result = klayout_lvs.run(quad_gds, schematic, "dubsy_quad", tmp_path / "run")
    assert result.passed, result.lines


def test_swapped_drain_fails(tmp_path, quad_gds):
    text = (Path(__file__).parent / "cases" / "dubsy_quad_swapped_drain.cdl").read_text()
    result = klayout_lvs.run(quad_gds, cdl(tmp_path, text), "dubsy_quad", tmp_path / "run")
    assert not result.passed
    assert any("netlists differ" in line for line in result.lines)


def test_missing_layout_fails(tmp_path):
    schematic = cdl(tmp_path, netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True))
    result = klayout_lvs.run(tmp_path / "none.gds", schematic, "dubsy_quad", tmp_path / "run")
    assert not result.passed and "missing" in result.lines[-1]


def test_missing_database_fails(tmp_path):
    result = klayout_lvs.judge(tmp_path / "dubsy_quad.lvsdb", "dubsy_quad")
    assert not result.passed


def test_garbled_database_fails(tmp_path):
    path = tmp_path / "dubsy_quad.lvsdb"
    path.write_text("#%lvsdb-klayout\nJ(\n this is not a database\n")
    result = klayout_lvs.judge(path, "dubsy_quad")
    assert not result.passed


@pytest.mark.parametrize("order", [("swapped", "right"), ("right", "swapped")])
def test_second_run_in_the_same_folder(tmp_path, quad_gds, order):
    # A rerun reuses the run folder of the first and is judged on its own comparison only.
    texts = {"right": netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True),
             "swapped": (Path(__file__).parent / "cases" / "dubsy_quad_swapped_drain.cdl").read_text()}
    run_dir = tmp_path / "run"
    verdicts = []
    for name in order:
        result = klayout_lvs.run(quad_gds, cdl(tmp_path, texts[name]), "dubsy_quad", run_dir)
        verdicts.append(result.passed)
        assert (run_dir / "dubsy_quad.lvsdb").is_file()
        if name == "swapped":
            assert any("netlists differ" in line for line in result.lines), result.lines
    assert verdicts == [name == "right" for name in order]


def renamed(tmp_path, quad_gds):
    path = tmp_path / "quad_copy.gds"
    path.write_bytes(quad_gds.read_bytes())
    return path


# The kit's deck names its database after the layout file, not the cell.
def test_layout_file_named_apart_from_its_cell(tmp_path, quad_gds):
    schematic = cdl(tmp_path, netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True))
    result = klayout_lvs.run(renamed(tmp_path, quad_gds), schematic, "dubsy_quad", tmp_path / "run")
    assert result.passed, result.lines


def test_database_of_an_earlier_run_is_not_judged(tmp_path, quad_gds):
    # A matching run leaves dubsy_quad.lvsdb; the mismatching layout file named apart
    # from its cell must not be judged on that database.
    right = cdl(tmp_path, netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True))
    assert klayout_lvs.run(quad_gds, right, "dubsy_quad", tmp_path / "run").passed
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text((Path(__file__).parent / "cases" / "dubsy_quad_swapped_drain.cdl").read_text())
    result = klayout_lvs.run(renamed(tmp_path, quad_gds), swapped, "dubsy_quad", tmp_path / "run")
    assert not result.passed


def test_run_folder_that_is_a_file_fails(tmp_path, quad_gds):
    schematic = cdl(tmp_path, netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True))
    blocked = tmp_path / "run"
    blocked.write_text("a file where the run folder should be\n")
    result = klayout_lvs.run(quad_gds, schematic, "dubsy_quad", blocked)
    assert not result.passed
    assert result.lines[-1].startswith(f"FAIL dubsy_quad: cannot make the run folder {blocked} ")
