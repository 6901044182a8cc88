import copy
import re
import tomllib
from pathlib import Path

import pytest
import yaml

from dubsy import spice
from dubsy.benches import ramp
from dubsy.benches.ramp import trim_sources
from dubsy.netlist import bias_context, render
from dubsy.size import bias
from dubsy.size.bias import BiasError
from dubsy.trim.pick import PickError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
PASSIVES = TABLES / "passives.csv"
CORE = yaml.safe_load((ROOT / "tests" / "cases" / "bias_core.yaml").read_text())
# the loads of the same point, for rendering dubsy_loads on the sized bias
LOADS = yaml.safe_load((ROOT / "tests" / "cases" / "netlist_f8_sizes.yaml").read_text())["loads"]
with open(ROOT / "signoff" / "mixer.limits.toml", "rb") as handle:
    CORNERS = tomllib.load(handle)["corner"]
TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27.0}
PORTS = "vdd vss trim0 trim1 trim2 trim3 nbias pbias rfcm locm"


@pytest.fixture(scope="module")
def sized():
    return bias.size_bias(CORE, CORNERS, tables=TABLES, passives=PASSIVES)


@pytest.fixture(scope="module")
def netlist(sized):
    return render("dubsy_bias", dict(CORE, bias=sized.sizes), "tests/cases/bias_core.yaml")


def bench(netlist, corner, codes, body):
    """An .op deck around the rendered cell; the trim sources are moved between operating points."""
    vdd = corner["vdd"]
    lines = [
        "* dubsy_bias operating points",
        *spice.corner_libraries(corner["process"], corner["res"], corner["res"]),
        f".temp {corner['temp']:g}",
        netlist,
        f"Vdd vdd 0 {vdd:g}",
        *trim_sources(vdd, codes[0]),
        "Xbias vdd 0 trim0 trim1 trim2 trim3 nbias pbias rfcm locm dubsy_bias",
        ".control",
        "option numdgt=7",
    ]
    for index, code in enumerate(codes):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(4)]
        lines += ["op", *[line.format(index=index) for line in body]]
    return "\n".join(lines + [".endc", ".end", ""])


BRANCH = [
    "let branch{index} = @n.xbias.xw1.nsg13_lv_nmos[ids] + @n.xbias.xw2.nsg13_lv_nmos[ids]",
    "let startup{index} = @n.xbias.xy3.nsg13_lv_nmos[ids] + @n.xbias.xy1.nsg13_lv_pmos[ids]",
    "let supply{index} = -i(vdd)",
    "print branch{index} startup{index} supply{index}",
]


def test_operating_point_matches_the_tables(sized, netlist, tmp_path):
    # The square-law 2(1 - 1/sqrt(n))/R is not the check here: at gm/ID 10 to 14 both devices sit in
    # moderate inversion, and the narrow device's gm comes out 2.7 times that figure, so an .op is used.
    code = sized.sizes["ladder"]["nominal_code"]
    found = spice.values(spice.run(bench(netlist, TT, [code], BRANCH + ["print v(nbias) v(rfcm) v(locm)"]),
                                   tmp_path, "op"))
    point = sized.currents(TT, code)
    assert found["branch0"] == pytest.approx(point.branch_a, rel=0.10)
    assert found["startup0"] < 0.01 * found["branch0"]
    assert found["supply0"] == pytest.approx(point.supply_a, rel=0.10)
    expected = {"nbias": point.nbias_vgs, "rfcm": point.rfcm, "locm": point.locm}
    for node, value in expected.items():
        assert found[f"v({node})"] == pytest.approx(value, abs=0.015)


def test_high_code_shorts_the_ladder(sized, netlist, tmp_path):
    found = spice.values(spice.run(bench(netlist, TT, [0, 15], BRANCH), tmp_path, "codes"))
    low, high = sized.currents(TT, 0), sized.currents(TT, 15)
    assert low.resistance > high.resistance
    assert found["branch0"] < found["branch1"]
    assert found["branch0"] == pytest.approx(low.branch_a, rel=0.10)
    assert found["branch1"] == pytest.approx(high.branch_a, rel=0.10)


