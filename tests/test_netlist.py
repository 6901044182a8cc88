import ast
import math
import os
import re
import time
from pathlib import Path

import pytest

from dubsy import netlist, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sizes.yaml"
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "netlist_sizes.yaml"

PORTS = {
    "dubsy_bias": ("vdd", "vss", "trim0", "trim1", "trim2", "trim3", "nbias", "pbias", "rfcm", "locm"),
    "dubsy_doublet": ("rfp", "rfn", "sp", "sn", "nbias", "vdd", "vss"),
    "dubsy_quad": ("ifp", "ifn", "lop", "lon", "sp", "sn", "vss"),
    "dubsy_loads": ("ifp", "ifn", "pbias", "vdd", "vss"),
    "dubsy_mixer": ("vdd", "vss", "rfp", "rfn", "lop", "lon", "ifp", "ifn",
                    "trim0", "trim1", "trim2", "trim3", "rfcm", "locm"),
}
CELLS = tuple(PORTS)
KIT_NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

# device name stem: sizes block (a path where it is nested) and the keys of total width, finger count and length
MOS_GROUPS = {
    "dubsy_doublet": {
        "Ma1": ("doublet", "unit_width_um", "unit_fingers", "length_um"),
        "Mb2": ("doublet", "unit_width_um", "unit_fingers", "length_um"),
        "Ma2": ("doublet", "large_width_um", "large_fingers", "length_um"),
        "Mb1": ("doublet", "large_width_um", "large_fingers", "length_um"),
        "Mtail_a": ("tails", "width_um", "fingers", "length_um"),
        "Mtail_b": ("tails", "width_um", "fingers", "length_um"),
        "Mfold_p": ("fold", "width_um", "fingers", "length_um"),
        "Mfold_n": ("fold", "width_um", "fingers", "length_um"),
        "Msink_p": ("sinks", "width_um", "fingers", "length_um"),
        "Msink_n": ("sinks", "width_um", "fingers", "length_um"),
    },
    "dubsy_quad": {name: ("quad", "switch_width_um", "fingers", "length_um") for name in ("M1", "M2", "M3", "M4")},
    "dubsy_loads": {},
}
# passive name: sizes block and the keys of width and length
PASSIVES = {
    "dubsy_doublet": {
        "Rsense_p": ("fold", "sense_width_um", "sense_length_um"),
        "Rsense_n": ("fold", "sense_width_um", "sense_length_um"),
        "Ccouple_p": ("coupling", "side_um", "side_um"),
        "Ccouple_n": ("coupling", "side_um", "side_um"),
    },
    "dubsy_quad": {},
    "dubsy_loads": {
        "Rload_p": ("loads", "width_um", "length_um"),
        "Rload_n": ("loads", "width_um", "length_um"),
        "Cif": ("loads", "if_cap_side_um", "if_cap_side_um"),
        "Cif_p": ("loads", "cm_cap_side_um", "cm_cap_side_um"),
        "Cif_n": ("loads", "cm_cap_side_um", "cm_cap_side_um"),
    },
}


class NetlistFault(AssertionError):
    pass


# reading a rendered cell

