import importlib.util
import re
from pathlib import Path

import pytest

from dubsy import plates

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
# one margins.out as the bench prints it, in V
MARGINS = {"switch_margin": 0.296, "sink_margin": 0.045, "doublet_margin": 0.183, "tail_margin": 0.034,
           "source_mean": 0.235, "source_high": 0.268, "source_low": 0.199, "if_mean": 0.782, "locm": 0.509}
BLEED_MARGINS = {"bleed_cascode_margin": 0.061, "bleed_main_margin": 0.012}
# the first bleed unit of ifp, as run_one finds it in the cells
BLEED_UNIT = ("Pbleed_p1", "Cbleed_p1")


@pytest.fixture(scope="module")
def closure():
    # the study is a script, not a package, so it is loaded from its path
    spec = importlib.util.spec_from_file_location("closure", ROOT / "study" / "closure" / "closure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def added(text):
    """Every added capacitor as (subcircuit, name, net, farad)."""
    found = []
    for cell, lines in subcircuits(text).items():
        for line in lines:
            if line.startswith("Cadded_"):
                name, net, ground, value = line.split()
                assert ground == "vss", line
                found.append((cell, name, net, float(value)))
    return found


def subcircuits(text):
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
            found[current] = []
        elif words and words[0] == ".ends":
            current = None
        elif current:
            found[current].append(line)
    return found


def ports(text, cell):
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()


def nodes_by_port(text, instance, cell):
    line = next(line for line in subcircuits(text)["dubsy_mixer"] if line.startswith(f"{instance} "))
    words = line.split()
    assert words[-1] == cell
    return dict(zip(ports(text, cell), words[1:-1], strict=True))


def coupling_side():
    text = (CELLS / "dubsy_doublet.spice").read_text()
    return float(re.search(r"^XCcouple_p \S+ \S+ cap_cmim w=([0-9.]+)u", text, re.MULTILINE).group(1))


# variants of the committed cells

def test_plain_variant_adds_nothing(closure):
    assert added(closure.variant(CELLS, {})) == []


def test_plates_land_on_both_switch_sources(closure):
    farad = plates.plate_farad(coupling_side())
    found = added(closure.variant(CELLS, {"plates": True}))
    assert sorted((cell, net) for cell, _, net, _ in found) == [("dubsy_mixer", "sn"), ("dubsy_mixer", "sp")]
    for _, _, _, value in found:
        assert value == pytest.approx(farad, rel=1e-5)


def test_fold_capacitance_lands_on_both_drains(closure):
    found = added(closure.variant(CELLS, {"caps_ff": {"fold": 25}}))
    assert sorted((cell, net) for cell, _, net, _ in found) == [("dubsy_doublet", "drain_n"),
                                                               ("dubsy_doublet", "drain_p")]
    for _, _, _, value in found:
        assert value == pytest.approx(25e-15, rel=1e-9)


def test_plates_and_source_capacitance_add_up(closure):
    farad = plates.plate_farad(coupling_side()) + 10e-15
    found = added(closure.variant(CELLS, {"plates": True, "caps_ff": {"source": 10}}))
    assert len(found) == 2
    for _, _, _, value in found:
        assert value == pytest.approx(farad, rel=1e-5)


@pytest.mark.parametrize("scale", [0.9, 1.2])
def test_load_scale_stretches_both_loads(closure, scale):
    def lengths(text):
        return [float(length) for length in re.findall(r"^XRload_[pn] .* l=([0-9.]+)u", text, re.MULTILINE)]

    committed = lengths((CELLS / "dubsy_loads.spice").read_text())
    assert len(committed) == 2
    assert lengths(closure.variant(CELLS, {"load_scale": scale})) == pytest.approx(
        [length * scale for length in committed], abs=1e-4)


def test_gate_line_reaches_the_bias_and_the_loads(closure):
    text = closure.variant(CELLS, {})
    assert nodes_by_port(text, "Xbias", "dubsy_bias")["pbias"] == "pbias"
    assert nodes_by_port(text, "Xloads", "dubsy_loads")["pbias"] == "pbias"


def test_loads_on_their_own_supply_keep_the_gate_line(closure):
    loads = nodes_by_port(closure.variant(CELLS, {"loads_vdd_v": 1.32}), "Xloads", "dubsy_loads")
    assert loads["pbias"] == "pbias" and loads["vdd"] == "vload"


# margins.out of the margins bench

def write_margins(folder, figures):
    lines = [f"{name:<20}=  {value:.6e} at=  2.5e-08" for name, value in figures.items()]
    (folder / "margins.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                        + "\n".join(lines) + "\n")


@pytest.mark.parametrize("devices", [(), BLEED_UNIT], ids=["plain", "bleed"])
def test_margins_read_a_whole_file(closure, tmp_path, devices):
    write_margins(tmp_path, {**MARGINS, **(BLEED_MARGINS if devices else {})})
    figures = closure.margins(tmp_path, devices)
    assert figures["switch_margin_mv"] == pytest.approx(296.0)
    assert figures["source_swing_mv"] == pytest.approx(69.0)
    assert figures.get("bleed_main_margin_mv") == (pytest.approx(12.0) if devices else None)
    assert figures.get("bleed_cascode_margin_mv") == (pytest.approx(61.0) if devices else None)


@pytest.mark.parametrize("missing", [*MARGINS, *BLEED_MARGINS])
def test_margins_missing_one_name_fail(closure, tmp_path, missing):
    figures = {**MARGINS, **BLEED_MARGINS}
    del figures[missing]
    write_margins(tmp_path, figures)
    with pytest.raises(closure.StudyError, match=rf"margins\.out has no {missing}$"):
        closure.margins(tmp_path, BLEED_UNIT)