def test_switch_on_resistance_against_ngspice(sized, tmp_path):
    switch = sized.sizes["ladder"]["switch"]
    deck = "\n".join([
        "* ladder switch on-resistance at 1 mV",
        *spice.corner_libraries("ss"),
        ".temp 85",
        "Vg g 0 1.08",
        "Vd d 0 1m",
        f"XS d g 0 0 sg13_lv_nmos w={switch['width_um']:g}u l={switch['length_um']:g}u ng={switch['fingers']}",
        ".control", "op", "print -i(vd)", ".endc", ".end", ""])
    current = spice.values(spice.run(deck, tmp_path, "ron"))["-i(vd)"]
    table = sized.cell.models.table(bias.NMOS, "ss", 85.0)
    conductance = bias.switch_conductance(table, switch["length_um"] * 1e-6, 1.08, 0.0)
    assert 1 / (switch["width_um"] * 1e-6 * conductance) == pytest.approx(1e-3 / current, rel=0.03)


def test_minimax_pick_in_both_orders():
    best_single = [0.2, -4.0]
    even = [-2.0, 2.0]
    assert bias.pick_code({3: best_single, 4: even}) == 4
    assert bias.pick_code({3: even, 4: best_single}) == 3


def test_pick_tie_and_empty():
    assert bias.pick_code({5: [1.0, -2.0], 2: [2.0, 0.0]}) == 2
    with pytest.raises(PickError, match="no code"):
        bias.pick_code({})


def test_row_walk_agrees_with_the_sweep(sized):
    code, errors, _ = sized.row("ss", "wcs")
    sweep = {value: sized.cell.code_errors("ss", "wcs", value) for value in range(16)}
    assert code == bias.pick_code(sweep)
    assert errors == sweep[code]


def test_ladder_reach_covers_the_rppd_spread(sized):
    models = sized.cell.models
    spread_up = models.rppd("typ", 27.0, 2.0, 10.0) / models.rppd("bcs", 27.0, 2.0, 10.0) - 1
    spread_down = 1 - models.rppd("typ", 27.0, 2.0, 10.0) / models.rppd("wcs", 27.0, 2.0, 10.0)
    assert spread_up > 0.10 and spread_down > 0.08
    ladder = sized.sizes["ladder"]
    assert ladder["reach_up"] > spread_up and ladder["reach_down"] > spread_down
    for res in ("bcs", "wcs"):
        assert sized.row("tt", res)[0] not in (0, 15)


@pytest.mark.parametrize("up, down", [(0.109, 0.2), (0.2, 0.089)])
def test_reach_just_short_fails(up, down):
    with pytest.raises(BiasError, match="short of the rppd spread"):
        bias.check_reach(up, down, 0.11, 0.09)


def test_reach_just_enough_passes():
    bias.check_reach(0.111, 0.091, 0.11, 0.09)


def test_narrow_reach_is_refused():
    with pytest.raises(BiasError, match="short of the rppd spread"):
        bias.size_bias(CORE, CORNERS[:1], tables=TABLES, passives=PASSIVES, trim_reach=0.08)


def test_missing_tables_folder_fails(tmp_path):
    with pytest.raises(BiasError, match="no gm/ID table folder"):
        bias.size_bias(CORE, CORNERS, tables=tmp_path / "gmid", passives=PASSIVES)


def test_empty_tables_folder_fails(tmp_path):
    with pytest.raises(BiasError, match="no gm/ID table"):
        bias.size_bias(CORE, CORNERS, tables=tmp_path, passives=PASSIVES)