def statements(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistFault(f"continuation with nothing before it: '{stripped}'")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Each .subckt as (name, ports, body statements); a missing or nested .ends is a fault."""
    found, current = [], None
    for statement in statements(text):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistFault(f"subcircuit {fields[1]} opens inside {current[0]}")
            if len(fields) < 2:
                raise NetlistFault(f"unnamed subcircuit: '{statement}'")
            current = (fields[1], tuple(fields[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistFault(f".ends outside a subcircuit: '{statement}'")
            if len(fields) > 1 and fields[1] != current[0]:
                raise NetlistFault(f".ends {fields[1]} closes {current[0]}")
            found.append(current)
            current = None
        elif current is None:
            raise NetlistFault(f"statement outside a subcircuit: '{statement}'")
        else:
            current[2].append(statement)
    if current is not None:
        raise NetlistFault(f"subcircuit {current[0]} has no .ends")
    return found


def instance(statement, known_cells):
    """An X line as (name, nodes, model, parameters); anything else is an ideal element or a fault."""
    fields = statement.split()
    if not fields[0].upper().startswith("X"):
        raise NetlistFault(f"not a subcircuit instance: '{statement}'")
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    if not positional:
        raise NetlistFault(f"instance without a model: '{statement}'")
    nodes, model = positional[:-1], positional[-1]
    if model in KIT_NODES:
        expected = KIT_NODES[model]
    elif model in known_cells:
        expected = len(known_cells[model])
        if "m" in parameters:
            raise NetlistFault(f"m= on an instance of our own cell {model}: '{statement}'")
    else:
        raise NetlistFault(f"{model} is neither a kit device nor one of our cells: '{statement}'")
    if len(nodes) != expected:
        raise NetlistFault(f"{model} takes {expected} nodes, found {len(nodes)}: '{statement}'")
    return fields[0][1:], nodes, model, parameters


def check_cell(text, cell, known_cells=PORTS):
    """The one subcircuit of a rendered cell file, checked; returns its instances."""
    found = subcircuits(text)
    if [name for name, _, _ in found] != [cell]:
        raise NetlistFault(f"file holds subcircuits {[name for name, _, _ in found]}, expected only {cell}")
    _, ports, body = found[0]
    if ports != known_cells[cell]:
        raise NetlistFault(f"{cell} has ports {' '.join(ports)}, expected {' '.join(known_cells[cell])}")
    instances = [instance(statement, known_cells) for statement in body]
    for name, nodes, model, _ in instances:
        if model == "sg13_lv_nmos" and nodes[3] != "vss":
            raise NetlistFault(f"{cell}.{name}: NMOS body on {nodes[3]}")
        if model == "sg13_lv_pmos" and nodes[3] != "vdd":
            raise NetlistFault(f"{cell}.{name}: PMOS body on {nodes[3]}")
        if model == "rppd" and nodes[2] != "vss":
            raise NetlistFault(f"{cell}.{name}: rppd substrate on {nodes[2]}")
    return instances


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise NetlistFault(f"'{value}' is not a length in um")
    return float(match.group(1))


def mos_totals(instances):
    """Total width, finger count and lengths of each device, one-finger repeats (name_1, name_2, ...) summed."""
    totals = {}
    for name, _, model, parameters in instances:
        if not model.startswith("sg13_lv_"):
            continue
        stem = re.sub(r"_\d+$", "", name)
        entry = totals.setdefault(stem, {"width": 0.0, "fingers": 0, "lengths": set()})
        entry["width"] += microns(parameters["w"])
        entry["fingers"] += int(parameters.get("ng", "1"))
        entry["lengths"].add(microns(parameters["l"]))
    return totals


def mos_groups(cell, values):
    """MOS_GROUPS of a cell, with the loads' bleed sources, units.bleed mirror units on each IF node."""
    groups = dict(MOS_GROUPS[cell])
    if cell == "dubsy_loads":
        for side in ("p", "n"):
            for index in range(1, values["bias"]["mirror"]["units"]["bleed"] + 1):
                groups[f"Pbleed_{side}{index}"] = (("bias", "mirror", "unit"), "width_um", "fingers", "length_um")
    return groups


def check_sizes(instances, cell, values):
    totals = mos_totals(instances)
    groups = mos_groups(cell, values)
    if set(totals) != set(groups):
        raise NetlistFault(f"{cell} devices {sorted(totals)}, expected {sorted(groups)}")
    for stem, (path, width_key, fingers_key, length_key) in groups.items():
        total = totals[stem]
        block = values
        for key in (path,) if isinstance(path, str) else path:
            block = block[key]
        name = path if isinstance(path, str) else ".".join(path)
        wanted = (block[width_key], block[fingers_key], {block[length_key]})
        if (not math.isclose(total["width"], wanted[0], rel_tol=1e-9) or total["fingers"] != wanted[1]
                or total["lengths"] != wanted[2]):
            raise NetlistFault(f"{cell}.{stem}: {total['width']:g} um, {total['fingers']} fingers, L {total['lengths']}, "
                               f"expected {name}.{width_key} = {wanted[0]:g}, {name}.{fingers_key} = {wanted[1]}, "
                               f"{name}.{length_key} = {wanted[2]}")
    passives = {name: parameters for name, _, model, parameters in instances if model in ("rppd", "cap_cmim")}
    if set(passives) != set(PASSIVES[cell]):
        raise NetlistFault(f"{cell} passives {sorted(passives)}, expected {sorted(PASSIVES[cell])}")
    for name, (block, width_key, length_key) in PASSIVES[cell].items():
        drawn = (microns(passives[name]["w"]), microns(passives[name]["l"]))
        if drawn != (values[block][width_key], values[block][length_key]):
            raise NetlistFault(f"{cell}.{name}: w, l = {drawn}, expected {block}.{width_key}, {block}.{length_key}")


# every cell from design/sizes.yaml

@pytest.fixture(scope="module")
def design():
    return sizes.load(DESIGN)


# the checks of the size check itself use fixed sizes, so that design/sizes.yaml can move
@pytest.fixture(scope="module")
def f8_design():
    return sizes.load(CASES / "netlist_f8_sizes.yaml")


@pytest.mark.parametrize("cell", CELLS)
def test_cell_renders_with_its_ports_and_kit_devices(design, cell):
    text = netlist.render(cell, design, "design/sizes.yaml")
    assert text.startswith(f"* {cell}: ")
    assert "generated by python -m dubsy.netlist from design/sizes.yaml" in text.splitlines()[0]
    check_cell(text, cell)


@pytest.mark.parametrize("cell", ["dubsy_doublet", "dubsy_quad", "dubsy_loads"])
@pytest.mark.parametrize("path", [DESIGN, SMALL], ids=["design", "small"])
def test_device_groups_match_the_sizes(cell, path):
    values = sizes.load(path)
    check_sizes(check_cell(netlist.render(cell, values, str(path)), cell), cell, values)


def test_doublet_is_cross_coupled(design):
    nets = {name: nodes for name, nodes, _, _ in check_cell(netlist.render("dubsy_doublet", design, "s"), "dubsy_doublet")}
    assert nets["Ma1"][:3] == ["drain_p", "rfp", "tail_a"]
    assert nets["Ma2"][:3] == ["drain_n", "rfn", "tail_a"]
    assert nets["Mb1"][:3] == ["drain_p", "rfp", "tail_b"]
    assert nets["Mb2"][:3] == ["drain_n", "rfn", "tail_b"]
    assert nets["Mtail_a"][:3] == ["tail_a", "nbias", "vss"] and nets["Mtail_b"][:3] == ["tail_b", "nbias", "vss"]
    assert nets["Mfold_p"][:3] == ["drain_p", "fold_gate", "vdd"] and nets["Mfold_n"][:3] == ["drain_n", "fold_gate", "vdd"]
    assert nets["Rsense_p"][:2] == ["drain_p", "fold_gate"] and nets["Rsense_n"][:2] == ["drain_n", "fold_gate"]
    assert nets["Ccouple_p"] == ["drain_p", "sp"] and nets["Ccouple_n"] == ["drain_n", "sn"]
    assert nets["Msink_p"][:3] == ["sp", "nbias", "vss"] and nets["Msink_n"][:3] == ["sn", "nbias", "vss"]


def test_top_holds_one_instance_of_each_cell(design):
    models = sorted(model for _, _, model, _ in check_cell(netlist.render("dubsy_mixer", design, "s"), "dubsy_mixer"))
    assert models == ["dubsy_bias", "dubsy_doublet", "dubsy_loads", "dubsy_quad"]


def test_gate_line_joins_the_bias_and_the_loads(design):
    instances = check_cell(netlist.render("dubsy_mixer", design, "s"), "dubsy_mixer")
    nets = {model: dict(zip(PORTS[model], nodes)) for _, nodes, model, _ in instances}
    assert nets["dubsy_bias"]["pbias"] == nets["dubsy_loads"]["pbias"] == "pbias"
    assert "pbias" not in PORTS["dubsy_mixer"]


def test_command_writes_spice_and_cdl_views(tmp_path, capsys):
    cells = ["dubsy_doublet", "dubsy_quad", "dubsy_loads", "dubsy_mixer"]
    assert netlist.main([*cells, "--sizes", str(DESIGN), "--out", str(tmp_path / "cells"),
                         "--cdl", str(tmp_path / "cdl")]) == 0
    for cell in cells:
        check_cell((tmp_path / "cells" / f"{cell}.spice").read_text(), cell)
        cdl = (tmp_path / "cdl" / f"{cell}.cdl").read_text()
        assert cdl.splitlines()[0].endswith("(CDL view)")
        letters = {statement[0] for statement in statements(cdl) if not statement.startswith(".")}
        assert letters <= {"M", "R", "C", "X"}
    cdl = (tmp_path / "cdl" / "dubsy_doublet.cdl").read_text()
    assert "RRsense_p drain_p fold_gate vss rppd" in cdl and "CCcouple_p drain_p sp cap_cmim" in cdl


def test_command_stops_on_a_bad_block(tmp_path, capsys):
    bad = tmp_path / "sizes.yaml"
    bad.write_text(SMALL.read_text().replace("width_um: 60", "width_um: 0"))
    assert netlist.main(["dubsy_doublet", "--sizes", str(bad), "--out", str(tmp_path / "cells")]) == 2
    assert "tails.width_um" in capsys.readouterr().err
    assert not (tmp_path / "cells" / "dubsy_doublet.spice").exists()


# the checks above, on faulty netlists

@pytest.mark.parametrize("case, cell, message", [
    ("netlist_ideal_resistor.spice", "dubsy_loads", "not a subcircuit instance"),
    ("netlist_m_on_cell.spice", "dubsy_mixer", "m= on an instance of our own cell dubsy_quad"),
    ("netlist_unknown_model.spice", "dubsy_loads", "rhigh is neither a kit device"),
    ("netlist_node_count.spice", "dubsy_loads", "cap_cmim takes 2 nodes, found 3"),
    ("netlist_port_swapped.spice", "dubsy_doublet", "has ports rfp rfn sn sp"),
    ("netlist_no_ends.spice", "dubsy_loads", "has no .ends"),
    ("netlist_nmos_body.spice", "dubsy_quad", "M2_1: NMOS body on sp"),
    ("netlist_two_subcircuits.spice", "dubsy_loads", "expected only dubsy_loads"),
    ("netlist_lone_continuation.spice", "dubsy_loads", "continuation with nothing before it"),
])
def test_check_catches_a_faulty_cell(case, cell, message):
    with pytest.raises(NetlistFault, match=re.escape(message)):
        check_cell((CASES / case).read_text(), cell)


@pytest.mark.parametrize("old, new, message", [
    ("w=90u l=0.13u ng=45", "w=90u l=0.13u ng=44", "Ma2: 90 um, 44 fingers"),
    ("w=388u l=0.3u ng=97", "w=388.001u l=0.3u ng=97", "Mtail_a: 388.001 um"),
    ("w=128u l=0.2u ng=16", "w=128u l=0.21u ng=16", "Mfold_p"),
    ("XMsink_n", "XMsink_q", "devices"),
    ("w=48u l=48u", "w=48u l=47.999u", "Ccouple_p"),
])
def test_size_check_catches_a_changed_device(f8_design, old, new, message):
    text = netlist.render("dubsy_doublet", f8_design, "s")
    assert old in text
    instances = check_cell(text.replace(old, new, 1), "dubsy_doublet")
    with pytest.raises(NetlistFault, match=re.escape(message)):
        check_sizes(instances, "dubsy_doublet", f8_design)


def test_size_check_sums_one_finger_repeats(f8_design):
    text = netlist.render("dubsy_quad", f8_design, "s")
    check_sizes(check_cell(text, "dubsy_quad"), "dubsy_quad", f8_design)
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("XM3_8 "))
    with pytest.raises(NetlistFault, match="M3: 14 um, 7 fingers"):
        check_sizes(check_cell(dropped, "dubsy_quad"), "dubsy_quad", f8_design)


