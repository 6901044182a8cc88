import collections

import klayout.db as db
import pytest
import yaml

from dubsy import netlist
from dubsy.layout import __main__ as layout_main
from dubsy.layout import loads, tech
from layout_labels import labels as read_labels

SIZES = {
    "loads": {"width_um": 2.0, "length_um": 10.0, "if_cap_side_um": 12.0, "cm_cap_side_um": 5.0},
    "bias": {"mirror": {"unit": {"width_um": 5.0, "fingers": 2, "length_um": 1.0}, "units": {"bleed": 4}}},
}
PORTS = {"ifp", "ifn", "pbias", "vdd", "vss"}


@pytest.fixture(scope="module")
def drawn():
    generator = loads.build(SIZES)
    layout, cell = generator.write()
    return generator, layout, cell


def _mirror(box):
    return db.Box(-box.right, box.bottom, -box.left, box.top)


def _close(first, second):
    return all(abs(a - b) <= 1 for a, b in zip((first.left, first.bottom, first.right, first.top),
                                                 (second.left, second.bottom, second.right, second.top)))



def test_loads_and_capacitors_mirror_about_the_axis(drawn):
    generator = drawn[0]
    assert _close(_mirror(generator.load_bodies["ifp"]), generator.load_bodies["ifn"])
    assert _close(_mirror(generator.load_bodies["dummy_ifp"]), generator.load_bodies["dummy_ifn"])
    assert _close(_mirror(generator.mims["Cif_p"]), generator.mims["Cif_n"])
    assert _close(_mirror(generator.mims["Cif"]), generator.mims["Cif"])
    assert generator.load_bodies["ifp"].right < 0 < generator.load_bodies["ifn"].left


def test_bleed_units_mirror_onto_the_other_side(drawn):
    generator = drawn[0]
    half = generator.unit.width // 2
    placed = {(row, int(inst.xy[0]) + half): side for row, _, side, inst in generator.units}
    assert collections.Counter(placed.values()) == {"A": 4, "B": 4, "D": 4}
    for (row, x), side in placed.items():
        mirrored = [other for (r, ox), other in placed.items() if r == row and abs(ox + x) <= 1]
        assert mirrored == [{"A": "B", "B": "A", "D": "D"}[side]]
    for pattern in generator.patterns:
        assert pattern[0] == pattern[-1] == "D"
        assert "AA" not in pattern and "BB" not in pattern


def test_if_ports_leave_on_the_bottom_edge(drawn):
    _, layout, cell = drawn
    labels = read_labels(layout, cell)
    assert set(labels) == PORTS
    bottom = cell.bbox().bottom
    (_, x_p, y_p), = labels["ifp"]
    (_, x_n, y_n), = labels["ifn"]
    assert x_p < 0 < x_n and abs(x_p + x_n) <= 1
    assert y_p - bottom < 1000 and y_n - bottom < 1000


def test_device_count_per_net_matches_the_netlist(drawn):
    generator, layout, cell = drawn
    text = netlist.render("dubsy_loads", SIZES, "sizes.yaml")
    wanted = collections.Counter()
    for line in text.splitlines():
        if line.startswith("X"):
            for net in set(line.split()[1:5]) & PORTS:
                wanted[net] += 1
    drawn_nets = collections.Counter()
    for _, nets in generator.devices:
        for net in set(nets.values()):
            drawn_nets[net] += 1
    assert drawn_nets == wanted

    mim = layout.find_layer(36, 0)
    polyres = layout.find_layer(128, 0)
    assert db.Region(cell.shapes(mim)).merged().count() == 3
    assert db.Region(cell.shapes(polyres)).merged().count() == 2 + 2
    gates = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["GatPoly"]))) & \
        db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["Activ"])))
    assert gates.merged().count() == (2 * 4 + 4) * 2


def test_missing_loads_key_fails_with_a_message(tmp_path, capsys):
    sizes = yaml.safe_load(open("design/sizes.yaml"))
    del sizes["loads"]["if_cap_side_um"]
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(sizes))
    assert layout_main.main(["dubsy_loads", "--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert "loads.if_cap_side_um" in capsys.readouterr().err
    assert not (tmp_path / "dubsy_loads.gds").exists()


def test_missing_bleed_count_fails_with_a_message():
    sizes = {"loads": SIZES["loads"], "bias": {"mirror": {"unit": SIZES["bias"]["mirror"]["unit"], "units": {}}}}
    with pytest.raises(ValueError, match="bleed"):
        loads.build(sizes)


def _thin(width_um):
    unit = {"width_um": width_um, "fingers": 1, "length_um": 1.0}
    return {"loads": SIZES["loads"], "bias": {"mirror": {"unit": unit, "units": {"bleed": 2}}}}


def test_thin_finger_off_the_10nm_grid_is_refused():
    with pytest.raises(ValueError, match="no multiple of 10 nm"):
        loads.build(_thin(0.295))


def test_thin_finger_on_the_10nm_grid_is_drawn():
    generator = loads.build(_thin(0.29))
    assert len(generator.active) == 4