def test_garbled_core_names_the_key():
    core = copy.deepcopy(CORE)
    core["doublet"]["unit_width_um"] = "wide"
    with pytest.raises(BiasError, match=r"doublet\.unit_width_um"):
        bias.size_bias(core, CORNERS, tables=TABLES, passives=PASSIVES)
    del core["tails"]
    with pytest.raises(BiasError, match="no block 'tails'"):
        bias.size_bias(core, CORNERS, tables=TABLES, passives=PASSIVES)
    core = copy.deepcopy(CORE)
    core["levels"]["rfcm_level_ptat"] = "yes"
    with pytest.raises(BiasError, match=r"levels\.rfcm_level_ptat"):
        bias.size_bias(core, CORNERS, tables=TABLES, passives=PASSIVES)


def test_unknown_corner_is_refused(sized):
    with pytest.raises(BiasError, match="process 'nokit'"):
        sized.currents(dict(TT, process="nokit"), 8)
    with pytest.raises(BiasError, match="outside 0 to 15"):
        sized.currents(TT, 16)


def test_sized_cell_keeps_its_budgets(sized):
    for corner in CORNERS:
        code = sized.code(corner)
        point = sized.currents(corner, code)
        assert point.supply_a < bias.CELL_BUDGET_A
        assert point.rfcm_level > sized.cell.core.stand_in("rfcm", corner) * (1 - bias.LEVEL_TOLERANCE)
        assert point.nbias_vds < point.nbias_vgs
        assert sized.row(corner["process"], corner["res"])[2] < bias.SWITCH_BUDGET_LSB
    nominal = sized.sizes["nominal"]
    assert nominal["tail_ma"] == pytest.approx(CORE["tails"]["current_ma"], rel=0.01)


def test_netlist_holds_kit_instances_only(sized, netlist):
    lines = netlist.splitlines()
    assert re.match(r"\* dubsy_bias: .* generated by python -m dubsy\.netlist from tests/cases/bias_core\.yaml$",
                    lines[0])
    assert lines[1] == f".subckt dubsy_bias {PORTS}"
    assert lines[-1] == ".ends dubsy_bias"
    devices = [line for line in lines[2:-1] if not line.startswith("*")]
    assert devices and all(line.startswith("X") for line in devices)
    assert all(line.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") or line.split()[4] == "rppd"
               for line in devices)
    assert not any(" m=" in line for line in devices)
    # the bleed units are drawn in dubsy_loads, not here
    units = sum(count for branch, count in sized.sizes["mirror"]["units"].items() if branch != "bleed")
    assert sum(" sg13_lv_pmos " in line for line in devices) == 2 * units + 1


def test_cdl_view_names_devices_for_lvs(sized):
    cdl = render("dubsy_bias", dict(CORE, bias=sized.sizes), "tests/cases/bias_core.yaml", cdl=True)
    devices = [line for line in cdl.splitlines()[2:-1] if not line.startswith("*")]
    assert all(line.startswith("M") for line in devices if " rppd " not in line)
    assert all(line.startswith("R") for line in devices if " rppd " in line)


def test_garbled_bias_block_fails(sized):
    sizes = dict(CORE, bias=copy.deepcopy(sized.sizes))
    del sizes["bias"]["ladder"]["unit"]
    with pytest.raises(BiasError, match="incomplete or garbled"):
        bias_context(sizes)
    with pytest.raises(BiasError, match="no block 'bias'"):
        bias_context(CORE)


def test_cell_current_just_past_its_budget(sized, monkeypatch):
    highest = max(sized.currents(corner, sized.code(corner)).supply_a for corner in CORNERS)
    monkeypatch.setattr(bias, "CELL_BUDGET_A", highest * 1.001)
    bias.check_budgets(sized)
    monkeypatch.setattr(bias, "CELL_BUDGET_A", highest * 0.999)
    with pytest.raises(BiasError, match="over its"):
        bias.check_budgets(sized)