# operating point of the whole block

TRIM_CODE = 8


def bench(folder):
    """Bench deck around dubsy_mixer at tt, 1.2 V, 27 C, with the rendered cell files included."""
    trims = [f"Vtrim{bit} trim{bit} 0 {1.2 if TRIM_CODE >> bit & 1 else 0}" for bit in range(4)]
    probe = "@n.xmixer.xdoublet.xm{}.nsg13_lv_nmos[{}]"
    return "\n".join([
        "* dubsy_mixer operating point, tt, 1.2 V, 27 C",
        *spice.corner_libraries("tt", "typ", "typ"),
        *(f".include {(folder / f'{cell}.spice').resolve()}" for cell in CELLS),
        ".temp 27",
        "Vdd vdd 0 1.2",
        *trims,
        "* RF and LO drivers follow rfcm and locm, with zero-volt sources where a signal would go",
        "Erf rfbias 0 rfcm 0 1",
        "Vrfp rfp rfbias 0",
        "Vrfn rfn rfbias 0",
        "Elo lobias 0 locm 0 1",
        "Vlop lop lobias 0",
        "Vlon lon lobias 0",
        "Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer",
        ".control",
        "op",
        "let idd = -i(vdd)",
        *(f"let i_{device} = {probe.format(device, 'ids')}" for device in ("tail_a", "tail_b", "sink_p", "sink_n")),
        *(f"let vdss_{device} = {probe.format(device, 'vdss')}" for device in ("tail_a", "tail_b", "sink_p", "sink_n")),
        "let vds_tail_a = v(xmixer.xdoublet.tail_a)",
        "let vds_tail_b = v(xmixer.xdoublet.tail_b)",
        "let vds_sink_p = v(xmixer.sp)",
        "let vds_sink_n = v(xmixer.sn)",
        "let v_rfcm = v(rfcm)",
        "let v_locm = v(locm)",
        "let v_ifp = v(ifp)",
        "print idd i_tail_a i_tail_b i_sink_p i_sink_n v_rfcm v_locm v_ifp vds_tail_a vds_tail_b vds_sink_p vds_sink_n "
        "vdss_tail_a vdss_tail_b vdss_sink_p vdss_sink_n",
        ".endc",
        ".end",
    ])


