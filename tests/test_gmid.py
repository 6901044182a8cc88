import json
import math

import numpy as np
import pytest

from dubsy import spice
from dubsy.gmid import __main__ as cli
from dubsy.gmid import check, raw, sweep, table

# the production grid cut to short devices and two VSB steps, so that a test sweep takes seconds
SMALL_GRID = sweep.Grid(lengths_um=[length for length in sweep.Grid().lengths_um if length <= 0.24], vsb=[0.0, 0.1])


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    for device in sweep.DEVICES:
        out = table.table_path(device, "tt", 27, folder)
        sweep.build(device, "tt", 27, out, folder / "runs" / device, grid=SMALL_GRID, command="test")
    return folder


@pytest.mark.parametrize("point", check.ON_GRID + check.OFF_GRID, ids=lambda point: f"{point[0]}-L{point[3]}")
def test_lookup_against_second_runs(tables, tmp_path, point):
    found = table.load(point[0], "tt", 27, tables)
    for row in check.compare(found, tmp_path, point):
        assert row.passed, f"{row.quantity}: table {row.table:.5g}, ngspice {row.ngspice:.5g} at {row.point}"


# a short NMOS sweep around the quad's switch sources, three steps on every axis
SWITCH_GRID = sweep.Grid(lengths_um=[0.13, 0.14, 0.15], vds=[0.375, 0.4, 0.425], vsb=[0.3, 0.4, 0.5])

# a switch of the quad's width at L, VGS, VDS and VSB all off the grid
SWITCH_POINT = ("sg13_lv_nmos", 20, 8, 0.145, 0.613, 0.4125, 0.39)


@pytest.fixture(scope="module")
def switch_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid_switch")
    out = table.table_path("sg13_lv_nmos", "tt", 27, folder)
    sweep.build("sg13_lv_nmos", "tt", 27, out, folder / "runs", grid=SWITCH_GRID, command="test")
    return folder


def test_lookup_against_second_runs_near_switch_sources(switch_tables, tmp_path):
    found = table.load("sg13_lv_nmos", "tt", 27, switch_tables)
    for row in check.compare(found, tmp_path, SWITCH_POINT):
        assert row.passed, f"{row.quantity}: table {row.table:.5g}, ngspice {row.ngspice:.5g} at {row.point}"


def test_gm_id_inversion_against_second_runs_near_switch_sources(switch_tables, tmp_path):
    # the device run at the VGS the table gives for a gm/ID must reach that gm/ID
    found = table.load("sg13_lv_nmos", "tt", 27, switch_tables)
    device, w, ng, l, _, vds, vsb = SWITCH_POINT
    target = 18.0
    vgs = found.vgs_for_gm_id(target, l * 1e-6, vds, vsb)
    rows = check.compare(found, tmp_path, (device, w, ng, l, vgs, vds, vsb))
    measured = {row.quantity: row.ngspice for row in rows}
    rows.append(check.Row("gm", f"gm/ID {target:g} 1/V at VGS {vgs:.4f}", target * measured["id"], measured["gm"]))
    for row in rows:
        assert row.passed, f"{row.quantity}: table {row.table:.5g}, ngspice {row.ngspice:.5g} at {row.point}"


# With two VSB steps a neighbour index one too low wraps round to the other step, so a
# swapped VSB neighbour in the column cut only shows on the three-step table.
@pytest.mark.parametrize("which, l, vds, vsb", [
    ("tables", 0.145e-6, 0.4125, 0.05),
    ("switch_tables", 0.145e-6, 0.4125, 0.39),
])
def test_column_and_inversion_agree_with_lookup(request, which, l, vds, vsb):
    found = table.load("sg13_lv_nmos", "tt", 27, request.getfixturevalue(which))
    for quantity in ("gm_id", "id_w", "vth", "cgg_w"):
        column = found.column(quantity, l, vds, vsb)
        expected = [found.lookup(quantity, l, vgs, vds, vsb) for vgs in found.axes["vgs"]]
        assert column == pytest.approx(expected, rel=1e-9, abs=1e-30), quantity
    for target in (6.0, 12.0, 18.0):
        vgs = found.vgs_for_gm_id(target, l, vds, vsb)
        assert found.lookup("gm_id", l, vgs, vds, vsb) == pytest.approx(target, rel=1e-9)