def test_switch_change_just_past_its_budget(sized, monkeypatch):
    largest = max(sized.row(process, res)[2] for process in bias.PROCESSES for res in bias.RESISTOR_CORNERS)
    monkeypatch.setattr(bias, "SWITCH_BUDGET_LSB", largest * 1.001)
    bias.check_budgets(sized)
    monkeypatch.setattr(bias, "SWITCH_BUDGET_LSB", largest * 0.999)
    with pytest.raises(BiasError, match="LSB budget"):
        bias.check_budgets(sized)


# bleed sources

def test_bleed_units_carry_the_asked_current(sized):
    units = sized.sizes["mirror"]["units"]["bleed"]
    nominal = sized.currents(bias.NOMINAL, sized.sizes["ladder"]["nominal_code"])
    per_unit = nominal.bleed_a / units
    assert abs(units * per_unit - CORE["bleed"]["current_ma"] * 1e-3) <= per_unit / 2
    assert sized.sizes["nominal"]["bleed_ua"] == pytest.approx(nominal.bleed_a * 1e6, abs=1e-3)


@pytest.mark.parametrize("bleed", [None, 0.11], ids=["absent", "not a mapping"])
def test_core_without_a_bleed_block_fails(bleed):
    core = {block: value for block, value in CORE.items() if block != "bleed"}
    if bleed is not None:
        core["bleed"] = bleed
    with pytest.raises(BiasError, match="no block 'bleed'"):
        bias.size_bias(core, CORNERS, tables=TABLES, passives=PASSIVES)


@pytest.mark.parametrize("key, value", [("current_ma", 0), ("current_ma", -0.11), ("current_ma", "half"),
                                        ("current_ma", True), ("drop_v", 0), ("drop_v", -0.24)])
def test_bleed_figure_that_is_not_positive_fails(key, value):
    core = copy.deepcopy(CORE)
    core["bleed"][key] = value
    with pytest.raises(BiasError, match=rf"bleed\.{key} must be a positive number"):
        bias.size_bias(core, CORNERS, tables=TABLES, passives=PASSIVES)


def test_bleed_figures_just_above_zero_are_read():
    core = copy.deepcopy(CORE)
    core["bleed"] = {"current_ma": 1e-6, "drop_v": 1e-6}
    read = bias.read_core(core)
    assert (read.bleed_current_a, read.bleed_drop_v) == (1e-9, 1e-6)


def loads_with(bias_block):
    return render("dubsy_loads", dict(CORE, loads=LOADS, bias=bias_block), "tests/cases/bias_core.yaml")


