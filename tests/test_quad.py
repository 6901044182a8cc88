import pytest

from dubsy import netlist, spice
from dubsy.checks import ring_shield
from dubsy.layout import quad
from layout_labels import labels as read_labels

SIZES = {"quad": {"switch_width_um": 8, "fingers": 4, "length_um": 0.13}}
PORTS = ("ifp", "ifn", "lop", "lon", "sp", "sn", "vss")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    generator = quad.build(SIZES)
    layout, cell = generator.write()
    path = tmp_path_factory.mktemp("quad") / "dubsy_quad.gds"
    layout.write(str(path))
    return generator, layout, cell, path


def test_switches_share_one_centroid(drawn):
    generator = drawn[0]
    centroids = {}
    for row, column, switch, inst in generator.units:
        if switch is None:
            continue
        x, y = (int(value) for value in inst.xy)
        centroids.setdefault(switch, []).append((x, y))
    assert sorted(centroids) == list("ABCD")
    means = {name: tuple(sum(axis) / len(points) for axis in zip(*points)) for name, points in centroids.items()}
    assert len({round(x) for x, _ in means.values()}) == 1
    assert len({round(y) for _, y in means.values()}) == 1
    assert all(len(points) == 4 for points in centroids.values())


def test_every_row_ends_in_a_dummy(drawn):
    generator = drawn[0]
    for row in (0, 1):
        columns = sorted((column, switch) for r, column, switch, _ in generator.units if r == row)
        assert columns[0][1] is None and columns[-1][1] is None
        assert all(switch is not None for _, switch in columns[1:-1])


def test_every_port_is_labelled_on_metal(drawn):
    _, layout, cell, _ = drawn
    assert set(read_labels(layout, cell)) == set(PORTS)


def test_ring_and_shields_pass_the_own_check(drawn):
    result = ring_shield.check(str(drawn[3]), "dubsy_quad")
    assert result.passed, result.failures


def test_fingers_must_split_over_the_centroid():
    with pytest.raises(ValueError, match="multiple of 4"):
        quad.build({"quad": {"switch_width_um": 6, "fingers": 3, "length_um": 0.13}})


def test_netlist_has_one_device_per_finger():
    text = netlist.render("dubsy_quad", SIZES, "sizes.yaml")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 16
    assert all("w=2u l=0.13u ng=1" in line and " m=" not in line for line in devices)
    cdl = netlist.render("dubsy_quad", SIZES, "sizes.yaml", cdl=True)
    assert sum(line.startswith("M") for line in cdl.splitlines()) == 16


@pytest.mark.parametrize("lo_high", ["lop", "lon"])
def test_quad_commutates(tmp_path, lo_high):
    """With one LO leg high, each source current must come out of the drain that the Gilbert cell names."""
    text = netlist.render("dubsy_quad", SIZES, "sizes.yaml")
    lo_low = "lon" if lo_high == "lop" else "lop"
    deck = "\n".join([
        "* quad commutation",
        *spice.corner_libraries(),
        text,
        "Xq ifp ifn lop lon sp sn 0 dubsy_quad",
        "Vifp ifp 0 1.0", "Vifn ifn 0 1.0",
        f"V{lo_high} {lo_high} 0 1.2", f"V{lo_low} {lo_low} 0 0.3",
        "Isp sp 0 0.5m", "Isn sn 0 0.3m",
        ".control", "op", "print i(vifp) i(vifn)", ".endc", ".end",
    ])
    figures = spice.values(spice.run(deck, tmp_path))
    into_ifp, into_ifn = -figures["i(vifp)"], -figures["i(vifn)"]
    expected = (0.5e-3, 0.3e-3) if lo_high == "lop" else (0.3e-3, 0.5e-3)
    assert into_ifp == pytest.approx(expected[0], rel=1e-3)
    assert into_ifn == pytest.approx(expected[1], rel=1e-3)


def test_layout_command_stops_on_bad_sizes(tmp_path, capsys):
    from dubsy.layout.__main__ import main
    bad = tmp_path / "sizes.yaml"
    bad.write_text("quad:\n  switch_width_um: 6\n  fingers: 3\n  length_um: 0.13\n")
    assert main(["dubsy_quad", "--sizes", str(bad), "--out", str(tmp_path)]) == 2
    assert "multiple of 4" in capsys.readouterr().err
    assert main(["dubsy_quad", "--sizes", str(tmp_path / "none.yaml"), "--out", str(tmp_path)]) == 2
    assert not (tmp_path / "dubsy_quad.gds").exists()