def test_second_runs_see_a_wrong_table(tables, tmp_path):
    # the NMOS table asked as if it were the PMOS one: every current row must miss
    found = table.load("sg13_lv_nmos", "tt", 27, tables)
    found.device = "sg13_lv_pmos"
    rows = check.compare(found, tmp_path, check.ON_GRID[1])
    assert not any(row.passed for row in rows if row.quantity in ("id", "gm"))


# The first form of the noise check read the drain noise at 1 GHz alone. In a cold fast
# PMOS the flicker part there is 3.2 % of the channel noise, past the 3 % tolerance, so the
# check now fits A + B/f through 1 and 4 GHz. Listed miss dubsy:miss:gmid_noise_single_frequency.
@pytest.mark.xfail(strict=True, reason="dubsy:miss:gmid_noise_single_frequency")
def test_noise_factor_at_one_frequency(tmp_path):
    device, w, ng, l, vgs, vds, vsb = check.ON_GRID[1]
    out = table.table_path(device, "ff", -45, tmp_path)
    sweep.build(device, "ff", -45, out, tmp_path / "run", grid=SMALL_GRID, command="test")
    found = table.Table(out)
    gm = found.lookup("gm_id", l * 1e-6, vgs, vds, vsb) * found.lookup("id_w", l * 1e-6, vgs, vds, vsb) * w * 1e-6
    measured = check.noise_factor(tmp_path / "noise", device, w, ng, l, vgs, vds, vsb, gm, "ff", -45,
                                  flicker=False)
    assert check.Row("gamma", "p", found.lookup("gamma", l * 1e-6, vgs, vds, vsb), measured).passed


def test_check_row_limits():
    tolerance = check.TOLERANCE["id"]
    assert check.Row("id", "p", 1 + tolerance * 0.99, 1.0).passed
    assert not check.Row("id", "p", 1 + tolerance * 1.01, 1.0).passed
    assert not check.Row("id", "p", 1 - tolerance * 1.01, 1.0).passed
    assert check.Row("vth", "p", 0.45 + 0.0049, 0.45).passed
    assert not check.Row("vth", "p", 0.45 - 0.0051, 0.45).passed


# The model's threshold and the maximum-slope extrapolation at VDS = 50 mV are different
# definitions, held to 80 mV. At L = 0.13 um they differ by 82 mV (listed miss
# dubsy:miss:gmid_vth_extrapolation), because the gm peak moves up under series resistance.
@pytest.mark.parametrize("length", [
    pytest.param(0.13, marks=pytest.mark.xfail(strict=True, reason="dubsy:miss:gmid_vth_extrapolation")),
    0.2,
])
def test_threshold_against_linear_extrapolation(tables, tmp_path, length):
    threshold, at = check.extrapolated_threshold(tmp_path, "sg13_lv_nmos", 10, 4, length)
    found = table.load("sg13_lv_nmos", "tt", 27, tables)
    assert found.lookup("vth", length * 1e-6, at, 0.05, 0.0) == pytest.approx(threshold, abs=0.08)


# synthetic tables: every quantity linear in 1/L, VGS, VDS and VSB (log-linear for ID/W),
# so that interpolation is exact and any swapped axis or fraction shows
LENGTHS = np.array([0.13e-6, 0.2e-6, 0.5e-6, 1e-6])
VGS = np.round(np.arange(0, 1.3201, 0.02), 6)
VDS = np.array([0.05, 0.1, 0.2, 0.4, 0.8, 1.32])
VSB = np.array([0.0, 0.3, 0.6])


def linear(l, vgs, vds, vsb, offset):
    return offset + 2e-7 / l + 3 * vgs + 5 * vds + 7 * vsb + 11 * vgs * vds


def synthetic(path, device="sg13_lv_nmos", gm_id=None, meta=None, drop=None, **changes):
    grid = np.meshgrid(LENGTHS, VGS, VDS, VSB, indexing="ij")
    data = {quantity: linear(*grid, offset=index) for index, quantity in enumerate(sweep.QUANTITIES)}
    data["id_w"] = np.exp(linear(*grid, offset=-10))
    if gm_id is not None:
        data["gm_id"] = np.broadcast_to(gm_id(VGS)[None, :, None, None], data["gm_id"].shape).copy()
    data.update(changes)
    if drop:
        del data[drop]
    description = {"device": device, "corner": "tt", "temp_c": 27, "finger_width_um": 2.5,
                   "command": "synthetic", "models": "none"}
    arrays = {"meta": np.array(json.dumps(meta if meta is not None else description)),
              "l": LENGTHS, "vgs": VGS, "vds": VDS, "vsb": VSB}
    arrays.update(data)
    np.savez(path, **arrays)
    return path