def bleed_devices(text):
    """Each bleed source of a rendered dubsy_loads by name, as (side, nodes, model, parameters)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"X[A-Z]bleed_([pn])\d+ ", line)
        if match:
            words = line.split()
            found[words[0]] = (match.group(1), words[1:5], words[5], dict(word.split("=") for word in words[6:]))
    return found


def test_loads_hold_the_bleed_units_on_the_gate_line(sized):
    unit = sized.sizes["mirror"]["unit"]
    units = sized.sizes["mirror"]["units"]["bleed"]
    devices = bleed_devices(loads_with(sized.sizes))
    assert sorted(devices) == sorted(f"XPbleed_{side}{index}" for side in "pn" for index in range(1, units + 1))
    for side, nodes, model, parameters in devices.values():
        assert nodes == [f"if{side}", "pbias", "vdd", "vdd"] and model == "sg13_lv_pmos"
        assert set(parameters) == {"w", "l", "ng"}
        assert float(parameters["w"].removesuffix("u")) == unit["width_um"]
        assert float(parameters["l"].removesuffix("u")) == unit["length_um"]
        assert int(parameters["ng"]) == unit["fingers"]


def test_one_bleed_unit_gives_one_a_side(sized):
    block = copy.deepcopy(sized.sizes)
    block["mirror"]["units"]["bleed"] = 1
    assert sorted(bleed_devices(loads_with(block))) == ["XPbleed_n1", "XPbleed_p1"]


@pytest.mark.parametrize("change", ["no count", "zero", "no mirror"])
def test_loads_without_bleed_units_fail(sized, change):
    block = copy.deepcopy(sized.sizes)
    if change == "no count":
        del block["mirror"]["units"]["bleed"]
    elif change == "zero":
        block["mirror"]["units"]["bleed"] = 0
    else:
        del block["mirror"]
    with pytest.raises(BiasError, match="gives no bleed units"):
        loads_with(block)


@pytest.mark.parametrize("command", [lambda path: bias.main(["report", "--sizes", path]),
                                     lambda path: ramp.main(["--sizes", path])], ids=["report", "ramp"])
def test_commands_refuse_sizes_without_levels(tmp_path, capsys, command):
    text = (ROOT / "design" / "sizes.yaml").read_text()
    start = text.index("levels:\n")
    end = text.index("\n", text.index("locm_level_v", start)) + 1
    path = tmp_path / "sizes.yaml"
    path.write_text(text[:start] + text[end:])
    assert command(str(path)) == 2
    assert f"sizes file {path} has no block 'levels'" in capsys.readouterr().err


@pytest.mark.parametrize("command", [lambda limits: bias.main(["report", "--limits", limits]),
                                     lambda limits: ramp.main(["--limits", limits])], ids=["report", "ramp"])
def test_commands_refuse_a_missing_limits_file(tmp_path, capsys, command):
    limits = tmp_path / "mixer.limits.toml"
    assert command(str(limits)) == 2
    assert f"limits file {limits} is missing" in capsys.readouterr().err


# device names for the ramp's probes in an extracted cell

NAMED = """.subckt dubsy_bias vdd vss g wd src pbias x
XW1 wd g src vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XW2 wd g src vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XY1 x g pbias vdd sg13_lv_pmos w=0.5u l=2u ng=1
XY3 pbias x vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XN1 g g vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
.ends dubsy_bias
"""
EXTRACTED = """.subckt dubsy_bias vdd vss g wd src pbias x
X0 g__3 g__1 vss__2 vss__5 sg13_lv_nmos ad=0.85p w=2.5u l=0.13u pre_layout=0
X1 pbias__4 x__1 vss__1 vss__9 sg13_lv_nmos ad=0.3p w=1u l=0.5u pre_layout=0
X2 wd__1 g__2 src__1 vss__3 sg13_lv_nmos ad=0.85p w=2.5u l=0.13u pre_layout=0
X3 x__2 g__4 pbias__1 vdd__2 sg13_lv_pmos ad=0.2p w=0.5u l=2u pre_layout=0
X4 wd__2 g__5 src__2 vss__4 sg13_lv_nmos ad=0.85p w=2.5u l=0.13u pre_layout=0
R1 g__1 g__2 3.2
.ends dubsy_bias
"""


def test_extracted_devices_take_their_schematic_names():
    text = ramp.name_devices(EXTRACTED, NAMED)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["X0", "XY3", "XW1", "XY1", "XW2", "R1"]


def test_named_devices_stay_as_they_are():
    assert ramp.name_devices(NAMED, NAMED).splitlines() == NAMED.splitlines()


@pytest.mark.parametrize("old, new", [("w=1u l=0.5u", "w=1u l=0.6u"), ("pbias__4 x__1", "pbias__4 g__6"),
                                      ("X4 wd__2 g__5 src__2 vss__4 sg13_lv_nmos", "X4 wd__2 g__5 src__2 vss__4 sg13_lv_pmos")])
def test_extracted_device_that_does_not_match_fails(old, new):
    assert old in EXTRACTED
    with pytest.raises(bias.BiasError, match="no extracted device matches"):
        ramp.name_devices(EXTRACTED.replace(old, new), NAMED)


def test_schematic_without_a_probed_device_fails():
    with pytest.raises(bias.BiasError, match="the schematic has no device XY3"):
        ramp.name_devices(EXTRACTED, NAMED.replace("XY3 ", "XY9 "))