FIGURES = ("idd", "i_tail_a", "i_tail_b", "i_sink_p", "i_sink_n", "v_rfcm", "v_locm", "v_ifp",
           "vds_tail_a", "vds_tail_b", "vds_sink_p", "vds_sink_n",
           "vdss_tail_a", "vdss_tail_b", "vdss_sink_p", "vdss_sink_n")


def test_top_operating_point(tmp_path):
    """Trim code 8 (trim3 high), the middle of the ladder, where the tt, typ row is expected to land."""
    started = time.monotonic()
    cells = tmp_path / "cells"
    assert netlist.main([*CELLS, "--sizes", str(DESIGN), "--out", str(cells)]) == 0
    output = spice.run(bench(cells), tmp_path / "op", "mixer_op")
    assert "no convergence" not in output.lower() and "aborted" not in output.lower(), output[-2000:]
    figures = spice.values(output)
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"ngspice printed no {missing}"
    print(f"op of dubsy_mixer in {time.monotonic() - started:.1f} s")
    for name in FIGURES:
        scale = 1e3 if name.startswith("i") else 1.0
        print(f"{name} = {figures[name] * scale:.4g} {'mA' if scale > 1 else 'V'}")

    design = sizes.load(DESIGN)
    # The tails carry 2 x 0.88 mA and the sinks 2 x 0.22 mA by design, so less than 1.5 mA means a
    # starved branch; the upper end is the 3 mA row for core plus bias.
    assert 1.5e-3 <= figures["idd"] <= 3.0e-3
    # Only the tt mirror error of the bias cell and the middle trim code stand between the sized
    # currents and these; 30 % is far wider than both, and still catches a wrong ratio or a starved device.
    for name, block in (("i_tail_a", "tails"), ("i_tail_b", "tails"), ("i_sink_p", "sinks"), ("i_sink_n", "sinks")):
        assert figures[name] == pytest.approx(design[block]["current_ma"] * 1e-3, rel=0.3), name