def test_interpolation_is_exact_for_linear_data(tmp_path):
    found = table.Table(synthetic(tmp_path / "t.npz"))
    for l, vgs, vds, vsb in [(0.17e-6, 0.613, 0.33, 0.12), (0.9e-6, 1.0, 1.2, 0.55), (0.13e-6, 0.0, 0.05, 0.0)]:
        assert found.lookup("cgd_w", l, vgs, vds, vsb) == pytest.approx(
            linear(l, vgs, vds, vsb, offset=list(sweep.QUANTITIES).index("cgd_w")), rel=1e-9)
        assert found.lookup("id_w", l, vgs, vds, vsb) == pytest.approx(
            math.exp(linear(l, vgs, vds, vsb, offset=-10)), rel=1e-9)


BOUNDS = [("l", 0.13e-6, 1e-6, 1e-9), ("vgs", 0.0, 1.32, 1e-4), ("vds", 0.05, 1.32, 1e-4), ("vsb", 0.0, 0.6, 1e-4)]


@pytest.mark.parametrize("axis, low, high, past", BOUNDS)
def test_point_just_past_each_bound_fails(tmp_path, axis, low, high, past):
    found = table.Table(synthetic(tmp_path / "t.npz"))
    inside = {"l": 0.5e-6, "vgs": 0.6, "vds": 0.4, "vsb": 0.3}
    for value in (low, high):
        found.lookup("gm_id", **dict(inside, **{axis: value}))
    for value, bound in ((low - past, "lower"), (high + past, "upper")):
        with pytest.raises(table.OutOfGrid, match=rf"gm_id at {axis} = .* past the {bound} bound"):
            found.lookup("gm_id", **dict(inside, **{axis: value}))
    for value in (math.nan, math.inf, -math.inf):
        point = dict(inside, **{axis: value})
        with pytest.raises(table.OutOfGrid, match=rf"gm_id at {axis} = {value:g} "):
            found.lookup("gm_id", **point)
        if axis != "vgs":
            point.pop("vgs")
            with pytest.raises(table.OutOfGrid, match=rf"gm_id at {axis} = {value:g} "):
                found.column("gm_id", **point)


def test_gm_id_inverts_exactly(tmp_path):
    found = table.Table(synthetic(tmp_path / "t.npz", gm_id=lambda vgs: 30 - 20 * vgs))
    for target in (29.0, 17.3, 4.0):
        vgs = found.vgs_for_gm_id(target, 0.2e-6, 0.4, 0.0)
        assert vgs == pytest.approx((30 - target) / 20, abs=1e-12)
    point = found.at_gm_id(17.3, 0.2e-6, 0.4, 0.0)
    assert point["gm_id"] == pytest.approx(17.3)
    assert point["id_w"] == pytest.approx(math.exp(linear(0.2e-6, point["vgs"], 0.4, 0.0, offset=-10)))


def test_gm_id_outside_the_table_fails(tmp_path):
    found = table.Table(synthetic(tmp_path / "t.npz", gm_id=lambda vgs: 30 - 20 * vgs))
    with pytest.raises(table.OutOfGrid, match="above the largest"):
        found.vgs_for_gm_id(30.01, 0.2e-6, 0.4, 0.0)
    with pytest.raises(table.OutOfGrid, match="upper bound 1.32 V"):
        found.vgs_for_gm_id(30 - 20 * 1.32 - 0.01, 0.2e-6, 0.4, 0.0)


@pytest.mark.parametrize("peak", [0.3, 0.7])
def test_gm_id_inverts_on_the_falling_side(tmp_path, peak):
    # gm/ID rises to a peak and falls; a target below the peak is met on both sides
    found = table.Table(synthetic(tmp_path / "t.npz", gm_id=lambda vgs: 30 - 20 * abs(vgs - peak)))
    assert found.vgs_for_gm_id(26.0, 0.2e-6, 0.4, 0.0) == pytest.approx(peak + 0.2, abs=1e-12)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(table.TableError, match=r"sg13_lv_nmos_ss_85C\.npz"):
        table.load("sg13_lv_nmos", "ss", 85, tmp_path)


