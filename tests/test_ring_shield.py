"""Tests for the guard-ring and LO shield layout check."""

import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from dubsy.checks import ring_shield
from dubsy.layout.tech import layer_of

ACTIV = layer_of("Activ")
GATPOLY = layer_of("GatPoly")
CONT = layer_of("Cont")
NSD = layer_of("nSD")
PSD = layer_of("pSD")
NWELL = layer_of("NWell")
METAL1 = layer_of("Metal1")
METAL1_TEXT = layer_of("Metal1", "text")
VIA1 = layer_of("Via1")
METAL2 = layer_of("Metal2")
VIA2 = layer_of("Via2")
METAL3 = layer_of("Metal3")
METAL3_TEXT = layer_of("Metal3", "text")

# LO channel on Metal3, from the bottom up: shield, lop, shield, lon, shield
CHANNEL = {
    "shield_low": (10.0, 10.5),
    "lop": (10.8, 11.1),
    "shield_mid": (11.4, 11.9),
    "lon": (12.2, 12.5),
    "shield_high": (12.8, 13.3),
}
OUTER_SHIELD = {"lop": "shield_low", "lon": "shield_high"}
LO_RUN = (1.0, 15.0)
SHIELD_RUN = (0.0, 16.0)


def build_layout(path, ring_gap=None, shield_missing=None, shield_net=None,
                 shield_short=None, short_by=1.0, shield_gap=None, unlabelled=None, gate_outside=False,
                 p_ring=True, lo=True, well=None):
    """Write a small mixer-like array to path, with optional faults.

    The shield faults name the LO net whose outer shield is changed, so a
    fault on one net leaves the other one clean. well adds PMOS devices in an
    n-well to the right of the array (see draw_well).
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top_edge))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(kdb.DText(text, x, y))

    # NMOS gates
    origins = [2.0, 5.0, 8.0, 11.0]
    if gate_outside:
        origins.append(18.0)
    for x in origins:
        box(ACTIV, x, 2.0, x + 2.0, 4.0)
        box(GATPOLY, x + 0.9, 1.5, x + 1.1, 4.5)
        box(CONT, x + 0.92, 4.3, x + 1.08, 4.46)
        box(METAL1, x + 0.8, 4.2, x + 1.2, 4.6)

    # Substrate ring with its Metal1
    bars = [(0.0, 0.0, 16.0, 0.5), (0.0, 7.5, 16.0, 8.0), (0.0, 0.5, 0.5, 7.5)]
    if ring_gap is None:
        bars.append((15.5, 0.5, 16.0, 7.5))
    else:
        bars.append((15.5, 0.5, 16.0, 4.0 - ring_gap / 2))
        bars.append((15.5, 4.0 + ring_gap / 2, 16.0, 7.5))
    for bar in bars:
        for layer in (ACTIV, PSD, METAL1) if p_ring else (METAL1,):
            box(layer, *bar)
    for y in (1.0, 3.0, 5.0, 7.0):
        box(CONT, 0.17, y, 0.33, y + 0.16)
    label(METAL1_TEXT, "vss", 0.25, 4.0)

    if well is not None:
        draw_well(box, label, **well)
    if not lo:
        layout.write(str(path))
        return path

    # Ground strap from the ring up to the shields
    box(VIA1, 0.15, 7.6, 0.35, 7.8)
    box(METAL2, 0.0, 7.5, 0.5, 13.3)

    # LO channel
    shields = {"shield_low", "shield_mid", "shield_high"}
    for name, (bottom, top_edge) in CHANNEL.items():
        if name in shields:
            if shield_missing and name == OUTER_SHIELD[shield_missing]:
                continue
            left, right = SHIELD_RUN
            if shield_short and name == OUTER_SHIELD[shield_short]:
                right = LO_RUN[1] - short_by
            if shield_gap is not None and name == "shield_low":
                # outer shield of lop moved to shield_gap um below the line
                top_edge = CHANNEL["lop"][0] - shield_gap
                bottom = top_edge - 0.5
            box(METAL3, left, bottom, right, top_edge)
            if shield_net and name == OUTER_SHIELD[shield_net]:
                label(METAL3_TEXT, "other", 5.0, (bottom + top_edge) / 2)
            else:
                box(VIA2, 0.15, bottom + 0.15, 0.35, top_edge - 0.15)
        else:
            box(METAL3, LO_RUN[0], bottom, LO_RUN[1], top_edge)
            if name != unlabelled:
                label(METAL3_TEXT, name, 8.0, (bottom + top_edge) / 2)

    # Gate stubs from lop and lon down to the first two gates
    for name, x in (("lop", origins[0]), ("lon", origins[1])):
        bottom, top_edge = CHANNEL[name]
        box(VIA1, x + 0.9, 4.3, x + 1.1, 4.5)
        box(METAL2, x + 0.8, 4.2, x + 1.2, top_edge)
        box(VIA2, x + 0.9, bottom + 0.05, x + 1.1, top_edge - 0.05)

    layout.write(str(path))
    return path


def draw_well(box, label, ring="inside", gaps=(), net="vdd", gate_outside=False):
    """Two PMOS in one n-well with an n+ tie ring, 20 to 32 um right of the origin.

    ring is "inside" the well, "around" it, or None. gaps opens the left and
    then the right bar of the ring above y = 5 um, while Metal1 stays whole.
    gate_outside adds a third PMOS in a well of its own beyond the ring.
    """
    if ring == "around":
        box(NWELL, 21.2, 1.2, 30.8, 8.8)
    else:
        box(NWELL, 20.0, 0.0, 32.0, 10.0)

    # PMOS gates at (24, 5) and (28, 5)
    origins = [23.0, 27.0]
    if gate_outside:
        box(NWELL, 33.0, 3.0, 37.0, 7.0)
        origins.append(34.0)
    for x in origins:
        box(ACTIV, x, 4.0, x + 2.0, 6.0)
        box(PSD, x - 0.2, 3.8, x + 2.2, 6.2)
        box(GATPOLY, x + 0.9, 3.5, x + 1.1, 6.5)

    if ring is None:
        return
    bars = [(20.5, 0.5, 31.5, 1.0), (20.5, 9.0, 31.5, 9.5)]
    sides = [(20.5, 21.0), (31.0, 31.5)]
    for index, (left, right) in enumerate(sides):
        if index < len(gaps):
            bars += [(left, 1.0, right, 5.0), (left, 5.0 + gaps[index], right, 9.0)]
        else:
            bars.append((left, 1.0, right, 9.0))
    for bar in bars:
        box(ACTIV, *bar)
        box(NSD, *bar)
    for left, right in sides:
        box(METAL1, left, 1.0, right, 9.0)
    for bottom in (0.5, 9.0):
        box(METAL1, 20.5, bottom, 31.5, bottom + 0.5)
        for x in (22.0, 26.0, 30.0):
            box(CONT, x, bottom + 0.17, x + 0.16, bottom + 0.33)
    label(METAL1_TEXT, net, 26.0, 0.75)


def run_check(tmp_path, **faults):
    return ring_shield.check(build_layout(tmp_path / "array.gds", **faults), "TOP")


def run_well(tmp_path, supply="vdd", **well):
    path = build_layout(tmp_path / "doublet.gds", lo=False, well=well)
    return ring_shield.check(path, "TOP", lo_nets="", supply=supply)


def ring_gaps(result, kind="p+"):
    return [float(match.group(1)) for line in result.lines
            if (match := re.match(rf"{re.escape(kind)} ring \d+ .*: gap ([\d.]+) um", line))]


def sides(result, name):
    found = []
    for line in result.lines:
        if line.startswith(f"{name} segment"):
            found += [(side, float(covered), float(run)) for side, covered, run
                      in re.findall(r"(bottom|top|left|right) ([\d.]+) of ([\d.]+) um", line)]
    return found


def test_clean_array_passes(tmp_path):
    result = run_check(tmp_path)
    assert result.passed, result.lines
    assert result.failures == []
    assert result.lines[-1] == "ring_shield PASS"
    assert ring_gaps(result) == [0.0]
    assert any("encloses 4 of 4 gates, net vss" in line for line in result.lines)
    assert "gates: no PMOS gate, no n+ ring needed" in result.lines
    for name in ("lop", "lon"):
        measured = sides(result, name)
        assert [side for side, _, _ in measured] == ["bottom", "top"]
        for _, covered, run in measured:
            assert covered == pytest.approx(14.0, abs=0.001)
            assert run == pytest.approx(14.0, abs=0.001)


def test_gate_stubs_are_not_segments(tmp_path):
    result = run_check(tmp_path)
    assert any(line.startswith("lo lop: routing layer Metal3") for line in result.lines)
    assert len([line for line in result.lines if line.startswith("lop segment")]) == 1


def test_ring_gap_is_measured(tmp_path):
    result = run_check(tmp_path, ring_gap=0.5)
    assert not result.passed
    assert result.lines[-1] == "ring_shield FAIL"
    gaps = ring_gaps(result)
    assert len(gaps) == 1
    assert gaps[0] == pytest.approx(0.5, abs=0.05)
    assert any("is open, gap" in failure for failure in result.failures)


def test_narrowest_ring_gap_fails(tmp_path):
    result = run_check(tmp_path, ring_gap=0.01)
    assert not result.passed
    assert ring_gaps(result)[0] == pytest.approx(0.01, abs=0.005)


def test_missing_p_ring_fails(tmp_path):
    result = run_check(tmp_path, p_ring=False)
    assert not result.passed
    assert result.failures == ["no p+ ring (Activ and pSD outside NWell) found"]


def test_gate_outside_ring_fails(tmp_path):
    result = run_check(tmp_path, gate_outside=True)
    assert not result.passed
    assert any("encloses 4 of 5 gates" in line for line in result.lines)
    assert any("gate at (19.000, 3.000) um is outside" in failure for failure in result.failures)


@pytest.mark.parametrize("faulted, clean", [("lop", "lon"), ("lon", "lop")])
def test_missing_shield_fails(tmp_path, faulted, clean):
    result = run_check(tmp_path, shield_missing=faulted)
    assert not result.passed
    assert any(failure.startswith(f"{faulted} segment") for failure in result.failures)
    assert not any(failure.startswith(clean) for failure in result.failures)
    covers = [covered for _, covered, _ in sides(result, faulted)]
    assert sorted(covers) == pytest.approx([0.0, 14.0], abs=0.001)


@pytest.mark.parametrize("faulted, clean", [("lop", "lon"), ("lon", "lop")])
def test_shield_on_other_net_fails(tmp_path, faulted, clean):
    result = run_check(tmp_path, shield_net=faulted)
    assert not result.passed
    named = [failure for failure in result.failures if failure.startswith(f"{faulted} segment")]
    assert len(named) == 1
    assert "faces net other instead of vss" in named[0]
    assert not any(failure.startswith(clean) for failure in result.failures)


@pytest.mark.parametrize("faulted, clean", [("lop", "lon"), ("lon", "lop")])
def test_short_shield_reports_shortfall(tmp_path, faulted, clean):
    result = run_check(tmp_path, shield_short=faulted)
    assert not result.passed
    shortfalls = [run - covered for _, covered, run in sides(result, faulted)]
    assert sorted(shortfalls) == pytest.approx([0.0, 1.0], abs=0.001)
    assert any(failure.startswith(f"{faulted} segment") for failure in result.failures)
    assert not any(failure.startswith(clean) for failure in result.failures)


@pytest.mark.parametrize("faulted, clean", [("lop", "lon"), ("lon", "lop")])
def test_missing_lo_label_fails(tmp_path, faulted, clean):
    result = run_check(tmp_path, unlabelled=faulted)
    assert not result.passed
    assert f"LO net {faulted} has no label on any metal" in result.failures
    assert not any(clean in failure for failure in result.failures)


def test_missing_file_fails(tmp_path):
    result = ring_shield.check(tmp_path / "absent.gds", "TOP")
    assert not result.passed
    assert result.lines[-1] == "ring_shield FAIL"
    assert len(result.failures) == 1
    assert result.failures[0].startswith("GDS file not found")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = ring_shield.check(path, "TOP")
    assert not result.passed
    assert len(result.failures) == 1
    assert result.failures[0].startswith("cannot read GDS")


def test_missing_cell_fails(tmp_path):
    result = ring_shield.check(build_layout(tmp_path / "array.gds"), "dubsy_quad")
    assert not result.passed
    assert result.failures == [f"cell dubsy_quad not found in {tmp_path / 'array.gds'}"]


def test_cli_exit_codes_and_report(tmp_path):
    clean = build_layout(tmp_path / "clean.gds")
    report = tmp_path / "clean.txt"
    command = [sys.executable, "-m", "dubsy.checks.ring_shield"]
    passed = subprocess.run(command + [str(clean), "--cell", "TOP", "--lo", "lop,lon",
                                       "--ground", "vss", "--report", str(report)],
                            capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "ring_shield PASS"
    assert report.read_text().splitlines() == passed.stdout.splitlines()

    missing = subprocess.run(command + [str(tmp_path / "absent.gds"), "--cell", "TOP"],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stdout.splitlines()[-1] == "ring_shield FAIL"
    assert "Traceback" not in missing.stderr
    assert any(line.startswith("FAIL GDS file not found") for line in missing.stdout.splitlines())


def build_channel(path, lines, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for line in lines:
        top.shapes(layout.layer(*METAL3)).insert(kdb.DBox(*line))
    for text, x, y in labels:
        top.shapes(layout.layer(*METAL3_TEXT)).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def test_bent_lo_line_is_decomposed(tmp_path):
    lines = [
        (0.0, 0.0, 10.0, 0.3), (9.7, 0.3, 10.0, 10.0),
        (-1.0, -0.8, 10.8, -0.5), (10.5, -0.8, 10.8, 11.0),
        (-1.0, 0.6, 9.4, 0.9), (9.1, 0.6, 9.4, 11.0),
        (-1.0, -0.5, -0.7, 0.6),
    ]
    path = build_channel(tmp_path / "bend.gds", lines, [("lop", 5.0, 0.15), ("vss", -0.85, 0.0)])
    result = ring_shield.check(path, "TOP", lo_nets=("lop",))
    segments = [line for line in result.lines if line.startswith("lop segment")]
    assert len(segments) == 2
    assert all("decomposed from a non-rectangular polygon" in line for line in segments)
    for _, covered, run in sides(result, "lop"):
        assert covered == pytest.approx(run, abs=0.001)
    assert not any(failure.startswith("lop") for failure in result.failures)


def test_nearer_signal_blocks_ground_shield(tmp_path):
    lines = [
        (0.0, 0.0, 10.0, 0.3),
        (-1.0, -0.8, 10.0, -0.5),
        (2.0, 0.51, 6.0, 0.71), (-1.0, 0.92, 10.0, 1.2),
        (-1.0, -0.5, -0.7, 0.92),
    ]
    labels = [("lop", 5.0, 0.15), ("vss", -0.85, 0.0), ("sig", 4.0, 0.6)]
    path = build_channel(tmp_path / "signal.gds", lines, labels)
    result = ring_shield.check(path, "TOP", lo_nets=("lop",))
    assert sorted(sides(result, "lop")) == [("bottom", 10.0, 10.0), ("top", 6.0, 10.0)]
    named = [failure for failure in result.failures if failure.startswith("lop segment 1 top")]
    assert len(named) == 1
    assert "4.000 um faces net sig instead of vss" in named[0]


def test_shield_short_by_two_nanometres_fails(tmp_path):
    result = run_check(tmp_path, shield_short="lop", short_by=0.002)
    assert not result.passed
    shortfalls = [run - covered for _, covered, run in sides(result, "lop")]
    assert max(shortfalls) == pytest.approx(0.002, abs=0.0005)


@pytest.mark.parametrize("gap, passes", [(1.0, True), (1.01, False)])
def test_shield_range_limit(tmp_path, gap, passes):
    result = run_check(tmp_path, shield_gap=gap)
    assert result.passed is passes, result.failures


def signal_channel(tmp_path, shield_end):
    """lop with a signal line nearer than the top shield over 2 to 6 um, the top shield ending at shield_end."""
    lines = [
        (0.0, 0.0, 10.0, 0.3),
        (-1.0, -0.8, 10.0, -0.5),
        (2.0, 0.51, 6.0, 0.71), (-1.0, 0.92, shield_end, 1.2),
        (-1.0, -0.5, -0.7, 0.92),
    ]
    labels = [("lop", 5.0, 0.15), ("vss", -0.85, 0.0), ("sig", 4.0, 0.6)]
    path = build_channel(tmp_path / "signal.gds", lines, labels)
    result = ring_shield.check(path, "TOP", lo_nets=("lop",))
    named = [failure for failure in result.failures if failure.startswith("lop segment 1 top")]
    assert len(named) == 1, result.failures
    return named[0]


def test_signal_alone_leaves_no_empty_run(tmp_path):
    # 6 um covered and 4 um facing sig make up the whole 10 um side
    text = signal_channel(tmp_path, 10.0)
    assert text.endswith("shield covers 6.000 of 10.000 um, 4.000 um faces net sig instead of vss")


@pytest.mark.parametrize("shield_end, empty", [(9.0, "1.000"), (9.998, "0.002"), (9.999, None)])
def test_empty_run_beside_a_facing_net(tmp_path, shield_end, empty):
    # The top shield stops short of the line's end: the uncovered stretch is the run less the
    # covered and the facing lengths. One database unit is within the check's rounding and is
    # not printed, as the side itself fails only past one unit.
    text = signal_channel(tmp_path, shield_end)
    covered = f"{6.0 + shield_end - 10.0:.3f}"
    expected = f"shield covers {covered} of 10.000 um, 4.000 um faces net sig instead of vss"
    if empty is not None:
        expected += f", {empty} um has no shape within 1.000 um"
    assert text.endswith(expected)


# n+ ring around the PMOS well

@pytest.mark.parametrize("ring", ["inside", "around"])
def test_closed_n_ring_passes(tmp_path, ring):
    result = run_well(tmp_path, ring=ring)
    assert result.passed, result.failures
    assert "gates: 2 PMOS" in result.lines
    assert ring_gaps(result, "n+") == [0.0]
    assert any(line.startswith("n+ ring 1") and "encloses 2 of 2 gates, net vdd" in line
               for line in result.lines)
    assert "lo: no LO net asked for, shields not checked" in result.lines


@pytest.mark.parametrize("gap, passes", [(0.0, True), (0.001, False)])
def test_n_ring_gap_limit(tmp_path, gap, passes):
    result = run_well(tmp_path, gaps=(gap,))
    assert result.passed is passes, result.failures
    assert ring_gaps(result, "n+") == [pytest.approx(gap, abs=1e-6)]
    if not passes:
        assert result.failures == ["n+ ring 1 is open, gap 0.001 um"]


@pytest.mark.parametrize("gaps", [(0.2, 0.4), (0.4, 0.2)])
def test_n_ring_reports_its_widest_gap(tmp_path, gaps):
    result = run_well(tmp_path, gaps=gaps)
    assert not result.passed
    assert ring_gaps(result, "n+") == [pytest.approx(0.4, abs=1e-6)]
    assert any("gap 0.400 um in 2 pieces, encloses 0 of 2 gates, net vdd" in line
               for line in result.lines)
    assert result.failures == ["n+ ring 1 is open, gap 0.400 um"]


def test_pmos_without_n_ring_fails(tmp_path):
    result = run_well(tmp_path, ring=None)
    assert not result.passed
    assert result.failures == ["no n+ ring (Activ without pSD in or around NWell) found"]


def test_n_ring_on_wrong_net_fails(tmp_path):
    result = run_well(tmp_path, net="other")
    assert not result.passed
    assert result.failures == ["n+ ring 1 is on net other, not vdd"]


def test_supply_option_names_the_ring_net(tmp_path):
    result = run_well(tmp_path, net="vcc", supply="vcc")
    assert result.passed, result.failures


def test_pmos_outside_n_ring_fails(tmp_path):
    result = run_well(tmp_path, gate_outside=True)
    assert not result.passed
    assert any("encloses 2 of 3 gates" in line for line in result.lines)
    assert result.failures == ["PMOS gate at (35.000, 5.000) um is outside every closed n+ ring"]


def test_lo_asked_for_on_a_cell_without_lo_fails(tmp_path):
    path = build_layout(tmp_path / "doublet.gds", lo=False, well={})
    result = ring_shield.check(path, "TOP")
    assert not result.passed
    assert result.failures == ["LO net lop has no label on any metal",
                               "LO net lon has no label on any metal"]


def test_lo_list_with_an_empty_name_fails(tmp_path):
    result = ring_shield.check(build_layout(tmp_path / "array.gds"), "TOP", lo_nets="lop,,lon")
    assert not result.passed
    assert result.failures == ["LO list 'lop,,lon' has an empty name"]


def test_cli_without_lo(tmp_path):
    path = build_layout(tmp_path / "doublet.gds", lo=False, well={})
    command = [sys.executable, "-m", "dubsy.checks.ring_shield", str(path), "--cell", "TOP"]
    passed = subprocess.run(command + ["--lo", "", "--supply", "vdd"], capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "lo: no LO net asked for, shields not checked" in passed.stdout.splitlines()

    asked = subprocess.run(command, capture_output=True, text=True)
    assert asked.returncode == 1
    assert "FAIL LO net lop has no label on any metal" in asked.stdout.splitlines()


@pytest.mark.parametrize("fault", ["missing", "garbled", "cell"])
def test_cli_bad_input_fails_without_lo(tmp_path, fault):
    path = build_layout(tmp_path / "doublet.gds", lo=False, well={})
    cell = "TOP"
    if fault == "missing":
        path = tmp_path / "absent.gds"
    elif fault == "garbled":
        path.write_bytes(bytes(range(256)) * 8)
    else:
        cell = "dubsy_doublet"
    run = subprocess.run([sys.executable, "-m", "dubsy.checks.ring_shield", str(path),
                          "--cell", cell, "--lo", ""], capture_output=True, text=True)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    lines = run.stdout.splitlines()
    assert lines[-1] == "ring_shield FAIL"
    assert len([line for line in lines if line.startswith("FAIL ")]) == 1