# import graph of the package

def module_files(package):
    """Dotted name of every module in the package folder, with its file."""
    modules = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        modules[".".join(parts)] = path
    return modules


def import_graph(package):
    """The package's own modules that each of its modules imports, at any depth of its code."""
    modules = module_files(package)
    graph = {}
    for name, path in modules.items():
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        imported = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                imported.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = here.rsplit(".", node.level - 1)[0]
                    base = f"{anchor}.{base}" if base else anchor
                for alias in node.names:
                    inner = f"{base}.{alias.name}"
                    imported.add(inner if inner in modules else base)
        graph[name] = {target for target in imported if target in modules} - {name}
    return graph


def shortest_cycle(graph, start):
    """Shortest import path from start back to start, or None."""
    paths = {start: [start]}
    queue = [start]
    while queue:
        name = queue.pop(0)
        for target in sorted(graph[name]):
            if target == start:
                return paths[name] + [start]
            if target not in paths:
                paths[target] = paths[name] + [target]
                queue.append(target)
    return None


def import_cycles(package):
    graph = import_graph(package)
    cycles, named = [], set()
    for name in sorted(graph):
        cycle = None if name in named else shortest_cycle(graph, name)
        if cycle:
            cycles.append(cycle)
            named.update(cycle)
    return cycles