@pytest.mark.parametrize("asked", [("sg13_lv_nmos", "ss", 27), ("sg13_lv_nmos", "tt", 85), ("sg13_lv_pmos", "tt", 27)])
def test_table_under_another_name_fails(tmp_path, asked):
    # a tt, 27 C NMOS table stored under the name of another device, corner or temperature
    synthetic(table.table_path(*asked, tmp_path))
    with pytest.raises(table.TableError, match="holds sg13_lv_nmos at tt, 27 C"):
        table.load(*asked, tmp_path)


def test_truncated_table_fails_with_its_name(tmp_path):
    path = synthetic(tmp_path / "t.npz")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(table.TableError, match=r"t\.npz is unreadable"):
        table.Table(path)


@pytest.mark.parametrize("change, message", [
    ({"drop": "cgs_w"}, "cgs_w is missing"),
    ({"vth": np.zeros((2, 2, 2, 2))}, "vth is missing or not of shape"),
    ({"gamma": np.full((4, 67, 6, 3), np.nan)}, "gamma holds a value that is not finite"),
    ({"vds": VDS[::-1]}, "axis vds is missing or not increasing"),
    ({"meta": {}}, "no readable description"),
    ({"device": "nokit"}, "unknown device nokit"),
])
def test_garbled_table_fails_with_its_name(tmp_path, change, message):
    path = synthetic(tmp_path / "t.npz", **change)
    with pytest.raises(table.TableError, match=rf"t\.npz.*{message}|{message}.*t\.npz"):
        table.Table(path)


