import copy
import math
from pathlib import Path

import klayout.db as db
import pytest

from dubsy import netlist, sizes as sizes_file
from dubsy.checks import klayout_lvs
from dubsy.layout import doublet, tech
from layout_labels import labels as read_labels

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["doublet", "tails", "fold", "coupling", "sinks"]
SIZES = {
    "committed": ROOT / "design" / "sizes.yaml",
    "k5": ROOT / "tests" / "cases" / "doublet_sizes_k5.yaml",
}
PORTS = {"rfp", "rfn", "sp", "sn", "nbias", "vdd", "vss"}


def load(key):
    return sizes_file.load(SIZES[key], blocks=BLOCKS)


@pytest.fixture(scope="module", params=sorted(SIZES))
def drawn(request):
    sizes = load(request.param)
    generator = doublet.build(sizes)
    layout, cell = generator.write()
    return request.param, sizes, generator, layout, cell



def test_the_two_sizings_differ_in_ratio():
    assert load("committed")["doublet"]["ratio"] != load("k5")["doublet"]["ratio"]


def test_centroids_within_one_unit_pitch(drawn):
    _, sizes, generator, _, _ = drawn
    pitch = generator.doublet.unit.pitch
    centroids = generator.centroids()
    assert sorted(centroids) == ["Ma1", "Ma2", "Mb1", "Mb2"]
    for device, (x, y, _) in centroids.items():
        assert math.hypot(x, y) <= pitch, f"{device} centroid ({x:.0f}, {y:.0f}) nm, pitch {pitch} nm"


def test_every_finger_is_drawn(drawn):
    _, sizes, generator, _, _ = drawn
    expected = {
        "Ma1": sizes["doublet"]["unit_fingers"], "Mb2": sizes["doublet"]["unit_fingers"],
        "Ma2": sizes["doublet"]["large_fingers"], "Mb1": sizes["doublet"]["large_fingers"],
        "Mtail_a": sizes["tails"]["fingers"], "Mtail_b": sizes["tails"]["fingers"],
        "Msink_p": sizes["sinks"]["fingers"], "Msink_n": sizes["sinks"]["fingers"],
        "Mfold_p": sizes["fold"]["fingers"], "Mfold_n": sizes["fold"]["fingers"],
    }
    counted = {}
    for array in (generator.doublet, generator.tails, generator.sinks, generator.fold):
        for _, _, device, _ in array.units:
            if device is not None:
                counted[device] = counted.get(device, 0) + array.unit.fingers
    assert counted == expected


def test_every_row_ends_in_a_dummy(drawn):
    generator = drawn[2]
    for array in (generator.doublet, generator.tails, generator.sinks, generator.fold):
        for pattern in array.rows:
            assert pattern[0] is None and pattern[-1] is None
            assert all(device is not None for device in pattern[1:-1])


def test_pairs_are_interdigitated(drawn):
    generator = drawn[2]
    for array in (generator.tails, generator.sinks, generator.fold):
        for pattern in array.rows:
            inner = pattern[1:-1]
            assert all(a != b for a, b in zip(inner, inner[1:])), array.name


def test_ports_are_labelled_where_the_brief_puts_them(drawn):
    _, _, generator, layout, cell = drawn
    found = read_labels(layout, cell)
    assert set(found) == PORTS
    box = cell.bbox()
    (_, sp_x, sp_y), = found["sp"]
    (_, sn_x, sn_y), = found["sn"]
    assert sp_x < 0 < sn_x and sp_x == -sn_x and sp_y == sn_y
    assert box.top - sp_y <= 1000
    (_, rfp_x, rfp_y), = found["rfp"]
    (_, rfn_x, rfn_y), = found["rfn"]
    assert rfp_x == -rfn_x and rfp_y == rfn_y and rfp_y - box.bottom <= 1000


@pytest.mark.parametrize("implant, block, arrays", [("pSD", "nmos", ("doublet", "tails", "sinks")),
                                                    ("nSD", "pmos", ("fold",))])
def test_tie_ring_is_closed_around_its_arrays(drawn, implant, block, arrays):
    _, _, generator, layout, cell = drawn
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer_of(name))))
    ring = (region("Activ") & region(implant)).merged()
    outer = getattr(generator, block).outer
    hulls = [db.Polygon(list(polygon.each_point_hull())) for polygon in ring.each()
             if polygon.holes() and polygon.bbox().contains(outer.center())]
    assert len(hulls) == 1, f"no closed {implant} ring around the {block} block"
    for name in arrays:
        for _, _, _, inst in getattr(generator, name).units:
            x, y = (int(value) for value in inst.xy)
            assert hulls[0].inside(db.Point(x, y))


def test_rf_pair_is_routed_as_mirror_images(drawn):
    generator = drawn[2]
    tracks = generator.doublet.tracks()
    for net, twin in (("rfp", "rfn"), ("drain_p", "drain_n")):
        spans = sorted((left, right) for name, _, left, right in tracks if name == net)
        twins = sorted((-right, -left) for name, _, left, right in tracks if name == twin)
        assert spans == twins
        assert generator.columns[(-1, net)] == -generator.columns[(1, twin)]
    nearest = [min(generator.doublet.gate_tracks[row].items(), key=lambda item: -item[1])[0]
               for row in range(len(generator.doublet.rows))]
    assert nearest.count("rfp") == nearest.count("rfn")


def test_k5_layout_matches_its_own_schematic(tmp_path):
    sizes = load("k5")
    layout, _ = doublet.build(sizes).write()
    gds = tmp_path / "dubsy_doublet.gds"
    layout.write(str(gds))
    cdl = tmp_path / "dubsy_doublet.cdl"
    cdl.write_text(netlist.render("dubsy_doublet", sizes, str(SIZES["k5"]), cdl=True))
    result = klayout_lvs.run(gds, cdl, "dubsy_doublet", tmp_path / "run")
    assert result.passed, result.lines


def test_unequal_counts_share_the_centre_in_both_orders():
    for counts in ({"A": 2, "B": 6}, {"B": 6, "A": 2}):
        rows = doublet.centroid_rows(counts, per_row=4)
        assert len(rows) == 2 and all(len(row) == 4 for row in rows)
        for name in counts:
            places = [(r, c) for r, row in enumerate(rows) for c, item in enumerate(row) if item == name]
            assert len(places) == counts[name]
            assert sum(r for r, _ in places) / len(places) == 0.5
            assert sum(c for _, c in places) / len(places) == 1.5


def test_odd_total_is_refused():
    with pytest.raises(ValueError, match="even number"):
        doublet.centroid_rows({"A": 3, "B": 2}, per_row=10)


def test_rows_split_at_the_limit():
    assert len(doublet.centroid_rows({"A": 7, "B": 7}, per_row=7)) == 2
    assert len(doublet.centroid_rows({"A": 7, "B": 7}, per_row=6)) == 14
    with pytest.raises(ValueError, match="equal rows"):
        doublet.centroid_rows({"A": 7, "B": 7}, per_row=0)


def test_finger_off_the_grid_is_refused():
    sizes = copy.deepcopy(load("committed"))
    sizes["tails"]["fingers"] = 149
    with pytest.raises(ValueError, match="10 nm grid"):
        doublet.build(sizes)


def test_small_coupling_capacitor_is_refused():
    sizes = copy.deepcopy(load("committed"))
    sizes["coupling"]["side_um"] = 9.99
    with pytest.raises(ValueError, match="under 10 um"):
        doublet.build(sizes)


def test_missing_block_is_refused():
    sizes = copy.deepcopy(load("committed"))
    del sizes["sinks"]
    with pytest.raises(KeyError):
        doublet.build(sizes)