def write_package(folder, files):
    package = folder / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    for name, text in files.items():
        (package / f"{name}.py").write_text(text)
    return package


def test_no_two_modules_import_each_other():
    cycles = import_cycles(ROOT / "dubsy")
    assert not cycles, "import cycles: " + "; ".join(" -> ".join(cycle) for cycle in cycles)


def test_cycle_check_finds_an_import_inside_a_function(tmp_path):
    package = write_package(tmp_path, {
        "first": "from .second import value\n",
        "second": "value = 1\n\n\ndef later():\n    from pkg import first\n    return first\n",
    })
    assert import_cycles(package) == [["pkg.first", "pkg.second", "pkg.first"]]


def test_cycle_check_passes_a_one_way_import(tmp_path):
    package = write_package(tmp_path, {
        "first": "from . import second\nfrom .second import value\n",
        "second": "import os\n\nvalue = os.sep\n",
    })
    assert import_graph(package) == {"pkg": set(), "pkg.first": {"pkg.second"}, "pkg.second": set()}
    assert import_cycles(package) == []


def test_unchanged_view_keeps_its_time(tmp_path):
    path = tmp_path / "cell.spice"
    assert netlist.write_changed(path, "* one\n") == ""
    stamp = path.stat().st_mtime_ns
    os.utime(path, ns=(stamp - 10**9, stamp - 10**9))
    assert netlist.write_changed(path, "* one\n") == " (unchanged)"
    assert path.stat().st_mtime_ns == stamp - 10**9
    assert netlist.write_changed(path, "* two\n") == ""
    assert path.read_text() == "* two\n"