@pytest.mark.parametrize("device, corner, message", [
    ("nokit", "tt", "device nokit is not one"),
    ("sg13_lv_nmos", "xx", "corner xx is not a section"),
])
def test_unknown_device_or_corner_fails(tmp_path, device, corner, message):
    with pytest.raises(table.TableError, match=message):
        table.load(device, corner, 27, tmp_path)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.build(device, corner, 27, tmp_path / "t.npz", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_command_line_lookup(tmp_path, capsys):
    path = synthetic(table.table_path("sg13_lv_nmos", "tt", 27, tmp_path), gm_id=lambda vgs: 30 - 20 * vgs)
    status = cli.main(["lookup", "--device", "sg13_lv_nmos", "--corner", "tt", "--temp", "27", "--l", "0.2u",
                       "--vgs", "0.6", "--vds", "0.4", "--vsb", "0", "--tables", str(path.parent)])
    printed = spice.values(capsys.readouterr().out)
    assert status == 0
    assert set(printed) == set(sweep.QUANTITIES)
    assert printed["gm_id"] == pytest.approx(18.0)
    assert printed["cgd_w"] == pytest.approx(linear(0.2e-6, 0.6, 0.4, 0, list(sweep.QUANTITIES).index("cgd_w")))

    status = cli.main(["lookup", "--device", "sg13_lv_nmos", "--corner", "tt", "--temp", "27", "--l", "0.2u",
                       "--gm-id", "12", "--vds", "0.4", "--tables", str(path.parent)])
    assert status == 0
    assert spice.values(capsys.readouterr().out)["vgs"] == pytest.approx(0.9)

    status = cli.main(["lookup", "--device", "sg13_lv_nmos", "--corner", "tt", "--temp", "27", "--l", "0.2u",
                       "--vgs", "1.33", "--vds", "0.4", "--tables", str(path.parent)])
    assert status == 2
    assert "past the upper bound" in capsys.readouterr().err


# ngspice binary raw files made by hand
def raw_plot(names, rows, flags="real"):
    header = (f"Title: test\nDate: today\nPlotname: DC transfer characteristic\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    return (header + "Binary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_raw_reader_reads_every_plot(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_plot(["v(g)", "v(@n.xm1.nsg13_lv_nmos[vth])"], [[0, 0.4], [0.1, 0.41]])
                     + raw_plot(["v(g)", "i(@n.xm1.nsg13_lv_nmos[ids])"], [[0, 1e-9], [0.1, 2e-9], [0.2, 3e-9]]))
    plots = raw.read(path)
    assert len(plots) == 2
    assert plots[0][1]["@n.xm1.nsg13_lv_nmos[vth]"].tolist() == [0.4, 0.41]
    assert plots[1][1]["@n.xm1.nsg13_lv_nmos[ids]"].tolist() == [1e-9, 2e-9, 3e-9]


@pytest.mark.parametrize("content, message", [
    (lambda: raw_plot(["v(g)"], [[0], [1]])[:-3], "truncated"),
    (lambda: raw_plot(["v(g)"], [[0]]).replace(b"No. Points: 1", b"No. Points: x"), "point count"),
    (lambda: raw_plot(["v(g)"], [[0]], flags="complex"), "not real data"),
    (lambda: raw_plot(["v(g)"], [[0]]).replace(b"Binary:", b"Binary-"), "no 'Binary:' line"),
    (lambda: b"", "holds no plot"),
])
def test_garbled_raw_file_fails(tmp_path, content, message):
    path = tmp_path / "a.raw"
    path.write_bytes(content())
    with pytest.raises(raw.RawError, match=rf"a\.raw.*{message}"):
        raw.read(path)
    with pytest.raises(raw.RawError, match="missing"):
        raw.read(tmp_path / "none.raw")


def fake_sweep(device, grid, length_error=0.0):
    """Plots as the sweep deck writes them, with constant device quantities."""
    sign = sweep.DEVICES[device]
    plots = []
    for length in grid.lengths_um:
        for vsb in grid.vsb:
            for vds in grid.vds:
                count = len(grid.vgs)
                vectors = {"v(g)": sign * np.array(grid.vgs), "v(d)": np.full(count, sign * vds),
                           "v(b)": np.full(count, -sign * vsb)}
                for name, fingers in zip(sweep.instances(device), sweep.FINGERS):
                    for opvar in sweep.OPVARS:
                        vectors[f"{name}[{opvar}]"] = np.full(count, 1e-6 * fingers)
                    vectors[f"{name}[l]"] = np.full(count, length * 1e-6 + length_error)
                    vectors[f"{name}[vth]"] = np.full(count, 0.4)
                    vectors[f"{name}[tk]"] = np.full(count, 300.15)
                    vectors[f"{name}[cgsol]"] = np.full(count, 1e-16 * fingers + 5e-16)
                plots.append(("DC transfer characteristic", vectors))
    return plots


def test_assemble_takes_slope_and_fixed_part():
    grid = sweep.Grid(lengths_um=[0.13, 0.5], vds=[0.1, 0.5], vsb=[0.0])
    tables = sweep.assemble(fake_sweep("sg13_lv_pmos", grid), "sg13_lv_pmos", grid)
    # ids of 2e-6 and 4e-6 A on 5 and 10 um
    assert np.allclose(tables["id_w"], 2e-6 / 5e-6)
    assert np.allclose(tables["gm_id"], 1.0)
    # cgs holds cgs + cgsol, and cgsol carries 0.5 fF that does not grow with the fingers
    assert np.allclose(tables["cgs_w"], (2e-6 + 2e-16) / 5e-6)
    assert np.allclose(tables["cgs_0"], 5e-16)
    assert np.allclose(tables["cdb_0"], 0.0, atol=1e-25)


@pytest.mark.parametrize("spoil, message", [
    (lambda plots: plots[:-1], "holds 3 dc runs, the grid needs 4"),
    (lambda plots: [(name, dict(vectors, **{"v(g)": vectors["v(g)"][:-1]})) for name, vectors in plots],
     "gate sweep does not match"),
    (lambda plots: [(name, {key: value for key, value in vectors.items() if not key.endswith("[gds]")})
                    for name, vectors in plots], "lacks the vector"),
])
def test_assemble_rejects_a_spoiled_sweep(spoil, message):
    grid = sweep.Grid(lengths_um=[0.13, 0.5], vds=[0.1, 0.5], vsb=[0.0])
    with pytest.raises(sweep.SweepError, match=message):
        sweep.assemble(spoil(fake_sweep("sg13_lv_nmos", grid)), "sg13_lv_nmos", grid)


def test_assemble_rejects_a_length_that_was_not_altered():
    grid = sweep.Grid(lengths_um=[0.13, 0.5], vds=[0.1, 0.5], vsb=[0.0])
    with pytest.raises(sweep.SweepError, match="not altered"):
        sweep.assemble(fake_sweep("sg13_lv_nmos", grid, length_error=1e-9), "sg13_lv_nmos", grid)


def test_spice_runs_hold_one_thread(tmp_path):
    spice.run("* empty deck\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", tmp_path, name="one")
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
